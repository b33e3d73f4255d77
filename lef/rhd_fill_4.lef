# Written by layout/lef.py (`make lef`) from the built GDS. Do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rhd_fill_4
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN rhd_fill_4 0 0 ;
  SIZE 1.92 BY 5.04 ;
  SYMMETRY X Y ;
  SITE rhdSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.09 2.6 0.25 4.82 ;
        RECT 0 4.82 1.92 5.26 ;
        RECT 1.67 2.6 1.83 4.82 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.09 0.22 0.25 2.08 ;
        RECT 1.67 0.22 1.83 2.08 ;
        RECT 0 -0.22 1.92 0.22 ;
    END
  END VSS
END rhd_fill_4

END LIBRARY
