VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO irt_dly_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN irt_dly_2 0 0 ;
  SIZE 5.76 BY 3.78 ;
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
        RECT 0.48 1.24 5.28 1.48 ;
    END
  END BIAS
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.875 0.52 5.105 3.24 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 5.76 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 5.76 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.155 0.22 0.415 1.07 ;
      RECT 0.155 2.13 0.415 3.56 ;
      RECT 0.395 1.255 0.835 1.465 ;
      RECT 1.115 0.52 1.275 1.76 ;
      RECT 1.115 1.76 2.455 1.92 ;
      RECT 1.115 1.92 1.275 3.24 ;
      RECT 1.675 0.22 1.935 1.07 ;
      RECT 1.675 2.13 1.935 3.56 ;
      RECT 1.915 1.255 2.355 1.465 ;
      RECT 2.635 0.52 2.795 1.76 ;
      RECT 2.635 1.76 3.575 1.92 ;
      RECT 2.635 1.92 2.795 3.24 ;
      RECT 3.195 0.22 3.455 1.07 ;
      RECT 3.195 2.13 3.455 3.56 ;
      RECT 3.755 0.52 3.915 1.76 ;
      RECT 3.755 1.76 4.695 1.92 ;
      RECT 3.755 1.92 3.915 3.24 ;
      RECT 4.315 0.22 4.575 1.07 ;
      RECT 4.315 2.13 4.575 3.56 ;
      RECT 5.335 0.22 5.595 1.07 ;
      RECT 5.335 2.13 5.595 3.56 ;
    LAYER Metal2 ;
      RECT 0 1.24 0.48 1.48 ;
      RECT 5.28 1.24 5.76 1.48 ;
  END
END irt_dly_2

END LIBRARY
