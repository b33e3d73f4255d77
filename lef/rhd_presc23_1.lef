# Written by layout/lef.py (`make lef`) from the built GDS. Do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rhd_presc23_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rhd_presc23_1 0 0 ;
  SIZE 15.36 BY 5.04 ;
  SYMMETRY X Y ;
  SITE rhdSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.65 2.745 0.81 4.6 ;
        RECT 0.625 2.455 0.835 2.745 ;
    END
  END CLK
  PIN MC
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.27 1.45 7.43 4.6 ;
    END
  END MC
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 12.58 3.625 12.74 4.6 ;
        RECT 12.555 3.335 12.765 3.625 ;
        RECT 12.58 2.97 12.74 3.335 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.25 3.34 0.41 3.6 ;
        RECT 0.09 2.6 0.25 4.82 ;
        RECT 2.65 3.47 2.81 4.82 ;
        RECT 5.56 2.6 5.72 4.82 ;
        RECT 7.67 3.47 7.83 4.82 ;
        RECT 11.38 3.47 11.54 4.82 ;
        RECT 13.78 3.47 13.94 4.82 ;
        RECT 0 4.82 15.36 5.26 ;
        RECT 15.11 2.6 15.27 4.82 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 6.87 0.22 7.03 0.87 ;
        RECT 9.27 0.22 9.43 0.87 ;
        RECT 2.65 0.22 2.81 1.22 ;
        RECT 12.18 0.22 12.34 1.22 ;
        RECT 0.09 0.22 0.25 2.08 ;
        RECT 5.56 0.22 5.72 2.08 ;
        RECT 15.11 0.22 15.27 2.08 ;
        RECT 0 -0.22 15.36 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 10.045 0.815 10.255 1.105 ;
      RECT 10.07 0.54 10.23 0.815 ;
      RECT 7.67 0.61 7.83 1.18 ;
      RECT 1.85 0.62 2.01 1.22 ;
      RECT 3.45 0.62 3.61 1.22 ;
      RECT 4.25 0.695 4.41 1.22 ;
      RECT 4.225 0.405 4.435 0.695 ;
      RECT 11.38 0.62 11.54 1.22 ;
      RECT 12.98 0.62 13.14 1.22 ;
      RECT 1.025 1.635 1.235 1.925 ;
      RECT 1.05 0.62 1.21 1.635 ;
      RECT 9.645 1.635 9.855 1.925 ;
      RECT 9.67 1.36 9.83 1.635 ;
      RECT 10.555 1.635 10.765 1.925 ;
      RECT 10.58 0.62 10.74 1.635 ;
      RECT 8.445 2.045 8.655 2.335 ;
      RECT 8.47 0.61 8.63 2.045 ;
      RECT 13.355 2.045 13.565 2.335 ;
      RECT 13.38 1.45 13.54 2.045 ;
      RECT 1.425 2.455 1.635 2.745 ;
      RECT 1.45 1.45 1.61 2.455 ;
      RECT 3.025 2.455 3.235 2.745 ;
      RECT 3.05 1.45 3.21 2.455 ;
      RECT 12.555 2.455 12.765 2.745 ;
      RECT 12.58 1.45 12.74 2.455 ;
      RECT 13.755 2.865 13.965 3.155 ;
      RECT 13.78 0.62 13.94 2.865 ;
      RECT 2.25 0.695 2.41 3.23 ;
      RECT 2.225 0.405 2.435 0.695 ;
      RECT 3.85 2.745 4.01 3.23 ;
      RECT 3.825 2.455 4.035 2.745 ;
      RECT 5.16 1.925 5.32 3.23 ;
      RECT 5.135 1.635 5.345 1.925 ;
      RECT 5.16 1.45 5.32 1.635 ;
      RECT 5.96 3.215 6.12 3.23 ;
      RECT 5.935 2.925 6.145 3.215 ;
      RECT 5.96 1.925 6.12 2.925 ;
      RECT 5.935 1.635 6.145 1.925 ;
      RECT 5.96 1.45 6.12 1.635 ;
      RECT 8.07 1.515 8.23 3.23 ;
      RECT 8.045 1.225 8.255 1.515 ;
      RECT 8.87 1.925 9.03 3.23 ;
      RECT 8.845 1.635 9.055 1.925 ;
      RECT 8.87 1.45 9.03 1.635 ;
      RECT 9.67 2.745 9.83 3.23 ;
      RECT 9.645 2.455 9.855 2.745 ;
      RECT 10.98 2.745 11.14 3.23 ;
      RECT 10.955 2.455 11.165 2.745 ;
      RECT 10.98 1.45 11.14 2.455 ;
      RECT 11.78 3.155 11.94 3.23 ;
      RECT 11.755 2.865 11.965 3.155 ;
      RECT 11.78 1.45 11.94 2.865 ;
      RECT 3.05 3.215 3.21 3.49 ;
      RECT 3.025 2.925 3.235 3.215 ;
      RECT 1.425 3.335 1.635 3.625 ;
      RECT 1.45 2.97 1.61 3.335 ;
      RECT 13.355 3.335 13.565 3.625 ;
      RECT 13.38 2.97 13.54 3.335 ;
      RECT 14.155 3.335 14.365 3.625 ;
      RECT 14.18 2.745 14.34 3.335 ;
      RECT 14.155 2.455 14.365 2.745 ;
      RECT 1.05 3.34 1.21 3.905 ;
      RECT 12.98 3.34 13.14 3.905 ;
      RECT 1.85 1.925 2.01 4.41 ;
      RECT 1.825 1.635 2.035 1.925 ;
      RECT 3.45 3.47 3.61 4.41 ;
      RECT 3.85 1.105 4.01 1.71 ;
      RECT 3.825 0.815 4.035 1.105 ;
      RECT 4.25 1.71 4.41 4.41 ;
      RECT 4.01 1.45 4.41 1.71 ;
      RECT 4.76 3.625 4.92 4.41 ;
      RECT 4.735 3.335 4.945 3.625 ;
      RECT 4.76 1.515 4.92 3.335 ;
      RECT 4.735 1.225 4.945 1.515 ;
      RECT 4.76 0.61 4.92 1.225 ;
      RECT 6.36 3.625 6.52 4.41 ;
      RECT 6.335 3.335 6.545 3.625 ;
      RECT 6.36 0.61 6.52 3.335 ;
      RECT 6.87 3.155 7.03 4.41 ;
      RECT 6.845 2.865 7.055 3.155 ;
      RECT 8.47 3.155 8.63 4.41 ;
      RECT 8.445 2.865 8.655 3.155 ;
      RECT 9.27 3.47 9.43 4.41 ;
      RECT 10.07 2.335 10.23 4.41 ;
      RECT 10.045 2.045 10.255 2.335 ;
      RECT 10.58 3.155 10.74 4.41 ;
      RECT 10.555 2.865 10.765 3.155 ;
      RECT 12.18 1.925 12.34 4.41 ;
      RECT 12.155 1.635 12.365 1.925 ;
      RECT 14.58 0.695 14.74 4.41 ;
      RECT 14.555 0.405 14.765 0.695 ;
    LAYER Metal2 ;
      RECT 2.185 0.45 14.805 0.65 ;
      RECT 3.785 0.86 10.295 1.06 ;
      RECT 4.695 1.27 8.295 1.47 ;
      RECT 0.985 1.68 5.385 1.88 ;
      RECT 5.895 1.68 12.405 1.88 ;
      RECT 8.405 2.09 13.605 2.29 ;
      RECT 0.585 2.5 14.405 2.7 ;
      RECT 6.805 2.91 8.695 3.11 ;
      RECT 10.515 2.91 14.005 3.11 ;
      RECT 2.985 2.97 6.185 3.17 ;
      RECT 1.385 3.38 4.985 3.58 ;
      RECT 6.295 3.38 12.805 3.58 ;
      RECT 13.315 3.38 14.405 3.58 ;
  END
END rhd_presc23_1

END LIBRARY
