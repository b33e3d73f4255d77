# Written by layout/lef.py (`make lef`) from the built GDS. Do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rhd_tap
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  FOREIGN rhd_tap 0 0 ;
  SIZE 0.96 BY 5.04 ;
  SYMMETRY X Y ;
  SITE rhdSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 0.96 5.26 ;
        RECT 0.4 2.6 0.56 4.82 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.4 0.22 0.56 2.08 ;
        RECT 0 -0.22 0.96 0.22 ;
    END
  END VSS
END rhd_tap

END LIBRARY
