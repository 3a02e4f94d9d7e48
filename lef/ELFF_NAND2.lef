# ELFF_NAND2.lef  written by muster.views.lef from the generated layout
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ELFF_NAND2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ELFF_NAND2 0 0 ;
  SIZE 15.36 BY 3.36 ;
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
        RECT 3.97 2.02 4.23 2.18 ;
        RECT 8.59 2.02 8.85 2.18 ;
        RECT 14.24 1.6 14.5 1.76 ;
        RECT 4.02 2.02 4.18 2.18 ;
        RECT 4.435 1.6 4.595 1.76 ;
        RECT 4.435 2.02 4.595 2.18 ;
        RECT 4.48 1.6 4.64 1.76 ;
        RECT 4.585 1.6 4.745 1.76 ;
        RECT 4.85 1.6 5.01 1.76 ;
        RECT 4.96 1.6 5.12 1.76 ;
        RECT 8.32 2.02 8.48 2.18 ;
        RECT 8.64 2.02 8.8 2.18 ;
        RECT 8.8 2.02 8.96 2.18 ;
        RECT 9.28 2.02 9.44 2.18 ;
        RECT 9.655 2.02 9.815 2.18 ;
        RECT 9.76 2.02 9.92 2.18 ;
        RECT 9.97 2.02 10.13 2.18 ;
        RECT 10.24 2.02 10.4 2.18 ;
        RECT 10.395 2.02 10.555 2.18 ;
        RECT 10.72 2.02 10.88 2.18 ;
        RECT 10.955 2.02 11.115 2.18 ;
        RECT 11.2 2.02 11.36 2.18 ;
        RECT 11.33 2.02 11.49 2.18 ;
        RECT 11.68 2.02 11.84 2.18 ;
        RECT 11.755 2.02 11.915 2.18 ;
        RECT 12.16 2.02 12.32 2.18 ;
        RECT 12.265 2.02 12.425 2.18 ;
        RECT 12.64 2.02 12.8 2.18 ;
        RECT 12.69 2.02 12.85 2.18 ;
        RECT 13.065 2.02 13.225 2.18 ;
        RECT 13.12 2.02 13.28 2.18 ;
        RECT 13.44 2.02 13.6 2.18 ;
        RECT 13.6 2.02 13.76 2.18 ;
        RECT 14.08 2.02 14.24 2.18 ;
        RECT 14.29 1.6 14.45 1.76 ;
        RECT 14.29 2.02 14.45 2.18 ;
        RECT 4.02 2.02 4.595 2.18 ;
        RECT 4.435 1.6 4.64 1.76 ;
        RECT 4.435 1.6 4.595 2.18 ;
        RECT 4.48 1.6 4.745 1.76 ;
        RECT 4.415 1.575 4.705 1.785 ;
        RECT 4.585 1.6 5.01 1.76 ;
        RECT 4.85 1.6 5.12 1.76 ;
        RECT 8.32 2.02 8.8 2.18 ;
        RECT 8.64 2.02 8.96 2.18 ;
        RECT 8.8 2.02 9.44 2.18 ;
        RECT 9.28 2.02 9.815 2.18 ;
        RECT 9.655 2.02 9.92 2.18 ;
        RECT 9.76 2.02 10.13 2.18 ;
        RECT 9.97 2.02 10.4 2.18 ;
        RECT 10.24 2.02 10.555 2.18 ;
        RECT 10.395 2.02 10.88 2.18 ;
        RECT 10.72 2.02 11.115 2.18 ;
        RECT 10.955 2.02 11.36 2.18 ;
        RECT 11.2 2.02 11.49 2.18 ;
        RECT 11.33 2.02 11.84 2.18 ;
        RECT 11.68 2.02 11.915 2.18 ;
        RECT 11.755 2.02 12.32 2.18 ;
        RECT 12.16 2.02 12.425 2.18 ;
        RECT 12.265 2.02 12.8 2.18 ;
        RECT 12.64 2.02 12.85 2.18 ;
        RECT 12.69 2.02 13.225 2.18 ;
        RECT 13.065 2.02 13.28 2.18 ;
        RECT 13.12 2.02 13.6 2.18 ;
        RECT 13.44 2.02 13.76 2.18 ;
        RECT 13.6 2.02 14.24 2.18 ;
        RECT 14.08 2.02 14.45 2.18 ;
        RECT 14.29 1.6 14.45 2.18 ;
        RECT 8.255 1.995 8.545 2.205 ;
        RECT 4.415 1.575 5.185 1.785 ;
        RECT 8.48 2.02 8.59 2.18 ;
        RECT 8.545 2.02 8.59 2.18 ;
        RECT 4.745 1.6 4.85 1.76 ;
        RECT 4.745 1.6 4.85 1.76 ;
        RECT 4.745 1.6 4.85 1.76 ;
        RECT 4.705 1.6 4.85 1.76 ;
        RECT 8.48 2.02 8.64 2.18 ;
        RECT 8.48 2.02 8.64 2.18 ;
        RECT 8.545 2.02 8.64 2.18 ;
        RECT 9.815 2.02 9.97 2.18 ;
        RECT 9.815 2.02 9.97 2.18 ;
        RECT 9.92 2.02 9.97 2.18 ;
        RECT 9.92 2.02 9.97 2.18 ;
        RECT 10.13 2.02 10.24 2.18 ;
        RECT 9.815 2.02 9.97 2.18 ;
        RECT 9.92 2.02 9.97 2.18 ;
        RECT 10.13 2.02 10.24 2.18 ;
        RECT 10.13 2.02 10.24 2.18 ;
        RECT 10.555 2.02 10.72 2.18 ;
        RECT 10.555 2.02 10.72 2.18 ;
        RECT 10.88 2.02 10.955 2.18 ;
        RECT 10.555 2.02 10.72 2.18 ;
        RECT 10.88 2.02 10.955 2.18 ;
        RECT 11.115 2.02 11.2 2.18 ;
        RECT 10.88 2.02 10.955 2.18 ;
        RECT 11.115 2.02 11.2 2.18 ;
        RECT 11.115 2.02 11.2 2.18 ;
        RECT 13.28 2.02 13.44 2.18 ;
        RECT 13.28 2.02 13.44 2.18 ;
        RECT 13.28 2.02 13.44 2.18 ;
        RECT 14.24 2.02 14.29 2.18 ;
        RECT 14.24 2.02 14.29 2.18 ;
        RECT 14.24 2.02 14.29 2.18 ;
        RECT 4.745 1.6 4.85 1.76 ;
        RECT 4.705 1.6 4.85 1.76 ;
        RECT 8.545 2.02 8.64 2.18 ;
        RECT 9.815 2.02 9.97 2.18 ;
        RECT 9.92 2.02 9.97 2.18 ;
        RECT 10.13 2.02 10.24 2.18 ;
        RECT 10.555 2.02 10.72 2.18 ;
        RECT 10.88 2.02 10.955 2.18 ;
        RECT 11.115 2.02 11.2 2.18 ;
        RECT 13.28 2.02 13.44 2.18 ;
        RECT 14.24 2.02 14.29 2.18 ;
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
        RECT 4.44 1.58 5.16 1.78 ;
    END
  END CLK
  PIN RN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.03 2.02 1.29 2.18 ;
        RECT 6.48 2.02 6.74 2.18 ;
        RECT 13.39 1.6 13.65 1.76 ;
        RECT 1.08 2.02 1.24 2.18 ;
        RECT 1.12 2.02 1.28 2.18 ;
        RECT 1.455 2.02 1.615 2.18 ;
        RECT 1.6 2.02 1.76 2.18 ;
        RECT 6.4 2.02 6.56 2.18 ;
        RECT 6.53 2.02 6.69 2.18 ;
        RECT 13.12 1.6 13.28 1.76 ;
        RECT 13.44 1.6 13.6 1.76 ;
        RECT 1.08 2.02 1.28 2.18 ;
        RECT 1.12 2.02 1.615 2.18 ;
        RECT 1.055 1.995 1.345 2.205 ;
        RECT 1.455 2.02 1.76 2.18 ;
        RECT 6.4 2.02 6.69 2.18 ;
        RECT 13.12 1.6 13.6 1.76 ;
        RECT 6.335 1.995 6.625 2.205 ;
        RECT 13.055 1.575 13.345 1.785 ;
        RECT 1.055 1.995 1.825 2.205 ;
        RECT 1.29 2.02 1.455 2.18 ;
        RECT 1.29 2.02 1.455 2.18 ;
        RECT 13.28 1.6 13.39 1.76 ;
        RECT 13.345 1.6 13.39 1.76 ;
        RECT 1.28 2.02 1.455 2.18 ;
        RECT 1.28 2.02 1.455 2.18 ;
        RECT 1.28 2.02 1.455 2.18 ;
        RECT 1.345 2.02 1.455 2.18 ;
        RECT 13.28 1.6 13.44 1.76 ;
        RECT 13.345 1.6 13.44 1.76 ;
        RECT 1.28 2.02 1.455 2.18 ;
        RECT 1.345 2.02 1.455 2.18 ;
        RECT 6.335 1.995 6.765 2.205 ;
      LAYER Metal2 ;
        RECT 1.1 2 1.3 2.2 ;
        RECT 1.1 2.42 1.3 2.62 ;
        RECT 1.1 2.84 1.3 3.04 ;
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
        RECT 6.38 2 6.58 2.2 ;
        RECT 6.38 2.42 6.58 2.62 ;
        RECT 6.38 2.84 6.58 3.04 ;
        RECT 6.86 2.84 7.06 3.04 ;
        RECT 7.34 2.84 7.54 3.04 ;
        RECT 7.82 2.84 8.02 3.04 ;
        RECT 8.3 2.84 8.5 3.04 ;
        RECT 8.78 2.84 8.98 3.04 ;
        RECT 9.26 2.84 9.46 3.04 ;
        RECT 9.74 2.84 9.94 3.04 ;
        RECT 10.22 2.84 10.42 3.04 ;
        RECT 10.7 2.84 10.9 3.04 ;
        RECT 11.18 2.84 11.38 3.04 ;
        RECT 11.66 2.84 11.86 3.04 ;
        RECT 12.14 2.84 12.34 3.04 ;
        RECT 12.62 2.84 12.82 3.04 ;
        RECT 13.1 1.58 13.3 1.78 ;
        RECT 13.1 2 13.3 2.2 ;
        RECT 13.1 2.42 13.3 2.62 ;
        RECT 13.1 2.84 13.3 3.04 ;
        RECT 1.055 2 1.345 2.2 ;
        RECT 1.1 2 1.3 2.62 ;
        RECT 1.1 2.42 1.3 3.04 ;
        RECT 1.1 2.84 1.78 3.04 ;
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
        RECT 6.335 2 6.625 2.2 ;
        RECT 6.38 2 6.58 2.62 ;
        RECT 6.38 2.42 6.58 3.04 ;
        RECT 6.38 2.84 7.06 3.04 ;
        RECT 6.86 2.84 7.54 3.04 ;
        RECT 7.34 2.84 8.02 3.04 ;
        RECT 7.82 2.84 8.5 3.04 ;
        RECT 8.3 2.84 8.98 3.04 ;
        RECT 8.78 2.84 9.46 3.04 ;
        RECT 9.26 2.84 9.94 3.04 ;
        RECT 9.74 2.84 10.42 3.04 ;
        RECT 10.22 2.84 10.9 3.04 ;
        RECT 10.7 2.84 11.38 3.04 ;
        RECT 11.18 2.84 11.86 3.04 ;
        RECT 11.66 2.84 12.34 3.04 ;
        RECT 12.14 2.84 12.82 3.04 ;
        RECT 12.62 2.84 13.3 3.04 ;
        RECT 13.055 1.58 13.345 1.78 ;
        RECT 13.1 1.58 13.3 2.2 ;
        RECT 13.1 2 13.3 2.62 ;
        RECT 13.1 2.42 13.3 3.04 ;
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
        RECT 2.08 2.02 2.24 2.18 ;
        RECT 2.095 2.02 2.255 2.18 ;
        RECT 2.36 2.02 2.52 2.18 ;
        RECT 2.56 2.02 2.72 2.18 ;
        RECT 2.56 2.44 2.72 2.6 ;
        RECT 2.715 2.44 2.875 2.6 ;
        RECT 2.715 2.83 2.875 2.99 ;
        RECT 3.04 0.76 3.2 0.92 ;
        RECT 3.04 1.18 3.2 1.34 ;
        RECT 3.245 0.34 3.405 0.5 ;
        RECT 3.245 0.76 3.405 0.92 ;
        RECT 3.245 1.18 3.405 1.34 ;
        RECT 3.51 1.18 3.67 1.34 ;
        RECT 3.52 1.18 3.68 1.34 ;
        RECT 2.08 2.02 2.255 2.18 ;
        RECT 2.095 2.02 2.52 2.18 ;
        RECT 2.36 2.02 2.72 2.18 ;
        RECT 2.56 2.02 2.72 2.6 ;
        RECT 2.56 2.44 2.875 2.6 ;
        RECT 2.715 2.44 2.875 2.99 ;
        RECT 2.975 0.735 3.265 0.945 ;
        RECT 3.04 1.18 3.405 1.34 ;
        RECT 3.245 0.34 3.405 0.92 ;
        RECT 3.04 0.76 3.405 0.92 ;
        RECT 3.245 0.76 3.405 1.34 ;
        RECT 3.04 1.18 3.405 1.34 ;
        RECT 3.245 1.18 3.67 1.34 ;
        RECT 3.51 1.18 3.68 1.34 ;
        RECT 2.015 1.995 2.305 2.205 ;
        RECT 2.975 1.155 3.745 1.365 ;
        RECT 3.215 1.155 3.505 1.365 ;
        RECT 2.24 2.02 2.36 2.18 ;
        RECT 2.24 2.02 2.36 2.18 ;
        RECT 2.255 2.02 2.36 2.18 ;
        RECT 2.255 2.02 2.36 2.18 ;
        RECT 2.52 2.02 2.56 2.18 ;
        RECT 2.255 2.02 2.36 2.18 ;
        RECT 2.52 2.02 2.56 2.18 ;
        RECT 2.305 2.02 2.36 2.18 ;
        RECT 2.52 2.02 2.56 2.18 ;
        RECT 3.2 0.76 3.245 0.92 ;
        RECT 3.2 0.76 3.245 0.92 ;
        RECT 3.2 0.76 3.245 0.92 ;
        RECT 3.2 1.18 3.245 1.34 ;
        RECT 3.2 1.18 3.245 1.34 ;
        RECT 3.2 1.18 3.245 1.34 ;
        RECT 3.2 1.18 3.215 1.34 ;
        RECT 3.405 1.18 3.51 1.34 ;
        RECT 3.405 1.18 3.52 1.34 ;
        RECT 3.405 1.18 3.51 1.34 ;
        RECT 3.405 1.18 3.51 1.34 ;
        RECT 3.405 1.18 3.51 1.34 ;
        RECT 3.405 1.18 3.51 1.34 ;
        RECT 3.505 1.18 3.51 1.34 ;
        RECT 3.405 1.18 3.52 1.34 ;
        RECT 3.405 1.18 3.52 1.34 ;
        RECT 3.405 1.18 3.52 1.34 ;
        RECT 3.505 1.18 3.52 1.34 ;
        RECT 2.255 2.02 2.36 2.18 ;
        RECT 2.52 2.02 2.56 2.18 ;
        RECT 2.305 2.02 2.36 2.18 ;
        RECT 3.405 1.18 3.51 1.34 ;
        RECT 3.405 1.18 3.51 1.34 ;
        RECT 3.405 1.18 3.51 1.34 ;
        RECT 3.505 1.18 3.51 1.34 ;
      LAYER Metal2 ;
        RECT 2.06 1.58 2.26 1.78 ;
        RECT 2.06 2 2.26 2.2 ;
        RECT 2.54 1.58 2.74 1.78 ;
        RECT 3.02 0.74 3.22 0.94 ;
        RECT 3.02 1.16 3.22 1.36 ;
        RECT 3.02 1.58 3.22 1.78 ;
        RECT 2.975 0.74 3.265 0.94 ;
        RECT 2.06 1.58 2.26 2.2 ;
        RECT 2.015 2 2.305 2.2 ;
        RECT 2.06 1.58 2.74 1.78 ;
        RECT 3.02 0.74 3.22 1.36 ;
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
        RECT 11.655 2.83 11.915 2.99 ;
        RECT 11.655 2.83 11.915 3.36 ;
        RECT 13.765 2.83 14.025 2.99 ;
        RECT 13.765 2.83 14.025 3.36 ;
        RECT 0 3.21 15.36 3.51 ;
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
        RECT 9.495 0.34 9.755 0.5 ;
        RECT 9.495 0 9.755 0.5 ;
        RECT 10.855 0.34 11.115 0.5 ;
        RECT 10.855 0 11.115 0.5 ;
        RECT 13.815 0.34 14.075 0.5 ;
        RECT 13.815 0 14.075 0.5 ;
        RECT 0 -0.15 15.36 0.15 ;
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
        RECT 0.64 2.44 0.8 2.6 ;
        RECT 1.08 2.44 1.24 2.6 ;
        RECT 1.12 2.44 1.28 2.6 ;
        RECT 1.455 2.44 1.615 2.6 ;
        RECT 1.455 2.83 1.615 2.99 ;
        RECT 1.6 2.44 1.76 2.6 ;
        RECT 2.08 0.76 2.24 0.92 ;
        RECT 2.095 0.34 2.255 0.5 ;
        RECT 2.095 0.76 2.255 0.92 ;
        RECT 3.04 2.02 3.2 2.18 ;
        RECT 3.245 2.02 3.405 2.18 ;
        RECT 3.245 2.44 3.405 2.6 ;
        RECT 3.51 2.44 3.67 2.6 ;
        RECT 3.52 2.44 3.68 2.6 ;
        RECT 3.755 2.44 3.915 2.6 ;
        RECT 3.775 2.44 3.935 2.6 ;
        RECT 3.775 2.83 3.935 2.99 ;
        RECT 0.44 1.18 0.8 1.34 ;
        RECT 0.575 2.415 0.865 2.625 ;
        RECT 0.64 2.44 1.24 2.6 ;
        RECT 1.08 2.44 1.28 2.6 ;
        RECT 1.12 2.44 1.615 2.6 ;
        RECT 1.455 2.44 1.76 2.6 ;
        RECT 1.455 2.44 1.615 2.99 ;
        RECT 1.535 2.415 1.825 2.625 ;
        RECT 2.08 0.76 2.255 0.92 ;
        RECT 2.095 0.34 2.255 0.92 ;
        RECT 3.04 2.02 3.405 2.18 ;
        RECT 3.245 2.02 3.405 2.6 ;
        RECT 3.245 2.44 3.67 2.6 ;
        RECT 3.51 2.44 3.68 2.6 ;
        RECT 3.52 2.44 3.915 2.6 ;
        RECT 3.755 2.44 3.935 2.6 ;
        RECT 3.775 2.44 3.935 2.99 ;
        RECT 0.575 1.155 0.865 1.365 ;
        RECT 2.015 0.735 2.305 0.945 ;
        RECT 2.975 1.995 3.265 2.205 ;
        RECT 0.6 1.18 0.64 1.34 ;
        RECT 1.28 2.44 1.455 2.6 ;
        RECT 1.28 2.44 1.455 2.6 ;
        RECT 1.28 2.44 1.455 2.6 ;
        RECT 1.28 2.44 1.455 2.6 ;
        RECT 3.2 2.02 3.245 2.18 ;
        RECT 3.2 2.02 3.245 2.18 ;
        RECT 3.405 2.44 3.51 2.6 ;
        RECT 3.405 2.44 3.52 2.6 ;
        RECT 3.405 2.44 3.51 2.6 ;
        RECT 3.405 2.44 3.52 2.6 ;
        RECT 3.67 2.44 3.755 2.6 ;
        RECT 3.67 2.44 3.775 2.6 ;
        RECT 3.405 2.44 3.51 2.6 ;
        RECT 3.67 2.44 3.755 2.6 ;
        RECT 3.67 2.44 3.775 2.6 ;
        RECT 3.68 2.44 3.755 2.6 ;
        RECT 3.68 2.44 3.775 2.6 ;
        RECT 3.405 2.44 3.52 2.6 ;
        RECT 3.68 2.44 3.755 2.6 ;
        RECT 3.68 2.44 3.775 2.6 ;
        RECT 3.67 2.44 3.755 2.6 ;
        RECT 3.68 2.44 3.755 2.6 ;
        RECT 3.67 2.44 3.775 2.6 ;
        RECT 3.68 2.44 3.775 2.6 ;
        RECT 1.28 2.44 1.455 2.6 ;
        RECT 1.28 2.44 1.455 2.6 ;
        RECT 3.405 2.44 3.51 2.6 ;
        RECT 3.405 2.44 3.52 2.6 ;
        RECT 3.67 2.44 3.755 2.6 ;
        RECT 3.67 2.44 3.775 2.6 ;
        RECT 3.68 2.44 3.755 2.6 ;
        RECT 3.68 2.44 3.775 2.6 ;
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
        RECT 1.08 1.6 1.24 1.76 ;
        RECT 1.12 0.76 1.28 0.92 ;
        RECT 1.12 1.6 1.28 1.76 ;
        RECT 1.455 0.76 1.615 0.92 ;
        RECT 1.455 1.6 1.615 1.76 ;
        RECT 1.6 0.76 1.76 0.92 ;
        RECT 1.6 1.18 1.76 1.34 ;
        RECT 1.6 1.6 1.76 1.76 ;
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
        RECT 1.08 0.76 1.28 0.92 ;
        RECT 0.64 1.6 1.24 1.76 ;
        RECT 1.12 0.76 1.615 0.92 ;
        RECT 1.08 1.6 1.28 1.76 ;
        RECT 1.455 0.76 1.76 0.92 ;
        RECT 1.12 1.6 1.615 1.76 ;
        RECT 1.6 0.76 1.76 1.34 ;
        RECT 1.6 1.18 1.99 1.34 ;
        RECT 1.455 1.6 1.76 1.76 ;
        RECT 1.83 1.18 1.99 1.76 ;
        RECT 1.6 1.6 1.99 1.76 ;
        RECT 1.83 1.6 2.24 1.76 ;
        RECT 2.08 1.6 2.255 1.76 ;
        RECT 2.095 1.6 2.52 1.76 ;
        RECT 2.36 1.6 2.72 1.76 ;
        RECT 2.56 1.6 2.875 1.76 ;
        RECT 2.715 1.6 3.14 1.76 ;
        RECT 1.76 1.18 1.78 1.34 ;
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
        RECT 1.28 0.76 1.455 0.92 ;
        RECT 1.28 0.76 1.455 0.92 ;
        RECT 1.28 1.6 1.455 1.76 ;
        RECT 1.28 1.6 1.455 1.76 ;
        RECT 1.28 0.76 1.455 0.92 ;
        RECT 1.28 1.6 1.455 1.76 ;
        RECT 1.76 1.18 1.83 1.34 ;
        RECT 1.76 1.18 1.83 1.34 ;
        RECT 1.76 1.6 1.83 1.76 ;
        RECT 1.76 1.6 1.83 1.76 ;
        RECT 1.76 1.6 1.83 1.76 ;
        RECT 1.76 1.18 1.83 1.34 ;
        RECT 1.99 1.6 2.08 1.76 ;
        RECT 1.99 1.6 2.095 1.76 ;
        RECT 1.76 1.6 1.83 1.76 ;
        RECT 1.99 1.6 2.08 1.76 ;
        RECT 1.99 1.6 2.095 1.76 ;
        RECT 2.24 1.6 2.36 1.76 ;
        RECT 1.99 1.6 2.08 1.76 ;
        RECT 1.99 1.6 2.08 1.76 ;
        RECT 2.24 1.6 2.36 1.76 ;
        RECT 2.255 1.6 2.36 1.76 ;
        RECT 1.99 1.6 2.095 1.76 ;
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
        RECT 1.28 0.76 1.455 0.92 ;
        RECT 1.28 1.6 1.455 1.76 ;
        RECT 1.76 1.18 1.83 1.34 ;
        RECT 1.76 1.6 1.83 1.76 ;
        RECT 1.76 1.6 1.83 1.76 ;
        RECT 1.99 1.6 2.08 1.76 ;
        RECT 1.99 1.6 2.095 1.76 ;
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
        RECT 2.56 1.18 2.72 1.34 ;
        RECT 4.48 0.76 4.64 0.92 ;
        RECT 4.585 0.76 4.745 0.92 ;
        RECT 4.85 0.76 5.01 0.92 ;
        RECT 4.96 0.76 5.12 0.92 ;
        RECT 5.38 0.76 5.54 0.92 ;
        RECT 5.44 0.76 5.6 0.92 ;
        RECT 5.44 2.44 5.6 2.6 ;
        RECT 5.645 0.34 5.805 0.5 ;
        RECT 5.645 0.76 5.805 0.92 ;
        RECT 5.645 2.44 5.805 2.6 ;
        RECT 5.645 2.83 5.805 2.99 ;
        RECT 5.92 0.76 6.08 0.92 ;
        RECT 6.155 0.76 6.315 0.92 ;
        RECT 6.4 0.76 6.56 0.92 ;
        RECT 6.53 0.76 6.69 0.92 ;
        RECT 6.88 0.76 7.04 0.92 ;
        RECT 6.88 1.18 7.04 1.34 ;
        RECT 7.28 1.18 7.44 1.34 ;
        RECT 2.36 1.18 2.72 1.34 ;
        RECT 4.415 0.735 4.705 0.945 ;
        RECT 4.48 0.76 4.745 0.92 ;
        RECT 4.585 0.76 5.01 0.92 ;
        RECT 4.85 0.76 5.12 0.92 ;
        RECT 4.96 0.76 5.54 0.92 ;
        RECT 5.38 0.76 5.6 0.92 ;
        RECT 5.44 2.44 5.805 2.6 ;
        RECT 5.645 0.34 5.805 0.92 ;
        RECT 5.44 0.76 5.805 0.92 ;
        RECT 5.645 0.76 6.08 0.92 ;
        RECT 5.645 2.44 5.805 2.99 ;
        RECT 5.92 0.76 6.315 0.92 ;
        RECT 6.155 0.76 6.56 0.92 ;
        RECT 6.4 0.76 6.69 0.92 ;
        RECT 6.53 0.76 7.04 0.92 ;
        RECT 6.88 0.76 7.04 1.34 ;
        RECT 6.88 1.18 7.44 1.34 ;
        RECT 2.495 1.155 2.785 1.365 ;
        RECT 5.375 2.415 5.665 2.625 ;
        RECT 2.52 1.18 2.56 1.34 ;
        RECT 4.745 0.76 4.85 0.92 ;
        RECT 4.745 0.76 4.85 0.92 ;
        RECT 4.705 0.76 4.85 0.92 ;
        RECT 4.745 0.76 4.85 0.92 ;
        RECT 5.54 0.76 5.645 0.92 ;
        RECT 5.54 0.76 5.645 0.92 ;
        RECT 5.54 0.76 5.645 0.92 ;
        RECT 5.6 0.76 5.645 0.92 ;
        RECT 5.6 0.76 5.645 0.92 ;
        RECT 5.6 0.76 5.645 0.92 ;
        RECT 5.6 2.44 5.645 2.6 ;
        RECT 5.6 2.44 5.645 2.6 ;
        RECT 5.805 0.76 5.92 0.92 ;
        RECT 5.54 0.76 5.645 0.92 ;
        RECT 5.6 0.76 5.645 0.92 ;
        RECT 5.805 0.76 5.92 0.92 ;
        RECT 6.08 0.76 6.155 0.92 ;
        RECT 5.805 0.76 5.92 0.92 ;
        RECT 5.805 0.76 5.92 0.92 ;
        RECT 6.08 0.76 6.155 0.92 ;
        RECT 6.315 0.76 6.4 0.92 ;
        RECT 6.08 0.76 6.155 0.92 ;
        RECT 6.315 0.76 6.4 0.92 ;
        RECT 6.315 0.76 6.4 0.92 ;
        RECT 4.705 0.76 4.85 0.92 ;
        RECT 4.745 0.76 4.85 0.92 ;
        RECT 5.54 0.76 5.645 0.92 ;
        RECT 5.54 0.76 5.645 0.92 ;
        RECT 5.6 0.76 5.645 0.92 ;
        RECT 5.6 0.76 5.645 0.92 ;
        RECT 5.805 0.76 5.92 0.92 ;
        RECT 5.805 0.76 5.92 0.92 ;
        RECT 6.08 0.76 6.155 0.92 ;
        RECT 6.315 0.76 6.4 0.92 ;
        RECT 3.46 1.6 3.72 1.76 ;
        RECT 3.705 0.34 3.965 0.5 ;
        RECT 4.535 2.83 4.795 2.99 ;
        RECT 3.51 1.6 3.67 1.76 ;
        RECT 3.52 1.6 3.68 1.76 ;
        RECT 3.755 0.34 3.915 0.5 ;
        RECT 3.755 0.76 3.915 0.92 ;
        RECT 3.755 1.6 3.915 1.76 ;
        RECT 3.775 0.76 3.935 0.92 ;
        RECT 3.775 1.6 3.935 1.76 ;
        RECT 4 0.76 4.16 0.92 ;
        RECT 4 1.18 4.16 1.34 ;
        RECT 4 1.6 4.16 1.76 ;
        RECT 4.48 2.44 4.64 2.6 ;
        RECT 4.585 2.44 4.745 2.6 ;
        RECT 4.585 2.83 4.745 2.99 ;
        RECT 3.51 1.6 3.68 1.76 ;
        RECT 3.455 1.575 3.745 1.785 ;
        RECT 3.755 0.34 3.915 0.92 ;
        RECT 3.755 0.76 3.935 0.92 ;
        RECT 3.52 1.6 3.915 1.76 ;
        RECT 3.775 0.76 4.16 0.92 ;
        RECT 3.755 1.6 3.935 1.76 ;
        RECT 4 0.76 4.16 1.34 ;
        RECT 4 1.18 4.16 1.76 ;
        RECT 3.775 1.6 4.16 1.76 ;
        RECT 4.48 2.44 4.745 2.6 ;
        RECT 4.585 2.44 4.745 2.99 ;
        RECT 4.415 2.415 4.705 2.625 ;
        RECT 3.72 1.6 3.755 1.76 ;
        RECT 3.72 1.6 3.775 1.76 ;
        RECT 3.72 1.6 3.755 1.76 ;
        RECT 3.72 1.6 3.775 1.76 ;
        RECT 3.67 1.6 3.755 1.76 ;
        RECT 3.67 1.6 3.775 1.76 ;
        RECT 3.67 1.6 3.755 1.76 ;
        RECT 3.67 1.6 3.775 1.76 ;
        RECT 3.68 1.6 3.755 1.76 ;
        RECT 3.68 1.6 3.775 1.76 ;
        RECT 3.68 1.6 3.755 1.76 ;
        RECT 3.68 1.6 3.775 1.76 ;
        RECT 3.915 0.76 4 0.92 ;
        RECT 3.915 0.76 4 0.92 ;
        RECT 3.915 1.6 4 1.76 ;
        RECT 3.68 1.6 3.755 1.76 ;
        RECT 3.745 1.6 3.755 1.76 ;
        RECT 3.915 1.6 4 1.76 ;
        RECT 3.935 0.76 4 0.92 ;
        RECT 3.935 0.76 4 0.92 ;
        RECT 3.935 1.6 4 1.76 ;
        RECT 3.68 1.6 3.775 1.76 ;
        RECT 3.745 1.6 3.775 1.76 ;
        RECT 3.935 1.6 4 1.76 ;
        RECT 3.915 0.76 4 0.92 ;
        RECT 3.935 0.76 4 0.92 ;
        RECT 3.915 1.6 4 1.76 ;
        RECT 3.935 1.6 4 1.76 ;
        RECT 3.68 1.6 3.755 1.76 ;
        RECT 3.68 1.6 3.775 1.76 ;
        RECT 3.745 1.6 3.755 1.76 ;
        RECT 3.745 1.6 3.775 1.76 ;
        RECT 3.915 0.76 4 0.92 ;
        RECT 3.935 0.76 4 0.92 ;
        RECT 3.915 1.6 4 1.76 ;
        RECT 3.935 1.6 4 1.76 ;
        RECT 4.385 1.18 4.645 1.34 ;
        RECT 9.605 2.83 9.865 2.99 ;
        RECT 10.345 0.34 10.605 0.5 ;
        RECT 4.435 1.18 4.595 1.34 ;
        RECT 4.48 1.18 4.64 1.34 ;
        RECT 9.655 2.44 9.815 2.6 ;
        RECT 9.655 2.83 9.815 2.99 ;
        RECT 9.76 2.44 9.92 2.6 ;
        RECT 10.24 0.76 10.4 0.92 ;
        RECT 10.395 0.34 10.555 0.5 ;
        RECT 10.395 0.76 10.555 0.92 ;
        RECT 4.435 1.18 4.64 1.34 ;
        RECT 9.655 2.44 9.92 2.6 ;
        RECT 9.655 2.44 9.815 2.99 ;
        RECT 9.695 2.415 9.985 2.625 ;
        RECT 10.24 0.76 10.555 0.92 ;
        RECT 10.395 0.34 10.555 0.92 ;
        RECT 4.415 1.155 4.705 1.365 ;
        RECT 10.175 0.735 10.465 0.945 ;
        RECT 4.415 1.155 4.825 1.365 ;
        RECT 4.8 2.02 5.06 2.18 ;
        RECT 5.33 1.18 5.59 1.34 ;
        RECT 6.105 2.83 6.365 2.99 ;
        RECT 7.495 0.34 7.755 0.5 ;
        RECT 7.605 2.83 7.865 2.99 ;
        RECT 4.85 2.02 5.01 2.18 ;
        RECT 4.96 2.02 5.12 2.18 ;
        RECT 5.38 1.18 5.54 1.34 ;
        RECT 5.38 1.6 5.54 1.76 ;
        RECT 5.38 2.02 5.54 2.18 ;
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
        RECT 4.85 2.02 5.12 2.18 ;
        RECT 5.38 1.18 5.54 1.76 ;
        RECT 5.38 1.6 5.54 2.18 ;
        RECT 4.96 2.02 5.54 2.18 ;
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
        RECT 9.23 1.18 9.49 1.34 ;
        RECT 9.92 1.18 10.18 1.34 ;
        RECT 11.705 0.34 11.965 0.5 ;
        RECT 10.905 2.83 11.165 2.99 ;
        RECT 9.28 1.18 9.44 1.34 ;
        RECT 9.655 1.18 9.815 1.34 ;
        RECT 9.76 1.18 9.92 1.34 ;
        RECT 9.97 1.18 10.13 1.34 ;
        RECT 10.24 1.18 10.4 1.34 ;
        RECT 10.395 1.18 10.555 1.34 ;
        RECT 10.72 1.18 10.88 1.34 ;
        RECT 10.72 2.44 10.88 2.6 ;
        RECT 10.955 2.44 11.115 2.6 ;
        RECT 10.955 2.83 11.115 2.99 ;
        RECT 11.68 0.76 11.84 0.92 ;
        RECT 11.755 0.34 11.915 0.5 ;
        RECT 11.755 0.76 11.915 0.92 ;
        RECT 9.28 1.18 9.815 1.34 ;
        RECT 9.655 1.18 9.92 1.34 ;
        RECT 9.76 1.18 10.13 1.34 ;
        RECT 9.97 1.18 10.4 1.34 ;
        RECT 10.24 1.18 10.555 1.34 ;
        RECT 10.395 1.18 10.88 1.34 ;
        RECT 10.72 2.44 11.115 2.6 ;
        RECT 10.955 2.44 11.115 2.99 ;
        RECT 11.615 0.735 11.905 0.945 ;
        RECT 11.755 0.34 11.915 0.92 ;
        RECT 11.68 0.76 11.915 0.92 ;
        RECT 10.655 1.155 10.945 1.365 ;
        RECT 10.655 2.415 10.945 2.625 ;
        RECT 9.49 1.18 9.655 1.34 ;
        RECT 9.49 1.18 9.655 1.34 ;
        RECT 9.815 1.18 9.92 1.34 ;
        RECT 10.18 1.18 10.24 1.34 ;
        RECT 9.815 1.18 9.92 1.34 ;
        RECT 10.18 1.18 10.24 1.34 ;
        RECT 9.815 1.18 9.97 1.34 ;
        RECT 9.815 1.18 9.97 1.34 ;
        RECT 9.92 1.18 9.97 1.34 ;
        RECT 9.92 1.18 9.97 1.34 ;
        RECT 10.13 1.18 10.24 1.34 ;
        RECT 9.815 1.18 9.97 1.34 ;
        RECT 9.92 1.18 9.97 1.34 ;
        RECT 10.13 1.18 10.24 1.34 ;
        RECT 10.13 1.18 10.24 1.34 ;
        RECT 10.555 1.18 10.72 1.34 ;
        RECT 10.555 1.18 10.655 1.34 ;
        RECT 10.555 1.18 10.72 1.34 ;
        RECT 10.88 2.44 10.955 2.6 ;
        RECT 10.88 2.44 10.955 2.6 ;
        RECT 10.945 2.44 10.955 2.6 ;
        RECT 9.815 1.18 9.97 1.34 ;
        RECT 9.92 1.18 9.97 1.34 ;
        RECT 10.13 1.18 10.24 1.34 ;
        RECT 10.555 1.18 10.655 1.34 ;
        RECT 10.945 2.44 10.955 2.625 ;
        RECT 11.28 1.18 11.54 1.34 ;
        RECT 12.215 0.34 12.475 0.5 ;
        RECT 13.015 2.83 13.275 2.99 ;
        RECT 11.33 1.18 11.49 1.34 ;
        RECT 11.68 1.18 11.84 1.34 ;
        RECT 11.755 1.18 11.915 1.34 ;
        RECT 12.16 0.76 12.32 0.92 ;
        RECT 12.16 1.18 12.32 1.34 ;
        RECT 12.265 0.34 12.425 0.5 ;
        RECT 12.265 0.76 12.425 0.92 ;
        RECT 12.64 2.44 12.8 2.6 ;
        RECT 12.69 2.44 12.85 2.6 ;
        RECT 13.065 2.44 13.225 2.6 ;
        RECT 13.065 2.83 13.225 2.99 ;
        RECT 11.33 1.18 11.84 1.34 ;
        RECT 11.68 1.18 11.915 1.34 ;
        RECT 12.16 0.76 12.32 1.34 ;
        RECT 11.755 1.18 12.32 1.34 ;
        RECT 12.095 1.155 12.385 1.365 ;
        RECT 12.265 0.34 12.425 0.92 ;
        RECT 12.16 0.76 12.425 0.92 ;
        RECT 12.64 2.44 12.85 2.6 ;
        RECT 12.69 2.44 13.225 2.6 ;
        RECT 13.065 2.44 13.225 2.99 ;
        RECT 12.575 2.415 12.865 2.625 ;
        RECT 11.54 1.18 11.68 1.34 ;
        RECT 11.54 1.18 11.68 1.34 ;
        RECT 12.64 1.18 12.9 1.34 ;
        RECT 14.665 0.34 14.925 0.5 ;
        RECT 14.615 2.83 14.875 2.99 ;
        RECT 12.69 1.18 12.85 1.34 ;
        RECT 13.065 1.18 13.225 1.34 ;
        RECT 13.12 1.18 13.28 1.34 ;
        RECT 13.44 1.18 13.6 1.34 ;
        RECT 13.6 1.18 13.76 1.34 ;
        RECT 14.08 0.76 14.24 0.92 ;
        RECT 14.08 1.18 14.24 1.34 ;
        RECT 14.29 0.76 14.45 0.92 ;
        RECT 14.56 0.76 14.72 0.92 ;
        RECT 14.56 2.44 14.72 2.6 ;
        RECT 14.665 0.76 14.825 0.92 ;
        RECT 14.665 2.44 14.825 2.6 ;
        RECT 14.665 2.83 14.825 2.99 ;
        RECT 14.715 0.34 14.875 0.5 ;
        RECT 14.715 0.76 14.875 0.92 ;
        RECT 12.69 1.18 13.225 1.34 ;
        RECT 13.065 1.18 13.28 1.34 ;
        RECT 13.12 1.18 13.6 1.34 ;
        RECT 13.44 1.18 13.76 1.34 ;
        RECT 14.08 0.76 14.24 1.34 ;
        RECT 13.6 1.18 14.24 1.34 ;
        RECT 14.08 0.76 14.45 0.92 ;
        RECT 14.29 0.76 14.72 0.92 ;
        RECT 14.495 0.735 14.785 0.945 ;
        RECT 14.56 2.44 14.825 2.6 ;
        RECT 14.56 0.76 14.825 0.92 ;
        RECT 14.665 2.44 14.825 2.99 ;
        RECT 14.715 0.34 14.875 0.92 ;
        RECT 14.665 0.76 14.875 0.92 ;
        RECT 14.495 2.415 14.785 2.625 ;
        RECT 12.9 1.18 13.065 1.34 ;
        RECT 12.9 1.18 13.065 1.34 ;
        RECT 13.28 1.18 13.44 1.34 ;
        RECT 13.28 1.18 13.44 1.34 ;
        RECT 13.28 1.18 13.44 1.34 ;
        RECT 14.24 0.76 14.29 0.92 ;
        RECT 14.24 0.76 14.29 0.92 ;
        RECT 14.45 0.76 14.56 0.92 ;
        RECT 14.24 0.76 14.29 0.92 ;
        RECT 14.45 0.76 14.495 0.92 ;
        RECT 14.45 0.76 14.56 0.92 ;
        RECT 14.45 0.76 14.56 0.92 ;
        RECT 13.28 1.18 13.44 1.34 ;
        RECT 14.24 0.76 14.29 0.92 ;
        RECT 14.45 0.76 14.495 0.92 ;
        RECT 14.45 0.76 14.56 0.92 ;
      LAYER Metal2 ;
        RECT 0.62 0.74 0.82 0.94 ;
        RECT 0.62 1.16 0.82 1.36 ;
        RECT 0.62 1.58 0.82 1.78 ;
        RECT 0.62 2 0.82 2.2 ;
        RECT 0.62 2.42 0.82 2.62 ;
        RECT 1.1 0.74 1.3 0.94 ;
        RECT 1.58 0.74 1.78 0.94 ;
        RECT 1.58 2.42 1.78 2.62 ;
        RECT 2.06 0.74 2.26 0.94 ;
        RECT 2.06 2.42 2.26 2.62 ;
        RECT 2.54 2.42 2.74 2.62 ;
        RECT 3.02 2 3.22 2.2 ;
        RECT 3.02 2.42 3.22 2.62 ;
        RECT 0.575 2.42 0.865 2.62 ;
        RECT 1.535 2.42 1.825 2.62 ;
        RECT 0.62 0.74 1.3 0.94 ;
        RECT 0.575 1.16 0.865 1.36 ;
        RECT 0.62 0.74 0.82 1.36 ;
        RECT 0.62 1.16 0.82 1.78 ;
        RECT 0.62 1.58 0.82 2.2 ;
        RECT 0.62 2 0.82 2.62 ;
        RECT 1.1 0.74 1.78 0.94 ;
        RECT 1.58 0.74 2.26 0.94 ;
        RECT 1.58 2.42 2.26 2.62 ;
        RECT 2.015 0.74 2.305 0.94 ;
        RECT 2.06 2.42 2.74 2.62 ;
        RECT 2.54 2.42 3.22 2.62 ;
        RECT 2.975 2 3.265 2.2 ;
        RECT 3.02 2 3.22 2.62 ;
        RECT 2.54 0.32 2.74 0.52 ;
        RECT 2.54 0.74 2.74 0.94 ;
        RECT 2.54 1.16 2.74 1.36 ;
        RECT 3.02 0.32 3.22 0.52 ;
        RECT 3.5 0.32 3.7 0.52 ;
        RECT 3.98 0.32 4.18 0.52 ;
        RECT 3.98 0.74 4.18 0.94 ;
        RECT 3.98 1.16 4.18 1.36 ;
        RECT 3.98 1.58 4.18 1.78 ;
        RECT 3.98 2 4.18 2.2 ;
        RECT 4.46 0.32 4.66 0.52 ;
        RECT 4.46 0.74 4.66 0.94 ;
        RECT 4.46 2 4.66 2.2 ;
        RECT 4.94 2 5.14 2.2 ;
        RECT 4.94 2.42 5.14 2.62 ;
        RECT 5.42 2.42 5.62 2.62 ;
        RECT 4.415 0.74 4.705 0.94 ;
        RECT 2.54 0.32 2.74 0.94 ;
        RECT 2.54 0.74 2.74 1.36 ;
        RECT 2.495 1.16 2.785 1.36 ;
        RECT 2.54 0.32 3.22 0.52 ;
        RECT 3.02 0.32 3.7 0.52 ;
        RECT 3.5 0.32 4.18 0.52 ;
        RECT 3.98 0.32 4.18 0.94 ;
        RECT 3.98 0.74 4.18 1.36 ;
        RECT 3.98 1.16 4.18 1.78 ;
        RECT 3.98 1.58 4.18 2.2 ;
        RECT 3.98 2 4.66 2.2 ;
        RECT 3.98 0.32 4.66 0.52 ;
        RECT 4.46 0.32 4.66 0.94 ;
        RECT 4.46 2 5.14 2.2 ;
        RECT 4.94 2 5.14 2.62 ;
        RECT 4.94 2.42 5.62 2.62 ;
        RECT 5.375 2.42 5.665 2.62 ;
        RECT 3.5 1.58 3.7 1.78 ;
        RECT 3.5 2 3.7 2.2 ;
        RECT 3.5 2.42 3.7 2.62 ;
        RECT 3.98 2.42 4.18 2.62 ;
        RECT 4.46 2.42 4.66 2.62 ;
        RECT 3.455 1.58 3.745 1.78 ;
        RECT 3.5 1.58 3.7 2.2 ;
        RECT 3.5 2 3.7 2.62 ;
        RECT 3.5 2.42 4.18 2.62 ;
        RECT 3.98 2.42 4.66 2.62 ;
        RECT 4.415 2.42 4.705 2.62 ;
        RECT 4.46 1.16 4.66 1.36 ;
        RECT 4.94 0.32 5.14 0.52 ;
        RECT 4.94 0.74 5.14 0.94 ;
        RECT 4.94 1.16 5.14 1.36 ;
        RECT 5.42 0.32 5.62 0.52 ;
        RECT 5.9 0.32 6.1 0.52 ;
        RECT 6.38 0.32 6.58 0.52 ;
        RECT 6.86 0.32 7.06 0.52 ;
        RECT 7.34 0.32 7.54 0.52 ;
        RECT 7.82 0.32 8.02 0.52 ;
        RECT 8.3 0.32 8.5 0.52 ;
        RECT 8.78 0.32 8.98 0.52 ;
        RECT 9.26 0.32 9.46 0.52 ;
        RECT 9.74 0.32 9.94 0.52 ;
        RECT 9.74 2 9.94 2.2 ;
        RECT 9.74 2.42 9.94 2.62 ;
        RECT 10.22 0.32 10.42 0.52 ;
        RECT 10.22 0.74 10.42 0.94 ;
        RECT 10.22 1.16 10.42 1.36 ;
        RECT 10.22 1.58 10.42 1.78 ;
        RECT 10.22 2 10.42 2.2 ;
        RECT 9.695 2.42 9.985 2.62 ;
        RECT 4.415 1.16 4.705 1.36 ;
        RECT 4.94 0.32 5.14 0.94 ;
        RECT 4.94 0.74 5.14 1.36 ;
        RECT 4.46 1.16 5.14 1.36 ;
        RECT 4.94 0.32 5.62 0.52 ;
        RECT 5.42 0.32 6.1 0.52 ;
        RECT 5.9 0.32 6.58 0.52 ;
        RECT 6.38 0.32 7.06 0.52 ;
        RECT 6.86 0.32 7.54 0.52 ;
        RECT 7.34 0.32 8.02 0.52 ;
        RECT 7.82 0.32 8.5 0.52 ;
        RECT 8.3 0.32 8.98 0.52 ;
        RECT 8.78 0.32 9.46 0.52 ;
        RECT 9.26 0.32 9.94 0.52 ;
        RECT 9.74 2 10.42 2.2 ;
        RECT 9.74 2 9.94 2.62 ;
        RECT 9.74 0.32 10.42 0.52 ;
        RECT 10.175 0.74 10.465 0.94 ;
        RECT 10.22 0.32 10.42 0.94 ;
        RECT 10.22 0.74 10.42 1.36 ;
        RECT 10.22 1.16 10.42 1.78 ;
        RECT 10.22 1.58 10.42 2.2 ;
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
        RECT 11.18 1.16 11.38 1.36 ;
        RECT 11.66 0.74 11.86 0.94 ;
        RECT 11.66 1.16 11.86 1.36 ;
        RECT 11.615 0.74 11.905 0.94 ;
        RECT 10.655 1.16 10.945 1.36 ;
        RECT 10.7 1.16 10.9 1.78 ;
        RECT 10.7 1.58 10.9 2.2 ;
        RECT 10.7 2 10.9 2.62 ;
        RECT 10.655 2.42 10.945 2.62 ;
        RECT 10.7 1.16 11.38 1.36 ;
        RECT 11.66 0.74 11.86 1.36 ;
        RECT 11.18 1.16 11.86 1.36 ;
        RECT 12.14 1.16 12.34 1.36 ;
        RECT 12.14 1.58 12.34 1.78 ;
        RECT 12.62 1.58 12.82 1.78 ;
        RECT 12.62 2 12.82 2.2 ;
        RECT 12.62 2.42 12.82 2.62 ;
        RECT 12.095 1.16 12.385 1.36 ;
        RECT 12.14 1.16 12.34 1.78 ;
        RECT 12.14 1.58 12.82 1.78 ;
        RECT 12.62 1.58 12.82 2.2 ;
        RECT 12.62 2 12.82 2.62 ;
        RECT 12.575 2.42 12.865 2.62 ;
        RECT 14.54 0.74 14.74 0.94 ;
        RECT 14.54 1.16 14.74 1.36 ;
        RECT 14.54 1.58 14.74 1.78 ;
        RECT 14.54 2 14.74 2.2 ;
        RECT 14.54 2.42 14.74 2.62 ;
        RECT 14.495 0.74 14.785 0.94 ;
        RECT 14.54 0.74 14.74 1.36 ;
        RECT 14.54 1.16 14.74 1.78 ;
        RECT 14.54 1.58 14.74 2.2 ;
        RECT 14.54 2 14.74 2.62 ;
        RECT 14.495 2.42 14.785 2.62 ;
  END
END ELFF_NAND2

END LIBRARY
