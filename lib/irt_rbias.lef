VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO irt_rbias
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN irt_rbias 0 0 ;
  SIZE 48.96 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN BIAS
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.48 1.24 48.48 1.48 ;
    END
  END BIAS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 48.96 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 48.96 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.355 0.74 0.615 3.56 ;
      RECT 2.915 0.74 3.175 1.2 ;
      RECT 5.475 0.74 5.735 1.2 ;
      RECT 8.035 0.74 8.295 1.2 ;
      RECT 10.595 0.74 10.855 1.2 ;
      RECT 10.645 1.2 10.805 1.76 ;
      RECT 10.645 1.76 42.355 1.92 ;
      RECT 13.155 0.74 13.415 1.2 ;
      RECT 15.715 0.74 15.975 1.2 ;
      RECT 18.275 0.74 18.535 1.2 ;
      RECT 20.835 0.74 21.095 1.2 ;
      RECT 23.395 0.22 23.655 1.2 ;
      RECT 24.055 0.22 24.315 1.07 ;
      RECT 25.655 1.255 26.095 1.465 ;
      RECT 27.435 0.22 27.695 1.07 ;
      RECT 29.035 1.255 29.475 1.465 ;
      RECT 30.815 0.22 31.075 1.07 ;
      RECT 32.415 1.255 32.855 1.465 ;
      RECT 34.195 0.22 34.455 1.07 ;
      RECT 35.795 1.255 36.235 1.465 ;
      RECT 37.575 0.22 37.835 1.07 ;
      RECT 39.175 1.255 39.615 1.465 ;
      RECT 40.955 0.22 41.215 1.07 ;
      RECT 42.145 1.255 42.405 1.465 ;
      RECT 42.195 1.465 42.355 1.76 ;
      RECT 43.335 0.44 47.115 0.6 ;
      RECT 43.335 0.6 43.595 1.07 ;
      RECT 44.215 0.91 44.475 3.19 ;
      RECT 45.095 0.6 45.355 1.07 ;
      RECT 45.095 2.13 45.355 3.56 ;
      RECT 45.855 1.76 46.235 1.92 ;
      RECT 45.975 0.91 46.235 1.76 ;
      RECT 45.975 1.92 46.235 3.19 ;
      RECT 46.735 1.255 46.995 1.465 ;
      RECT 46.785 1.465 46.945 1.76 ;
      RECT 46.785 1.76 48.485 1.92 ;
      RECT 46.855 0.6 47.115 1.07 ;
      RECT 47.365 0.22 47.625 1.07 ;
      RECT 47.365 2.13 47.625 3.56 ;
      RECT 47.605 1.255 48.045 1.465 ;
      RECT 48.325 0.52 48.485 1.76 ;
      RECT 48.325 1.92 48.485 3.24 ;
    LAYER Metal2 ;
      RECT 0 1.24 0.48 1.48 ;
      RECT 48.48 1.24 48.96 1.48 ;
  END
END irt_rbias

END LIBRARY
