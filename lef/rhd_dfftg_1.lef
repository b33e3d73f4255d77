# Written by layout/lef.py (`make lef`) from the built GDS. Do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rhd_dfftg_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rhd_dfftg_1 0 0 ;
  SIZE 11.04 BY 5.04 ;
  SYMMETRY X Y ;
  SITE rhdSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 9.09 2.955 9.25 4.6 ;
        RECT 9.065 2.665 9.275 2.955 ;
        RECT 9.09 1.305 9.25 2.665 ;
        RECT 9.065 1.015 9.275 1.305 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.87 1.45 1.03 4.6 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 10.29 0.62 10.45 4.6 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.09 2.6 0.25 4.82 ;
        RECT 0.47 3.47 0.63 4.82 ;
        RECT 3.67 3.47 3.83 4.82 ;
        RECT 4.98 3.47 5.14 4.82 ;
        RECT 8.18 3.47 8.34 4.82 ;
        RECT 9.49 3.47 9.65 4.82 ;
        RECT 0 4.82 11.04 5.26 ;
        RECT 10.79 2.6 10.95 4.82 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.47 0.22 0.63 1.22 ;
        RECT 3.67 0.22 3.83 1.22 ;
        RECT 4.98 0.22 5.14 1.22 ;
        RECT 8.18 0.22 8.34 1.22 ;
        RECT 9.49 0.22 9.65 1.22 ;
        RECT 0.09 0.22 0.25 2.08 ;
        RECT 10.79 0.22 10.95 2.08 ;
        RECT 0 -0.22 11.04 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.67 0.695 1.83 1.71 ;
      RECT 1.645 0.405 1.855 0.695 ;
      RECT 2.47 1.305 2.63 1.71 ;
      RECT 2.445 1.015 2.655 1.305 ;
      RECT 6.18 1.305 6.34 1.71 ;
      RECT 6.155 1.015 6.365 1.305 ;
      RECT 6.98 0.695 7.14 1.71 ;
      RECT 6.955 0.405 7.165 0.695 ;
      RECT 1.67 2.955 1.83 3.23 ;
      RECT 1.645 2.665 1.855 2.955 ;
      RECT 3.27 2.135 3.43 3.23 ;
      RECT 3.245 1.845 3.455 2.135 ;
      RECT 3.27 1.45 3.43 1.845 ;
      RECT 4.58 2.545 4.74 3.23 ;
      RECT 4.555 2.255 4.765 2.545 ;
      RECT 4.58 1.45 4.74 2.255 ;
      RECT 6.98 2.955 7.14 3.23 ;
      RECT 6.955 2.665 7.165 2.955 ;
      RECT 2.445 3.485 2.655 3.775 ;
      RECT 2.47 2.97 2.63 3.485 ;
      RECT 6.155 3.485 6.365 3.775 ;
      RECT 6.18 2.97 6.34 3.485 ;
      RECT 1.27 0.62 1.43 4.41 ;
      RECT 2.07 1.725 2.23 4.41 ;
      RECT 2.045 1.435 2.255 1.725 ;
      RECT 2.07 0.62 2.23 1.435 ;
      RECT 2.87 0.62 3.03 4.41 ;
      RECT 4.18 3.365 4.34 4.41 ;
      RECT 4.155 3.075 4.365 3.365 ;
      RECT 4.18 0.62 4.34 3.075 ;
      RECT 5.78 2.135 5.94 4.41 ;
      RECT 5.755 1.845 5.965 2.135 ;
      RECT 5.78 0.62 5.94 1.845 ;
      RECT 6.58 2.545 6.74 4.41 ;
      RECT 6.555 2.255 6.765 2.545 ;
      RECT 6.58 0.62 6.74 2.255 ;
      RECT 7.38 0.62 7.54 4.41 ;
      RECT 8.69 3.775 8.85 4.41 ;
      RECT 8.665 3.485 8.875 3.775 ;
      RECT 8.69 0.695 8.85 3.485 ;
      RECT 8.665 0.405 8.875 0.695 ;
      RECT 5.38 1.725 5.54 4.6 ;
      RECT 5.355 1.435 5.565 1.725 ;
      RECT 7.78 3.365 7.94 4.6 ;
      RECT 7.755 3.075 7.965 3.365 ;
      RECT 7.78 1.45 7.94 3.075 ;
      RECT 9.89 3.365 10.05 4.6 ;
      RECT 9.865 3.075 10.075 3.365 ;
      RECT 9.89 1.45 10.05 3.075 ;
    LAYER Metal2 ;
      RECT 1.605 0.45 8.915 0.65 ;
      RECT 2.405 1.06 9.315 1.26 ;
      RECT 2.005 1.48 5.605 1.68 ;
      RECT 3.205 1.89 6.005 2.09 ;
      RECT 4.515 2.3 6.805 2.5 ;
      RECT 1.605 2.71 9.315 2.91 ;
      RECT 4.115 3.12 10.115 3.32 ;
      RECT 2.405 3.53 8.915 3.73 ;
  END
END rhd_dfftg_1

END LIBRARY
