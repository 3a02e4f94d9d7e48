# ELFF_NAND2.lef  written by muster.views.lef from the generated layout
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ELFF_NAND2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ELFF_NAND2 0 0 ;
  SIZE 13.44 BY 3.36 ;
  SYMMETRY X Y ;
  SITE MusterSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.63 2.02 5.89 2.18 ;
        RECT 5.44 1.6 5.6 1.76 ;
        RECT 5.68 1.6 5.84 1.76 ;
        RECT 5.68 2.02 5.84 2.18 ;
        RECT 5.92 1.6 6.08 1.76 ;
        RECT 5.44 1.6 5.84 1.76 ;
        RECT 5.44 1.6 5.84 1.76 ;
        RECT 5.68 1.6 6.08 1.76 ;
        RECT 5.68 1.6 5.84 2.18 ;
        RECT 5.375 1.575 6.145 1.785 ;
        RECT 5.615 1.575 5.905 1.785 ;
        RECT 5.6 1.6 5.68 1.76 ;
        RECT 5.6 1.6 5.68 1.76 ;
        RECT 5.6 1.6 5.68 1.76 ;
        RECT 5.6 1.6 5.615 1.76 ;
        RECT 5.84 1.6 5.92 1.76 ;
        RECT 5.84 1.6 5.92 1.76 ;
        RECT 5.84 1.6 5.92 1.76 ;
        RECT 5.84 1.6 5.92 1.76 ;
        RECT 5.905 1.6 5.92 1.76 ;
      LAYER Metal2 ;
        RECT 5.4 1.58 6.12 1.78 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.025 1.18 6.285 1.34 ;
        RECT 5.92 1.18 6.08 1.34 ;
        RECT 6.075 1.18 6.235 1.34 ;
        RECT 6.215 1.18 6.375 1.34 ;
        RECT 6.4 1.18 6.56 1.34 ;
        RECT 5.92 1.18 6.235 1.34 ;
        RECT 5.92 1.18 6.235 1.34 ;
        RECT 6.075 1.18 6.375 1.34 ;
        RECT 6.215 1.18 6.56 1.34 ;
        RECT 5.855 1.155 6.625 1.365 ;
        RECT 6.095 1.155 6.385 1.365 ;
        RECT 6.285 1.18 6.4 1.34 ;
        RECT 6.08 1.18 6.215 1.34 ;
        RECT 6.08 1.18 6.215 1.34 ;
        RECT 6.08 1.18 6.095 1.34 ;
        RECT 6.235 1.18 6.4 1.34 ;
        RECT 6.375 1.18 6.4 1.34 ;
        RECT 6.235 1.18 6.4 1.34 ;
        RECT 6.235 1.18 6.4 1.34 ;
        RECT 6.375 1.18 6.4 1.34 ;
        RECT 6.385 1.18 6.4 1.34 ;
      LAYER Metal2 ;
        RECT 5.88 1.16 6.6 1.36 ;
    END
  END B
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.42 2.02 6.68 2.18 ;
        RECT 8.115 2.02 8.375 2.18 ;
        RECT 10.68 2.02 10.94 2.18 ;
        RECT 6.47 1.6 6.63 1.76 ;
        RECT 6.47 2.02 6.63 2.18 ;
        RECT 6.865 1.6 7.025 1.76 ;
        RECT 6.88 1.6 7.04 1.76 ;
        RECT 7.36 1.6 7.52 1.76 ;
        RECT 8.165 2.02 8.325 2.18 ;
        RECT 8.305 2.02 8.465 2.18 ;
        RECT 8.32 2.02 8.48 2.18 ;
        RECT 10.72 2.02 10.88 2.18 ;
        RECT 10.73 2.02 10.89 2.18 ;
        RECT 6.47 1.6 7.025 1.76 ;
        RECT 6.47 1.6 6.63 2.18 ;
        RECT 6.865 1.6 7.04 1.76 ;
        RECT 6.88 1.6 7.52 1.76 ;
        RECT 7.295 1.575 7.585 1.785 ;
        RECT 8.165 2.02 8.465 2.18 ;
        RECT 8.305 2.02 8.48 2.18 ;
        RECT 10.72 2.02 10.89 2.18 ;
        RECT 8.255 1.995 8.545 2.205 ;
        RECT 10.655 1.995 10.945 2.205 ;
        RECT 6.815 1.575 7.585 1.785 ;
        RECT 8.165 2.02 8.59 2.18 ;
        RECT 10.655 1.995 11.085 2.205 ;
      LAYER Metal2 ;
        RECT 7.34 1.58 7.54 1.78 ;
        RECT 7.34 2 7.54 2.2 ;
        RECT 7.82 2 8.02 2.2 ;
        RECT 8.3 2 8.5 2.2 ;
        RECT 8.78 2 8.98 2.2 ;
        RECT 9.26 2 9.46 2.2 ;
        RECT 9.74 2 9.94 2.2 ;
        RECT 10.22 2 10.42 2.2 ;
        RECT 10.7 2 10.9 2.2 ;
        RECT 7.295 1.58 7.585 1.78 ;
        RECT 7.34 1.58 7.54 2.2 ;
        RECT 7.34 2 8.02 2.2 ;
        RECT 7.82 2 8.5 2.2 ;
        RECT 8.255 2 8.545 2.2 ;
        RECT 8.3 2 8.98 2.2 ;
        RECT 8.78 2 9.46 2.2 ;
        RECT 9.26 2 9.94 2.2 ;
        RECT 9.74 2 10.42 2.2 ;
        RECT 10.22 2 10.9 2.2 ;
        RECT 10.655 2 10.945 2.2 ;
        RECT 6.84 1.58 7.56 1.78 ;
    END
  END CLK
  PIN RN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1 2.02 1.26 2.18 ;
        RECT 4.39 0.76 4.65 0.92 ;
        RECT 10.01 0.76 10.27 0.92 ;
        RECT 0.64 2.02 0.8 2.18 ;
        RECT 1.05 2.02 1.21 2.18 ;
        RECT 1.12 2.02 1.28 2.18 ;
        RECT 4.44 0.76 4.6 0.92 ;
        RECT 4.48 0.76 4.64 0.92 ;
        RECT 9.76 0.76 9.92 0.92 ;
        RECT 10.06 0.76 10.22 0.92 ;
        RECT 0.64 2.02 1.21 2.18 ;
        RECT 0.575 1.995 0.865 2.205 ;
        RECT 0.64 2.02 1.21 2.18 ;
        RECT 1.05 2.02 1.28 2.18 ;
        RECT 4.44 0.76 4.64 0.92 ;
        RECT 9.76 0.76 10.22 0.92 ;
        RECT 4.415 0.735 4.705 0.945 ;
        RECT 9.695 0.735 9.985 0.945 ;
        RECT 0.575 1.995 1.345 2.205 ;
        RECT 0.865 2.02 1 2.18 ;
        RECT 9.92 0.76 10.01 0.92 ;
        RECT 9.985 0.76 10.01 0.92 ;
        RECT 9.92 0.76 10.06 0.92 ;
        RECT 9.985 0.76 10.06 0.92 ;
        RECT 4.275 0.735 4.705 0.945 ;
      LAYER Metal2 ;
        RECT 0.62 0.32 0.82 0.52 ;
        RECT 0.62 0.74 0.82 0.94 ;
        RECT 0.62 1.16 0.82 1.36 ;
        RECT 0.62 1.58 0.82 1.78 ;
        RECT 0.62 2 0.82 2.2 ;
        RECT 1.1 0.32 1.3 0.52 ;
        RECT 1.58 0.32 1.78 0.52 ;
        RECT 2.06 0.32 2.26 0.52 ;
        RECT 2.54 0.32 2.74 0.52 ;
        RECT 3.02 0.32 3.22 0.52 ;
        RECT 3.5 0.32 3.7 0.52 ;
        RECT 3.98 0.32 4.18 0.52 ;
        RECT 4.46 0.32 4.66 0.52 ;
        RECT 4.46 0.74 4.66 0.94 ;
        RECT 4.94 0.32 5.14 0.52 ;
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
        RECT 9.74 0.74 9.94 0.94 ;
        RECT 0.575 2 0.865 2.2 ;
        RECT 0.62 0.32 1.3 0.52 ;
        RECT 0.62 0.32 0.82 0.94 ;
        RECT 0.62 0.74 0.82 1.36 ;
        RECT 0.62 1.16 0.82 1.78 ;
        RECT 0.62 1.58 0.82 2.2 ;
        RECT 1.1 0.32 1.78 0.52 ;
        RECT 1.58 0.32 2.26 0.52 ;
        RECT 2.06 0.32 2.74 0.52 ;
        RECT 2.54 0.32 3.22 0.52 ;
        RECT 3.02 0.32 3.7 0.52 ;
        RECT 3.5 0.32 4.18 0.52 ;
        RECT 3.98 0.32 4.66 0.52 ;
        RECT 4.46 0.32 4.66 0.94 ;
        RECT 4.46 0.32 5.14 0.52 ;
        RECT 4.415 0.74 4.705 0.94 ;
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
        RECT 9.74 0.32 9.94 0.94 ;
        RECT 9.695 0.74 9.985 0.94 ;
        RECT 0.6 2 1.32 2.2 ;
    END
  END RN
  PIN QN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.005 0.34 3.265 0.5 ;
        RECT 3.005 2.83 3.265 2.99 ;
        RECT 3.04 2.44 3.2 2.6 ;
        RECT 3.055 0.34 3.215 0.5 ;
        RECT 3.055 0.76 3.215 0.92 ;
        RECT 3.055 1.18 3.215 1.34 ;
        RECT 3.055 2.44 3.215 2.6 ;
        RECT 3.055 2.83 3.215 2.99 ;
        RECT 3.52 1.18 3.68 1.34 ;
        RECT 3.565 1.18 3.725 1.34 ;
        RECT 3.82 1.18 3.98 1.34 ;
        RECT 4 1.18 4.16 1.34 ;
        RECT 3.04 2.44 3.215 2.6 ;
        RECT 3.055 0.34 3.215 0.92 ;
        RECT 3.055 0.76 3.215 1.34 ;
        RECT 3.055 1.18 3.68 1.34 ;
        RECT 3.055 2.44 3.215 2.99 ;
        RECT 3.52 1.18 3.725 1.34 ;
        RECT 3.455 1.155 3.745 1.365 ;
        RECT 3.565 1.18 3.98 1.34 ;
        RECT 3.82 1.18 4.16 1.34 ;
        RECT 2.975 2.415 3.265 2.625 ;
        RECT 3.455 1.155 4.225 1.365 ;
        RECT 3.68 1.18 3.82 1.34 ;
        RECT 3.68 1.18 3.82 1.34 ;
        RECT 3.725 1.18 3.82 1.34 ;
        RECT 3.725 1.18 3.82 1.34 ;
        RECT 3.98 1.18 4 1.34 ;
        RECT 3.68 1.18 3.82 1.34 ;
        RECT 3.725 1.18 3.82 1.34 ;
        RECT 3.745 1.18 3.82 1.34 ;
        RECT 3.98 1.18 4 1.34 ;
        RECT 3.68 1.18 3.82 1.34 ;
        RECT 3.725 1.18 3.82 1.34 ;
        RECT 3.745 1.18 3.82 1.34 ;
      LAYER Metal2 ;
        RECT 3.02 2.42 3.22 2.62 ;
        RECT 3.5 1.16 3.7 1.36 ;
        RECT 3.5 2.42 3.7 2.62 ;
        RECT 3.98 1.16 4.18 1.36 ;
        RECT 3.98 2.42 4.18 2.62 ;
        RECT 4.46 1.16 4.66 1.36 ;
        RECT 4.46 2.42 4.66 2.62 ;
        RECT 4.94 1.16 5.14 1.36 ;
        RECT 4.94 1.58 5.14 1.78 ;
        RECT 4.94 2 5.14 2.2 ;
        RECT 4.94 2.42 5.14 2.62 ;
        RECT 3.455 1.16 3.745 1.36 ;
        RECT 2.975 2.42 3.265 2.62 ;
        RECT 3.5 1.16 4.18 1.36 ;
        RECT 3.02 2.42 3.7 2.62 ;
        RECT 3.98 1.16 4.66 1.36 ;
        RECT 3.5 2.42 4.18 2.62 ;
        RECT 4.46 1.16 5.14 1.36 ;
        RECT 3.98 2.42 4.66 2.62 ;
        RECT 4.94 1.16 5.14 1.78 ;
        RECT 4.94 1.58 5.14 2.2 ;
        RECT 4.94 2 5.14 2.62 ;
        RECT 4.46 2.42 5.14 2.62 ;
        RECT 3.48 1.16 4.2 1.36 ;
    END
  END QN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.635 2.83 0.895 2.99 ;
        RECT 0.635 2.83 0.895 3.36 ;
        RECT 2.095 2.83 2.355 2.99 ;
        RECT 2.095 2.83 2.355 3.36 ;
        RECT 4.025 2.83 4.285 2.99 ;
        RECT 4.025 2.83 4.285 3.36 ;
        RECT 5.485 2.83 5.745 2.99 ;
        RECT 5.485 2.83 5.745 3.36 ;
        RECT 6.675 2.83 6.935 2.99 ;
        RECT 6.675 2.83 6.935 3.36 ;
        RECT 8.765 2.83 9.025 2.99 ;
        RECT 8.765 2.83 9.025 3.36 ;
        RECT 10.425 2.83 10.685 2.99 ;
        RECT 10.425 2.83 10.685 3.36 ;
        RECT 11.955 2.83 12.215 2.99 ;
        RECT 11.955 2.83 12.215 3.36 ;
        RECT 0 3.21 13.44 3.51 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.635 0.34 0.895 0.5 ;
        RECT 0.635 0 0.895 0.5 ;
        RECT 2.495 0.34 2.755 0.5 ;
        RECT 2.495 0 2.755 0.5 ;
        RECT 4.025 0.34 4.285 0.5 ;
        RECT 4.025 0 4.285 0.5 ;
        RECT 7.07 0.34 7.33 0.5 ;
        RECT 7.07 0 7.33 0.5 ;
        RECT 10.265 0.34 10.525 0.5 ;
        RECT 10.265 0 10.525 0.5 ;
        RECT 11.955 0.34 12.215 0.5 ;
        RECT 11.955 0 12.215 0.5 ;
        RECT 0 -0.15 13.44 0.15 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.38 1.18 0.64 1.34 ;
        RECT 1.365 2.83 1.625 2.99 ;
        RECT 1.985 0.34 2.245 0.5 ;
        RECT 8.255 2.83 8.515 2.99 ;
        RECT 0.43 1.18 0.59 1.34 ;
        RECT 0.64 1.18 0.8 1.34 ;
        RECT 1.05 1.18 1.21 1.34 ;
        RECT 1.12 1.18 1.28 1.34 ;
        RECT 1.415 2.44 1.575 2.6 ;
        RECT 1.415 2.83 1.575 2.99 ;
        RECT 1.6 2.44 1.76 2.6 ;
        RECT 2.035 0.34 2.195 0.5 ;
        RECT 2.035 0.76 2.195 0.92 ;
        RECT 2.08 0.76 2.24 0.92 ;
        RECT 8.305 2.44 8.465 2.6 ;
        RECT 8.305 2.83 8.465 2.99 ;
        RECT 8.32 2.44 8.48 2.6 ;
        RECT 0.43 1.18 0.8 1.34 ;
        RECT 0.64 1.18 1.21 1.34 ;
        RECT 1.05 1.18 1.28 1.34 ;
        RECT 1.415 2.44 1.76 2.6 ;
        RECT 1.415 2.44 1.575 2.99 ;
        RECT 1.535 2.415 1.825 2.625 ;
        RECT 2.035 0.34 2.195 0.92 ;
        RECT 2.035 0.76 2.24 0.92 ;
        RECT 8.305 2.44 8.465 2.99 ;
        RECT 8.305 2.44 8.48 2.6 ;
        RECT 1.055 1.155 1.345 1.365 ;
        RECT 2.015 0.735 2.305 0.945 ;
        RECT 8.255 2.415 8.545 2.625 ;
        RECT 0.59 1.18 0.64 1.34 ;
        RECT 0.59 1.18 0.64 1.34 ;
        RECT 1.575 2.44 1.6 2.6 ;
        RECT 1.575 2.44 1.6 2.6 ;
        RECT 1.73 1.18 1.99 1.34 ;
        RECT 2.75 1.6 3.01 1.76 ;
        RECT 0.125 0.34 0.385 0.5 ;
        RECT 0.125 2.83 0.385 2.99 ;
        RECT 0.175 0.34 0.335 0.5 ;
        RECT 0.175 0.76 0.335 0.92 ;
        RECT 0.175 1.6 0.335 1.76 ;
        RECT 0.175 2.02 0.335 2.18 ;
        RECT 0.175 2.44 0.335 2.6 ;
        RECT 0.175 2.83 0.335 2.99 ;
        RECT 0.43 0.76 0.59 0.92 ;
        RECT 0.43 1.6 0.59 1.76 ;
        RECT 0.64 0.76 0.8 0.92 ;
        RECT 0.64 1.6 0.8 1.76 ;
        RECT 1.05 0.76 1.21 0.92 ;
        RECT 1.05 1.6 1.21 1.76 ;
        RECT 1.12 0.76 1.28 0.92 ;
        RECT 1.12 1.6 1.28 1.76 ;
        RECT 1.415 0.76 1.575 0.92 ;
        RECT 1.415 1.6 1.575 1.76 ;
        RECT 1.6 0.76 1.76 0.92 ;
        RECT 1.6 1.18 1.76 1.34 ;
        RECT 1.6 1.6 1.76 1.76 ;
        RECT 1.78 1.18 1.94 1.34 ;
        RECT 1.78 1.6 1.94 1.76 ;
        RECT 2.035 1.6 2.195 1.76 ;
        RECT 2.08 1.6 2.24 1.76 ;
        RECT 2.29 1.6 2.45 1.76 ;
        RECT 2.56 1.6 2.72 1.76 ;
        RECT 2.8 1.6 2.96 1.76 ;
        RECT 0.175 0.34 0.335 0.92 ;
        RECT 0.175 0.76 0.59 0.92 ;
        RECT 0.175 1.6 0.335 2.18 ;
        RECT 0.175 2.02 0.335 2.6 ;
        RECT 0.175 2.44 0.335 2.99 ;
        RECT 0.43 0.76 0.8 0.92 ;
        RECT 0.175 1.6 0.59 1.76 ;
        RECT 0.64 0.76 1.21 0.92 ;
        RECT 0.43 1.6 0.8 1.76 ;
        RECT 1.05 0.76 1.28 0.92 ;
        RECT 0.64 1.6 1.21 1.76 ;
        RECT 1.12 0.76 1.575 0.92 ;
        RECT 1.05 1.6 1.28 1.76 ;
        RECT 1.415 0.76 1.76 0.92 ;
        RECT 1.12 1.6 1.575 1.76 ;
        RECT 1.6 0.76 1.76 1.34 ;
        RECT 1.6 1.18 1.94 1.34 ;
        RECT 1.415 1.6 1.76 1.76 ;
        RECT 1.78 1.18 1.94 1.76 ;
        RECT 1.6 1.6 1.94 1.76 ;
        RECT 1.78 1.6 2.195 1.76 ;
        RECT 2.035 1.6 2.24 1.76 ;
        RECT 2.08 1.6 2.45 1.76 ;
        RECT 2.29 1.6 2.72 1.76 ;
        RECT 2.56 1.6 2.96 1.76 ;
        RECT 2.72 1.6 2.75 1.76 ;
        RECT 2.72 1.6 2.75 1.76 ;
        RECT 0.335 0.76 0.43 0.92 ;
        RECT 0.335 0.76 0.43 0.92 ;
        RECT 0.335 1.6 0.43 1.76 ;
        RECT 0.335 1.6 0.43 1.76 ;
        RECT 0.59 0.76 0.64 0.92 ;
        RECT 0.335 0.76 0.43 0.92 ;
        RECT 0.59 0.76 0.64 0.92 ;
        RECT 0.59 1.6 0.64 1.76 ;
        RECT 0.335 1.6 0.43 1.76 ;
        RECT 0.59 1.6 0.64 1.76 ;
        RECT 0.59 0.76 0.64 0.92 ;
        RECT 0.59 1.6 0.64 1.76 ;
        RECT 1.28 0.76 1.415 0.92 ;
        RECT 1.28 0.76 1.415 0.92 ;
        RECT 1.28 1.6 1.415 1.76 ;
        RECT 1.28 1.6 1.415 1.76 ;
        RECT 1.575 0.76 1.6 0.92 ;
        RECT 1.28 0.76 1.415 0.92 ;
        RECT 1.575 0.76 1.6 0.92 ;
        RECT 1.575 1.6 1.6 1.76 ;
        RECT 1.28 1.6 1.415 1.76 ;
        RECT 1.575 1.6 1.6 1.76 ;
        RECT 1.575 0.76 1.6 0.92 ;
        RECT 1.76 1.18 1.78 1.34 ;
        RECT 1.76 1.18 1.78 1.34 ;
        RECT 1.76 1.6 1.78 1.76 ;
        RECT 1.575 1.6 1.6 1.76 ;
        RECT 1.76 1.6 1.78 1.76 ;
        RECT 1.76 1.6 1.78 1.76 ;
        RECT 1.76 1.18 1.78 1.34 ;
        RECT 1.94 1.6 2.035 1.76 ;
        RECT 1.94 1.6 2.08 1.76 ;
        RECT 1.76 1.6 1.78 1.76 ;
        RECT 1.94 1.6 2.035 1.76 ;
        RECT 1.94 1.6 2.08 1.76 ;
        RECT 2.195 1.6 2.29 1.76 ;
        RECT 1.94 1.6 2.035 1.76 ;
        RECT 1.94 1.6 2.035 1.76 ;
        RECT 2.195 1.6 2.29 1.76 ;
        RECT 2.24 1.6 2.29 1.76 ;
        RECT 1.94 1.6 2.08 1.76 ;
        RECT 1.94 1.6 2.08 1.76 ;
        RECT 2.24 1.6 2.29 1.76 ;
        RECT 2.45 1.6 2.56 1.76 ;
        RECT 2.195 1.6 2.29 1.76 ;
        RECT 2.24 1.6 2.29 1.76 ;
        RECT 2.45 1.6 2.56 1.76 ;
        RECT 2.72 1.6 2.8 1.76 ;
        RECT 2.45 1.6 2.56 1.76 ;
        RECT 2.72 1.6 2.8 1.76 ;
        RECT 0.335 0.76 0.43 0.92 ;
        RECT 0.59 0.76 0.64 0.92 ;
        RECT 0.335 1.6 0.43 1.76 ;
        RECT 0.59 1.6 0.64 1.76 ;
        RECT 1.28 0.76 1.415 0.92 ;
        RECT 1.575 0.76 1.6 0.92 ;
        RECT 1.28 1.6 1.415 1.76 ;
        RECT 1.575 1.6 1.6 1.76 ;
        RECT 1.76 1.18 1.78 1.34 ;
        RECT 1.76 1.6 1.78 1.76 ;
        RECT 1.76 1.6 1.78 1.76 ;
        RECT 1.94 1.6 2.035 1.76 ;
        RECT 1.94 1.6 2.08 1.76 ;
        RECT 1.94 1.6 2.035 1.76 ;
        RECT 1.94 1.6 2.08 1.76 ;
        RECT 2.195 1.6 2.29 1.76 ;
        RECT 2.24 1.6 2.29 1.76 ;
        RECT 2.45 1.6 2.56 1.76 ;
        RECT 2.24 1.18 2.5 1.34 ;
        RECT 5.12 2.02 5.38 2.18 ;
        RECT 3.515 0.34 3.775 0.5 ;
        RECT 3.515 2.83 3.775 2.99 ;
        RECT 2.29 1.18 2.45 1.34 ;
        RECT 2.56 1.18 2.72 1.34 ;
        RECT 3.52 0.76 3.68 0.92 ;
        RECT 3.52 2.02 3.68 2.18 ;
        RECT 3.565 0.34 3.725 0.5 ;
        RECT 3.565 0.76 3.725 0.92 ;
        RECT 3.565 2.02 3.725 2.18 ;
        RECT 3.565 2.44 3.725 2.6 ;
        RECT 3.565 2.83 3.725 2.99 ;
        RECT 4.48 2.02 4.64 2.18 ;
        RECT 4.805 2.02 4.965 2.18 ;
        RECT 4.96 2.02 5.12 2.18 ;
        RECT 5.17 2.02 5.33 2.18 ;
        RECT 2.29 1.18 2.72 1.34 ;
        RECT 3.455 0.735 3.745 0.945 ;
        RECT 3.52 2.02 3.725 2.18 ;
        RECT 3.565 0.34 3.725 0.92 ;
        RECT 3.52 0.76 3.725 0.92 ;
        RECT 3.565 2.02 3.725 2.6 ;
        RECT 3.565 2.44 3.725 2.99 ;
        RECT 4.48 2.02 4.965 2.18 ;
        RECT 4.805 2.02 5.12 2.18 ;
        RECT 4.96 2.02 5.33 2.18 ;
        RECT 2.495 1.155 2.785 1.365 ;
        RECT 3.455 1.995 3.745 2.205 ;
        RECT 4.415 1.995 4.705 2.205 ;
        RECT 2.5 1.18 2.56 1.34 ;
        RECT 4.965 2.02 5.12 2.18 ;
        RECT 4.965 2.02 5.12 2.18 ;
        RECT 2.45 1.18 2.56 1.34 ;
        RECT 2.45 1.18 2.495 1.34 ;
        RECT 4.64 2.02 4.805 2.18 ;
        RECT 4.64 2.02 4.805 2.18 ;
        RECT 4.705 2.02 4.805 2.18 ;
        RECT 5.12 2.02 5.17 2.18 ;
        RECT 5.12 2.02 5.17 2.18 ;
        RECT 4.705 2.02 4.805 2.18 ;
        RECT 3.77 1.6 4.03 1.76 ;
        RECT 7.325 2.02 7.585 2.18 ;
        RECT 4.755 2.83 5.015 2.99 ;
        RECT 5.375 0.34 5.635 0.5 ;
        RECT 6.165 2.83 6.425 2.99 ;
        RECT 3.82 1.6 3.98 1.76 ;
        RECT 4 1.6 4.16 1.76 ;
        RECT 4 2.02 4.16 2.18 ;
        RECT 4 2.44 4.16 2.6 ;
        RECT 4.44 1.6 4.6 1.76 ;
        RECT 4.44 2.44 4.6 2.6 ;
        RECT 4.48 1.6 4.64 1.76 ;
        RECT 4.48 2.44 4.64 2.6 ;
        RECT 4.805 1.6 4.965 1.76 ;
        RECT 4.805 2.44 4.965 2.6 ;
        RECT 4.805 2.83 4.965 2.99 ;
        RECT 4.96 0.76 5.12 0.92 ;
        RECT 4.96 1.18 5.12 1.34 ;
        RECT 4.96 1.6 5.12 1.76 ;
        RECT 4.96 2.44 5.12 2.6 ;
        RECT 5.17 0.76 5.33 0.92 ;
        RECT 5.17 2.44 5.33 2.6 ;
        RECT 5.425 0.34 5.585 0.5 ;
        RECT 5.425 0.76 5.585 0.92 ;
        RECT 5.425 2.44 5.585 2.6 ;
        RECT 5.44 2.44 5.6 2.6 ;
        RECT 5.68 2.44 5.84 2.6 ;
        RECT 5.92 2.44 6.08 2.6 ;
        RECT 6.075 2.44 6.235 2.6 ;
        RECT 6.215 2.44 6.375 2.6 ;
        RECT 6.215 2.83 6.375 2.99 ;
        RECT 6.4 2.44 6.56 2.6 ;
        RECT 6.47 2.44 6.63 2.6 ;
        RECT 6.865 2.44 7.025 2.6 ;
        RECT 6.88 2.02 7.04 2.18 ;
        RECT 6.88 2.44 7.04 2.6 ;
        RECT 7.36 2.02 7.52 2.18 ;
        RECT 7.375 2.02 7.535 2.18 ;
        RECT 3.82 1.6 4.16 1.76 ;
        RECT 4 1.6 4.6 1.76 ;
        RECT 4 1.6 4.16 2.18 ;
        RECT 4 2.02 4.16 2.6 ;
        RECT 4.44 1.6 4.64 1.76 ;
        RECT 4 2.44 4.6 2.6 ;
        RECT 4.48 1.6 4.965 1.76 ;
        RECT 4.44 2.44 4.64 2.6 ;
        RECT 4.805 1.6 5.12 1.76 ;
        RECT 4.48 2.44 4.965 2.6 ;
        RECT 4.805 2.44 5.12 2.6 ;
        RECT 4.805 2.44 4.965 2.99 ;
        RECT 4.96 0.76 5.33 0.92 ;
        RECT 4.96 0.76 5.12 1.34 ;
        RECT 4.96 1.18 5.12 1.76 ;
        RECT 4.96 2.44 5.33 2.6 ;
        RECT 5.17 0.76 5.585 0.92 ;
        RECT 5.17 2.44 5.585 2.6 ;
        RECT 5.425 0.34 5.585 0.92 ;
        RECT 5.425 2.44 5.6 2.6 ;
        RECT 5.44 2.44 5.84 2.6 ;
        RECT 5.68 2.44 6.08 2.6 ;
        RECT 5.92 2.44 6.235 2.6 ;
        RECT 6.075 2.44 6.375 2.6 ;
        RECT 6.215 2.44 6.375 2.99 ;
        RECT 6.215 2.44 6.56 2.6 ;
        RECT 6.4 2.44 6.63 2.6 ;
        RECT 6.47 2.44 7.025 2.6 ;
        RECT 6.865 2.44 7.04 2.6 ;
        RECT 6.88 2.02 7.52 2.18 ;
        RECT 6.88 2.02 7.04 2.6 ;
        RECT 7.36 2.02 7.535 2.18 ;
        RECT 3.98 1.6 4 1.76 ;
        RECT 3.98 1.6 4 1.76 ;
        RECT 3.98 1.6 4 1.76 ;
        RECT 4.64 1.6 4.805 1.76 ;
        RECT 4.64 1.6 4.805 1.76 ;
        RECT 4.64 2.44 4.805 2.6 ;
        RECT 4.64 2.44 4.805 2.6 ;
        RECT 4.64 2.44 4.805 2.6 ;
        RECT 4.64 1.6 4.805 1.76 ;
        RECT 4.64 2.44 4.805 2.6 ;
        RECT 5.12 0.76 5.17 0.92 ;
        RECT 5.12 0.76 5.17 0.92 ;
        RECT 5.12 2.44 5.17 2.6 ;
        RECT 5.12 2.44 5.17 2.6 ;
        RECT 5.33 0.76 5.425 0.92 ;
        RECT 5.12 0.76 5.17 0.92 ;
        RECT 5.33 0.76 5.425 0.92 ;
        RECT 5.33 2.44 5.425 2.6 ;
        RECT 5.33 2.44 5.44 2.6 ;
        RECT 5.12 2.44 5.17 2.6 ;
        RECT 5.33 2.44 5.425 2.6 ;
        RECT 5.33 2.44 5.44 2.6 ;
        RECT 5.33 0.76 5.425 0.92 ;
        RECT 5.585 2.44 5.68 2.6 ;
        RECT 5.33 2.44 5.425 2.6 ;
        RECT 5.585 2.44 5.68 2.6 ;
        RECT 5.6 2.44 5.68 2.6 ;
        RECT 5.33 2.44 5.44 2.6 ;
        RECT 5.6 2.44 5.68 2.6 ;
        RECT 5.84 2.44 5.92 2.6 ;
        RECT 5.585 2.44 5.68 2.6 ;
        RECT 5.6 2.44 5.68 2.6 ;
        RECT 5.84 2.44 5.92 2.6 ;
        RECT 6.08 2.44 6.215 2.6 ;
        RECT 5.84 2.44 5.92 2.6 ;
        RECT 6.08 2.44 6.215 2.6 ;
        RECT 6.08 2.44 6.215 2.6 ;
        RECT 6.235 2.44 6.4 2.6 ;
        RECT 6.235 2.44 6.4 2.6 ;
        RECT 6.375 2.44 6.4 2.6 ;
        RECT 6.375 2.44 6.47 2.6 ;
        RECT 6.08 2.44 6.215 2.6 ;
        RECT 6.375 2.44 6.4 2.6 ;
        RECT 6.375 2.44 6.47 2.6 ;
        RECT 6.235 2.44 6.4 2.6 ;
        RECT 6.375 2.44 6.4 2.6 ;
        RECT 6.375 2.44 6.4 2.6 ;
        RECT 6.375 2.44 6.47 2.6 ;
        RECT 6.375 2.44 6.47 2.6 ;
        RECT 4.64 1.6 4.805 1.76 ;
        RECT 4.64 2.44 4.805 2.6 ;
        RECT 4.64 2.44 4.805 2.6 ;
        RECT 5.12 2.44 5.17 2.6 ;
        RECT 5.33 0.76 5.425 0.92 ;
        RECT 5.12 0.76 5.17 0.92 ;
        RECT 5.33 2.44 5.425 2.6 ;
        RECT 5.33 2.44 5.44 2.6 ;
        RECT 5.585 2.44 5.68 2.6 ;
        RECT 5.6 2.44 5.68 2.6 ;
        RECT 5.84 2.44 5.92 2.6 ;
        RECT 6.08 2.44 6.215 2.6 ;
        RECT 6.08 2.44 6.215 2.6 ;
        RECT 6.235 2.44 6.4 2.6 ;
        RECT 6.375 2.44 6.4 2.6 ;
        RECT 6.375 2.44 6.47 2.6 ;
        RECT 6.375 2.44 6.4 2.6 ;
        RECT 6.375 2.44 6.47 2.6 ;
        RECT 6.815 1.18 7.075 1.34 ;
        RECT 11.7 2.02 11.96 2.18 ;
        RECT 12.915 0.34 13.175 0.5 ;
        RECT 12.69 2.83 12.95 2.99 ;
        RECT 6.865 0.76 7.025 0.92 ;
        RECT 6.865 1.18 7.025 1.34 ;
        RECT 6.88 0.76 7.04 0.92 ;
        RECT 7.36 0.76 7.52 0.92 ;
        RECT 11.75 2.02 11.91 2.18 ;
        RECT 12.16 2.02 12.32 2.18 ;
        RECT 12.485 2.02 12.645 2.18 ;
        RECT 12.64 0.76 12.8 0.92 ;
        RECT 12.64 2.02 12.8 2.18 ;
        RECT 12.74 0.76 12.9 0.92 ;
        RECT 12.74 2.02 12.9 2.18 ;
        RECT 12.74 2.44 12.9 2.6 ;
        RECT 12.74 2.83 12.9 2.99 ;
        RECT 12.965 0.34 13.125 0.5 ;
        RECT 12.965 0.76 13.125 0.92 ;
        RECT 6.865 0.76 7.025 1.34 ;
        RECT 6.865 0.76 7.04 0.92 ;
        RECT 6.88 0.76 7.52 0.92 ;
        RECT 11.75 2.02 12.32 2.18 ;
        RECT 12.16 2.02 12.645 2.18 ;
        RECT 12.485 2.02 12.8 2.18 ;
        RECT 12.575 0.735 12.865 0.945 ;
        RECT 12.64 2.02 12.9 2.18 ;
        RECT 12.64 0.76 12.9 0.92 ;
        RECT 12.74 2.02 12.9 2.6 ;
        RECT 12.74 2.44 12.9 2.99 ;
        RECT 12.965 0.34 13.125 0.92 ;
        RECT 12.74 0.76 13.125 0.92 ;
        RECT 7.295 0.735 7.585 0.945 ;
        RECT 12.095 1.995 12.385 2.205 ;
        RECT 11.96 2.02 12.095 2.18 ;
        RECT 12.32 2.02 12.485 2.18 ;
        RECT 12.32 2.02 12.485 2.18 ;
        RECT 12.645 2.02 12.74 2.18 ;
        RECT 12.32 2.02 12.485 2.18 ;
        RECT 12.645 2.02 12.74 2.18 ;
        RECT 12.385 2.02 12.485 2.18 ;
        RECT 12.8 0.76 12.965 0.92 ;
        RECT 12.8 0.76 12.965 0.92 ;
        RECT 12.9 0.76 12.965 0.92 ;
        RECT 12.9 0.76 12.965 0.92 ;
        RECT 12.645 2.02 12.74 2.18 ;
        RECT 12.865 0.76 12.965 0.92 ;
        RECT 12.9 0.76 12.965 0.92 ;
        RECT 12.32 2.02 12.485 2.18 ;
        RECT 12.645 2.02 12.74 2.18 ;
        RECT 12.385 2.02 12.485 2.18 ;
        RECT 12.865 0.735 12.965 0.92 ;
        RECT 12.9 0.76 12.965 0.92 ;
        RECT 7.72 1.18 7.98 1.34 ;
        RECT 11.445 0.34 11.705 0.5 ;
        RECT 11.445 2.83 11.705 2.99 ;
        RECT 7.77 1.18 7.93 1.34 ;
        RECT 7.84 1.18 8 1.34 ;
        RECT 11.495 0.34 11.655 0.5 ;
        RECT 11.495 0.76 11.655 0.92 ;
        RECT 11.495 2.44 11.655 2.6 ;
        RECT 11.495 2.83 11.655 2.99 ;
        RECT 11.68 0.76 11.84 0.92 ;
        RECT 11.68 1.18 11.84 1.34 ;
        RECT 11.68 1.6 11.84 1.76 ;
        RECT 11.68 2.44 11.84 2.6 ;
        RECT 7.77 1.18 8 1.34 ;
        RECT 11.495 0.34 11.655 0.92 ;
        RECT 11.495 0.76 11.84 0.92 ;
        RECT 11.495 2.44 11.655 2.99 ;
        RECT 11.68 0.76 11.84 1.34 ;
        RECT 11.68 1.18 11.84 1.76 ;
        RECT 11.615 1.575 11.905 1.785 ;
        RECT 11.495 2.44 11.84 2.6 ;
        RECT 7.775 1.155 8.065 1.365 ;
        RECT 11.615 2.415 11.905 2.625 ;
        RECT 11.655 0.76 11.68 0.92 ;
        RECT 11.655 0.76 11.68 0.92 ;
        RECT 11.655 2.44 11.68 2.6 ;
        RECT 11.655 0.76 11.68 0.92 ;
        RECT 11.655 2.44 11.68 2.6 ;
        RECT 11.655 0.76 11.68 0.92 ;
        RECT 7.635 1.155 8.065 1.365 ;
        RECT 8.51 1.18 8.77 1.34 ;
        RECT 7.58 2.83 7.84 2.99 ;
        RECT 8.37 0.34 8.63 0.5 ;
        RECT 7.63 2.44 7.79 2.6 ;
        RECT 7.63 2.83 7.79 2.99 ;
        RECT 7.77 1.6 7.93 1.76 ;
        RECT 7.77 2.02 7.93 2.18 ;
        RECT 7.77 2.44 7.93 2.6 ;
        RECT 7.84 1.6 8 1.76 ;
        RECT 8.165 1.6 8.325 1.76 ;
        RECT 8.305 1.6 8.465 1.76 ;
        RECT 8.32 1.18 8.48 1.34 ;
        RECT 8.32 1.6 8.48 1.76 ;
        RECT 8.42 0.34 8.58 0.5 ;
        RECT 8.42 0.76 8.58 0.92 ;
        RECT 8.42 1.18 8.58 1.34 ;
        RECT 8.56 1.18 8.72 1.34 ;
        RECT 7.63 2.44 7.93 2.6 ;
        RECT 7.63 2.44 7.79 2.99 ;
        RECT 7.77 1.6 8 1.76 ;
        RECT 7.77 1.6 7.93 2.18 ;
        RECT 7.77 2.02 7.93 2.6 ;
        RECT 7.84 1.6 8.325 1.76 ;
        RECT 8.165 1.6 8.465 1.76 ;
        RECT 8.305 1.6 8.48 1.76 ;
        RECT 8.32 1.18 8.58 1.34 ;
        RECT 8.32 1.18 8.48 1.76 ;
        RECT 8.42 0.34 8.58 0.92 ;
        RECT 8.42 0.76 8.58 1.34 ;
        RECT 8.42 1.18 8.72 1.34 ;
        RECT 8.48 1.18 8.51 1.34 ;
        RECT 8.48 1.18 8.51 1.34 ;
        RECT 8 1.6 8.165 1.76 ;
        RECT 8 1.6 8.165 1.76 ;
        RECT 8 1.6 8.165 1.76 ;
        RECT 8.48 1.18 8.56 1.34 ;
        RECT 8.48 1.18 8.56 1.34 ;
        RECT 8 1.6 8.165 1.76 ;
        RECT 9.18 2.02 9.44 2.18 ;
        RECT 10.935 0.34 11.195 0.5 ;
        RECT 10.935 2.83 11.195 2.99 ;
        RECT 9.23 2.02 9.39 2.18 ;
        RECT 9.28 2.02 9.44 2.18 ;
        RECT 9.645 2.02 9.805 2.18 ;
        RECT 9.76 2.02 9.92 2.18 ;
        RECT 10.06 1.6 10.22 1.76 ;
        RECT 10.06 2.02 10.22 2.18 ;
        RECT 10.24 1.6 10.4 1.76 ;
        RECT 10.24 2.02 10.4 2.18 ;
        RECT 10.24 2.44 10.4 2.6 ;
        RECT 10.72 0.76 10.88 0.92 ;
        RECT 10.72 1.18 10.88 1.34 ;
        RECT 10.72 1.6 10.88 1.76 ;
        RECT 10.72 2.44 10.88 2.6 ;
        RECT 10.73 0.76 10.89 0.92 ;
        RECT 10.73 2.44 10.89 2.6 ;
        RECT 10.985 0.34 11.145 0.5 ;
        RECT 10.985 0.76 11.145 0.92 ;
        RECT 10.985 2.44 11.145 2.6 ;
        RECT 10.985 2.83 11.145 2.99 ;
        RECT 9.23 2.02 9.44 2.18 ;
        RECT 9.28 2.02 9.805 2.18 ;
        RECT 9.645 2.02 9.92 2.18 ;
        RECT 10.06 1.6 10.22 2.18 ;
        RECT 9.76 2.02 10.22 2.18 ;
        RECT 10.06 2.02 10.4 2.18 ;
        RECT 10.06 1.6 10.4 1.76 ;
        RECT 10.24 2.02 10.4 2.6 ;
        RECT 10.24 2.44 10.88 2.6 ;
        RECT 10.72 0.76 10.88 1.34 ;
        RECT 10.72 1.18 10.88 1.76 ;
        RECT 10.24 1.6 10.88 1.76 ;
        RECT 10.72 2.44 10.89 2.6 ;
        RECT 10.72 0.76 10.89 0.92 ;
        RECT 10.73 2.44 11.145 2.6 ;
        RECT 10.985 0.34 11.145 0.92 ;
        RECT 10.73 0.76 11.145 0.92 ;
        RECT 10.985 2.44 11.145 2.99 ;
        RECT 9.92 2.02 10.06 2.18 ;
        RECT 9.92 2.02 10.06 2.18 ;
        RECT 9.92 2.02 10.06 2.18 ;
        RECT 10.22 1.6 10.24 1.76 ;
        RECT 10.22 1.6 10.24 1.76 ;
        RECT 10.22 2.02 10.24 2.18 ;
        RECT 9.92 2.02 10.06 2.18 ;
        RECT 10.22 2.02 10.24 2.18 ;
        RECT 10.22 1.6 10.24 1.76 ;
        RECT 10.22 2.02 10.24 2.18 ;
        RECT 10.22 2.02 10.24 2.18 ;
        RECT 10.88 0.76 10.985 0.92 ;
        RECT 10.88 0.76 10.985 0.92 ;
        RECT 10.88 2.44 10.985 2.6 ;
        RECT 10.88 2.44 10.985 2.6 ;
        RECT 10.89 0.76 10.985 0.92 ;
        RECT 10.89 0.76 10.985 0.92 ;
        RECT 10.89 2.44 10.985 2.6 ;
        RECT 10.89 2.44 10.985 2.6 ;
        RECT 10.88 0.76 10.985 0.92 ;
        RECT 10.89 0.76 10.985 0.92 ;
        RECT 10.88 2.44 10.985 2.6 ;
        RECT 10.89 2.44 10.985 2.6 ;
        RECT 9.92 2.02 10.06 2.18 ;
        RECT 9.92 2.02 10.06 2.18 ;
        RECT 10.22 2.02 10.24 2.18 ;
        RECT 10.22 1.6 10.24 1.76 ;
        RECT 10.22 2.02 10.24 2.18 ;
        RECT 10.88 2.44 10.985 2.6 ;
        RECT 10.88 0.76 10.985 0.92 ;
        RECT 10.89 2.44 10.985 2.6 ;
        RECT 10.89 0.76 10.985 0.92 ;
        RECT 12.435 1.6 12.695 1.76 ;
        RECT 8.925 0.34 9.185 0.5 ;
        RECT 9.595 2.83 9.855 2.99 ;
        RECT 8.8 1.6 8.96 1.76 ;
        RECT 8.8 2.02 8.96 2.18 ;
        RECT 8.8 2.44 8.96 2.6 ;
        RECT 8.975 0.34 9.135 0.5 ;
        RECT 8.975 0.76 9.135 0.92 ;
        RECT 8.975 1.18 9.135 1.34 ;
        RECT 8.975 1.6 9.135 1.76 ;
        RECT 8.975 2.44 9.135 2.6 ;
        RECT 9.23 2.44 9.39 2.6 ;
        RECT 9.28 2.44 9.44 2.6 ;
        RECT 9.645 2.44 9.805 2.6 ;
        RECT 9.645 2.83 9.805 2.99 ;
        RECT 12.485 1.6 12.645 1.76 ;
        RECT 12.64 1.6 12.8 1.76 ;
        RECT 8.8 1.6 8.96 2.18 ;
        RECT 8.8 2.02 8.96 2.6 ;
        RECT 8.8 2.44 9.135 2.6 ;
        RECT 8.975 0.34 9.135 0.92 ;
        RECT 8.975 0.76 9.135 1.34 ;
        RECT 8.975 1.18 9.135 1.76 ;
        RECT 8.8 1.6 9.135 1.76 ;
        RECT 8.975 2.44 9.39 2.6 ;
        RECT 9.23 2.44 9.44 2.6 ;
        RECT 9.28 2.44 9.805 2.6 ;
        RECT 9.215 2.415 9.505 2.625 ;
        RECT 9.645 2.44 9.805 2.99 ;
        RECT 12.485 1.6 12.8 1.76 ;
        RECT 12.575 1.575 12.865 1.785 ;
        RECT 8.96 1.6 8.975 1.76 ;
        RECT 8.96 1.6 8.975 1.76 ;
        RECT 8.96 2.44 8.975 2.6 ;
        RECT 8.96 2.44 8.975 2.6 ;
        RECT 8.96 1.6 8.975 1.76 ;
        RECT 9.135 2.44 9.23 2.6 ;
        RECT 9.135 2.44 9.28 2.6 ;
        RECT 8.96 2.44 8.975 2.6 ;
        RECT 9.135 2.44 9.23 2.6 ;
        RECT 9.135 2.44 9.28 2.6 ;
        RECT 9.135 2.44 9.215 2.6 ;
        RECT 9.135 2.44 9.23 2.6 ;
        RECT 9.135 2.44 9.28 2.6 ;
        RECT 9.505 2.44 9.645 2.6 ;
        RECT 8.96 1.6 8.975 1.76 ;
        RECT 8.96 2.44 8.975 2.6 ;
        RECT 9.135 2.44 9.23 2.6 ;
        RECT 9.135 2.44 9.28 2.6 ;
        RECT 9.135 2.44 9.215 2.6 ;
        RECT 9.505 2.44 9.645 2.625 ;
        RECT 12.485 1.6 12.91 1.76 ;
      LAYER Metal2 ;
        RECT 1.1 1.16 1.3 1.36 ;
        RECT 1.58 1.16 1.78 1.36 ;
        RECT 1.58 1.58 1.78 1.78 ;
        RECT 1.58 2 1.78 2.2 ;
        RECT 1.58 2.42 1.78 2.62 ;
        RECT 1.58 2.84 1.78 3.04 ;
        RECT 2.06 0.74 2.26 0.94 ;
        RECT 2.06 1.16 2.26 1.36 ;
        RECT 2.06 2.84 2.26 3.04 ;
        RECT 2.54 2.84 2.74 3.04 ;
        RECT 3.02 2.84 3.22 3.04 ;
        RECT 3.5 2.84 3.7 3.04 ;
        RECT 3.98 2.84 4.18 3.04 ;
        RECT 4.46 2.84 4.66 3.04 ;
        RECT 4.94 2.84 5.14 3.04 ;
        RECT 5.42 2.84 5.62 3.04 ;
        RECT 5.9 2.84 6.1 3.04 ;
        RECT 6.38 2.84 6.58 3.04 ;
        RECT 6.86 2.84 7.06 3.04 ;
        RECT 7.34 2.84 7.54 3.04 ;
        RECT 7.82 2.84 8.02 3.04 ;
        RECT 8.3 2.42 8.5 2.62 ;
        RECT 8.3 2.84 8.5 3.04 ;
        RECT 1.535 2.42 1.825 2.62 ;
        RECT 1.055 1.16 1.345 1.36 ;
        RECT 1.1 1.16 1.78 1.36 ;
        RECT 1.58 1.16 2.26 1.36 ;
        RECT 1.58 1.16 1.78 1.78 ;
        RECT 1.58 1.58 1.78 2.2 ;
        RECT 1.58 2 1.78 2.62 ;
        RECT 1.58 2.42 1.78 3.04 ;
        RECT 1.58 2.84 2.26 3.04 ;
        RECT 2.015 0.74 2.305 0.94 ;
        RECT 2.06 0.74 2.26 1.36 ;
        RECT 2.06 2.84 2.74 3.04 ;
        RECT 2.54 2.84 3.22 3.04 ;
        RECT 3.02 2.84 3.7 3.04 ;
        RECT 3.5 2.84 4.18 3.04 ;
        RECT 3.98 2.84 4.66 3.04 ;
        RECT 4.46 2.84 5.14 3.04 ;
        RECT 4.94 2.84 5.62 3.04 ;
        RECT 5.42 2.84 6.1 3.04 ;
        RECT 5.9 2.84 6.58 3.04 ;
        RECT 6.38 2.84 7.06 3.04 ;
        RECT 6.86 2.84 7.54 3.04 ;
        RECT 7.34 2.84 8.02 3.04 ;
        RECT 7.82 2.84 8.5 3.04 ;
        RECT 8.255 2.42 8.545 2.62 ;
        RECT 8.3 2.42 8.5 3.04 ;
        RECT 2.54 0.74 2.74 0.94 ;
        RECT 2.54 1.16 2.74 1.36 ;
        RECT 2.54 1.58 2.74 1.78 ;
        RECT 2.54 2 2.74 2.2 ;
        RECT 3.02 0.74 3.22 0.94 ;
        RECT 3.02 2 3.22 2.2 ;
        RECT 3.5 0.74 3.7 0.94 ;
        RECT 3.5 2 3.7 2.2 ;
        RECT 3.98 2 4.18 2.2 ;
        RECT 4.46 2 4.66 2.2 ;
        RECT 3.455 0.74 3.745 0.94 ;
        RECT 2.54 0.74 2.74 1.36 ;
        RECT 2.495 1.16 2.785 1.36 ;
        RECT 2.54 1.16 2.74 1.78 ;
        RECT 2.54 1.58 2.74 2.2 ;
        RECT 2.54 2 3.22 2.2 ;
        RECT 2.54 0.74 3.22 0.94 ;
        RECT 3.02 2 3.7 2.2 ;
        RECT 3.02 0.74 3.7 0.94 ;
        RECT 3.455 2 3.745 2.2 ;
        RECT 3.5 2 4.18 2.2 ;
        RECT 3.98 2 4.66 2.2 ;
        RECT 4.415 2 4.705 2.2 ;
        RECT 7.34 0.74 7.54 0.94 ;
        RECT 7.82 0.74 8.02 0.94 ;
        RECT 8.3 0.74 8.5 0.94 ;
        RECT 8.78 0.74 8.98 0.94 ;
        RECT 9.26 0.74 9.46 0.94 ;
        RECT 9.26 1.16 9.46 1.36 ;
        RECT 9.74 1.16 9.94 1.36 ;
        RECT 10.22 1.16 10.42 1.36 ;
        RECT 10.7 1.16 10.9 1.36 ;
        RECT 11.18 1.16 11.38 1.36 ;
        RECT 11.66 1.16 11.86 1.36 ;
        RECT 12.14 1.16 12.34 1.36 ;
        RECT 12.14 1.58 12.34 1.78 ;
        RECT 12.14 2 12.34 2.2 ;
        RECT 12.62 0.74 12.82 0.94 ;
        RECT 12.62 1.16 12.82 1.36 ;
        RECT 12.575 0.74 12.865 0.94 ;
        RECT 7.295 0.74 7.585 0.94 ;
        RECT 7.34 0.74 8.02 0.94 ;
        RECT 7.82 0.74 8.5 0.94 ;
        RECT 8.3 0.74 8.98 0.94 ;
        RECT 8.78 0.74 9.46 0.94 ;
        RECT 9.26 0.74 9.46 1.36 ;
        RECT 9.26 1.16 9.94 1.36 ;
        RECT 9.74 1.16 10.42 1.36 ;
        RECT 10.22 1.16 10.9 1.36 ;
        RECT 10.7 1.16 11.38 1.36 ;
        RECT 11.18 1.16 11.86 1.36 ;
        RECT 11.66 1.16 12.34 1.36 ;
        RECT 12.14 1.16 12.34 1.78 ;
        RECT 12.14 1.58 12.34 2.2 ;
        RECT 12.095 2 12.385 2.2 ;
        RECT 12.62 0.74 12.82 1.36 ;
        RECT 12.14 1.16 12.82 1.36 ;
        RECT 7.82 1.16 8.02 1.36 ;
        RECT 8.3 1.16 8.5 1.36 ;
        RECT 8.78 1.16 8.98 1.36 ;
        RECT 8.78 1.58 8.98 1.78 ;
        RECT 9.26 1.58 9.46 1.78 ;
        RECT 9.74 1.58 9.94 1.78 ;
        RECT 10.22 1.58 10.42 1.78 ;
        RECT 10.7 1.58 10.9 1.78 ;
        RECT 11.18 1.58 11.38 1.78 ;
        RECT 11.66 1.58 11.86 1.78 ;
        RECT 11.66 2 11.86 2.2 ;
        RECT 11.66 2.42 11.86 2.62 ;
        RECT 11.615 1.58 11.905 1.78 ;
        RECT 7.775 1.16 8.065 1.36 ;
        RECT 7.82 1.16 8.5 1.36 ;
        RECT 8.3 1.16 8.98 1.36 ;
        RECT 8.78 1.16 8.98 1.78 ;
        RECT 8.78 1.58 9.46 1.78 ;
        RECT 9.26 1.58 9.94 1.78 ;
        RECT 9.74 1.58 10.42 1.78 ;
        RECT 10.22 1.58 10.9 1.78 ;
        RECT 10.7 1.58 11.38 1.78 ;
        RECT 11.18 1.58 11.86 1.78 ;
        RECT 11.66 1.58 11.86 2.2 ;
        RECT 11.66 2 11.86 2.62 ;
        RECT 11.615 2.42 11.905 2.62 ;
        RECT 9.26 2.42 9.46 2.62 ;
        RECT 9.26 2.84 9.46 3.04 ;
        RECT 9.74 2.84 9.94 3.04 ;
        RECT 10.22 2.84 10.42 3.04 ;
        RECT 10.7 2.84 10.9 3.04 ;
        RECT 11.18 2.84 11.38 3.04 ;
        RECT 11.66 2.84 11.86 3.04 ;
        RECT 12.14 2.84 12.34 3.04 ;
        RECT 12.62 1.58 12.82 1.78 ;
        RECT 12.62 2 12.82 2.2 ;
        RECT 12.62 2.42 12.82 2.62 ;
        RECT 12.62 2.84 12.82 3.04 ;
        RECT 9.215 2.42 9.505 2.62 ;
        RECT 9.26 2.42 9.46 3.04 ;
        RECT 9.26 2.84 9.94 3.04 ;
        RECT 9.74 2.84 10.42 3.04 ;
        RECT 10.22 2.84 10.9 3.04 ;
        RECT 10.7 2.84 11.38 3.04 ;
        RECT 11.18 2.84 11.86 3.04 ;
        RECT 11.66 2.84 12.34 3.04 ;
        RECT 12.14 2.84 12.82 3.04 ;
        RECT 12.575 1.58 12.865 1.78 ;
        RECT 12.62 1.58 12.82 2.2 ;
        RECT 12.62 2 12.82 2.62 ;
        RECT 12.62 2.42 12.82 3.04 ;
  END
END ELFF_NAND2

END LIBRARY
