VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO irt_sati_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN irt_sati_1 0 0 ;
  SIZE 2.88 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2392 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.655 1.71 0.885 3.38 ;
    END
  END A
  PIN BIAS
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0832 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 0.48 1.24 2.4 1.48 ;
    END
  END BIAS
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.415 0.52 2.645 3.24 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 2.88 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.88 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.155 0.22 0.415 1.07 ;
      RECT 0.155 2.13 0.415 3.56 ;
      RECT 0.395 1.255 0.835 1.465 ;
      RECT 1.115 0.52 1.275 1.76 ;
      RECT 1.115 1.76 2.235 1.92 ;
      RECT 1.115 1.92 1.275 3.24 ;
      RECT 1.855 0.22 2.115 1.07 ;
      RECT 1.855 2.13 2.115 3.56 ;
    LAYER Metal2 ;
      RECT 0 1.24 0.48 1.48 ;
      RECT 2.4 1.24 2.88 1.48 ;
  END
END irt_sati_1

END LIBRARY
