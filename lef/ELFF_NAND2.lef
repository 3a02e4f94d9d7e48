# ELFF_NAND2.lef  written by muster.views.lef from the generated layout
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ELFF_NAND2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ELFF_NAND2 0 0 ;
  SIZE 14.88 BY 3.36 ;
  SYMMETRY X Y ;
  SITE MusterSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.76 2.02 8.02 2.18 ;
        RECT 7.81 1.6 7.97 1.76 ;
        RECT 7.81 2.02 7.97 2.18 ;
        RECT 7.84 1.6 8 1.76 ;
        RECT 8.225 1.6 8.385 1.76 ;
        RECT 8.32 1.6 8.48 1.76 ;
        RECT 7.81 1.6 8 1.76 ;
        RECT 7.81 1.6 7.97 2.18 ;
        RECT 7.84 1.6 8.385 1.76 ;
        RECT 8.225 1.6 8.48 1.76 ;
        RECT 7.775 1.575 8.545 1.785 ;
        RECT 8.015 1.575 8.305 1.785 ;
        RECT 7.97 1.6 8.015 1.76 ;
        RECT 8 1.6 8.015 1.76 ;
        RECT 8.305 1.6 8.32 1.76 ;
        RECT 8 1.6 8.015 1.76 ;
        RECT 7.97 1.6 8.015 1.785 ;
      LAYER Metal2 ;
        RECT 7.8 1.58 8.52 1.78 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.175 1.18 8.435 1.34 ;
        RECT 8.225 1.18 8.385 1.34 ;
        RECT 8.32 1.18 8.48 1.34 ;
        RECT 8.64 1.18 8.8 1.34 ;
        RECT 8.8 1.18 8.96 1.34 ;
        RECT 8.225 1.18 8.48 1.34 ;
        RECT 8.32 1.18 8.8 1.34 ;
        RECT 8.64 1.18 8.96 1.34 ;
        RECT 8.255 1.155 9.025 1.365 ;
        RECT 8.495 1.155 8.785 1.365 ;
        RECT 8.435 1.18 8.495 1.34 ;
        RECT 8.385 1.18 8.495 1.34 ;
        RECT 8.48 1.18 8.64 1.34 ;
        RECT 8.48 1.18 8.64 1.34 ;
        RECT 8.48 1.18 8.495 1.34 ;
        RECT 8.48 1.18 8.64 1.34 ;
        RECT 8.785 1.18 8.8 1.34 ;
        RECT 8.48 1.18 8.64 1.34 ;
        RECT 8.48 1.18 8.495 1.34 ;
      LAYER Metal2 ;
        RECT 8.28 1.16 9 1.36 ;
    END
  END B
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.97 1.18 4.23 1.34 ;
        RECT 8.59 2.02 8.85 2.18 ;
        RECT 13.78 1.6 14.04 1.76 ;
        RECT 4.02 1.18 4.18 1.34 ;
        RECT 4.02 1.6 4.18 1.76 ;
        RECT 4.435 1.6 4.595 1.76 ;
        RECT 4.48 1.6 4.64 1.76 ;
        RECT 4.585 1.6 4.745 1.76 ;
        RECT 4.85 1.6 5.01 1.76 ;
        RECT 4.96 1.6 5.12 1.76 ;
        RECT 8.32 2.02 8.48 2.18 ;
        RECT 8.64 2.02 8.8 2.18 ;
        RECT 9.28 2.02 9.44 2.18 ;
        RECT 9.435 2.02 9.595 2.18 ;
        RECT 9.7 2.02 9.86 2.18 ;
        RECT 9.76 2.02 9.92 2.18 ;
        RECT 9.965 2.02 10.125 2.18 ;
        RECT 10.24 2.02 10.4 2.18 ;
        RECT 10.475 1.6 10.635 1.76 ;
        RECT 10.475 2.02 10.635 2.18 ;
        RECT 10.72 1.6 10.88 1.76 ;
        RECT 10.81 1.6 10.97 1.76 ;
        RECT 11.075 1.6 11.235 1.76 ;
        RECT 11.2 1.6 11.36 1.76 ;
        RECT 11.68 1.6 11.84 1.76 ;
        RECT 11.94 1.6 12.1 1.76 ;
        RECT 12.16 1.6 12.32 1.76 ;
        RECT 12.365 1.6 12.525 1.76 ;
        RECT 12.64 1.6 12.8 1.76 ;
        RECT 12.79 1.6 12.95 1.76 ;
        RECT 13.055 1.6 13.215 1.76 ;
        RECT 13.12 1.6 13.28 1.76 ;
        RECT 13.6 1.6 13.76 1.76 ;
        RECT 13.83 1.6 13.99 1.76 ;
        RECT 4.02 1.18 4.18 1.76 ;
        RECT 4.02 1.6 4.595 1.76 ;
        RECT 4.435 1.6 4.64 1.76 ;
        RECT 4.48 1.6 4.745 1.76 ;
        RECT 4.415 1.575 4.705 1.785 ;
        RECT 4.585 1.6 5.01 1.76 ;
        RECT 4.85 1.6 5.12 1.76 ;
        RECT 8.32 2.02 8.8 2.18 ;
        RECT 9.28 2.02 9.595 2.18 ;
        RECT 9.435 2.02 9.86 2.18 ;
        RECT 9.7 2.02 9.92 2.18 ;
        RECT 9.76 2.02 10.125 2.18 ;
        RECT 9.965 2.02 10.4 2.18 ;
        RECT 10.24 2.02 10.635 2.18 ;
        RECT 10.475 1.6 10.88 1.76 ;
        RECT 10.475 1.6 10.635 2.18 ;
        RECT 10.72 1.6 10.97 1.76 ;
        RECT 10.81 1.6 11.235 1.76 ;
        RECT 11.075 1.6 11.36 1.76 ;
        RECT 11.2 1.6 11.84 1.76 ;
        RECT 11.68 1.6 12.1 1.76 ;
        RECT 11.94 1.6 12.32 1.76 ;
        RECT 12.16 1.6 12.525 1.76 ;
        RECT 12.365 1.6 12.8 1.76 ;
        RECT 12.64 1.6 12.95 1.76 ;
        RECT 12.79 1.6 13.215 1.76 ;
        RECT 13.055 1.6 13.28 1.76 ;
        RECT 13.12 1.6 13.76 1.76 ;
        RECT 13.6 1.6 13.99 1.76 ;
        RECT 8.255 1.995 8.545 2.205 ;
        RECT 9.215 1.995 9.505 2.205 ;
        RECT 4.415 1.575 5.185 1.785 ;
        RECT 8.48 2.02 8.59 2.18 ;
        RECT 8.545 2.02 8.59 2.18 ;
        RECT 13.76 1.6 13.78 1.76 ;
        RECT 13.76 1.6 13.78 1.76 ;
        RECT 4.745 1.6 4.85 1.76 ;
        RECT 4.745 1.6 4.85 1.76 ;
        RECT 4.745 1.6 4.85 1.76 ;
        RECT 4.705 1.6 4.85 1.76 ;
        RECT 8.48 2.02 8.64 2.18 ;
        RECT 8.545 2.02 8.64 2.18 ;
        RECT 9.595 2.02 9.7 2.18 ;
        RECT 9.595 2.02 9.76 2.18 ;
        RECT 9.595 2.02 9.7 2.18 ;
        RECT 9.595 2.02 9.76 2.18 ;
        RECT 9.86 2.02 9.965 2.18 ;
        RECT 9.595 2.02 9.7 2.18 ;
        RECT 9.86 2.02 9.965 2.18 ;
        RECT 9.92 2.02 9.965 2.18 ;
        RECT 9.595 2.02 9.76 2.18 ;
        RECT 9.92 2.02 9.965 2.18 ;
        RECT 10.125 2.02 10.24 2.18 ;
        RECT 9.86 2.02 9.965 2.18 ;
        RECT 9.92 2.02 9.965 2.18 ;
        RECT 10.125 2.02 10.24 2.18 ;
        RECT 10.4 2.02 10.475 2.18 ;
        RECT 10.125 2.02 10.24 2.18 ;
        RECT 10.4 2.02 10.475 2.18 ;
        RECT 10.635 1.6 10.72 1.76 ;
        RECT 10.635 1.6 10.81 1.76 ;
        RECT 10.635 1.6 10.72 1.76 ;
        RECT 10.635 1.6 10.81 1.76 ;
        RECT 10.4 2.02 10.475 2.18 ;
        RECT 10.635 1.6 10.72 1.76 ;
        RECT 10.97 1.6 11.075 1.76 ;
        RECT 10.635 1.6 10.81 1.76 ;
        RECT 10.97 1.6 11.075 1.76 ;
        RECT 10.97 1.6 11.075 1.76 ;
        RECT 11.84 1.6 11.94 1.76 ;
        RECT 11.84 1.6 11.94 1.76 ;
        RECT 12.1 1.6 12.16 1.76 ;
        RECT 11.84 1.6 11.94 1.76 ;
        RECT 12.1 1.6 12.16 1.76 ;
        RECT 12.32 1.6 12.365 1.76 ;
        RECT 12.1 1.6 12.16 1.76 ;
        RECT 12.32 1.6 12.365 1.76 ;
        RECT 12.525 1.6 12.64 1.76 ;
        RECT 12.32 1.6 12.365 1.76 ;
        RECT 12.525 1.6 12.64 1.76 ;
        RECT 12.525 1.6 12.64 1.76 ;
        RECT 12.95 1.6 13.055 1.76 ;
        RECT 12.95 1.6 13.12 1.76 ;
        RECT 12.95 1.6 13.055 1.76 ;
        RECT 12.95 1.6 13.12 1.76 ;
        RECT 12.95 1.6 13.055 1.76 ;
        RECT 12.95 1.6 13.12 1.76 ;
        RECT 13.76 1.6 13.83 1.76 ;
        RECT 13.76 1.6 13.83 1.76 ;
        RECT 4.745 1.6 4.85 1.76 ;
        RECT 4.705 1.6 4.85 1.76 ;
        RECT 9.595 2.02 9.7 2.18 ;
        RECT 9.595 2.02 9.76 2.18 ;
        RECT 9.86 2.02 9.965 2.18 ;
        RECT 9.92 2.02 9.965 2.18 ;
        RECT 10.125 2.02 10.24 2.18 ;
        RECT 10.4 2.02 10.475 2.18 ;
        RECT 10.635 1.6 10.72 1.76 ;
        RECT 10.635 1.6 10.81 1.76 ;
        RECT 10.97 1.6 11.075 1.76 ;
        RECT 11.84 1.6 11.94 1.76 ;
        RECT 12.1 1.6 12.16 1.76 ;
        RECT 12.32 1.6 12.365 1.76 ;
        RECT 12.525 1.6 12.64 1.76 ;
        RECT 12.95 1.6 13.055 1.76 ;
        RECT 12.95 1.6 13.12 1.76 ;
      LAYER Metal2 ;
        RECT 4.46 1.58 4.66 1.78 ;
        RECT 4.94 1.58 5.14 1.78 ;
        RECT 5.42 1.58 5.62 1.78 ;
        RECT 5.9 1.58 6.1 1.78 ;
        RECT 6.38 1.58 6.58 1.78 ;
        RECT 6.86 1.58 7.06 1.78 ;
        RECT 6.86 2 7.06 2.2 ;
        RECT 7.34 2 7.54 2.2 ;
        RECT 7.82 2 8.02 2.2 ;
        RECT 8.3 2 8.5 2.2 ;
        RECT 8.78 2 8.98 2.2 ;
        RECT 9.26 2 9.46 2.2 ;
        RECT 4.415 1.58 4.705 1.78 ;
        RECT 4.46 1.58 5.14 1.78 ;
        RECT 4.94 1.58 5.62 1.78 ;
        RECT 5.42 1.58 6.1 1.78 ;
        RECT 5.9 1.58 6.58 1.78 ;
        RECT 6.38 1.58 7.06 1.78 ;
        RECT 6.86 1.58 7.06 2.2 ;
        RECT 6.86 2 7.54 2.2 ;
        RECT 7.34 2 8.02 2.2 ;
        RECT 7.82 2 8.5 2.2 ;
        RECT 8.255 2 8.545 2.2 ;
        RECT 8.3 2 8.98 2.2 ;
        RECT 8.78 2 9.46 2.2 ;
        RECT 9.215 2 9.505 2.2 ;
        RECT 4.44 1.58 5.16 1.78 ;
    END
  END CLK
  PIN RN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.03 2.02 1.29 2.18 ;
        RECT 6.48 0.76 6.74 0.92 ;
        RECT 11.89 2.02 12.15 2.18 ;
        RECT 1.08 2.02 1.24 2.18 ;
        RECT 1.12 2.02 1.28 2.18 ;
        RECT 1.455 2.02 1.615 2.18 ;
        RECT 1.6 2.02 1.76 2.18 ;
        RECT 6.4 0.76 6.56 0.92 ;
        RECT 6.53 0.76 6.69 0.92 ;
        RECT 11.68 2.02 11.84 2.18 ;
        RECT 11.94 2.02 12.1 2.18 ;
        RECT 1.08 2.02 1.28 2.18 ;
        RECT 1.12 2.02 1.615 2.18 ;
        RECT 1.055 1.995 1.345 2.205 ;
        RECT 1.455 2.02 1.76 2.18 ;
        RECT 6.4 0.76 6.69 0.92 ;
        RECT 11.68 2.02 12.1 2.18 ;
        RECT 6.335 0.735 6.625 0.945 ;
        RECT 11.615 1.995 11.905 2.205 ;
        RECT 1.055 1.995 1.825 2.205 ;
        RECT 1.29 2.02 1.455 2.18 ;
        RECT 1.29 2.02 1.455 2.18 ;
        RECT 11.84 2.02 11.89 2.18 ;
        RECT 1.28 2.02 1.455 2.18 ;
        RECT 1.28 2.02 1.455 2.18 ;
        RECT 1.28 2.02 1.455 2.18 ;
        RECT 1.345 2.02 1.455 2.18 ;
        RECT 11.84 2.02 11.94 2.18 ;
        RECT 11.905 2.02 11.94 2.18 ;
        RECT 1.28 2.02 1.455 2.18 ;
        RECT 1.345 2.02 1.455 2.18 ;
        RECT 6.335 0.735 6.765 0.945 ;
      LAYER Metal2 ;
        RECT 1.1 2 1.3 2.2 ;
        RECT 1.58 2 1.78 2.2 ;
        RECT 1.58 2.42 1.78 2.62 ;
        RECT 1.58 2.84 1.78 3.04 ;
        RECT 2.06 2.84 2.26 3.04 ;
        RECT 2.54 2.84 2.74 3.04 ;
        RECT 3.02 2.84 3.22 3.04 ;
        RECT 3.5 2.84 3.7 3.04 ;
        RECT 3.98 2.84 4.18 3.04 ;
        RECT 4.46 2.84 4.66 3.04 ;
        RECT 4.94 2.84 5.14 3.04 ;
        RECT 5.42 2.84 5.62 3.04 ;
        RECT 5.9 2.84 6.1 3.04 ;
        RECT 6.38 0.32 6.58 0.52 ;
        RECT 6.38 0.74 6.58 0.94 ;
        RECT 6.38 2.84 6.58 3.04 ;
        RECT 6.86 0.32 7.06 0.52 ;
        RECT 6.86 2.84 7.06 3.04 ;
        RECT 7.34 0.32 7.54 0.52 ;
        RECT 7.34 2.84 7.54 3.04 ;
        RECT 7.82 0.32 8.02 0.52 ;
        RECT 7.82 2.84 8.02 3.04 ;
        RECT 8.3 0.32 8.5 0.52 ;
        RECT 8.3 2.84 8.5 3.04 ;
        RECT 8.78 0.32 8.98 0.52 ;
        RECT 8.78 2.84 8.98 3.04 ;
        RECT 9.26 0.32 9.46 0.52 ;
        RECT 9.26 2.84 9.46 3.04 ;
        RECT 9.74 0.32 9.94 0.52 ;
        RECT 9.74 2.84 9.94 3.04 ;
        RECT 10.22 0.32 10.42 0.52 ;
        RECT 10.22 0.74 10.42 0.94 ;
        RECT 10.22 1.16 10.42 1.36 ;
        RECT 10.22 1.58 10.42 1.78 ;
        RECT 10.22 2 10.42 2.2 ;
        RECT 10.22 2.42 10.42 2.62 ;
        RECT 10.22 2.84 10.42 3.04 ;
        RECT 10.7 2.84 10.9 3.04 ;
        RECT 11.18 2 11.38 2.2 ;
        RECT 11.18 2.42 11.38 2.62 ;
        RECT 11.18 2.84 11.38 3.04 ;
        RECT 11.66 2 11.86 2.2 ;
        RECT 1.055 2 1.345 2.2 ;
        RECT 1.1 2 1.78 2.2 ;
        RECT 1.58 2 1.78 2.62 ;
        RECT 1.58 2.42 1.78 3.04 ;
        RECT 1.58 2.84 2.26 3.04 ;
        RECT 2.06 2.84 2.74 3.04 ;
        RECT 2.54 2.84 3.22 3.04 ;
        RECT 3.02 2.84 3.7 3.04 ;
        RECT 3.5 2.84 4.18 3.04 ;
        RECT 3.98 2.84 4.66 3.04 ;
        RECT 4.46 2.84 5.14 3.04 ;
        RECT 4.94 2.84 5.62 3.04 ;
        RECT 5.42 2.84 6.1 3.04 ;
        RECT 5.9 2.84 6.58 3.04 ;
        RECT 6.38 0.32 6.58 0.94 ;
        RECT 6.335 0.74 6.625 0.94 ;
        RECT 6.38 2.84 7.06 3.04 ;
        RECT 6.38 0.32 7.06 0.52 ;
        RECT 6.86 2.84 7.54 3.04 ;
        RECT 6.86 0.32 7.54 0.52 ;
        RECT 7.34 2.84 8.02 3.04 ;
        RECT 7.34 0.32 8.02 0.52 ;
        RECT 7.82 2.84 8.5 3.04 ;
        RECT 7.82 0.32 8.5 0.52 ;
        RECT 8.3 2.84 8.98 3.04 ;
        RECT 8.3 0.32 8.98 0.52 ;
        RECT 8.78 2.84 9.46 3.04 ;
        RECT 8.78 0.32 9.46 0.52 ;
        RECT 9.26 2.84 9.94 3.04 ;
        RECT 9.26 0.32 9.94 0.52 ;
        RECT 9.74 2.84 10.42 3.04 ;
        RECT 9.74 0.32 10.42 0.52 ;
        RECT 10.22 0.32 10.42 0.94 ;
        RECT 10.22 0.74 10.42 1.36 ;
        RECT 10.22 1.16 10.42 1.78 ;
        RECT 10.22 1.58 10.42 2.2 ;
        RECT 10.22 2 10.42 2.62 ;
        RECT 10.22 2.42 10.42 3.04 ;
        RECT 10.22 2.84 10.9 3.04 ;
        RECT 10.7 2.84 11.38 3.04 ;
        RECT 11.18 2 11.86 2.2 ;
        RECT 11.18 2 11.38 2.62 ;
        RECT 11.18 2.42 11.38 3.04 ;
        RECT 11.615 2 11.905 2.2 ;
        RECT 1.08 2 1.8 2.2 ;
    END
  END RN
  PIN QN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.195 0.34 3.455 0.5 ;
        RECT 2.665 2.83 2.925 2.99 ;
        RECT 2.56 2.02 2.72 2.18 ;
        RECT 2.715 2.02 2.875 2.18 ;
        RECT 2.715 2.44 2.875 2.6 ;
        RECT 2.715 2.83 2.875 2.99 ;
        RECT 3.04 1.18 3.2 1.34 ;
        RECT 3.245 0.34 3.405 0.5 ;
        RECT 3.245 0.76 3.405 0.92 ;
        RECT 3.245 1.18 3.405 1.34 ;
        RECT 3.51 1.18 3.67 1.34 ;
        RECT 3.52 1.18 3.68 1.34 ;
        RECT 2.56 2.02 2.875 2.18 ;
        RECT 2.715 2.02 2.875 2.6 ;
        RECT 2.715 2.44 2.875 2.99 ;
        RECT 3.04 1.18 3.405 1.34 ;
        RECT 2.975 1.155 3.265 1.365 ;
        RECT 3.245 0.34 3.405 0.92 ;
        RECT 3.245 0.76 3.405 1.34 ;
        RECT 3.04 1.18 3.405 1.34 ;
        RECT 3.245 1.18 3.67 1.34 ;
        RECT 3.51 1.18 3.68 1.34 ;
        RECT 2.495 1.995 2.785 2.205 ;
        RECT 2.975 1.155 3.745 1.365 ;
        RECT 3.2 1.18 3.245 1.34 ;
        RECT 3.2 1.18 3.245 1.34 ;
        RECT 3.2 1.18 3.245 1.34 ;
        RECT 3.405 1.18 3.51 1.34 ;
        RECT 3.405 1.18 3.52 1.34 ;
        RECT 3.405 1.18 3.51 1.34 ;
        RECT 3.405 1.18 3.51 1.34 ;
        RECT 3.405 1.18 3.51 1.34 ;
        RECT 3.405 1.18 3.51 1.34 ;
        RECT 3.405 1.18 3.52 1.34 ;
        RECT 3.405 1.18 3.52 1.34 ;
        RECT 3.405 1.18 3.52 1.34 ;
        RECT 3.405 1.18 3.51 1.34 ;
        RECT 3.405 1.18 3.51 1.34 ;
        RECT 3.405 1.18 3.51 1.34 ;
      LAYER Metal2 ;
        RECT 2.54 1.58 2.74 1.78 ;
        RECT 2.54 2 2.74 2.2 ;
        RECT 3.02 1.16 3.22 1.36 ;
        RECT 3.02 1.58 3.22 1.78 ;
        RECT 2.975 1.16 3.265 1.36 ;
        RECT 2.54 1.58 2.74 2.2 ;
        RECT 2.495 2 2.785 2.2 ;
        RECT 3.02 1.16 3.22 1.78 ;
        RECT 2.54 1.58 3.22 1.78 ;
        RECT 3 1.16 3.72 1.36 ;
    END
  END QN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.655 2.83 0.915 2.99 ;
        RECT 0.655 2.83 0.915 3.36 ;
        RECT 2.155 2.83 2.415 2.99 ;
        RECT 2.155 2.83 2.415 3.36 ;
        RECT 3.195 2.83 3.455 2.99 ;
        RECT 3.195 2.83 3.455 3.36 ;
        RECT 5.065 2.83 5.325 2.99 ;
        RECT 5.065 2.83 5.325 3.36 ;
        RECT 6.855 2.83 7.115 2.99 ;
        RECT 6.855 2.83 7.115 3.36 ;
        RECT 8.855 2.83 9.115 2.99 ;
        RECT 8.855 2.83 9.115 3.36 ;
        RECT 11.29 2.83 11.55 2.99 ;
        RECT 11.29 2.83 11.55 3.36 ;
        RECT 13.165 2.83 13.425 2.99 ;
        RECT 13.165 2.83 13.425 3.36 ;
        RECT 0 3.21 14.88 3.51 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.655 0.34 0.915 0.5 ;
        RECT 0.655 0 0.915 0.5 ;
        RECT 2.575 0.34 2.835 0.5 ;
        RECT 2.575 0 2.835 0.5 ;
        RECT 5.065 0.34 5.325 0.5 ;
        RECT 5.065 0 5.325 0.5 ;
        RECT 6.215 0.34 6.475 0.5 ;
        RECT 6.215 0 6.475 0.5 ;
        RECT 9.385 0.34 9.645 0.5 ;
        RECT 9.385 0 9.645 0.5 ;
        RECT 11.625 0.34 11.885 0.5 ;
        RECT 11.625 0 11.885 0.5 ;
        RECT 13.515 0.34 13.775 0.5 ;
        RECT 13.515 0 13.775 0.5 ;
        RECT 0 -0.15 14.88 0.15 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.39 1.18 0.65 1.34 ;
        RECT 1.405 2.83 1.665 2.99 ;
        RECT 2.045 0.34 2.305 0.5 ;
        RECT 3.725 2.83 3.985 2.99 ;
        RECT 0.44 1.18 0.6 1.34 ;
        RECT 0.64 1.18 0.8 1.34 ;
        RECT 1.12 2.44 1.28 2.6 ;
        RECT 1.455 2.44 1.615 2.6 ;
        RECT 1.455 2.83 1.615 2.99 ;
        RECT 1.6 0.76 1.76 0.92 ;
        RECT 1.6 2.44 1.76 2.6 ;
        RECT 1.83 0.76 1.99 0.92 ;
        RECT 1.83 2.44 1.99 2.6 ;
        RECT 2.08 0.76 2.24 0.92 ;
        RECT 2.08 2.44 2.24 2.6 ;
        RECT 2.095 0.34 2.255 0.5 ;
        RECT 2.095 0.76 2.255 0.92 ;
        RECT 3.52 2.44 3.68 2.6 ;
        RECT 3.755 2.44 3.915 2.6 ;
        RECT 3.775 2.44 3.935 2.6 ;
        RECT 3.775 2.83 3.935 2.99 ;
        RECT 0.44 1.18 0.8 1.34 ;
        RECT 1.055 2.415 1.345 2.625 ;
        RECT 1.12 2.44 1.615 2.6 ;
        RECT 1.455 2.44 1.76 2.6 ;
        RECT 1.455 2.44 1.615 2.99 ;
        RECT 1.6 0.76 1.99 0.92 ;
        RECT 1.6 2.44 1.99 2.6 ;
        RECT 1.83 0.76 2.24 0.92 ;
        RECT 1.83 2.44 2.24 2.6 ;
        RECT 2.08 0.76 2.255 0.92 ;
        RECT 2.015 2.415 2.305 2.625 ;
        RECT 2.095 0.34 2.255 0.92 ;
        RECT 3.52 2.44 3.915 2.6 ;
        RECT 3.755 2.44 3.935 2.6 ;
        RECT 3.775 2.44 3.935 2.99 ;
        RECT 0.575 1.155 0.865 1.365 ;
        RECT 1.535 0.735 1.825 0.945 ;
        RECT 3.455 2.415 3.745 2.625 ;
        RECT 0.6 1.18 0.64 1.34 ;
        RECT 1.28 2.44 1.455 2.6 ;
        RECT 1.28 2.44 1.455 2.6 ;
        RECT 1.28 2.44 1.455 2.6 ;
        RECT 1.345 2.44 1.455 2.6 ;
        RECT 1.76 0.76 1.83 0.92 ;
        RECT 1.76 0.76 1.83 0.92 ;
        RECT 1.76 2.44 1.83 2.6 ;
        RECT 1.76 2.44 1.83 2.6 ;
        RECT 1.99 0.76 2.08 0.92 ;
        RECT 1.99 0.76 2.095 0.92 ;
        RECT 1.99 0.76 2.08 0.92 ;
        RECT 1.99 0.76 2.095 0.92 ;
        RECT 1.825 0.76 1.83 0.92 ;
        RECT 1.99 2.44 2.08 2.6 ;
        RECT 1.76 2.44 1.83 2.6 ;
        RECT 1.99 2.44 2.015 2.6 ;
        RECT 1.99 0.76 2.08 0.92 ;
        RECT 1.99 2.44 2.08 2.6 ;
        RECT 1.99 0.76 2.095 0.92 ;
        RECT 3.68 2.44 3.755 2.6 ;
        RECT 3.68 2.44 3.775 2.6 ;
        RECT 3.68 2.44 3.755 2.6 ;
        RECT 3.68 2.44 3.775 2.6 ;
        RECT 3.745 2.44 3.755 2.6 ;
        RECT 3.745 2.44 3.775 2.6 ;
        RECT 1.345 2.44 1.455 2.6 ;
        RECT 1.345 2.44 1.455 2.625 ;
        RECT 1.76 2.44 1.83 2.6 ;
        RECT 1.99 0.76 2.08 0.92 ;
        RECT 1.99 0.76 2.095 0.92 ;
        RECT 1.99 2.44 2.015 2.6 ;
        RECT 1.825 0.76 1.83 0.92 ;
        RECT 3.745 2.44 3.755 2.6 ;
        RECT 3.745 2.44 3.775 2.625 ;
        RECT 1.78 1.18 2.04 1.34 ;
        RECT 2.93 1.6 3.19 1.76 ;
        RECT 0.125 0.34 0.385 0.5 ;
        RECT 0.125 2.83 0.385 2.99 ;
        RECT 0.175 0.34 0.335 0.5 ;
        RECT 0.175 0.76 0.335 0.92 ;
        RECT 0.175 2.02 0.335 2.18 ;
        RECT 0.175 2.44 0.335 2.6 ;
        RECT 0.175 2.83 0.335 2.99 ;
        RECT 0.44 0.76 0.6 0.92 ;
        RECT 0.44 2.02 0.6 2.18 ;
        RECT 0.64 0.76 0.8 0.92 ;
        RECT 0.64 1.6 0.8 1.76 ;
        RECT 0.64 2.02 0.8 2.18 ;
        RECT 1.08 0.76 1.24 0.92 ;
        RECT 1.08 1.18 1.24 1.34 ;
        RECT 1.08 1.6 1.24 1.76 ;
        RECT 1.12 1.18 1.28 1.34 ;
        RECT 1.455 1.18 1.615 1.34 ;
        RECT 1.6 1.18 1.76 1.34 ;
        RECT 1.83 1.18 1.99 1.34 ;
        RECT 1.83 1.6 1.99 1.76 ;
        RECT 2.08 1.6 2.24 1.76 ;
        RECT 2.095 1.6 2.255 1.76 ;
        RECT 2.36 1.6 2.52 1.76 ;
        RECT 2.56 1.6 2.72 1.76 ;
        RECT 2.715 1.6 2.875 1.76 ;
        RECT 2.98 1.6 3.14 1.76 ;
        RECT 0.175 0.34 0.335 0.92 ;
        RECT 0.175 0.76 0.6 0.92 ;
        RECT 0.175 2.02 0.335 2.6 ;
        RECT 0.175 2.44 0.335 2.99 ;
        RECT 0.44 0.76 0.8 0.92 ;
        RECT 0.175 2.02 0.6 2.18 ;
        RECT 0.64 0.76 1.24 0.92 ;
        RECT 0.64 1.6 0.8 2.18 ;
        RECT 0.44 2.02 0.8 2.18 ;
        RECT 1.08 0.76 1.24 1.34 ;
        RECT 1.08 1.18 1.24 1.76 ;
        RECT 1.08 1.18 1.28 1.34 ;
        RECT 0.64 1.6 1.24 1.76 ;
        RECT 1.12 1.18 1.615 1.34 ;
        RECT 1.455 1.18 1.76 1.34 ;
        RECT 1.6 1.18 1.99 1.34 ;
        RECT 1.83 1.18 1.99 1.76 ;
        RECT 1.83 1.6 2.24 1.76 ;
        RECT 2.08 1.6 2.255 1.76 ;
        RECT 2.095 1.6 2.52 1.76 ;
        RECT 2.36 1.6 2.72 1.76 ;
        RECT 2.56 1.6 2.875 1.76 ;
        RECT 2.715 1.6 3.14 1.76 ;
        RECT 1.615 1.18 1.78 1.34 ;
        RECT 1.76 1.18 1.78 1.34 ;
        RECT 1.615 1.18 1.78 1.34 ;
        RECT 1.76 1.18 1.78 1.34 ;
        RECT 2.875 1.6 2.93 1.76 ;
        RECT 2.875 1.6 2.93 1.76 ;
        RECT 0.335 0.76 0.44 0.92 ;
        RECT 0.335 0.76 0.44 0.92 ;
        RECT 0.335 2.02 0.44 2.18 ;
        RECT 0.335 2.02 0.44 2.18 ;
        RECT 0.6 0.76 0.64 0.92 ;
        RECT 0.335 0.76 0.44 0.92 ;
        RECT 0.6 0.76 0.64 0.92 ;
        RECT 0.6 2.02 0.64 2.18 ;
        RECT 0.335 2.02 0.44 2.18 ;
        RECT 0.6 2.02 0.64 2.18 ;
        RECT 0.6 0.76 0.64 0.92 ;
        RECT 0.6 2.02 0.64 2.18 ;
        RECT 1.28 1.18 1.455 1.34 ;
        RECT 1.28 1.18 1.455 1.34 ;
        RECT 1.28 1.18 1.455 1.34 ;
        RECT 1.76 1.18 1.83 1.34 ;
        RECT 1.76 1.18 1.83 1.34 ;
        RECT 1.76 1.18 1.83 1.34 ;
        RECT 1.99 1.6 2.08 1.76 ;
        RECT 1.99 1.6 2.095 1.76 ;
        RECT 1.99 1.6 2.08 1.76 ;
        RECT 1.99 1.6 2.095 1.76 ;
        RECT 2.24 1.6 2.36 1.76 ;
        RECT 1.99 1.6 2.08 1.76 ;
        RECT 2.24 1.6 2.36 1.76 ;
        RECT 2.255 1.6 2.36 1.76 ;
        RECT 1.99 1.6 2.095 1.76 ;
        RECT 2.255 1.6 2.36 1.76 ;
        RECT 2.52 1.6 2.56 1.76 ;
        RECT 2.24 1.6 2.36 1.76 ;
        RECT 2.255 1.6 2.36 1.76 ;
        RECT 2.52 1.6 2.56 1.76 ;
        RECT 2.52 1.6 2.56 1.76 ;
        RECT 2.875 1.6 2.98 1.76 ;
        RECT 2.875 1.6 2.98 1.76 ;
        RECT 0.335 0.76 0.44 0.92 ;
        RECT 0.6 0.76 0.64 0.92 ;
        RECT 0.335 2.02 0.44 2.18 ;
        RECT 0.6 2.02 0.64 2.18 ;
        RECT 1.28 1.18 1.455 1.34 ;
        RECT 1.76 1.18 1.83 1.34 ;
        RECT 1.99 1.6 2.08 1.76 ;
        RECT 1.99 1.6 2.095 1.76 ;
        RECT 2.24 1.6 2.36 1.76 ;
        RECT 2.255 1.6 2.36 1.76 ;
        RECT 2.52 1.6 2.56 1.76 ;
        RECT 2.31 1.18 2.57 1.34 ;
        RECT 7.23 1.18 7.49 1.34 ;
        RECT 5.595 0.34 5.855 0.5 ;
        RECT 5.595 2.83 5.855 2.99 ;
        RECT 2.36 1.18 2.52 1.34 ;
        RECT 2.56 0.76 2.72 0.92 ;
        RECT 2.56 1.18 2.72 1.34 ;
        RECT 5.44 0.76 5.6 0.92 ;
        RECT 5.645 0.34 5.805 0.5 ;
        RECT 5.645 0.76 5.805 0.92 ;
        RECT 5.645 1.6 5.805 1.76 ;
        RECT 5.645 2.02 5.805 2.18 ;
        RECT 5.645 2.44 5.805 2.6 ;
        RECT 5.645 2.83 5.805 2.99 ;
        RECT 5.92 0.76 6.08 0.92 ;
        RECT 5.92 1.18 6.08 1.34 ;
        RECT 5.92 1.6 6.08 1.76 ;
        RECT 6.155 1.18 6.315 1.34 ;
        RECT 6.4 1.18 6.56 1.34 ;
        RECT 6.53 1.18 6.69 1.34 ;
        RECT 6.88 1.18 7.04 1.34 ;
        RECT 7.28 1.18 7.44 1.34 ;
        RECT 2.56 0.76 2.72 1.34 ;
        RECT 2.36 1.18 2.72 1.34 ;
        RECT 5.375 0.735 5.665 0.945 ;
        RECT 5.645 0.34 5.805 0.92 ;
        RECT 5.44 0.76 5.805 0.92 ;
        RECT 5.645 0.76 6.08 0.92 ;
        RECT 5.645 1.6 5.805 2.18 ;
        RECT 5.645 2.02 5.805 2.6 ;
        RECT 5.645 2.44 5.805 2.99 ;
        RECT 5.92 0.76 6.08 1.34 ;
        RECT 5.92 1.18 6.08 1.76 ;
        RECT 5.92 1.18 6.315 1.34 ;
        RECT 5.645 1.6 6.08 1.76 ;
        RECT 6.155 1.18 6.56 1.34 ;
        RECT 6.4 1.18 6.69 1.34 ;
        RECT 6.53 1.18 7.04 1.34 ;
        RECT 6.88 1.18 7.44 1.34 ;
        RECT 2.495 0.735 2.785 0.945 ;
        RECT 2.52 1.18 2.56 1.34 ;
        RECT 2.52 1.18 2.56 1.34 ;
        RECT 5.6 0.76 5.645 0.92 ;
        RECT 5.6 0.76 5.645 0.92 ;
        RECT 5.6 0.76 5.645 0.92 ;
        RECT 5.805 0.76 5.92 0.92 ;
        RECT 5.805 0.76 5.92 0.92 ;
        RECT 5.805 1.6 5.92 1.76 ;
        RECT 5.805 1.6 5.92 1.76 ;
        RECT 5.805 0.76 5.92 0.92 ;
        RECT 5.805 0.76 5.92 0.92 ;
        RECT 6.08 1.18 6.155 1.34 ;
        RECT 6.08 1.18 6.155 1.34 ;
        RECT 5.805 1.6 5.92 1.76 ;
        RECT 6.315 1.18 6.4 1.34 ;
        RECT 6.08 1.18 6.155 1.34 ;
        RECT 6.08 1.18 6.155 1.34 ;
        RECT 6.315 1.18 6.4 1.34 ;
        RECT 6.315 1.18 6.4 1.34 ;
        RECT 5.805 0.76 5.92 0.92 ;
        RECT 5.805 0.76 5.92 0.92 ;
        RECT 5.805 1.6 5.92 1.76 ;
        RECT 6.08 1.18 6.155 1.34 ;
        RECT 6.08 1.18 6.155 1.34 ;
        RECT 6.315 1.18 6.4 1.34 ;
        RECT 3.46 1.6 3.72 1.76 ;
        RECT 3.705 0.34 3.965 0.5 ;
        RECT 4.535 2.83 4.795 2.99 ;
        RECT 3.51 1.6 3.67 1.76 ;
        RECT 3.52 1.6 3.68 1.76 ;
        RECT 3.755 0.34 3.915 0.5 ;
        RECT 3.755 0.76 3.915 0.92 ;
        RECT 3.775 0.76 3.935 0.92 ;
        RECT 4 0.76 4.16 0.92 ;
        RECT 4.48 2.44 4.64 2.6 ;
        RECT 4.585 2.44 4.745 2.6 ;
        RECT 4.585 2.83 4.745 2.99 ;
        RECT 3.51 1.6 3.68 1.76 ;
        RECT 3.755 0.34 3.915 0.92 ;
        RECT 3.755 0.76 3.935 0.92 ;
        RECT 3.775 0.76 4.16 0.92 ;
        RECT 3.935 0.735 4.225 0.945 ;
        RECT 4.48 2.44 4.745 2.6 ;
        RECT 4.585 2.44 4.745 2.99 ;
        RECT 3.455 1.575 3.745 1.785 ;
        RECT 4.415 2.415 4.705 2.625 ;
        RECT 3.915 0.76 4 0.92 ;
        RECT 3.915 0.76 3.935 0.92 ;
        RECT 3.935 0.76 4 0.92 ;
        RECT 3.915 0.76 4 0.92 ;
        RECT 3.935 0.76 4 0.92 ;
        RECT 3.915 0.735 3.935 0.92 ;
        RECT 3.385 1.575 3.815 1.785 ;
        RECT 4.385 2.02 4.645 2.18 ;
        RECT 9.385 2.83 9.645 2.99 ;
        RECT 9.915 0.34 10.175 0.5 ;
        RECT 4.435 2.02 4.595 2.18 ;
        RECT 4.48 2.02 4.64 2.18 ;
        RECT 9.435 2.44 9.595 2.6 ;
        RECT 9.435 2.83 9.595 2.99 ;
        RECT 9.7 2.44 9.86 2.6 ;
        RECT 9.76 0.76 9.92 0.92 ;
        RECT 9.76 2.44 9.92 2.6 ;
        RECT 9.965 0.34 10.125 0.5 ;
        RECT 9.965 0.76 10.125 0.92 ;
        RECT 4.435 2.02 4.64 2.18 ;
        RECT 9.435 2.44 9.86 2.6 ;
        RECT 9.435 2.44 9.595 2.99 ;
        RECT 9.7 2.44 9.92 2.6 ;
        RECT 9.76 0.76 10.125 0.92 ;
        RECT 9.695 2.415 9.985 2.625 ;
        RECT 9.965 0.34 10.125 0.92 ;
        RECT 4.415 1.995 4.705 2.205 ;
        RECT 9.695 0.735 9.985 0.945 ;
        RECT 9.595 2.44 9.7 2.6 ;
        RECT 9.595 2.44 9.76 2.6 ;
        RECT 9.595 2.44 9.7 2.6 ;
        RECT 9.595 2.44 9.695 2.6 ;
        RECT 9.595 2.44 9.7 2.6 ;
        RECT 9.92 0.76 9.965 0.92 ;
        RECT 9.92 0.76 9.965 0.92 ;
        RECT 9.595 2.44 9.76 2.6 ;
        RECT 9.595 2.44 9.7 2.6 ;
        RECT 9.595 2.44 9.695 2.625 ;
        RECT 4.415 1.995 4.825 2.205 ;
        RECT 4.8 1.18 5.06 1.34 ;
        RECT 5.33 1.18 5.59 1.34 ;
        RECT 6.105 2.83 6.365 2.99 ;
        RECT 7.495 0.34 7.755 0.5 ;
        RECT 7.605 2.83 7.865 2.99 ;
        RECT 4.85 1.18 5.01 1.34 ;
        RECT 4.96 1.18 5.12 1.34 ;
        RECT 5.38 1.18 5.54 1.34 ;
        RECT 5.44 1.18 5.6 1.34 ;
        RECT 6.155 2.44 6.315 2.6 ;
        RECT 6.155 2.83 6.315 2.99 ;
        RECT 6.4 2.44 6.56 2.6 ;
        RECT 6.53 2.44 6.69 2.6 ;
        RECT 6.88 2.44 7.04 2.6 ;
        RECT 7.28 2.44 7.44 2.6 ;
        RECT 7.36 0.76 7.52 0.92 ;
        RECT 7.36 1.6 7.52 1.76 ;
        RECT 7.36 2.02 7.52 2.18 ;
        RECT 7.36 2.44 7.52 2.6 ;
        RECT 7.545 0.34 7.705 0.5 ;
        RECT 7.545 0.76 7.705 0.92 ;
        RECT 7.545 2.44 7.705 2.6 ;
        RECT 7.655 2.44 7.815 2.6 ;
        RECT 7.655 2.83 7.815 2.99 ;
        RECT 4.85 1.18 5.12 1.34 ;
        RECT 4.96 1.18 5.54 1.34 ;
        RECT 5.38 1.18 5.6 1.34 ;
        RECT 6.155 2.44 6.56 2.6 ;
        RECT 6.155 2.44 6.315 2.99 ;
        RECT 6.4 2.44 6.69 2.6 ;
        RECT 6.53 2.44 7.04 2.6 ;
        RECT 6.88 2.44 7.44 2.6 ;
        RECT 7.28 2.44 7.52 2.6 ;
        RECT 7.36 0.76 7.705 0.92 ;
        RECT 7.295 1.575 7.585 1.785 ;
        RECT 7.36 1.6 7.52 2.18 ;
        RECT 7.36 2.02 7.52 2.6 ;
        RECT 7.36 2.44 7.705 2.6 ;
        RECT 7.545 0.34 7.705 0.92 ;
        RECT 7.545 2.44 7.815 2.6 ;
        RECT 7.655 2.44 7.815 2.99 ;
        RECT 5.375 1.155 5.665 1.365 ;
        RECT 7.295 0.735 7.585 0.945 ;
        RECT 6.315 2.44 6.4 2.6 ;
        RECT 6.315 2.44 6.4 2.6 ;
        RECT 6.315 2.44 6.4 2.6 ;
        RECT 7.44 2.44 7.545 2.6 ;
        RECT 7.44 2.44 7.545 2.6 ;
        RECT 7.52 0.76 7.545 0.92 ;
        RECT 7.52 0.76 7.545 0.92 ;
        RECT 7.52 2.44 7.545 2.6 ;
        RECT 7.52 2.44 7.655 2.6 ;
        RECT 7.52 2.44 7.545 2.6 ;
        RECT 7.52 2.44 7.655 2.6 ;
        RECT 7.44 2.44 7.545 2.6 ;
        RECT 7.52 2.44 7.545 2.6 ;
        RECT 7.52 2.44 7.545 2.6 ;
        RECT 7.52 2.44 7.655 2.6 ;
        RECT 7.52 2.44 7.655 2.6 ;
        RECT 6.315 2.44 6.4 2.6 ;
        RECT 7.44 2.44 7.545 2.6 ;
        RECT 7.52 2.44 7.545 2.6 ;
        RECT 7.52 2.44 7.655 2.6 ;
        RECT 7.52 2.44 7.545 2.6 ;
        RECT 7.52 2.44 7.655 2.6 ;
        RECT 9.12 1.6 9.38 1.76 ;
        RECT 9.65 1.18 9.91 1.34 ;
        RECT 10.425 0.34 10.685 0.5 ;
        RECT 10.76 2.83 11.02 2.99 ;
        RECT 9.17 1.6 9.33 1.76 ;
        RECT 9.28 1.6 9.44 1.76 ;
        RECT 9.435 1.6 9.595 1.76 ;
        RECT 9.7 1.18 9.86 1.34 ;
        RECT 9.7 1.6 9.86 1.76 ;
        RECT 9.76 1.18 9.92 1.34 ;
        RECT 9.965 1.18 10.125 1.34 ;
        RECT 10.24 1.18 10.4 1.34 ;
        RECT 10.475 0.34 10.635 0.5 ;
        RECT 10.475 0.76 10.635 0.92 ;
        RECT 10.475 1.18 10.635 1.34 ;
        RECT 10.72 1.18 10.88 1.34 ;
        RECT 10.72 2.44 10.88 2.6 ;
        RECT 10.81 2.44 10.97 2.6 ;
        RECT 10.81 2.83 10.97 2.99 ;
        RECT 9.17 1.6 9.44 1.76 ;
        RECT 9.28 1.6 9.595 1.76 ;
        RECT 9.7 1.18 9.86 1.76 ;
        RECT 9.435 1.6 9.86 1.76 ;
        RECT 9.7 1.18 9.92 1.34 ;
        RECT 9.76 1.18 10.125 1.34 ;
        RECT 9.965 1.18 10.4 1.34 ;
        RECT 10.475 0.34 10.635 0.92 ;
        RECT 10.475 0.76 10.635 1.34 ;
        RECT 10.24 1.18 10.635 1.34 ;
        RECT 10.475 1.18 10.88 1.34 ;
        RECT 10.655 1.155 10.945 1.365 ;
        RECT 10.72 2.44 10.97 2.6 ;
        RECT 10.81 2.44 10.97 2.99 ;
        RECT 10.655 2.415 10.945 2.625 ;
        RECT 9.38 1.6 9.435 1.76 ;
        RECT 9.38 1.6 9.435 1.76 ;
        RECT 9.91 1.18 9.965 1.34 ;
        RECT 9.91 1.18 9.965 1.34 ;
        RECT 9.33 1.6 9.435 1.76 ;
        RECT 9.33 1.6 9.435 1.76 ;
        RECT 9.595 1.6 9.7 1.76 ;
        RECT 9.595 1.6 9.7 1.76 ;
        RECT 9.86 1.18 9.965 1.34 ;
        RECT 9.86 1.18 9.965 1.34 ;
        RECT 9.595 1.6 9.7 1.76 ;
        RECT 9.92 1.18 9.965 1.34 ;
        RECT 9.92 1.18 9.965 1.34 ;
        RECT 10.125 1.18 10.24 1.34 ;
        RECT 9.86 1.18 9.965 1.34 ;
        RECT 9.92 1.18 9.965 1.34 ;
        RECT 10.125 1.18 10.24 1.34 ;
        RECT 10.4 1.18 10.475 1.34 ;
        RECT 10.125 1.18 10.24 1.34 ;
        RECT 10.4 1.18 10.475 1.34 ;
        RECT 10.4 1.18 10.475 1.34 ;
        RECT 10.635 1.18 10.72 1.34 ;
        RECT 10.4 1.18 10.475 1.34 ;
        RECT 10.635 1.18 10.655 1.34 ;
        RECT 10.635 1.18 10.72 1.34 ;
        RECT 10.635 1.18 10.72 1.34 ;
        RECT 9.595 1.6 9.7 1.76 ;
        RECT 9.86 1.18 9.965 1.34 ;
        RECT 9.92 1.18 9.965 1.34 ;
        RECT 10.125 1.18 10.24 1.34 ;
        RECT 10.4 1.18 10.475 1.34 ;
        RECT 10.4 1.18 10.475 1.34 ;
        RECT 10.635 1.155 10.655 1.34 ;
        RECT 10.635 1.18 10.655 1.34 ;
        RECT 11.025 2.02 11.285 2.18 ;
        RECT 12.315 2.83 12.575 2.99 ;
        RECT 13.005 0.34 13.265 0.5 ;
        RECT 11.075 2.02 11.235 2.18 ;
        RECT 11.2 2.02 11.36 2.18 ;
        RECT 11.2 2.44 11.36 2.6 ;
        RECT 11.68 2.44 11.84 2.6 ;
        RECT 11.94 2.44 12.1 2.6 ;
        RECT 12.16 2.44 12.32 2.6 ;
        RECT 12.365 2.44 12.525 2.6 ;
        RECT 12.365 2.83 12.525 2.99 ;
        RECT 12.64 2.44 12.8 2.6 ;
        RECT 13.055 0.34 13.215 0.5 ;
        RECT 13.055 0.76 13.215 0.92 ;
        RECT 13.12 0.76 13.28 0.92 ;
        RECT 11.075 2.02 11.36 2.18 ;
        RECT 11.2 2.02 11.36 2.6 ;
        RECT 11.2 2.44 11.84 2.6 ;
        RECT 11.68 2.44 12.1 2.6 ;
        RECT 11.94 2.44 12.32 2.6 ;
        RECT 12.16 2.44 12.525 2.6 ;
        RECT 12.365 2.44 12.8 2.6 ;
        RECT 12.365 2.44 12.525 2.99 ;
        RECT 12.575 2.415 12.865 2.625 ;
        RECT 13.055 0.34 13.215 0.92 ;
        RECT 13.055 0.76 13.28 0.92 ;
        RECT 13.055 0.735 13.345 0.945 ;
        RECT 11.84 2.44 11.94 2.6 ;
        RECT 11.84 2.44 11.94 2.6 ;
        RECT 12.1 2.44 12.16 2.6 ;
        RECT 11.84 2.44 11.94 2.6 ;
        RECT 12.1 2.44 12.16 2.6 ;
        RECT 12.32 2.44 12.365 2.6 ;
        RECT 12.1 2.44 12.16 2.6 ;
        RECT 12.32 2.44 12.365 2.6 ;
        RECT 12.32 2.44 12.365 2.6 ;
        RECT 12.525 2.44 12.64 2.6 ;
        RECT 12.32 2.44 12.365 2.6 ;
        RECT 12.525 2.44 12.575 2.6 ;
        RECT 12.525 2.44 12.64 2.6 ;
        RECT 12.525 2.44 12.64 2.6 ;
        RECT 11.84 2.44 11.94 2.6 ;
        RECT 12.1 2.44 12.16 2.6 ;
        RECT 12.32 2.44 12.365 2.6 ;
        RECT 12.32 2.44 12.365 2.6 ;
        RECT 12.525 2.44 12.575 2.6 ;
        RECT 12.525 2.44 12.575 2.625 ;
        RECT 12.74 1.18 13 1.34 ;
        RECT 14.045 0.34 14.305 0.5 ;
        RECT 14.045 2.83 14.305 2.99 ;
        RECT 12.79 1.18 12.95 1.34 ;
        RECT 13.055 1.18 13.215 1.34 ;
        RECT 13.12 1.18 13.28 1.34 ;
        RECT 13.6 0.76 13.76 0.92 ;
        RECT 13.6 1.18 13.76 1.34 ;
        RECT 13.83 0.76 13.99 0.92 ;
        RECT 14.08 0.76 14.24 0.92 ;
        RECT 14.08 2.44 14.24 2.6 ;
        RECT 14.095 0.34 14.255 0.5 ;
        RECT 14.095 0.76 14.255 0.92 ;
        RECT 14.095 2.44 14.255 2.6 ;
        RECT 14.095 2.83 14.255 2.99 ;
        RECT 12.79 1.18 13.215 1.34 ;
        RECT 13.055 1.18 13.28 1.34 ;
        RECT 13.6 0.76 13.76 1.34 ;
        RECT 13.12 1.18 13.76 1.34 ;
        RECT 13.6 0.76 13.99 0.92 ;
        RECT 13.83 0.76 14.24 0.92 ;
        RECT 14.015 0.735 14.305 0.945 ;
        RECT 14.08 2.44 14.255 2.6 ;
        RECT 14.095 0.34 14.255 0.92 ;
        RECT 14.08 0.76 14.255 0.92 ;
        RECT 14.095 2.44 14.255 2.99 ;
        RECT 14.015 2.415 14.305 2.625 ;
        RECT 13 1.18 13.055 1.34 ;
        RECT 13 1.18 13.12 1.34 ;
        RECT 13 1.18 13.055 1.34 ;
        RECT 13 1.18 13.12 1.34 ;
        RECT 12.95 1.18 13.055 1.34 ;
        RECT 12.95 1.18 13.12 1.34 ;
        RECT 12.95 1.18 13.055 1.34 ;
        RECT 12.95 1.18 13.12 1.34 ;
        RECT 13.76 0.76 13.83 0.92 ;
        RECT 13.76 0.76 13.83 0.92 ;
        RECT 13.99 0.76 14.08 0.92 ;
        RECT 13.99 0.76 14.095 0.92 ;
        RECT 13.76 0.76 13.83 0.92 ;
        RECT 13.99 0.76 14.015 0.92 ;
        RECT 13.99 0.76 14.095 0.92 ;
        RECT 13.99 0.76 14.08 0.92 ;
        RECT 13.99 0.76 14.08 0.92 ;
        RECT 13.99 0.76 14.095 0.92 ;
        RECT 13.76 0.76 13.83 0.92 ;
        RECT 13.99 0.76 14.015 0.92 ;
        RECT 13.99 0.76 14.095 0.92 ;
        RECT 13.99 0.76 14.08 0.92 ;
      LAYER Metal2 ;
        RECT 0.62 0.74 0.82 0.94 ;
        RECT 0.62 1.16 0.82 1.36 ;
        RECT 0.62 1.58 0.82 1.78 ;
        RECT 0.62 2 0.82 2.2 ;
        RECT 0.62 2.42 0.82 2.62 ;
        RECT 1.1 0.74 1.3 0.94 ;
        RECT 1.1 2.42 1.3 2.62 ;
        RECT 1.58 0.74 1.78 0.94 ;
        RECT 2.06 2.42 2.26 2.62 ;
        RECT 2.54 2.42 2.74 2.62 ;
        RECT 3.02 2.42 3.22 2.62 ;
        RECT 3.5 2.42 3.7 2.62 ;
        RECT 1.055 2.42 1.345 2.62 ;
        RECT 2.015 2.42 2.305 2.62 ;
        RECT 0.62 0.74 1.3 0.94 ;
        RECT 0.575 1.16 0.865 1.36 ;
        RECT 0.62 0.74 0.82 1.36 ;
        RECT 0.62 1.16 0.82 1.78 ;
        RECT 0.62 1.58 0.82 2.2 ;
        RECT 0.62 2 0.82 2.62 ;
        RECT 1.1 0.74 1.78 0.94 ;
        RECT 0.62 2.42 1.3 2.62 ;
        RECT 1.535 0.74 1.825 0.94 ;
        RECT 2.06 2.42 2.74 2.62 ;
        RECT 2.54 2.42 3.22 2.62 ;
        RECT 3.02 2.42 3.7 2.62 ;
        RECT 3.455 2.42 3.745 2.62 ;
        RECT 2.54 0.74 2.74 0.94 ;
        RECT 3.02 0.74 3.22 0.94 ;
        RECT 3.5 0.32 3.7 0.52 ;
        RECT 3.5 0.74 3.7 0.94 ;
        RECT 3.98 0.32 4.18 0.52 ;
        RECT 4.46 0.32 4.66 0.52 ;
        RECT 4.94 0.32 5.14 0.52 ;
        RECT 5.42 0.32 5.62 0.52 ;
        RECT 5.42 0.74 5.62 0.94 ;
        RECT 5.375 0.74 5.665 0.94 ;
        RECT 2.495 0.74 2.785 0.94 ;
        RECT 2.54 0.74 3.22 0.94 ;
        RECT 3.5 0.32 3.7 0.94 ;
        RECT 3.02 0.74 3.7 0.94 ;
        RECT 3.5 0.32 4.18 0.52 ;
        RECT 3.98 0.32 4.66 0.52 ;
        RECT 4.46 0.32 5.14 0.52 ;
        RECT 4.94 0.32 5.62 0.52 ;
        RECT 5.42 0.32 5.62 0.94 ;
        RECT 3.5 1.58 3.7 1.78 ;
        RECT 3.98 0.74 4.18 0.94 ;
        RECT 3.98 1.16 4.18 1.36 ;
        RECT 3.98 1.58 4.18 1.78 ;
        RECT 3.98 2 4.18 2.2 ;
        RECT 3.98 2.42 4.18 2.62 ;
        RECT 4.46 2.42 4.66 2.62 ;
        RECT 3.935 0.74 4.225 0.94 ;
        RECT 3.455 1.58 3.745 1.78 ;
        RECT 3.98 0.74 4.18 1.36 ;
        RECT 3.98 1.16 4.18 1.78 ;
        RECT 3.5 1.58 4.18 1.78 ;
        RECT 3.98 1.58 4.18 2.2 ;
        RECT 3.98 2 4.18 2.62 ;
        RECT 3.98 2.42 4.66 2.62 ;
        RECT 4.415 2.42 4.705 2.62 ;
        RECT 4.46 2 4.66 2.2 ;
        RECT 4.94 2 5.14 2.2 ;
        RECT 5.42 2 5.62 2.2 ;
        RECT 5.9 2 6.1 2.2 ;
        RECT 6.38 2 6.58 2.2 ;
        RECT 6.38 2.42 6.58 2.62 ;
        RECT 6.86 2.42 7.06 2.62 ;
        RECT 7.34 2.42 7.54 2.62 ;
        RECT 7.82 2.42 8.02 2.62 ;
        RECT 8.3 2.42 8.5 2.62 ;
        RECT 8.78 2.42 8.98 2.62 ;
        RECT 9.26 2.42 9.46 2.62 ;
        RECT 9.74 0.74 9.94 0.94 ;
        RECT 9.74 1.16 9.94 1.36 ;
        RECT 9.74 1.58 9.94 1.78 ;
        RECT 9.74 2 9.94 2.2 ;
        RECT 9.74 2.42 9.94 2.62 ;
        RECT 9.695 2.42 9.985 2.62 ;
        RECT 4.415 2 4.705 2.2 ;
        RECT 4.46 2 5.14 2.2 ;
        RECT 4.94 2 5.62 2.2 ;
        RECT 5.42 2 6.1 2.2 ;
        RECT 5.9 2 6.58 2.2 ;
        RECT 6.38 2 6.58 2.62 ;
        RECT 6.38 2.42 7.06 2.62 ;
        RECT 6.86 2.42 7.54 2.62 ;
        RECT 7.34 2.42 8.02 2.62 ;
        RECT 7.82 2.42 8.5 2.62 ;
        RECT 8.3 2.42 8.98 2.62 ;
        RECT 8.78 2.42 9.46 2.62 ;
        RECT 9.695 0.74 9.985 0.94 ;
        RECT 9.74 0.74 9.94 1.36 ;
        RECT 9.74 1.16 9.94 1.78 ;
        RECT 9.74 1.58 9.94 2.2 ;
        RECT 9.26 2.42 9.94 2.62 ;
        RECT 9.74 2 9.94 2.62 ;
        RECT 5.42 1.16 5.62 1.36 ;
        RECT 5.9 1.16 6.1 1.36 ;
        RECT 6.38 1.16 6.58 1.36 ;
        RECT 6.86 1.16 7.06 1.36 ;
        RECT 7.34 0.74 7.54 0.94 ;
        RECT 7.34 1.16 7.54 1.36 ;
        RECT 7.34 1.58 7.54 1.78 ;
        RECT 7.295 1.58 7.585 1.78 ;
        RECT 5.375 1.16 5.665 1.36 ;
        RECT 5.42 1.16 6.1 1.36 ;
        RECT 5.9 1.16 6.58 1.36 ;
        RECT 6.38 1.16 7.06 1.36 ;
        RECT 7.295 0.74 7.585 0.94 ;
        RECT 6.86 1.16 7.54 1.36 ;
        RECT 7.34 0.74 7.54 1.36 ;
        RECT 7.34 1.16 7.54 1.78 ;
        RECT 10.7 1.16 10.9 1.36 ;
        RECT 10.7 1.58 10.9 1.78 ;
        RECT 10.7 2 10.9 2.2 ;
        RECT 10.7 2.42 10.9 2.62 ;
        RECT 10.655 1.16 10.945 1.36 ;
        RECT 10.7 1.16 10.9 1.78 ;
        RECT 10.7 1.58 10.9 2.2 ;
        RECT 10.7 2 10.9 2.62 ;
        RECT 10.655 2.42 10.945 2.62 ;
        RECT 12.62 2 12.82 2.2 ;
        RECT 12.62 2.42 12.82 2.62 ;
        RECT 13.1 0.74 13.3 0.94 ;
        RECT 13.1 1.16 13.3 1.36 ;
        RECT 13.1 1.58 13.3 1.78 ;
        RECT 13.1 2 13.3 2.2 ;
        RECT 12.575 2.42 12.865 2.62 ;
        RECT 12.62 2 13.3 2.2 ;
        RECT 12.62 2 12.82 2.62 ;
        RECT 13.055 0.74 13.345 0.94 ;
        RECT 13.1 0.74 13.3 1.36 ;
        RECT 13.1 1.16 13.3 1.78 ;
        RECT 13.1 1.58 13.3 2.2 ;
        RECT 14.06 0.74 14.26 0.94 ;
        RECT 14.06 1.16 14.26 1.36 ;
        RECT 14.06 1.58 14.26 1.78 ;
        RECT 14.06 2 14.26 2.2 ;
        RECT 14.06 2.42 14.26 2.62 ;
        RECT 14.015 0.74 14.305 0.94 ;
        RECT 14.06 0.74 14.26 1.36 ;
        RECT 14.06 1.16 14.26 1.78 ;
        RECT 14.06 1.58 14.26 2.2 ;
        RECT 14.06 2 14.26 2.62 ;
        RECT 14.015 2.42 14.305 2.62 ;
  END
END ELFF_NAND2

END LIBRARY
