VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO irt_rbias
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN irt_rbias 0 0 ;
  SIZE 52.8 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN BIAS
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.48 1.24 52.32 1.48 ;
    END
  END BIAS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 52.8 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 52.8 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.355 0.74 0.615 3.56 ;
      RECT 2.915 0.74 3.655 1.2 ;
      RECT 5.955 0.74 6.695 1.2 ;
      RECT 8.995 0.74 9.735 1.2 ;
      RECT 12.035 0.74 12.775 1.2 ;
      RECT 12.325 1.2 12.485 1.76 ;
      RECT 12.325 1.76 46.195 1.92 ;
      RECT 15.075 0.74 15.815 1.2 ;
      RECT 18.115 0.74 18.855 1.2 ;
      RECT 21.155 0.74 21.895 1.2 ;
      RECT 24.195 0.74 24.935 1.2 ;
      RECT 27.235 0.22 27.495 1.2 ;
      RECT 27.895 0.22 28.155 1.07 ;
      RECT 29.495 1.255 29.935 1.465 ;
      RECT 31.275 0.22 31.535 1.07 ;
      RECT 32.875 1.255 33.315 1.465 ;
      RECT 34.655 0.22 34.915 1.07 ;
      RECT 36.255 1.255 36.695 1.465 ;
      RECT 38.035 0.22 38.295 1.07 ;
      RECT 39.635 1.255 40.075 1.465 ;
      RECT 41.415 0.22 41.675 1.07 ;
      RECT 43.015 1.255 43.455 1.465 ;
      RECT 44.795 0.22 45.055 1.07 ;
      RECT 45.985 1.255 46.245 1.465 ;
      RECT 46.035 1.465 46.195 1.76 ;
      RECT 47.175 0.44 50.955 0.6 ;
      RECT 47.175 0.6 47.435 1.07 ;
      RECT 48.055 0.91 48.315 3.19 ;
      RECT 48.935 0.6 49.195 1.07 ;
      RECT 48.935 2.13 49.195 3.56 ;
      RECT 49.695 1.76 50.075 1.92 ;
      RECT 49.815 0.91 50.075 1.76 ;
      RECT 49.815 1.92 50.075 3.19 ;
      RECT 50.575 1.255 50.835 1.465 ;
      RECT 50.625 1.465 50.785 1.76 ;
      RECT 50.625 1.76 52.325 1.92 ;
      RECT 50.695 0.6 50.955 1.07 ;
      RECT 51.205 0.22 51.465 1.07 ;
      RECT 51.205 2.13 51.465 3.56 ;
      RECT 51.445 1.255 51.885 1.465 ;
      RECT 52.165 0.52 52.325 1.76 ;
      RECT 52.165 1.92 52.325 3.24 ;
    LAYER Metal2 ;
      RECT 0 1.24 0.48 1.48 ;
      RECT 52.32 1.24 52.8 1.48 ;
  END
END irt_rbias

END LIBRARY
