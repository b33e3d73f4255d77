# Written by layout/lef.py (`make lef`) from the built GDS. Do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rhd_buf_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rhd_buf_1 0 0 ;
  SIZE 2.4 BY 5.04 ;
  SYMMETRY X Y ;
  SITE rhdSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.59 1.45 0.75 4.6 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.48 0.62 1.64 4.6 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.25 3.39 0.41 3.99 ;
        RECT 0.09 2.6 0.25 4.82 ;
        RECT 1.99 3.47 2.15 4.41 ;
        RECT 0 4.82 2.4 5.26 ;
        RECT 2.15 2.6 2.31 4.82 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.25 0.65 0.41 0.91 ;
        RECT 0.09 0.22 0.25 2.08 ;
        RECT 2.15 0.22 2.31 2.08 ;
        RECT 0 -0.22 2.4 0.22 ;
        RECT 1.99 0.62 2.15 1.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.13 2.97 1.29 3.23 ;
      RECT 1.13 1.45 1.29 1.71 ;
      RECT 0.97 0.65 1.13 3.99 ;
  END
END rhd_buf_1

END LIBRARY
