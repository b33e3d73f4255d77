# Written by layout/lef.py (`make lef`) from the built GDS. Do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rhd_tiehi
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rhd_tiehi 0 0 ;
  SIZE 1.44 BY 5.04 ;
  SYMMETRY X Y ;
  SITE rhdSite ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.76 3.47 0.92 4.6 ;
    END
  END HI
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
        RECT 0.25 0.5 0.41 0.76 ;
        RECT 0.09 0.22 0.25 2.08 ;
        RECT 1.19 0.22 1.35 2.08 ;
        RECT 0 -0.22 1.44 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.76 0.5 0.92 3.23 ;
  END
END rhd_tiehi

END LIBRARY
