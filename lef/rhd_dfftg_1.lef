VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rhd_dfftg_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rhd_dfftg_1 0 0 ;
  SIZE 12.96 BY 5.04 ;
  SYMMETRY X Y ;
  SITE rhdSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 10.91 3.365 11.07 4.6 ;
        RECT 10.885 3.075 11.095 3.365 ;
        RECT 10.91 1.205 11.07 3.075 ;
        RECT 10.885 0.915 11.095 1.205 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.09 1.45 1.25 4.6 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 12.11 0.62 12.27 4.6 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 2.6 0.25 4.82 ;
        RECT 0.69 3.47 0.85 4.82 ;
        RECT 3.89 3.47 4.05 4.82 ;
        RECT 6 2.6 6.16 4.82 ;
        RECT 9.2 3.47 9.36 4.82 ;
        RECT 11.31 3.47 11.47 4.82 ;
        RECT 0 4.82 12.71 5.26 ;
        RECT 12.71 2.6 12.96 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.69 0.22 0.85 1.22 ;
        RECT 3.89 0.22 4.05 1.22 ;
        RECT 9.2 0.22 9.36 1.22 ;
        RECT 11.31 0.22 11.47 1.22 ;
        RECT 0 0.22 0.25 2.08 ;
        RECT 6 0.22 6.16 2.08 ;
        RECT 12.71 -0.22 12.96 2.08 ;
        RECT 0 -0.22 12.71 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.89 0.795 2.05 1.71 ;
      RECT 1.865 0.505 2.075 0.795 ;
      RECT 2.69 1.205 2.85 1.71 ;
      RECT 2.665 0.915 2.875 1.205 ;
      RECT 7.2 1.205 7.36 1.71 ;
      RECT 7.175 0.915 7.385 1.205 ;
      RECT 8 0.795 8.16 1.71 ;
      RECT 7.975 0.505 8.185 0.795 ;
      RECT 3.49 2.135 3.65 3.23 ;
      RECT 3.465 1.845 3.675 2.135 ;
      RECT 3.49 1.45 3.65 1.845 ;
      RECT 4.29 2.135 4.45 3.23 ;
      RECT 4.265 1.845 4.475 2.135 ;
      RECT 4.29 1.45 4.45 1.845 ;
      RECT 5.6 2.545 5.76 3.23 ;
      RECT 5.575 2.255 5.785 2.545 ;
      RECT 5.6 1.45 5.76 2.255 ;
      RECT 8.8 2.955 8.96 3.23 ;
      RECT 8.775 2.665 8.985 2.955 ;
      RECT 8.8 1.45 8.96 2.665 ;
      RECT 9.6 2.955 9.76 3.23 ;
      RECT 9.575 2.665 9.785 2.955 ;
      RECT 9.6 1.45 9.76 2.665 ;
      RECT 11.71 2.955 11.87 3.23 ;
      RECT 11.685 2.665 11.895 2.955 ;
      RECT 11.71 1.45 11.87 2.665 ;
      RECT 1.89 3.365 2.05 3.58 ;
      RECT 1.865 3.075 2.075 3.365 ;
      RECT 1.89 2.97 2.05 3.075 ;
      RECT 8 3.365 8.16 3.58 ;
      RECT 7.975 3.075 8.185 3.365 ;
      RECT 8 2.97 8.16 3.075 ;
      RECT 2.665 3.485 2.875 3.775 ;
      RECT 2.69 2.97 2.85 3.485 ;
      RECT 7.175 3.485 7.385 3.775 ;
      RECT 7.2 2.97 7.36 3.485 ;
      RECT 1.49 0.62 1.65 4.41 ;
      RECT 2.29 1.725 2.45 4.41 ;
      RECT 2.265 1.435 2.475 1.725 ;
      RECT 2.29 0.62 2.45 1.435 ;
      RECT 3.09 2.545 3.25 4.41 ;
      RECT 3.065 2.255 3.275 2.545 ;
      RECT 3.09 0.62 3.25 2.255 ;
      RECT 4.69 2.545 4.85 4.41 ;
      RECT 4.665 2.255 4.875 2.545 ;
      RECT 4.69 0.62 4.85 2.255 ;
      RECT 5.2 2.955 5.36 4.41 ;
      RECT 5.175 2.665 5.385 2.955 ;
      RECT 5.2 0.62 5.36 2.665 ;
      RECT 6.8 2.135 6.96 4.41 ;
      RECT 6.775 1.845 6.985 2.135 ;
      RECT 6.8 0.62 6.96 1.845 ;
      RECT 7.6 2.545 7.76 4.41 ;
      RECT 7.575 2.255 7.785 2.545 ;
      RECT 7.6 0.62 7.76 2.255 ;
      RECT 8.4 2.545 8.56 4.41 ;
      RECT 8.375 2.255 8.585 2.545 ;
      RECT 8.4 0.62 8.56 2.255 ;
      RECT 10 2.545 10.16 4.41 ;
      RECT 9.975 2.255 10.185 2.545 ;
      RECT 10 0.62 10.16 2.255 ;
      RECT 10.51 3.775 10.67 4.41 ;
      RECT 10.485 3.485 10.695 3.775 ;
      RECT 10.51 0.795 10.67 3.485 ;
      RECT 10.485 0.505 10.695 0.795 ;
      RECT 6.4 1.725 6.56 4.6 ;
      RECT 6.375 1.435 6.585 1.725 ;
    LAYER Metal2 ;
      RECT 1.825 0.55 10.735 0.75 ;
      RECT 2.625 0.96 11.135 1.16 ;
      RECT 2.225 1.48 6.625 1.68 ;
      RECT 3.425 1.89 7.025 2.09 ;
      RECT 3.025 2.3 4.915 2.5 ;
      RECT 5.535 2.3 7.825 2.5 ;
      RECT 8.335 2.3 10.225 2.5 ;
      RECT 5.135 2.71 11.935 2.91 ;
      RECT 1.825 3.12 11.135 3.32 ;
      RECT 2.625 3.53 10.735 3.73 ;
  END
END rhd_dfftg_1

END LIBRARY
