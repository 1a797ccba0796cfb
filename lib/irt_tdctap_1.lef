VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO irt_tdctap_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN irt_tdctap_1 0 0 ;
  SIZE 8.64 BY 3.78 ;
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
        RECT 0.48 1.24 8.16 1.48 ;
    END
  END BIAS
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4784 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 6.47 1.76 6.7 3.38 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.095 0.52 8.325 3.24 ;
    END
  END Q
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.625 0.52 1.855 3.24 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 8.64 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 8.64 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.155 0.22 0.415 1.07 ;
      RECT 0.155 2.13 0.415 3.56 ;
      RECT 0.395 1.255 0.825 1.465 ;
      RECT 1.115 0.52 1.275 1.71 ;
      RECT 1.115 1.71 1.415 1.97 ;
      RECT 1.115 1.97 1.275 3.24 ;
      RECT 2.085 0.22 2.345 1.07 ;
      RECT 2.085 2.13 2.345 3.56 ;
      RECT 2.645 0.52 2.805 1.76 ;
      RECT 2.645 1.76 3.485 1.92 ;
      RECT 2.645 1.92 2.805 3.24 ;
      RECT 3.105 0.22 3.365 1.07 ;
      RECT 3.105 2.13 3.365 3.56 ;
      RECT 3.665 0.52 3.825 1.28 ;
      RECT 3.665 1.28 5.39 1.44 ;
      RECT 4.065 1.44 4.225 3.24 ;
      RECT 4.525 0.22 4.785 1.07 ;
      RECT 4.525 2.13 4.785 3.56 ;
      RECT 5.085 1.76 5.73 1.92 ;
      RECT 5.085 1.92 5.245 3.24 ;
      RECT 5.23 1.23 5.39 1.28 ;
      RECT 5.23 1.44 5.39 1.49 ;
      RECT 5.57 0.52 5.73 1.28 ;
      RECT 5.57 1.28 6.895 1.44 ;
      RECT 5.57 1.44 5.73 1.76 ;
      RECT 6.03 0.22 6.29 1.07 ;
      RECT 6.03 2.13 6.29 3.56 ;
      RECT 6.29 1.76 6.47 1.92 ;
      RECT 6.735 1.23 6.895 1.28 ;
      RECT 6.735 1.44 6.895 1.49 ;
      RECT 7.075 0.52 7.235 1.76 ;
      RECT 7.075 1.76 7.915 1.92 ;
      RECT 7.075 1.92 7.235 3.24 ;
      RECT 7.535 0.22 7.795 1.07 ;
      RECT 7.535 2.13 7.795 3.56 ;
    LAYER Metal2 ;
      RECT 0 1.24 0.48 1.48 ;
      RECT 8.16 1.24 8.64 1.48 ;
  END
END irt_tdctap_1

END LIBRARY
