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
        RECT 2.47 2.135 2.63 4.6 ;
        RECT 2.445 1.845 2.655 2.135 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.47 0.61 0.63 4.6 ;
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
        RECT 4.98 3.47 5.14 4.82 ;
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
      RECT 3.755 1.845 3.965 2.135 ;
      RECT 3.78 1.45 3.94 1.845 ;
      RECT 3.355 2.255 3.565 2.545 ;
      RECT 3.38 0.62 3.54 2.255 ;
      RECT 6.555 2.665 6.765 2.955 ;
      RECT 6.58 0.62 6.74 2.665 ;
      RECT 0.87 2.545 1.03 3.23 ;
      RECT 0.845 2.255 1.055 2.545 ;
      RECT 0.87 1.45 1.03 2.255 ;
      RECT 1.67 2.545 1.83 3.23 ;
      RECT 1.645 2.255 1.855 2.545 ;
      RECT 1.67 1.45 1.83 2.255 ;
      RECT 4.58 2.955 4.74 3.23 ;
      RECT 4.555 2.665 4.765 2.955 ;
      RECT 4.58 1.45 4.74 2.665 ;
      RECT 5.38 2.135 5.54 3.23 ;
      RECT 5.355 1.845 5.565 2.135 ;
      RECT 5.38 1.45 5.54 1.845 ;
      RECT 2.07 3.47 2.23 4.41 ;
      RECT 2.87 1.305 3.03 4.41 ;
      RECT 2.845 1.015 3.055 1.305 ;
      RECT 4.18 2.545 4.34 4.41 ;
      RECT 4.155 2.255 4.365 2.545 ;
      RECT 5.78 2.955 5.94 4.41 ;
      RECT 5.755 2.665 5.965 2.955 ;
    LAYER Metal2 ;
      RECT 2.005 1.06 6.405 1.26 ;
      RECT 2.405 1.89 5.605 2.09 ;
      RECT 0.805 2.3 4.405 2.5 ;
      RECT 4.515 2.71 6.805 2.91 ;
  END
END rhd_div2_1

END LIBRARY
