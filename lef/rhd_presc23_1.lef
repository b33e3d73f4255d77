# Written by layout/lef.py (`make lef`) from the built GDS. Do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rhd_presc23_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rhd_presc23_1 0 0 ;
  SIZE 13.92 BY 5.04 ;
  SYMMETRY X Y ;
  SITE rhdSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.87 3.51 1.03 4.6 ;
        RECT 0.845 3.22 1.055 3.51 ;
        RECT 0.87 1.45 1.03 3.22 ;
    END
  END CLK
  PIN MC
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.98 1.45 7.14 4.6 ;
    END
  END MC
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.87 1.69 3.03 4.6 ;
        RECT 2.845 1.4 3.055 1.69 ;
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
        RECT 3.67 3.47 3.83 4.82 ;
        RECT 6.58 3.47 6.74 4.82 ;
        RECT 8.69 2.6 8.85 4.82 ;
        RECT 12.4 3.47 12.56 4.82 ;
        RECT 0 4.82 13.92 5.26 ;
        RECT 13.67 2.6 13.83 4.82 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 4.98 0.22 5.14 0.87 ;
        RECT 7.38 0.22 7.54 0.87 ;
        RECT 2.07 0.22 2.23 1.22 ;
        RECT 11.6 0.22 11.76 1.22 ;
        RECT 0.09 0.22 0.25 2.08 ;
        RECT 8.69 0.22 8.85 2.08 ;
        RECT 13.67 0.22 13.83 2.08 ;
        RECT 0 -0.22 13.92 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 6.58 0.61 6.74 1.18 ;
      RECT 1.27 0.62 1.43 1.22 ;
      RECT 2.87 0.62 3.03 1.22 ;
      RECT 10.8 0.62 10.96 1.22 ;
      RECT 12.4 0.62 12.56 1.22 ;
      RECT 4.155 1.4 4.365 1.69 ;
      RECT 4.18 0.61 4.34 1.4 ;
      RECT 13.175 1.4 13.385 1.69 ;
      RECT 13.2 0.62 13.36 1.4 ;
      RECT 10.4 1.28 10.56 1.71 ;
      RECT 10.375 0.99 10.585 1.28 ;
      RECT 9.465 1.81 9.675 2.1 ;
      RECT 9.49 1.28 9.65 1.81 ;
      RECT 9.465 0.99 9.675 1.28 ;
      RECT 9.49 0.61 9.65 0.99 ;
      RECT 3.245 1.87 3.455 2.16 ;
      RECT 3.27 1.45 3.43 1.87 ;
      RECT 5.755 1.87 5.965 2.16 ;
      RECT 5.78 0.61 5.94 1.87 ;
      RECT 9.975 2.22 10.185 2.51 ;
      RECT 10 0.62 10.16 2.22 ;
      RECT 0.445 2.34 0.655 2.63 ;
      RECT 0.47 0.62 0.63 2.34 ;
      RECT 4.555 2.34 4.765 2.63 ;
      RECT 4.58 1.45 4.74 2.34 ;
      RECT 3.645 2.81 3.855 3.1 ;
      RECT 3.67 0.62 3.83 2.81 ;
      RECT 1.67 3.1 1.83 3.23 ;
      RECT 1.645 2.81 1.855 3.1 ;
      RECT 1.67 1.45 1.83 2.81 ;
      RECT 3.27 2.63 3.43 3.23 ;
      RECT 3.245 2.34 3.455 2.63 ;
      RECT 5.38 2.63 5.54 3.23 ;
      RECT 5.355 2.34 5.565 2.63 ;
      RECT 5.38 1.45 5.54 2.34 ;
      RECT 6.18 0.695 6.34 3.23 ;
      RECT 6.155 0.405 6.365 0.695 ;
      RECT 8.29 1.69 8.45 3.23 ;
      RECT 8.265 1.4 8.475 1.69 ;
      RECT 9.09 2.63 9.25 3.23 ;
      RECT 9.065 2.34 9.275 2.63 ;
      RECT 9.09 1.45 9.25 2.34 ;
      RECT 12 2.51 12.16 3.23 ;
      RECT 11.975 2.22 12.185 2.51 ;
      RECT 12 1.45 12.16 2.22 ;
      RECT 2.445 3.22 2.655 3.51 ;
      RECT 2.47 1.45 2.63 3.22 ;
      RECT 4.555 3.22 4.765 3.51 ;
      RECT 4.58 2.97 4.74 3.22 ;
      RECT 10.375 3.22 10.585 3.51 ;
      RECT 10.4 2.97 10.56 3.22 ;
      RECT 11.175 3.22 11.385 3.51 ;
      RECT 11.2 1.45 11.36 3.22 ;
      RECT 12.775 3.22 12.985 3.51 ;
      RECT 12.8 1.45 12.96 3.22 ;
      RECT 0.47 3.1 0.63 4.41 ;
      RECT 0.445 2.81 0.655 3.1 ;
      RECT 2.07 2.63 2.23 4.41 ;
      RECT 2.045 2.34 2.255 2.63 ;
      RECT 4.18 2.16 4.34 4.41 ;
      RECT 4.155 1.87 4.365 2.16 ;
      RECT 4.98 3.47 5.14 4.41 ;
      RECT 5.78 3.04 5.94 4.41 ;
      RECT 5.755 2.75 5.965 3.04 ;
      RECT 7.38 3.04 7.54 4.41 ;
      RECT 7.355 2.75 7.565 3.04 ;
      RECT 7.89 0.695 8.05 4.41 ;
      RECT 7.865 0.405 8.075 0.695 ;
      RECT 9.49 3.04 9.65 4.41 ;
      RECT 9.465 2.75 9.675 3.04 ;
      RECT 10 3.04 10.16 4.41 ;
      RECT 9.975 2.75 10.185 3.04 ;
      RECT 10.8 2.1 10.96 4.41 ;
      RECT 10.775 1.81 10.985 2.1 ;
      RECT 11.6 1.69 11.76 4.41 ;
      RECT 11.575 1.4 11.785 1.69 ;
      RECT 13.2 2.51 13.36 4.41 ;
      RECT 13.175 2.22 13.385 2.51 ;
    LAYER Metal2 ;
      RECT 6.115 0.45 8.115 0.65 ;
      RECT 9.425 1.035 10.625 1.235 ;
      RECT 2.805 1.445 4.405 1.645 ;
      RECT 8.225 1.445 13.425 1.645 ;
      RECT 9.425 1.855 11.025 2.055 ;
      RECT 3.205 1.915 6.005 2.115 ;
      RECT 9.935 2.265 13.425 2.465 ;
      RECT 0.405 2.385 9.315 2.585 ;
      RECT 5.715 2.795 7.605 2.995 ;
      RECT 9.425 2.795 10.225 2.995 ;
      RECT 0.405 2.855 3.895 3.055 ;
      RECT 0.805 3.265 13.025 3.465 ;
  END
END rhd_presc23_1

END LIBRARY
