# ELFF_NAND2.lef  written by muster.views.lef from the generated layout
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ELFF_NAND2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ELFF_NAND2 0 0 ;
  SIZE 16.32 BY 3.36 ;
  SYMMETRY X Y ;
  SITE MusterSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.86 2.02 6.12 2.18 ;
        RECT 5.91 2.02 6.07 2.18 ;
        RECT 5.92 2.02 6.08 2.18 ;
        RECT 6.225 2.02 6.385 2.18 ;
        RECT 6.4 2.02 6.56 2.18 ;
        RECT 5.91 2.02 6.08 2.18 ;
        RECT 5.92 2.02 6.385 2.18 ;
        RECT 6.225 2.02 6.56 2.18 ;
        RECT 6.12 2.02 6.225 2.18 ;
        RECT 6.12 2.02 6.225 2.18 ;
        RECT 6.07 2.02 6.225 2.18 ;
        RECT 6.07 2.02 6.225 2.18 ;
        RECT 6.08 2.02 6.225 2.18 ;
        RECT 6.08 2.02 6.225 2.18 ;
        RECT 6.385 2.02 6.4 2.18 ;
        RECT 6.08 2.02 6.225 2.18 ;
        RECT 6.385 2.02 6.4 2.18 ;
        RECT 6.08 2.02 6.225 2.18 ;
        RECT 5.855 1.995 6.625 2.205 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.345 1.18 5.605 1.34 ;
        RECT 5.395 1.18 5.555 1.34 ;
        RECT 5.44 1.18 5.6 1.34 ;
        RECT 5.91 1.18 6.07 1.34 ;
        RECT 5.92 1.18 6.08 1.34 ;
        RECT 5.395 1.18 5.6 1.34 ;
        RECT 5.44 1.18 6.07 1.34 ;
        RECT 5.91 1.18 6.08 1.34 ;
        RECT 5.375 1.155 6.145 1.365 ;
    END
  END B
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.1 2.02 2.36 2.18 ;
        RECT 4.83 2.02 5.09 2.18 ;
        RECT 10.3 0.76 10.56 0.92 ;
        RECT 2.08 2.02 2.24 2.18 ;
        RECT 2.15 2.02 2.31 2.18 ;
        RECT 2.465 2.02 2.625 2.18 ;
        RECT 2.56 2.02 2.72 2.18 ;
        RECT 4.48 2.02 4.64 2.18 ;
        RECT 4.88 2.02 5.04 2.18 ;
        RECT 6.88 2.02 7.04 2.18 ;
        RECT 6.965 2.02 7.125 2.18 ;
        RECT 7.36 0.76 7.52 0.92 ;
        RECT 7.36 1.18 7.52 1.34 ;
        RECT 7.36 1.6 7.52 1.76 ;
        RECT 7.36 2.02 7.52 2.18 ;
        RECT 9.28 0.76 9.44 0.92 ;
        RECT 9.5 0.76 9.66 0.92 ;
        RECT 9.76 0.76 9.92 0.92 ;
        RECT 10.24 0.76 10.4 0.92 ;
        RECT 10.35 0.76 10.51 0.92 ;
        RECT 2.08 2.02 2.31 2.18 ;
        RECT 2.015 1.995 2.305 2.205 ;
        RECT 2.08 2.02 2.31 2.18 ;
        RECT 2.15 2.02 2.625 2.18 ;
        RECT 2.465 2.02 2.72 2.18 ;
        RECT 4.48 2.02 5.04 2.18 ;
        RECT 6.88 2.02 7.125 2.18 ;
        RECT 6.965 2.02 7.52 2.18 ;
        RECT 7.295 0.735 7.585 0.945 ;
        RECT 7.36 0.76 7.52 1.34 ;
        RECT 7.36 1.18 7.52 1.76 ;
        RECT 7.36 1.6 7.52 2.18 ;
        RECT 9.28 0.76 9.66 0.92 ;
        RECT 9.5 0.76 9.92 0.92 ;
        RECT 9.76 0.76 10.4 0.92 ;
        RECT 10.24 0.76 10.51 0.92 ;
        RECT 4.415 1.995 4.705 2.205 ;
        RECT 6.815 1.995 7.105 2.205 ;
        RECT 9.215 0.735 9.505 0.945 ;
        RECT 2.36 2.02 2.465 2.18 ;
        RECT 2.36 2.02 2.465 2.18 ;
        RECT 4.705 2.02 4.83 2.18 ;
        RECT 2.31 2.02 2.465 2.18 ;
        RECT 2.31 2.02 2.465 2.18 ;
        RECT 2.31 2.02 2.465 2.18 ;
        RECT 2.305 2.02 2.465 2.18 ;
        RECT 2.31 2.02 2.465 2.18 ;
        RECT 4.705 2.02 4.88 2.18 ;
        RECT 9.44 0.76 9.5 0.92 ;
        RECT 9.44 0.76 9.5 0.92 ;
        RECT 9.66 0.76 9.76 0.92 ;
        RECT 9.66 0.76 9.76 0.92 ;
        RECT 9.66 0.76 9.76 0.92 ;
        RECT 2.31 2.02 2.465 2.18 ;
        RECT 2.305 2.02 2.465 2.18 ;
        RECT 2.31 2.02 2.465 2.18 ;
        RECT 9.66 0.76 9.76 0.92 ;
        RECT 2.015 1.995 2.785 2.205 ;
      LAYER Metal2 ;
        RECT 2.06 2 2.26 2.2 ;
        RECT 2.54 2 2.74 2.2 ;
        RECT 3.02 2 3.22 2.2 ;
        RECT 3.5 2 3.7 2.2 ;
        RECT 3.98 2 4.18 2.2 ;
        RECT 4.46 2 4.66 2.2 ;
        RECT 4.94 2 5.14 2.2 ;
        RECT 5.42 2 5.62 2.2 ;
        RECT 5.9 2 6.1 2.2 ;
        RECT 6.38 2 6.58 2.2 ;
        RECT 6.86 2 7.06 2.2 ;
        RECT 7.34 0.74 7.54 0.94 ;
        RECT 7.82 0.74 8.02 0.94 ;
        RECT 8.3 0.74 8.5 0.94 ;
        RECT 8.78 0.74 8.98 0.94 ;
        RECT 9.26 0.74 9.46 0.94 ;
        RECT 2.015 2 2.305 2.2 ;
        RECT 7.295 0.74 7.585 0.94 ;
        RECT 2.06 2 2.74 2.2 ;
        RECT 2.54 2 3.22 2.2 ;
        RECT 3.02 2 3.7 2.2 ;
        RECT 3.5 2 4.18 2.2 ;
        RECT 3.98 2 4.66 2.2 ;
        RECT 4.415 2 4.705 2.2 ;
        RECT 4.46 2 5.14 2.2 ;
        RECT 4.94 2 5.62 2.2 ;
        RECT 5.42 2 6.1 2.2 ;
        RECT 5.9 2 6.58 2.2 ;
        RECT 6.38 2 7.06 2.2 ;
        RECT 6.815 2 7.105 2.2 ;
        RECT 7.34 0.74 8.02 0.94 ;
        RECT 7.82 0.74 8.5 0.94 ;
        RECT 8.3 0.74 8.98 0.94 ;
        RECT 8.78 0.74 9.46 0.94 ;
        RECT 9.215 0.74 9.505 0.94 ;
    END
  END CLK
  PIN RN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.34 2.44 7.6 2.6 ;
        RECT 9.45 2.44 9.71 2.6 ;
        RECT 12.51 1.18 12.77 1.34 ;
        RECT 7.39 2.44 7.55 2.6 ;
        RECT 7.84 2.44 8 2.6 ;
        RECT 8.02 2.44 8.18 2.6 ;
        RECT 8.32 2.44 8.48 2.6 ;
        RECT 9.5 2.44 9.66 2.6 ;
        RECT 9.76 2.44 9.92 2.6 ;
        RECT 10.24 1.18 10.4 1.34 ;
        RECT 10.24 1.6 10.4 1.76 ;
        RECT 10.24 2.02 10.4 2.18 ;
        RECT 10.24 2.44 10.4 2.6 ;
        RECT 12.56 1.18 12.72 1.34 ;
        RECT 12.64 1.18 12.8 1.34 ;
        RECT 7.39 2.44 8 2.6 ;
        RECT 7.84 2.44 8.18 2.6 ;
        RECT 7.775 2.415 8.065 2.625 ;
        RECT 8.02 2.44 8.48 2.6 ;
        RECT 9.5 2.44 9.92 2.6 ;
        RECT 9.76 2.44 10.4 2.6 ;
        RECT 10.175 1.155 10.465 1.365 ;
        RECT 10.24 1.18 10.4 1.76 ;
        RECT 10.24 1.6 10.4 2.18 ;
        RECT 10.24 2.02 10.4 2.6 ;
        RECT 12.56 1.18 12.8 1.34 ;
        RECT 9.695 2.415 9.985 2.625 ;
        RECT 12.575 1.155 12.865 1.365 ;
        RECT 7.6 2.44 7.775 2.6 ;
        RECT 9.71 2.44 9.76 2.6 ;
        RECT 9.71 2.44 9.76 2.6 ;
        RECT 8 2.44 8.02 2.6 ;
        RECT 8 2.44 8.02 2.6 ;
        RECT 8.18 2.44 8.32 2.6 ;
        RECT 8 2.44 8.02 2.6 ;
        RECT 8.18 2.44 8.32 2.6 ;
        RECT 9.66 2.44 9.76 2.6 ;
        RECT 9.66 2.44 9.76 2.6 ;
        RECT 9.66 2.44 9.695 2.6 ;
        RECT 8 2.44 8.02 2.6 ;
        RECT 12.575 1.155 12.955 1.365 ;
        RECT 7.775 2.415 8.545 2.625 ;
      LAYER Metal2 ;
        RECT 7.82 2.42 8.02 2.62 ;
        RECT 8.3 2.42 8.5 2.62 ;
        RECT 8.78 2.42 8.98 2.62 ;
        RECT 9.26 2.42 9.46 2.62 ;
        RECT 9.74 2.42 9.94 2.62 ;
        RECT 10.22 1.16 10.42 1.36 ;
        RECT 10.7 1.16 10.9 1.36 ;
        RECT 11.18 1.16 11.38 1.36 ;
        RECT 11.66 1.16 11.86 1.36 ;
        RECT 12.14 1.16 12.34 1.36 ;
        RECT 12.62 1.16 12.82 1.36 ;
        RECT 7.775 2.42 8.065 2.62 ;
        RECT 10.175 1.16 10.465 1.36 ;
        RECT 7.82 2.42 8.5 2.62 ;
        RECT 8.3 2.42 8.98 2.62 ;
        RECT 8.78 2.42 9.46 2.62 ;
        RECT 9.26 2.42 9.94 2.62 ;
        RECT 9.695 2.42 9.985 2.62 ;
        RECT 10.22 1.16 10.9 1.36 ;
        RECT 10.7 1.16 11.38 1.36 ;
        RECT 11.18 1.16 11.86 1.36 ;
        RECT 11.66 1.16 12.34 1.36 ;
        RECT 12.14 1.16 12.82 1.36 ;
        RECT 12.575 1.16 12.865 1.36 ;
    END
  END RN
  PIN QN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 14.075 0.34 14.335 0.5 ;
        RECT 14.075 2.83 14.335 2.99 ;
        RECT 14.125 0.34 14.285 0.5 ;
        RECT 14.125 0.76 14.285 0.92 ;
        RECT 14.125 2.44 14.285 2.6 ;
        RECT 14.125 2.83 14.285 2.99 ;
        RECT 14.44 0.76 14.6 0.92 ;
        RECT 14.44 2.44 14.6 2.6 ;
        RECT 14.56 0.76 14.72 0.92 ;
        RECT 14.56 2.44 14.72 2.6 ;
        RECT 15.04 0.76 15.2 0.92 ;
        RECT 15.04 1.18 15.2 1.34 ;
        RECT 15.04 2.44 15.2 2.6 ;
        RECT 14.125 0.34 14.285 0.92 ;
        RECT 14.125 0.76 14.6 0.92 ;
        RECT 14.125 2.44 14.285 2.99 ;
        RECT 14.44 0.76 14.72 0.92 ;
        RECT 14.125 2.44 14.6 2.6 ;
        RECT 14.56 0.76 15.2 0.92 ;
        RECT 14.44 2.44 14.72 2.6 ;
        RECT 15.04 0.76 15.2 1.34 ;
        RECT 14.975 1.155 15.265 1.365 ;
        RECT 14.56 2.44 15.2 2.6 ;
        RECT 14.975 2.415 15.265 2.625 ;
        RECT 14.285 0.76 14.44 0.92 ;
        RECT 14.285 0.76 14.44 0.92 ;
        RECT 14.285 2.44 14.44 2.6 ;
        RECT 14.285 2.44 14.44 2.6 ;
        RECT 14.285 0.76 14.44 0.92 ;
        RECT 14.285 2.44 14.44 2.6 ;
        RECT 14.285 0.76 14.44 0.92 ;
        RECT 14.285 2.44 14.44 2.6 ;
        RECT 14.495 0.735 15.265 0.945 ;
      LAYER Metal2 ;
        RECT 15.02 1.16 15.22 1.36 ;
        RECT 15.02 1.58 15.22 1.78 ;
        RECT 15.02 2 15.22 2.2 ;
        RECT 15.02 2.42 15.22 2.62 ;
        RECT 14.975 1.16 15.265 1.36 ;
        RECT 15.02 1.16 15.22 1.78 ;
        RECT 15.02 1.58 15.22 2.2 ;
        RECT 15.02 2 15.22 2.62 ;
        RECT 14.975 2.42 15.265 2.62 ;
    END
  END QN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.755 2.83 1.015 2.99 ;
        RECT 0.755 2.83 1.015 3.36 ;
        RECT 2.3 2.83 2.56 2.99 ;
        RECT 2.3 2.83 2.56 3.36 ;
        RECT 4.515 2.83 4.775 2.99 ;
        RECT 4.515 2.83 4.775 3.36 ;
        RECT 6.065 2.83 6.325 2.99 ;
        RECT 6.065 2.83 6.325 3.36 ;
        RECT 7.765 2.83 8.025 2.99 ;
        RECT 7.765 2.83 8.025 3.36 ;
        RECT 9.875 2.83 10.135 2.99 ;
        RECT 9.875 2.83 10.135 3.36 ;
        RECT 11.235 2.83 11.495 2.99 ;
        RECT 11.235 2.83 11.495 3.36 ;
        RECT 12.935 2.83 13.195 2.99 ;
        RECT 12.935 2.83 13.195 3.36 ;
        RECT 14.705 2.83 14.965 2.99 ;
        RECT 14.705 2.83 14.965 3.36 ;
        RECT 0 3.21 16.32 3.51 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.755 0.34 1.015 0.5 ;
        RECT 0.755 0 1.015 0.5 ;
        RECT 3.775 0.34 4.035 0.5 ;
        RECT 3.775 0 4.035 0.5 ;
        RECT 7.655 0.34 7.915 0.5 ;
        RECT 7.655 0 7.915 0.5 ;
        RECT 9.765 0.34 10.025 0.5 ;
        RECT 9.765 0 10.025 0.5 ;
        RECT 12.935 0.34 13.195 0.5 ;
        RECT 12.935 0 13.195 0.5 ;
        RECT 14.705 0.34 14.965 0.5 ;
        RECT 14.705 0 14.965 0.5 ;
        RECT 0 -0.15 16.32 0.15 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.44 1.18 0.7 1.34 ;
        RECT 1.07 1.18 1.33 1.34 ;
        RECT 5.145 2.83 5.405 2.99 ;
        RECT 6.175 0.34 6.435 0.5 ;
        RECT 6.915 2.83 7.175 2.99 ;
        RECT 0.49 1.18 0.65 1.34 ;
        RECT 0.64 1.18 0.8 1.34 ;
        RECT 1.12 0.76 1.28 0.92 ;
        RECT 1.12 1.18 1.28 1.34 ;
        RECT 1.435 0.76 1.595 0.92 ;
        RECT 1.6 0.76 1.76 0.92 ;
        RECT 4.96 0.76 5.12 0.92 ;
        RECT 4.96 1.18 5.12 1.34 ;
        RECT 4.96 1.6 5.12 1.76 ;
        RECT 5.195 0.76 5.355 0.92 ;
        RECT 5.195 1.6 5.355 1.76 ;
        RECT 5.195 2.44 5.355 2.6 ;
        RECT 5.195 2.83 5.355 2.99 ;
        RECT 5.395 0.76 5.555 0.92 ;
        RECT 5.395 1.6 5.555 1.76 ;
        RECT 5.395 2.02 5.555 2.18 ;
        RECT 5.395 2.44 5.555 2.6 ;
        RECT 5.44 0.76 5.6 0.92 ;
        RECT 5.44 2.44 5.6 2.6 ;
        RECT 5.91 0.76 6.07 0.92 ;
        RECT 5.91 2.44 6.07 2.6 ;
        RECT 5.92 0.76 6.08 0.92 ;
        RECT 5.92 2.44 6.08 2.6 ;
        RECT 6.225 0.34 6.385 0.5 ;
        RECT 6.225 0.76 6.385 0.92 ;
        RECT 6.225 2.44 6.385 2.6 ;
        RECT 6.4 2.44 6.56 2.6 ;
        RECT 6.54 2.44 6.7 2.6 ;
        RECT 6.88 2.44 7.04 2.6 ;
        RECT 6.965 2.44 7.125 2.6 ;
        RECT 6.965 2.83 7.125 2.99 ;
        RECT 0.49 1.18 0.8 1.34 ;
        RECT 1.12 0.76 1.28 1.34 ;
        RECT 0.64 1.18 1.28 1.34 ;
        RECT 1.12 0.76 1.595 0.92 ;
        RECT 1.435 0.76 1.76 0.92 ;
        RECT 4.96 0.76 5.355 0.92 ;
        RECT 4.895 0.735 5.185 0.945 ;
        RECT 4.96 0.76 5.12 1.34 ;
        RECT 4.96 1.18 5.12 1.76 ;
        RECT 5.195 0.76 5.555 0.92 ;
        RECT 4.96 1.6 5.355 1.76 ;
        RECT 5.195 2.44 5.555 2.6 ;
        RECT 5.195 2.44 5.355 2.99 ;
        RECT 5.395 0.76 5.6 0.92 ;
        RECT 5.195 1.6 5.555 1.76 ;
        RECT 5.395 1.6 5.555 2.18 ;
        RECT 5.395 2.02 5.555 2.6 ;
        RECT 5.395 2.44 5.6 2.6 ;
        RECT 5.44 0.76 6.07 0.92 ;
        RECT 5.44 2.44 6.07 2.6 ;
        RECT 5.91 0.76 6.08 0.92 ;
        RECT 5.91 2.44 6.08 2.6 ;
        RECT 5.92 0.76 6.385 0.92 ;
        RECT 5.92 2.44 6.385 2.6 ;
        RECT 6.225 0.34 6.385 0.92 ;
        RECT 6.225 2.44 6.56 2.6 ;
        RECT 6.4 2.44 6.7 2.6 ;
        RECT 6.54 2.44 7.04 2.6 ;
        RECT 6.88 2.44 7.125 2.6 ;
        RECT 6.965 2.44 7.125 2.99 ;
        RECT 1.535 0.735 1.825 0.945 ;
        RECT 1.28 0.76 1.435 0.92 ;
        RECT 1.28 0.76 1.435 0.92 ;
        RECT 1.595 0.76 1.6 0.92 ;
        RECT 1.28 0.76 1.435 0.92 ;
        RECT 1.595 0.76 1.6 0.92 ;
        RECT 5.12 0.76 5.195 0.92 ;
        RECT 5.12 0.76 5.195 0.92 ;
        RECT 5.12 1.6 5.195 1.76 ;
        RECT 5.12 1.6 5.195 1.76 ;
        RECT 5.355 0.76 5.395 0.92 ;
        RECT 5.355 0.76 5.44 0.92 ;
        RECT 5.185 0.76 5.195 0.92 ;
        RECT 5.12 0.76 5.195 0.92 ;
        RECT 5.355 0.76 5.395 0.92 ;
        RECT 5.355 0.76 5.44 0.92 ;
        RECT 5.355 1.6 5.395 1.76 ;
        RECT 5.12 1.6 5.195 1.76 ;
        RECT 5.355 1.6 5.395 1.76 ;
        RECT 5.355 2.44 5.395 2.6 ;
        RECT 5.355 2.44 5.44 2.6 ;
        RECT 5.355 2.44 5.395 2.6 ;
        RECT 5.355 2.44 5.395 2.6 ;
        RECT 5.355 2.44 5.44 2.6 ;
        RECT 5.355 0.76 5.395 0.92 ;
        RECT 5.355 1.6 5.395 1.76 ;
        RECT 5.355 2.44 5.395 2.6 ;
        RECT 5.355 0.76 5.44 0.92 ;
        RECT 5.355 2.44 5.44 2.6 ;
        RECT 6.07 0.76 6.225 0.92 ;
        RECT 6.07 0.76 6.225 0.92 ;
        RECT 6.07 2.44 6.225 2.6 ;
        RECT 6.07 2.44 6.225 2.6 ;
        RECT 6.08 0.76 6.225 0.92 ;
        RECT 6.08 0.76 6.225 0.92 ;
        RECT 6.08 2.44 6.225 2.6 ;
        RECT 6.08 2.44 6.225 2.6 ;
        RECT 6.07 0.76 6.225 0.92 ;
        RECT 6.08 0.76 6.225 0.92 ;
        RECT 6.385 2.44 6.4 2.6 ;
        RECT 6.385 2.44 6.54 2.6 ;
        RECT 6.07 2.44 6.225 2.6 ;
        RECT 6.08 2.44 6.225 2.6 ;
        RECT 6.385 2.44 6.4 2.6 ;
        RECT 6.385 2.44 6.54 2.6 ;
        RECT 6.385 2.44 6.4 2.6 ;
        RECT 6.385 2.44 6.54 2.6 ;
        RECT 1.28 0.76 1.435 0.92 ;
        RECT 5.355 0.76 5.395 0.92 ;
        RECT 5.355 0.76 5.44 0.92 ;
        RECT 5.185 0.76 5.195 0.92 ;
        RECT 5.12 0.76 5.195 0.92 ;
        RECT 5.12 1.6 5.195 1.76 ;
        RECT 5.355 1.6 5.395 1.76 ;
        RECT 5.355 2.44 5.395 2.6 ;
        RECT 5.355 2.44 5.395 2.6 ;
        RECT 5.355 2.44 5.44 2.6 ;
        RECT 6.07 0.76 6.225 0.92 ;
        RECT 6.07 2.44 6.225 2.6 ;
        RECT 6.08 0.76 6.225 0.92 ;
        RECT 6.08 2.44 6.225 2.6 ;
        RECT 6.385 2.44 6.4 2.6 ;
        RECT 6.385 2.44 6.54 2.6 ;
        RECT 1.585 1.18 1.845 1.34 ;
        RECT 2.925 0.34 3.185 0.5 ;
        RECT 3.665 2.83 3.925 2.99 ;
        RECT 1.6 1.18 1.76 1.34 ;
        RECT 1.635 1.18 1.795 1.34 ;
        RECT 2.975 0.34 3.135 0.5 ;
        RECT 2.975 0.76 3.135 0.92 ;
        RECT 2.98 0.76 3.14 0.92 ;
        RECT 2.98 1.18 3.14 1.34 ;
        RECT 3.04 1.18 3.2 1.34 ;
        RECT 3.4 1.18 3.56 1.34 ;
        RECT 3.4 1.6 3.56 1.76 ;
        RECT 3.4 2.02 3.56 2.18 ;
        RECT 3.52 2.02 3.68 2.18 ;
        RECT 3.715 2.02 3.875 2.18 ;
        RECT 3.715 2.44 3.875 2.6 ;
        RECT 3.715 2.83 3.875 2.99 ;
        RECT 1.6 1.18 1.795 1.34 ;
        RECT 2.975 0.34 3.135 0.92 ;
        RECT 2.975 0.76 3.14 0.92 ;
        RECT 2.98 0.76 3.14 1.34 ;
        RECT 2.98 1.18 3.2 1.34 ;
        RECT 3.04 1.18 3.56 1.34 ;
        RECT 2.975 1.155 3.265 1.365 ;
        RECT 3.4 1.18 3.56 1.76 ;
        RECT 3.4 1.6 3.56 2.18 ;
        RECT 3.4 2.02 3.68 2.18 ;
        RECT 3.52 2.02 3.875 2.18 ;
        RECT 3.715 2.02 3.875 2.6 ;
        RECT 3.715 2.44 3.875 2.99 ;
        RECT 1.535 1.155 1.825 1.365 ;
        RECT 3.265 1.18 3.4 1.34 ;
        RECT 3.56 2.02 3.715 2.18 ;
        RECT 3.56 2.02 3.715 2.18 ;
        RECT 3.68 2.02 3.715 2.18 ;
        RECT 3.68 2.02 3.715 2.18 ;
        RECT 3.56 2.02 3.715 2.18 ;
        RECT 3.68 2.02 3.715 2.18 ;
        RECT 3.265 1.18 3.4 1.365 ;
        RECT 3.56 2.02 3.715 2.18 ;
        RECT 3.68 2.02 3.715 2.18 ;
        RECT 1.535 1.155 1.965 1.365 ;
        RECT 2.615 1.6 2.875 1.76 ;
        RECT 1.385 2.83 1.645 2.99 ;
        RECT 2.415 0.34 2.675 0.5 ;
        RECT 1.435 1.6 1.595 1.76 ;
        RECT 1.435 2.02 1.595 2.18 ;
        RECT 1.435 2.44 1.595 2.6 ;
        RECT 1.435 2.83 1.595 2.99 ;
        RECT 1.6 1.6 1.76 1.76 ;
        RECT 1.635 1.6 1.795 1.76 ;
        RECT 2.08 1.6 2.24 1.76 ;
        RECT 2.15 1.6 2.31 1.76 ;
        RECT 2.465 0.34 2.625 0.5 ;
        RECT 2.465 0.76 2.625 0.92 ;
        RECT 2.465 1.18 2.625 1.34 ;
        RECT 2.465 1.6 2.625 1.76 ;
        RECT 2.56 1.6 2.72 1.76 ;
        RECT 2.665 1.6 2.825 1.76 ;
        RECT 1.435 1.6 1.76 1.76 ;
        RECT 1.435 1.6 1.595 2.18 ;
        RECT 1.435 2.02 1.595 2.6 ;
        RECT 1.435 2.44 1.595 2.99 ;
        RECT 1.6 1.6 1.795 1.76 ;
        RECT 1.635 1.6 2.24 1.76 ;
        RECT 2.08 1.6 2.31 1.76 ;
        RECT 2.15 1.6 2.625 1.76 ;
        RECT 2.465 0.34 2.625 0.92 ;
        RECT 2.465 0.76 2.625 1.34 ;
        RECT 2.465 1.18 2.625 1.76 ;
        RECT 2.465 1.6 2.72 1.76 ;
        RECT 2.56 1.6 2.825 1.76 ;
        RECT 1.595 1.6 1.6 1.76 ;
        RECT 1.595 1.6 1.635 1.76 ;
        RECT 1.595 1.6 1.6 1.76 ;
        RECT 1.595 1.6 1.635 1.76 ;
        RECT 1.595 1.6 1.6 1.76 ;
        RECT 1.595 1.6 1.635 1.76 ;
        RECT 2.31 1.6 2.465 1.76 ;
        RECT 2.31 1.6 2.465 1.76 ;
        RECT 2.31 1.6 2.465 1.76 ;
        RECT 2.625 1.6 2.665 1.76 ;
        RECT 2.31 1.6 2.465 1.76 ;
        RECT 2.625 1.6 2.665 1.76 ;
        RECT 2.625 1.6 2.665 1.76 ;
        RECT 1.595 1.6 1.6 1.76 ;
        RECT 1.595 1.6 1.635 1.76 ;
        RECT 2.31 1.6 2.465 1.76 ;
        RECT 2.31 1.6 2.465 1.76 ;
        RECT 3.35 0.76 3.61 0.92 ;
        RECT 4.09 1.18 4.35 1.34 ;
        RECT 15.555 0.34 15.815 0.5 ;
        RECT 15.555 2.83 15.815 2.99 ;
        RECT 3.4 0.76 3.56 0.92 ;
        RECT 3.52 0.76 3.68 0.92 ;
        RECT 3.715 0.76 3.875 0.92 ;
        RECT 4 0.76 4.16 0.92 ;
        RECT 4 1.18 4.16 1.34 ;
        RECT 4.14 1.18 4.3 1.34 ;
        RECT 4.48 1.18 4.64 1.34 ;
        RECT 15.52 0.76 15.68 0.92 ;
        RECT 15.605 0.34 15.765 0.5 ;
        RECT 15.605 0.76 15.765 0.92 ;
        RECT 15.605 1.18 15.765 1.34 ;
        RECT 15.605 1.6 15.765 1.76 ;
        RECT 15.605 2.02 15.765 2.18 ;
        RECT 15.605 2.44 15.765 2.6 ;
        RECT 15.605 2.83 15.765 2.99 ;
        RECT 3.4 0.76 3.68 0.92 ;
        RECT 3.52 0.76 3.875 0.92 ;
        RECT 3.715 0.76 4.16 0.92 ;
        RECT 4 0.76 4.16 1.34 ;
        RECT 4 1.18 4.3 1.34 ;
        RECT 4.14 1.18 4.64 1.34 ;
        RECT 15.455 0.735 15.745 0.945 ;
        RECT 15.605 0.34 15.765 0.92 ;
        RECT 15.52 0.76 15.765 0.92 ;
        RECT 15.605 0.76 15.765 1.34 ;
        RECT 15.605 1.18 15.765 1.76 ;
        RECT 15.605 1.6 15.765 2.18 ;
        RECT 15.605 2.02 15.765 2.6 ;
        RECT 15.605 2.44 15.765 2.99 ;
        RECT 4.415 1.155 4.705 1.365 ;
        RECT 3.61 0.76 3.715 0.92 ;
        RECT 3.61 0.76 3.715 0.92 ;
        RECT 4.35 1.18 4.48 1.34 ;
        RECT 4.35 1.18 4.415 1.34 ;
        RECT 3.56 0.76 3.715 0.92 ;
        RECT 3.56 0.76 3.715 0.92 ;
        RECT 3.68 0.76 3.715 0.92 ;
        RECT 3.68 0.76 3.715 0.92 ;
        RECT 3.875 0.76 4 0.92 ;
        RECT 3.68 0.76 3.715 0.92 ;
        RECT 3.875 0.76 4 0.92 ;
        RECT 3.875 0.76 4 0.92 ;
        RECT 4.3 1.18 4.415 1.34 ;
        RECT 3.68 0.76 3.715 0.92 ;
        RECT 3.875 0.76 4 0.92 ;
        RECT 4.3 1.18 4.415 1.34 ;
        RECT 6.49 1.6 6.75 1.76 ;
        RECT 7.97 2.02 8.23 2.18 ;
        RECT 0.125 0.34 0.385 0.5 ;
        RECT 0.125 2.83 0.385 2.99 ;
        RECT 0.175 0.34 0.335 0.5 ;
        RECT 0.175 0.76 0.335 0.92 ;
        RECT 0.175 2.44 0.335 2.6 ;
        RECT 0.175 2.83 0.335 2.99 ;
        RECT 0.49 0.76 0.65 0.92 ;
        RECT 0.49 2.44 0.65 2.6 ;
        RECT 0.64 0.76 0.8 0.92 ;
        RECT 0.64 2.44 0.8 2.6 ;
        RECT 6.4 1.6 6.56 1.76 ;
        RECT 6.54 1.6 6.7 1.76 ;
        RECT 7.84 1.6 8 1.76 ;
        RECT 7.84 2.02 8 2.18 ;
        RECT 8.02 2.02 8.18 2.18 ;
        RECT 0.175 0.34 0.335 0.92 ;
        RECT 0.175 0.76 0.65 0.92 ;
        RECT 0.175 2.44 0.335 2.99 ;
        RECT 0.49 0.76 0.8 0.92 ;
        RECT 0.175 2.44 0.65 2.6 ;
        RECT 0.575 0.735 0.865 0.945 ;
        RECT 0.49 2.44 0.8 2.6 ;
        RECT 6.4 1.6 6.7 1.76 ;
        RECT 7.84 1.6 8 2.18 ;
        RECT 7.84 2.02 8.18 2.18 ;
        RECT 0.575 2.415 0.865 2.625 ;
        RECT 6.335 1.575 6.625 1.785 ;
        RECT 7.775 1.575 8.065 1.785 ;
        RECT 0.335 0.76 0.49 0.92 ;
        RECT 0.335 0.76 0.49 0.92 ;
        RECT 0.335 2.44 0.49 2.6 ;
        RECT 0.335 2.44 0.49 2.6 ;
        RECT 0.335 0.76 0.49 0.92 ;
        RECT 0.335 2.44 0.49 2.6 ;
        RECT 8 2.02 8.02 2.18 ;
        RECT 8 2.02 8.02 2.18 ;
        RECT 0.335 0.76 0.49 0.92 ;
        RECT 0.335 2.44 0.49 2.6 ;
        RECT 6.4 1.6 6.81 1.76 ;
        RECT 8.6 1.6 8.86 1.76 ;
        RECT 14.39 1.18 14.65 1.34 ;
        RECT 13.565 0.34 13.825 0.5 ;
        RECT 13.565 2.83 13.825 2.99 ;
        RECT 8.65 1.6 8.81 1.76 ;
        RECT 8.8 1.6 8.96 1.76 ;
        RECT 9.075 1.6 9.235 1.76 ;
        RECT 9.28 1.6 9.44 1.76 ;
        RECT 9.28 2.02 9.44 2.18 ;
        RECT 9.5 2.02 9.66 2.18 ;
        RECT 9.76 2.02 9.92 2.18 ;
        RECT 13.6 1.18 13.76 1.34 ;
        RECT 13.6 2.44 13.76 2.6 ;
        RECT 13.615 0.34 13.775 0.5 ;
        RECT 13.615 0.76 13.775 0.92 ;
        RECT 13.615 1.18 13.775 1.34 ;
        RECT 13.615 2.44 13.775 2.6 ;
        RECT 13.615 2.83 13.775 2.99 ;
        RECT 14.08 1.18 14.24 1.34 ;
        RECT 14.125 1.18 14.285 1.34 ;
        RECT 14.44 1.18 14.6 1.34 ;
        RECT 8.65 1.6 8.96 1.76 ;
        RECT 8.8 1.6 9.235 1.76 ;
        RECT 9.075 1.6 9.44 1.76 ;
        RECT 9.28 1.6 9.44 2.18 ;
        RECT 9.28 2.02 9.66 2.18 ;
        RECT 9.5 2.02 9.92 2.18 ;
        RECT 13.535 1.155 13.825 1.365 ;
        RECT 13.6 2.44 13.775 2.6 ;
        RECT 13.615 0.34 13.775 0.92 ;
        RECT 13.615 0.76 13.775 1.34 ;
        RECT 13.6 1.18 13.775 1.34 ;
        RECT 13.615 1.18 14.24 1.34 ;
        RECT 13.615 2.44 13.775 2.99 ;
        RECT 14.08 1.18 14.285 1.34 ;
        RECT 14.125 1.18 14.6 1.34 ;
        RECT 9.695 1.995 9.985 2.205 ;
        RECT 13.535 2.415 13.825 2.625 ;
        RECT 14.24 1.18 14.39 1.34 ;
        RECT 14.285 1.18 14.39 1.34 ;
        RECT 14.24 1.18 14.39 1.34 ;
        RECT 14.285 1.18 14.39 1.34 ;
        RECT 8.96 1.6 9.075 1.76 ;
        RECT 8.96 1.6 9.075 1.76 ;
        RECT 9.235 1.6 9.28 1.76 ;
        RECT 8.96 1.6 9.075 1.76 ;
        RECT 9.235 1.6 9.28 1.76 ;
        RECT 9.235 1.6 9.28 1.76 ;
        RECT 9.44 2.02 9.5 2.18 ;
        RECT 9.44 2.02 9.5 2.18 ;
        RECT 9.66 2.02 9.76 2.18 ;
        RECT 9.44 2.02 9.5 2.18 ;
        RECT 9.66 2.02 9.695 2.18 ;
        RECT 9.66 2.02 9.76 2.18 ;
        RECT 14.285 1.18 14.44 1.34 ;
        RECT 14.285 1.18 14.44 1.34 ;
        RECT 8.96 1.6 9.075 1.76 ;
        RECT 9.235 1.6 9.28 1.76 ;
        RECT 9.44 2.02 9.5 2.18 ;
        RECT 9.66 2.02 9.695 2.18 ;
        RECT 11.66 1.6 11.92 1.76 ;
        RECT 10.725 0.34 10.985 0.5 ;
        RECT 10.725 2.83 10.985 2.99 ;
        RECT 10.775 0.34 10.935 0.5 ;
        RECT 10.775 0.76 10.935 0.92 ;
        RECT 10.775 1.18 10.935 1.34 ;
        RECT 10.775 1.6 10.935 1.76 ;
        RECT 10.775 2.02 10.935 2.18 ;
        RECT 10.775 2.44 10.935 2.6 ;
        RECT 10.775 2.83 10.935 2.99 ;
        RECT 11.2 1.6 11.36 1.76 ;
        RECT 11.285 1.6 11.445 1.76 ;
        RECT 11.68 1.6 11.84 1.76 ;
        RECT 11.71 1.6 11.87 1.76 ;
        RECT 10.775 0.34 10.935 0.92 ;
        RECT 10.775 0.76 10.935 1.34 ;
        RECT 10.775 1.18 10.935 1.76 ;
        RECT 10.775 1.6 10.935 2.18 ;
        RECT 10.775 1.6 11.36 1.76 ;
        RECT 10.775 2.02 10.935 2.6 ;
        RECT 10.775 2.44 10.935 2.99 ;
        RECT 11.2 1.6 11.445 1.76 ;
        RECT 11.285 1.6 11.84 1.76 ;
        RECT 11.68 1.6 11.87 1.76 ;
        RECT 13.25 1.6 13.51 1.76 ;
        RECT 2.93 2.83 3.19 2.99 ;
        RECT 8.285 0.34 8.545 0.5 ;
        RECT 9.025 2.83 9.285 2.99 ;
        RECT 2.98 2.44 3.14 2.6 ;
        RECT 2.98 2.83 3.14 2.99 ;
        RECT 3.04 2.44 3.2 2.6 ;
        RECT 8.335 0.34 8.495 0.5 ;
        RECT 8.335 0.76 8.495 0.92 ;
        RECT 8.65 0.76 8.81 0.92 ;
        RECT 8.8 0.76 8.96 0.92 ;
        RECT 8.8 1.18 8.96 1.34 ;
        RECT 8.8 2.02 8.96 2.18 ;
        RECT 8.8 2.44 8.96 2.6 ;
        RECT 9.075 1.18 9.235 1.34 ;
        RECT 9.075 2.44 9.235 2.6 ;
        RECT 9.075 2.83 9.235 2.99 ;
        RECT 9.28 1.18 9.44 1.34 ;
        RECT 9.5 1.18 9.66 1.34 ;
        RECT 9.76 1.18 9.92 1.34 ;
        RECT 9.76 1.6 9.92 1.76 ;
        RECT 12.64 1.6 12.8 1.76 ;
        RECT 13.12 1.6 13.28 1.76 ;
        RECT 13.3 1.6 13.46 1.76 ;
        RECT 2.98 2.44 3.2 2.6 ;
        RECT 2.98 2.44 3.14 2.99 ;
        RECT 2.975 2.415 3.265 2.625 ;
        RECT 8.335 0.34 8.495 0.92 ;
        RECT 8.335 0.76 8.81 0.92 ;
        RECT 8.65 0.76 8.96 0.92 ;
        RECT 8.8 0.76 8.96 1.34 ;
        RECT 8.8 2.02 8.96 2.6 ;
        RECT 8.8 2.44 9.235 2.6 ;
        RECT 8.8 1.18 9.235 1.34 ;
        RECT 9.075 2.44 9.235 2.99 ;
        RECT 9.075 1.18 9.44 1.34 ;
        RECT 9.28 1.18 9.66 1.34 ;
        RECT 9.5 1.18 9.92 1.34 ;
        RECT 9.76 1.18 9.92 1.76 ;
        RECT 12.64 1.6 13.28 1.76 ;
        RECT 13.12 1.6 13.46 1.76 ;
        RECT 8.735 1.995 9.025 2.205 ;
        RECT 9.695 1.575 9.985 1.785 ;
        RECT 12.575 1.575 12.865 1.785 ;
        RECT 8.495 0.76 8.65 0.92 ;
        RECT 8.495 0.76 8.65 0.92 ;
        RECT 8.495 0.76 8.65 0.92 ;
        RECT 8.96 1.18 9.075 1.34 ;
        RECT 8.96 1.18 9.075 1.34 ;
        RECT 8.96 2.44 9.075 2.6 ;
        RECT 8.96 2.44 9.075 2.6 ;
        RECT 9.235 1.18 9.28 1.34 ;
        RECT 8.96 1.18 9.075 1.34 ;
        RECT 9.235 1.18 9.28 1.34 ;
        RECT 8.96 2.44 9.075 2.6 ;
        RECT 9.44 1.18 9.5 1.34 ;
        RECT 9.235 1.18 9.28 1.34 ;
        RECT 9.44 1.18 9.5 1.34 ;
        RECT 9.66 1.18 9.76 1.34 ;
        RECT 9.44 1.18 9.5 1.34 ;
        RECT 9.66 1.18 9.76 1.34 ;
        RECT 9.66 1.18 9.76 1.34 ;
        RECT 13.28 1.6 13.3 1.76 ;
        RECT 13.28 1.6 13.3 1.76 ;
        RECT 8.495 0.76 8.65 0.92 ;
        RECT 8.96 1.18 9.075 1.34 ;
        RECT 8.96 2.44 9.075 2.6 ;
        RECT 9.235 1.18 9.28 1.34 ;
        RECT 9.44 1.18 9.5 1.34 ;
        RECT 9.66 1.18 9.76 1.34 ;
        RECT 15.13 1.6 15.39 1.76 ;
        RECT 11.235 0.34 11.495 0.5 ;
        RECT 12.085 2.83 12.345 2.99 ;
        RECT 11.285 0.34 11.445 0.5 ;
        RECT 11.285 0.76 11.445 0.92 ;
        RECT 11.68 0.76 11.84 0.92 ;
        RECT 11.71 0.76 11.87 0.92 ;
        RECT 12.135 0.76 12.295 0.92 ;
        RECT 12.135 1.18 12.295 1.34 ;
        RECT 12.135 1.6 12.295 1.76 ;
        RECT 12.135 2.02 12.295 2.18 ;
        RECT 12.135 2.44 12.295 2.6 ;
        RECT 12.135 2.83 12.295 2.99 ;
        RECT 12.16 2.02 12.32 2.18 ;
        RECT 12.56 2.02 12.72 2.18 ;
        RECT 12.64 2.02 12.8 2.18 ;
        RECT 13.12 2.02 13.28 2.18 ;
        RECT 13.3 2.02 13.46 2.18 ;
        RECT 13.6 2.02 13.76 2.18 ;
        RECT 13.615 2.02 13.775 2.18 ;
        RECT 14.08 2.02 14.24 2.18 ;
        RECT 14.125 2.02 14.285 2.18 ;
        RECT 14.44 2.02 14.6 2.18 ;
        RECT 14.56 2.02 14.72 2.18 ;
        RECT 15.04 2.02 15.2 2.18 ;
        RECT 15.18 1.6 15.34 1.76 ;
        RECT 15.18 2.02 15.34 2.18 ;
        RECT 11.285 0.34 11.445 0.92 ;
        RECT 11.285 0.76 11.84 0.92 ;
        RECT 11.68 0.76 11.87 0.92 ;
        RECT 11.71 0.76 12.295 0.92 ;
        RECT 12.135 0.76 12.295 1.34 ;
        RECT 12.135 1.18 12.295 1.76 ;
        RECT 12.135 1.6 12.295 2.18 ;
        RECT 12.135 2.02 12.295 2.6 ;
        RECT 12.135 2.02 12.32 2.18 ;
        RECT 12.135 2.44 12.295 2.99 ;
        RECT 12.16 2.02 12.72 2.18 ;
        RECT 12.56 2.02 12.8 2.18 ;
        RECT 12.64 2.02 13.28 2.18 ;
        RECT 13.12 2.02 13.46 2.18 ;
        RECT 13.3 2.02 13.76 2.18 ;
        RECT 13.6 2.02 13.775 2.18 ;
        RECT 13.615 2.02 14.24 2.18 ;
        RECT 14.08 2.02 14.285 2.18 ;
        RECT 14.125 2.02 14.6 2.18 ;
        RECT 14.44 2.02 14.72 2.18 ;
        RECT 14.56 2.02 15.2 2.18 ;
        RECT 15.04 2.02 15.34 2.18 ;
        RECT 15.18 1.6 15.34 2.18 ;
        RECT 13.28 2.02 13.3 2.18 ;
        RECT 13.28 2.02 13.3 2.18 ;
        RECT 13.46 2.02 13.6 2.18 ;
        RECT 13.46 2.02 13.615 2.18 ;
        RECT 13.28 2.02 13.3 2.18 ;
        RECT 13.46 2.02 13.6 2.18 ;
        RECT 13.46 2.02 13.615 2.18 ;
        RECT 13.46 2.02 13.6 2.18 ;
        RECT 13.46 2.02 13.615 2.18 ;
        RECT 14.285 2.02 14.44 2.18 ;
        RECT 14.285 2.02 14.44 2.18 ;
        RECT 14.285 2.02 14.44 2.18 ;
        RECT 13.28 2.02 13.3 2.18 ;
        RECT 13.46 2.02 13.6 2.18 ;
        RECT 13.46 2.02 13.615 2.18 ;
        RECT 14.285 2.02 14.44 2.18 ;
      LAYER Metal2 ;
        RECT 1.58 0.74 1.78 0.94 ;
        RECT 2.06 0.74 2.26 0.94 ;
        RECT 2.54 0.74 2.74 0.94 ;
        RECT 3.02 0.74 3.22 0.94 ;
        RECT 3.5 0.74 3.7 0.94 ;
        RECT 3.98 0.74 4.18 0.94 ;
        RECT 4.46 0.74 4.66 0.94 ;
        RECT 4.94 0.74 5.14 0.94 ;
        RECT 4.895 0.74 5.185 0.94 ;
        RECT 1.535 0.74 1.825 0.94 ;
        RECT 1.58 0.74 2.26 0.94 ;
        RECT 2.06 0.74 2.74 0.94 ;
        RECT 2.54 0.74 3.22 0.94 ;
        RECT 3.02 0.74 3.7 0.94 ;
        RECT 3.5 0.74 4.18 0.94 ;
        RECT 3.98 0.74 4.66 0.94 ;
        RECT 4.46 0.74 5.14 0.94 ;
        RECT 1.58 1.16 1.78 1.36 ;
        RECT 2.06 1.16 2.26 1.36 ;
        RECT 2.54 1.16 2.74 1.36 ;
        RECT 3.02 1.16 3.22 1.36 ;
        RECT 2.975 1.16 3.265 1.36 ;
        RECT 1.535 1.16 1.825 1.36 ;
        RECT 1.58 1.16 2.26 1.36 ;
        RECT 2.06 1.16 2.74 1.36 ;
        RECT 2.54 1.16 3.22 1.36 ;
        RECT 4.46 1.16 4.66 1.36 ;
        RECT 4.94 1.16 5.14 1.36 ;
        RECT 5.42 1.16 5.62 1.36 ;
        RECT 5.9 1.16 6.1 1.36 ;
        RECT 6.38 1.16 6.58 1.36 ;
        RECT 6.86 1.16 7.06 1.36 ;
        RECT 7.34 1.16 7.54 1.36 ;
        RECT 7.82 1.16 8.02 1.36 ;
        RECT 8.3 1.16 8.5 1.36 ;
        RECT 8.78 1.16 8.98 1.36 ;
        RECT 9.26 1.16 9.46 1.36 ;
        RECT 9.74 0.74 9.94 0.94 ;
        RECT 9.74 1.16 9.94 1.36 ;
        RECT 10.22 0.74 10.42 0.94 ;
        RECT 10.7 0.74 10.9 0.94 ;
        RECT 11.18 0.74 11.38 0.94 ;
        RECT 11.66 0.74 11.86 0.94 ;
        RECT 12.14 0.74 12.34 0.94 ;
        RECT 12.62 0.74 12.82 0.94 ;
        RECT 13.1 0.74 13.3 0.94 ;
        RECT 13.58 0.74 13.78 0.94 ;
        RECT 14.06 0.74 14.26 0.94 ;
        RECT 14.54 0.74 14.74 0.94 ;
        RECT 15.02 0.74 15.22 0.94 ;
        RECT 15.5 0.74 15.7 0.94 ;
        RECT 15.455 0.74 15.745 0.94 ;
        RECT 4.415 1.16 4.705 1.36 ;
        RECT 4.46 1.16 5.14 1.36 ;
        RECT 4.94 1.16 5.62 1.36 ;
        RECT 5.42 1.16 6.1 1.36 ;
        RECT 5.9 1.16 6.58 1.36 ;
        RECT 6.38 1.16 7.06 1.36 ;
        RECT 6.86 1.16 7.54 1.36 ;
        RECT 7.34 1.16 8.02 1.36 ;
        RECT 7.82 1.16 8.5 1.36 ;
        RECT 8.3 1.16 8.98 1.36 ;
        RECT 8.78 1.16 9.46 1.36 ;
        RECT 9.74 0.74 9.94 1.36 ;
        RECT 9.26 1.16 9.94 1.36 ;
        RECT 9.74 0.74 10.42 0.94 ;
        RECT 10.22 0.74 10.9 0.94 ;
        RECT 10.7 0.74 11.38 0.94 ;
        RECT 11.18 0.74 11.86 0.94 ;
        RECT 11.66 0.74 12.34 0.94 ;
        RECT 12.14 0.74 12.82 0.94 ;
        RECT 12.62 0.74 13.3 0.94 ;
        RECT 13.1 0.74 13.78 0.94 ;
        RECT 13.58 0.74 14.26 0.94 ;
        RECT 14.06 0.74 14.74 0.94 ;
        RECT 14.54 0.74 15.22 0.94 ;
        RECT 15.02 0.74 15.7 0.94 ;
        RECT 0.62 0.74 0.82 0.94 ;
        RECT 0.62 1.16 0.82 1.36 ;
        RECT 0.62 1.58 0.82 1.78 ;
        RECT 0.62 2 0.82 2.2 ;
        RECT 0.62 2.42 0.82 2.62 ;
        RECT 1.1 1.58 1.3 1.78 ;
        RECT 1.58 1.58 1.78 1.78 ;
        RECT 2.06 1.58 2.26 1.78 ;
        RECT 2.54 1.58 2.74 1.78 ;
        RECT 3.02 1.58 3.22 1.78 ;
        RECT 3.5 1.58 3.7 1.78 ;
        RECT 3.98 1.58 4.18 1.78 ;
        RECT 4.46 1.58 4.66 1.78 ;
        RECT 4.94 1.58 5.14 1.78 ;
        RECT 5.42 1.58 5.62 1.78 ;
        RECT 5.9 1.58 6.1 1.78 ;
        RECT 6.38 1.58 6.58 1.78 ;
        RECT 6.86 1.58 7.06 1.78 ;
        RECT 7.34 1.58 7.54 1.78 ;
        RECT 7.82 1.58 8.02 1.78 ;
        RECT 0.575 0.74 0.865 0.94 ;
        RECT 0.62 0.74 0.82 1.36 ;
        RECT 0.62 1.16 0.82 1.78 ;
        RECT 0.62 1.58 0.82 2.2 ;
        RECT 0.62 1.58 1.3 1.78 ;
        RECT 0.62 2 0.82 2.62 ;
        RECT 0.575 2.42 0.865 2.62 ;
        RECT 1.1 1.58 1.78 1.78 ;
        RECT 1.58 1.58 2.26 1.78 ;
        RECT 2.06 1.58 2.74 1.78 ;
        RECT 2.54 1.58 3.22 1.78 ;
        RECT 3.02 1.58 3.7 1.78 ;
        RECT 3.5 1.58 4.18 1.78 ;
        RECT 3.98 1.58 4.66 1.78 ;
        RECT 4.46 1.58 5.14 1.78 ;
        RECT 4.94 1.58 5.62 1.78 ;
        RECT 5.42 1.58 6.1 1.78 ;
        RECT 5.9 1.58 6.58 1.78 ;
        RECT 6.335 1.58 6.625 1.78 ;
        RECT 6.38 1.58 7.06 1.78 ;
        RECT 6.86 1.58 7.54 1.78 ;
        RECT 7.34 1.58 8.02 1.78 ;
        RECT 7.775 1.58 8.065 1.78 ;
        RECT 9.74 2 9.94 2.2 ;
        RECT 10.22 2 10.42 2.2 ;
        RECT 10.22 2.42 10.42 2.62 ;
        RECT 10.7 2.42 10.9 2.62 ;
        RECT 11.18 2.42 11.38 2.62 ;
        RECT 11.66 2.42 11.86 2.62 ;
        RECT 12.14 2.42 12.34 2.62 ;
        RECT 12.62 2.42 12.82 2.62 ;
        RECT 13.1 2.42 13.3 2.62 ;
        RECT 13.58 1.16 13.78 1.36 ;
        RECT 13.58 1.58 13.78 1.78 ;
        RECT 13.58 2 13.78 2.2 ;
        RECT 13.58 2.42 13.78 2.62 ;
        RECT 13.535 1.16 13.825 1.36 ;
        RECT 9.695 2 9.985 2.2 ;
        RECT 9.74 2 10.42 2.2 ;
        RECT 10.22 2 10.42 2.62 ;
        RECT 10.22 2.42 10.9 2.62 ;
        RECT 10.7 2.42 11.38 2.62 ;
        RECT 11.18 2.42 11.86 2.62 ;
        RECT 11.66 2.42 12.34 2.62 ;
        RECT 12.14 2.42 12.82 2.62 ;
        RECT 12.62 2.42 13.3 2.62 ;
        RECT 13.58 1.16 13.78 1.78 ;
        RECT 13.58 1.58 13.78 2.2 ;
        RECT 13.58 2 13.78 2.62 ;
        RECT 13.535 2.42 13.825 2.62 ;
        RECT 13.1 2.42 13.78 2.62 ;
        RECT 3.02 2.42 3.22 2.62 ;
        RECT 3.5 2.42 3.7 2.62 ;
        RECT 3.98 2.42 4.18 2.62 ;
        RECT 4.46 2.42 4.66 2.62 ;
        RECT 4.94 2.42 5.14 2.62 ;
        RECT 5.42 2.42 5.62 2.62 ;
        RECT 5.9 2.42 6.1 2.62 ;
        RECT 6.38 2.42 6.58 2.62 ;
        RECT 6.86 2.42 7.06 2.62 ;
        RECT 7.34 2 7.54 2.2 ;
        RECT 7.34 2.42 7.54 2.62 ;
        RECT 7.82 2 8.02 2.2 ;
        RECT 8.3 2 8.5 2.2 ;
        RECT 8.78 1.58 8.98 1.78 ;
        RECT 8.78 2 8.98 2.2 ;
        RECT 9.26 1.58 9.46 1.78 ;
        RECT 9.74 1.58 9.94 1.78 ;
        RECT 10.22 1.58 10.42 1.78 ;
        RECT 10.7 1.58 10.9 1.78 ;
        RECT 11.18 1.58 11.38 1.78 ;
        RECT 11.66 1.58 11.86 1.78 ;
        RECT 12.14 1.58 12.34 1.78 ;
        RECT 12.62 1.58 12.82 1.78 ;
        RECT 2.975 2.42 3.265 2.62 ;
        RECT 3.02 2.42 3.7 2.62 ;
        RECT 3.5 2.42 4.18 2.62 ;
        RECT 3.98 2.42 4.66 2.62 ;
        RECT 4.46 2.42 5.14 2.62 ;
        RECT 4.94 2.42 5.62 2.62 ;
        RECT 5.42 2.42 6.1 2.62 ;
        RECT 5.9 2.42 6.58 2.62 ;
        RECT 6.38 2.42 7.06 2.62 ;
        RECT 6.86 2.42 7.54 2.62 ;
        RECT 7.34 2 8.02 2.2 ;
        RECT 7.34 2 7.54 2.62 ;
        RECT 7.82 2 8.5 2.2 ;
        RECT 8.3 2 8.98 2.2 ;
        RECT 8.78 1.58 9.46 1.78 ;
        RECT 8.735 2 9.025 2.2 ;
        RECT 8.78 1.58 8.98 2.2 ;
        RECT 9.26 1.58 9.94 1.78 ;
        RECT 9.695 1.58 9.985 1.78 ;
        RECT 9.74 1.58 10.42 1.78 ;
        RECT 10.22 1.58 10.9 1.78 ;
        RECT 10.7 1.58 11.38 1.78 ;
        RECT 11.18 1.58 11.86 1.78 ;
        RECT 11.66 1.58 12.34 1.78 ;
        RECT 12.14 1.58 12.82 1.78 ;
        RECT 12.575 1.58 12.865 1.78 ;
  END
END ELFF_NAND2

END LIBRARY
