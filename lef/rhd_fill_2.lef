# Written by layout/lef.py (`make lef`) from the built GDS. Do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rhd_fill_2
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN rhd_fill_2 0 0 ;
  SIZE 0.96 BY 5.04 ;
  SYMMETRY X Y ;
  SITE rhdSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.09 2.6 0.25 4.82 ;
        RECT 0 4.82 0.96 5.26 ;
        RECT 0.71 2.6 0.87 4.82 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.09 0.22 0.25 2.08 ;
        RECT 0.71 0.22 0.87 2.08 ;
        RECT 0 -0.22 0.96 0.22 ;
    END
  END VSS
END rhd_fill_2

END LIBRARY
