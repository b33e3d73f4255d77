# Written by layout/lef.py (`make lef`) from the built GDS. Do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rhd_div2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rhd_div2_1 0 0 ;
  SIZE 7.2 BY 5.04 ;
  SYMMETRY X Y ;
  SITE rhdSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.47 2.545 2.63 4.6 ;
        RECT 2.445 2.255 2.655 2.545 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.47 3.365 0.63 4.6 ;
        RECT 0.445 3.075 0.655 3.365 ;
        RECT 0.47 0.61 0.63 3.075 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.09 2.6 0.25 4.82 ;
        RECT 1.27 3.47 1.43 4.82 ;
        RECT 4.18 3.47 4.34 4.82 ;
        RECT 6.58 3.34 6.74 4.82 ;
        RECT 0 4.82 7.2 5.26 ;
        RECT 6.95 2.6 7.11 4.82 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.27 0.22 1.43 0.87 ;
        RECT 4.98 0.22 5.14 1.22 ;
        RECT 0.09 0.22 0.25 2.08 ;
        RECT 6.95 0.22 7.11 2.08 ;
        RECT 0 -0.22 7.2 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 4.18 0.62 4.34 1.22 ;
      RECT 5.78 0.62 5.94 1.22 ;
      RECT 2.045 1.015 2.255 1.305 ;
      RECT 2.07 0.61 2.23 1.015 ;
      RECT 6.18 1.305 6.34 1.71 ;
      RECT 6.155 1.015 6.365 1.305 ;
      RECT 3.355 1.845 3.565 2.135 ;
      RECT 3.38 0.62 3.54 1.845 ;
      RECT 6.555 2.665 6.765 2.955 ;
      RECT 6.58 0.62 6.74 2.665 ;
      RECT 0.87 2.135 1.03 3.23 ;
      RECT 0.845 1.845 1.055 2.135 ;
      RECT 0.87 1.45 1.03 1.845 ;
      RECT 1.67 2.135 1.83 3.23 ;
      RECT 1.645 1.845 1.855 2.135 ;
      RECT 1.67 1.45 1.83 1.845 ;
      RECT 3.78 2.545 3.94 3.23 ;
      RECT 3.755 2.255 3.965 2.545 ;
      RECT 3.78 1.45 3.94 2.255 ;
      RECT 4.58 2.955 4.74 3.23 ;
      RECT 4.555 2.665 4.765 2.955 ;
      RECT 4.58 1.45 4.74 2.665 ;
      RECT 5.38 2.545 5.54 3.23 ;
      RECT 5.355 2.255 5.565 2.545 ;
      RECT 5.38 1.45 5.54 2.255 ;
      RECT 6.18 3.365 6.34 3.535 ;
      RECT 6.155 3.075 6.365 3.365 ;
      RECT 6.18 2.97 6.34 3.075 ;
      RECT 5.78 3.34 5.94 3.905 ;
      RECT 2.07 3.47 2.23 4.41 ;
      RECT 2.87 1.305 3.03 4.41 ;
      RECT 2.845 1.015 3.055 1.305 ;
      RECT 3.38 2.955 3.54 4.41 ;
      RECT 3.355 2.665 3.565 2.955 ;
      RECT 4.98 2.135 5.14 4.41 ;
      RECT 4.955 1.845 5.165 2.135 ;
    LAYER Metal2 ;
      RECT 2.005 1.06 6.405 1.26 ;
      RECT 0.805 1.89 5.205 2.09 ;
      RECT 2.405 2.3 5.605 2.5 ;
      RECT 3.315 2.71 6.805 2.91 ;
      RECT 0.405 3.12 6.405 3.32 ;
  END
END rhd_div2_1

END LIBRARY
