VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO irt_dly_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN irt_dly_1 0 0 ;
  SIZE 5.28 BY 3.78 ;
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
      ANTENNAGATEAREA 0.1664 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 0.48 1.24 4.8 1.48 ;
    END
  END BIAS
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.815 0.52 5.045 3.24 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 5.28 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 5.28 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.155 0.22 0.415 1.07 ;
      RECT 0.155 2.13 0.415 3.56 ;
      RECT 0.395 1.255 0.835 1.465 ;
      RECT 1.115 0.52 1.275 1.76 ;
      RECT 1.115 1.76 2.435 1.92 ;
      RECT 1.115 1.92 1.275 3.24 ;
      RECT 1.655 0.22 1.915 1.07 ;
      RECT 1.655 2.13 1.915 3.56 ;
      RECT 1.895 1.255 2.335 1.465 ;
      RECT 2.615 0.52 2.775 1.76 ;
      RECT 2.615 1.76 3.535 1.92 ;
      RECT 2.615 1.92 2.775 3.24 ;
      RECT 3.155 0.22 3.415 1.07 ;
      RECT 3.155 2.13 3.415 3.56 ;
      RECT 3.715 0.52 3.875 1.76 ;
      RECT 3.715 1.76 4.635 1.92 ;
      RECT 3.715 1.92 3.875 3.24 ;
      RECT 4.255 0.22 4.515 1.07 ;
      RECT 4.255 2.13 4.515 3.56 ;
    LAYER Metal2 ;
      RECT 0 1.24 0.48 1.48 ;
      RECT 4.8 1.24 5.28 1.48 ;
  END
END irt_dly_1

END LIBRARY
