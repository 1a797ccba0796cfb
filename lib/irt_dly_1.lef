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
        RECT 0.63 1.71 0.86 3.38 ;
    END
  END A
  PIN BIAS
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1664 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 0 1.24 5.28 1.48 ;
    END
  END BIAS
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.94 0.52 5.17 3.24 ;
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
      RECT 0.13 0.22 0.39 1.07 ;
      RECT 0.13 2.13 0.39 3.56 ;
      RECT 0.37 1.255 0.81 1.465 ;
      RECT 1.09 0.52 1.25 1.76 ;
      RECT 1.09 1.76 2.46 1.92 ;
      RECT 1.09 1.92 1.25 3.24 ;
      RECT 1.68 0.22 1.94 1.07 ;
      RECT 1.68 2.13 1.94 3.56 ;
      RECT 1.92 1.255 2.36 1.465 ;
      RECT 2.64 0.52 2.8 1.76 ;
      RECT 2.64 1.76 3.61 1.92 ;
      RECT 2.64 1.92 2.8 3.24 ;
      RECT 3.23 0.22 3.49 1.07 ;
      RECT 3.23 2.13 3.49 3.56 ;
      RECT 3.79 0.52 3.95 1.76 ;
      RECT 3.79 1.76 4.76 1.92 ;
      RECT 3.79 1.92 3.95 3.24 ;
      RECT 4.38 0.22 4.64 1.07 ;
      RECT 4.38 2.13 4.64 3.56 ;
  END
END irt_dly_1

END LIBRARY
