# Written by layout/lef.py (`make lef`) from the built GDS. Do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rhd_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rhd_inv_1 0 0 ;
  SIZE 1.44 BY 5.04 ;
  SYMMETRY X Y ;
  SITE rhdSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.43 1.45 0.59 3.23 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.76 3.47 0.85 4.41 ;
        RECT 0.85 1.15 1.01 4.6 ;
        RECT 0.76 0.55 1.01 1.15 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.25 3.47 0.41 4.41 ;
        RECT 0.09 2.6 0.25 4.82 ;
        RECT 0 4.82 1.44 5.26 ;
        RECT 1.19 2.6 1.35 4.82 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.25 0.55 0.41 1.15 ;
        RECT 0.09 0.22 0.25 2.08 ;
        RECT 1.19 0.22 1.35 2.08 ;
        RECT 0 -0.22 1.44 0.22 ;
    END
  END VSS
END rhd_inv_1

END LIBRARY
