# DDFF_ELM_NAND2.lef  written by muster.views.lef from the generated layout
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO DDFF_ELM_NAND2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN DDFF_ELM_NAND2 0 0 ;
  SIZE 11.52 BY 3.36 ;
  SYMMETRY X Y ;
  SITE MusterSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.825 2.44 6.085 2.6 ;
        RECT 5.875 2.44 6.035 2.6 ;
        RECT 5.92 2.44 6.08 2.6 ;
        RECT 6.14 2.44 6.3 2.6 ;
        RECT 6.4 2.44 6.56 2.6 ;
        RECT 5.875 2.44 6.08 2.6 ;
        RECT 5.92 2.44 6.3 2.6 ;
        RECT 6.14 2.44 6.56 2.6 ;
        RECT 5.855 2.415 6.625 2.625 ;
        RECT 6.095 2.415 6.385 2.625 ;
        RECT 6.085 2.44 6.14 2.6 ;
        RECT 6.085 2.44 6.14 2.6 ;
        RECT 6.085 2.44 6.095 2.6 ;
        RECT 6.035 2.44 6.14 2.6 ;
        RECT 6.035 2.44 6.14 2.6 ;
        RECT 6.035 2.44 6.095 2.6 ;
        RECT 6.08 2.44 6.14 2.6 ;
        RECT 6.08 2.44 6.14 2.6 ;
        RECT 6.08 2.44 6.095 2.6 ;
        RECT 6.3 2.44 6.4 2.6 ;
        RECT 6.08 2.44 6.14 2.6 ;
        RECT 6.3 2.44 6.4 2.6 ;
        RECT 6.385 2.44 6.4 2.6 ;
        RECT 6.08 2.44 6.14 2.6 ;
        RECT 6.08 2.44 6.095 2.6 ;
      LAYER Metal2 ;
        RECT 5.88 2.42 6.6 2.62 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.41 1.18 5.67 1.34 ;
        RECT 5.44 1.18 5.6 1.34 ;
        RECT 5.46 1.18 5.62 1.34 ;
        RECT 5.875 1.18 6.035 1.34 ;
        RECT 5.92 1.18 6.08 1.34 ;
        RECT 5.44 1.18 5.62 1.34 ;
        RECT 5.44 1.18 5.62 1.34 ;
        RECT 5.46 1.18 6.035 1.34 ;
        RECT 5.875 1.18 6.08 1.34 ;
        RECT 5.375 1.155 6.145 1.365 ;
        RECT 5.615 1.155 5.905 1.365 ;
        RECT 5.6 1.18 5.615 1.34 ;
        RECT 5.905 1.18 5.92 1.34 ;
      LAYER Metal2 ;
        RECT 5.4 1.16 6.12 1.36 ;
    END
  END B
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.22 2.02 3.48 2.18 ;
        RECT 4.995 2.02 5.255 2.18 ;
        RECT 8.035 1.6 8.295 1.76 ;
        RECT 3.04 2.02 3.2 2.18 ;
        RECT 3.27 1.6 3.43 1.76 ;
        RECT 3.27 2.02 3.43 2.18 ;
        RECT 3.52 1.6 3.68 1.76 ;
        RECT 3.52 2.02 3.68 2.18 ;
        RECT 3.685 1.6 3.845 1.76 ;
        RECT 3.835 1.6 3.995 1.76 ;
        RECT 4 1.6 4.16 1.76 ;
        RECT 4.1 1.6 4.26 1.76 ;
        RECT 4.48 1.6 4.64 1.76 ;
        RECT 4.63 1.6 4.79 1.76 ;
        RECT 4.96 1.6 5.12 1.76 ;
        RECT 4.96 2.02 5.12 2.18 ;
        RECT 5.045 2.02 5.205 2.18 ;
        RECT 7.84 1.6 8 1.76 ;
        RECT 8.085 1.6 8.245 1.76 ;
        RECT 3.04 2.02 3.43 2.18 ;
        RECT 3.27 1.6 3.68 1.76 ;
        RECT 3.04 2.02 3.43 2.18 ;
        RECT 3.27 1.6 3.43 2.18 ;
        RECT 3.27 2.02 3.68 2.18 ;
        RECT 3.52 1.6 3.845 1.76 ;
        RECT 3.685 1.6 3.995 1.76 ;
        RECT 3.835 1.6 4.16 1.76 ;
        RECT 4 1.6 4.26 1.76 ;
        RECT 4.1 1.6 4.64 1.76 ;
        RECT 4.48 1.6 4.79 1.76 ;
        RECT 4.63 1.6 5.12 1.76 ;
        RECT 4.96 1.6 5.12 2.18 ;
        RECT 4.895 1.575 5.185 1.785 ;
        RECT 4.96 2.02 5.205 2.18 ;
        RECT 7.84 1.6 8.245 1.76 ;
        RECT 7.775 1.575 8.065 1.785 ;
        RECT 2.975 1.995 3.745 2.205 ;
        RECT 3.215 1.995 3.505 2.205 ;
        RECT 3.2 2.02 3.22 2.18 ;
        RECT 3.48 2.02 3.52 2.18 ;
        RECT 8 1.6 8.035 1.76 ;
        RECT 3.2 2.02 3.27 2.18 ;
        RECT 3.2 2.02 3.27 2.18 ;
        RECT 3.2 2.02 3.27 2.18 ;
        RECT 3.2 2.02 3.215 2.18 ;
        RECT 3.43 1.6 3.52 1.76 ;
        RECT 3.43 1.6 3.52 1.76 ;
        RECT 3.43 2.02 3.52 2.18 ;
        RECT 3.68 1.6 3.685 1.76 ;
        RECT 3.68 1.6 3.835 1.76 ;
        RECT 3.43 1.6 3.52 1.76 ;
        RECT 3.68 1.6 3.685 1.76 ;
        RECT 3.68 1.6 3.835 1.76 ;
        RECT 3.43 2.02 3.52 2.18 ;
        RECT 3.43 2.02 3.52 2.18 ;
        RECT 3.43 2.02 3.52 2.18 ;
        RECT 3.505 2.02 3.52 2.18 ;
        RECT 3.845 1.6 4 1.76 ;
        RECT 3.68 1.6 3.685 1.76 ;
        RECT 3.845 1.6 4 1.76 ;
        RECT 3.995 1.6 4 1.76 ;
        RECT 3.995 1.6 4.1 1.76 ;
        RECT 3.68 1.6 3.835 1.76 ;
        RECT 3.995 1.6 4 1.76 ;
        RECT 3.995 1.6 4.1 1.76 ;
        RECT 3.845 1.6 4 1.76 ;
        RECT 3.995 1.6 4 1.76 ;
        RECT 3.995 1.6 4.1 1.76 ;
        RECT 4.79 1.6 4.96 1.76 ;
        RECT 4.79 1.6 4.96 1.76 ;
        RECT 4.79 1.6 4.895 1.76 ;
        RECT 4.79 1.6 4.96 1.76 ;
        RECT 8 1.6 8.085 1.76 ;
        RECT 8.065 1.6 8.085 1.76 ;
        RECT 3.68 1.6 3.685 1.76 ;
        RECT 3.68 1.6 3.835 1.76 ;
        RECT 3.43 1.6 3.52 1.76 ;
        RECT 3.845 1.6 4 1.76 ;
        RECT 3.995 1.6 4 1.76 ;
        RECT 3.995 1.6 4.1 1.76 ;
        RECT 4.79 1.6 4.96 1.76 ;
        RECT 4.79 1.6 4.895 1.76 ;
      LAYER Metal2 ;
        RECT 4.94 1.58 5.14 1.78 ;
        RECT 5.42 1.58 5.62 1.78 ;
        RECT 5.9 1.58 6.1 1.78 ;
        RECT 6.38 1.58 6.58 1.78 ;
        RECT 6.86 1.58 7.06 1.78 ;
        RECT 7.34 1.58 7.54 1.78 ;
        RECT 7.82 1.58 8.02 1.78 ;
        RECT 4.895 1.58 5.185 1.78 ;
        RECT 4.94 1.58 5.62 1.78 ;
        RECT 5.42 1.58 6.1 1.78 ;
        RECT 5.9 1.58 6.58 1.78 ;
        RECT 6.38 1.58 7.06 1.78 ;
        RECT 6.86 1.58 7.54 1.78 ;
        RECT 7.34 1.58 8.02 1.78 ;
        RECT 7.775 1.58 8.065 1.78 ;
        RECT 3 2 3.72 2.2 ;
    END
  END CLK
  PIN QN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.445 0.34 2.705 0.5 ;
        RECT 1.915 2.83 2.175 2.99 ;
        RECT 1.965 2.02 2.125 2.18 ;
        RECT 1.965 2.44 2.125 2.6 ;
        RECT 1.965 2.83 2.125 2.99 ;
        RECT 2.08 0.76 2.24 0.92 ;
        RECT 2.08 2.02 2.24 2.18 ;
        RECT 2.23 0.76 2.39 0.92 ;
        RECT 2.495 0.34 2.655 0.5 ;
        RECT 2.495 0.76 2.655 0.92 ;
        RECT 2.56 0.76 2.72 0.92 ;
        RECT 1.965 2.02 2.125 2.6 ;
        RECT 1.965 2.44 2.125 2.99 ;
        RECT 2.08 0.76 2.39 0.92 ;
        RECT 1.965 2.02 2.24 2.18 ;
        RECT 2.08 0.76 2.39 0.92 ;
        RECT 2.23 0.76 2.655 0.92 ;
        RECT 2.495 0.34 2.655 0.92 ;
        RECT 2.23 0.76 2.655 0.92 ;
        RECT 2.495 0.76 2.72 0.92 ;
        RECT 2.495 0.735 2.785 0.945 ;
        RECT 2.015 1.995 2.305 2.205 ;
        RECT 2.015 0.735 2.785 0.945 ;
        RECT 2.39 0.76 2.495 0.92 ;
        RECT 2.39 0.76 2.56 0.92 ;
        RECT 2.39 0.76 2.495 0.92 ;
        RECT 2.39 0.76 2.495 0.92 ;
        RECT 2.39 0.76 2.495 0.92 ;
        RECT 2.39 0.76 2.495 0.92 ;
        RECT 2.39 0.76 2.495 0.92 ;
        RECT 2.39 0.76 2.56 0.92 ;
        RECT 2.39 0.76 2.56 0.92 ;
        RECT 2.39 0.76 2.495 0.92 ;
        RECT 2.39 0.76 2.495 0.92 ;
        RECT 2.39 0.76 2.495 0.92 ;
        RECT 2.39 0.76 2.495 0.92 ;
        RECT 2.39 0.76 2.495 0.92 ;
        RECT 2.39 0.76 2.495 0.92 ;
      LAYER Metal2 ;
        RECT 2.06 2 2.26 2.2 ;
        RECT 2.54 0.74 2.74 0.94 ;
        RECT 2.54 1.16 2.74 1.36 ;
        RECT 2.54 1.58 2.74 1.78 ;
        RECT 2.54 2 2.74 2.2 ;
        RECT 2.495 0.74 2.785 0.94 ;
        RECT 2.015 2 2.305 2.2 ;
        RECT 2.54 0.74 2.74 1.36 ;
        RECT 2.54 1.16 2.74 1.78 ;
        RECT 2.54 1.58 2.74 2.2 ;
        RECT 2.06 2 2.74 2.2 ;
        RECT 2.04 0.74 2.76 0.94 ;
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
        RECT 2.445 2.83 2.705 2.99 ;
        RECT 2.445 2.83 2.705 3.36 ;
        RECT 4.315 2.83 4.575 2.99 ;
        RECT 4.315 2.83 4.575 3.36 ;
        RECT 6.73 2.83 6.99 2.99 ;
        RECT 6.73 2.83 6.99 3.36 ;
        RECT 8.3 2.83 8.56 2.99 ;
        RECT 8.3 2.83 8.56 3.36 ;
        RECT 10.255 2.83 10.515 2.99 ;
        RECT 10.255 2.83 10.515 3.36 ;
        RECT 0 3.21 11.52 3.51 ;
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
        RECT 1.825 0.34 2.085 0.5 ;
        RECT 1.825 0 2.085 0.5 ;
        RECT 4.315 0.34 4.575 0.5 ;
        RECT 4.315 0 4.575 0.5 ;
        RECT 6.62 0.34 6.88 0.5 ;
        RECT 6.62 0 6.88 0.5 ;
        RECT 8.3 0.34 8.56 0.5 ;
        RECT 8.3 0 8.56 0.5 ;
        RECT 10.48 0.34 10.74 0.5 ;
        RECT 10.48 0 10.74 0.5 ;
        RECT 0 -0.15 11.52 0.15 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.39 1.18 0.65 1.34 ;
        RECT 1.295 0.34 1.555 0.5 ;
        RECT 1.405 2.83 1.665 2.99 ;
        RECT 2.975 2.83 3.235 2.99 ;
        RECT 0.44 1.18 0.6 1.34 ;
        RECT 0.64 1.18 0.8 1.34 ;
        RECT 1.08 1.18 1.24 1.34 ;
        RECT 1.12 0.76 1.28 0.92 ;
        RECT 1.12 1.18 1.28 1.34 ;
        RECT 1.12 2.44 1.28 2.6 ;
        RECT 1.345 0.34 1.505 0.5 ;
        RECT 1.345 0.76 1.505 0.92 ;
        RECT 1.345 2.44 1.505 2.6 ;
        RECT 1.455 2.44 1.615 2.6 ;
        RECT 1.455 2.83 1.615 2.99 ;
        RECT 3.025 2.44 3.185 2.6 ;
        RECT 3.025 2.83 3.185 2.99 ;
        RECT 3.04 2.44 3.2 2.6 ;
        RECT 0.44 1.18 0.8 1.34 ;
        RECT 0.575 1.155 0.865 1.365 ;
        RECT 0.64 1.18 1.24 1.34 ;
        RECT 1.12 0.76 1.28 1.34 ;
        RECT 1.08 1.18 1.28 1.34 ;
        RECT 1.12 2.44 1.505 2.6 ;
        RECT 1.345 0.34 1.505 0.92 ;
        RECT 1.12 0.76 1.505 0.92 ;
        RECT 1.345 2.44 1.615 2.6 ;
        RECT 1.455 2.44 1.615 2.99 ;
        RECT 3.025 2.44 3.185 2.99 ;
        RECT 3.025 2.44 3.2 2.6 ;
        RECT 1.055 2.415 1.345 2.625 ;
        RECT 2.975 2.415 3.265 2.625 ;
        RECT 0.6 1.18 0.64 1.34 ;
        RECT 0.6 1.18 0.64 1.34 ;
        RECT 1.28 0.76 1.345 0.92 ;
        RECT 1.28 0.76 1.345 0.92 ;
        RECT 1.28 2.44 1.345 2.6 ;
        RECT 1.28 2.44 1.455 2.6 ;
        RECT 1.28 2.44 1.345 2.6 ;
        RECT 1.28 2.44 1.455 2.6 ;
        RECT 1.28 0.76 1.345 0.92 ;
        RECT 1.345 2.44 1.455 2.6 ;
        RECT 1.28 0.76 1.345 0.92 ;
        RECT 1.345 2.44 1.455 2.625 ;
        RECT 1.03 1.6 1.29 1.76 ;
        RECT 2.18 1.6 2.44 1.76 ;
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
        RECT 1.08 1.6 1.24 1.76 ;
        RECT 1.12 1.6 1.28 1.76 ;
        RECT 2.08 1.6 2.24 1.76 ;
        RECT 2.23 1.6 2.39 1.76 ;
        RECT 0.175 0.34 0.335 0.92 ;
        RECT 0.175 0.76 0.6 0.92 ;
        RECT 0.175 2.02 0.335 2.6 ;
        RECT 0.175 2.44 0.335 2.99 ;
        RECT 0.44 0.76 0.8 0.92 ;
        RECT 0.175 2.02 0.6 2.18 ;
        RECT 0.575 0.735 0.865 0.945 ;
        RECT 0.64 1.6 0.8 2.18 ;
        RECT 0.44 2.02 0.8 2.18 ;
        RECT 0.64 1.6 1.24 1.76 ;
        RECT 1.08 1.6 1.28 1.76 ;
        RECT 2.08 1.6 2.39 1.76 ;
        RECT 1.055 1.575 1.345 1.785 ;
        RECT 2.015 1.575 2.305 1.785 ;
        RECT 0.335 0.76 0.44 0.92 ;
        RECT 0.335 0.76 0.44 0.92 ;
        RECT 0.335 2.02 0.44 2.18 ;
        RECT 0.335 2.02 0.44 2.18 ;
        RECT 0.6 0.76 0.64 0.92 ;
        RECT 0.335 0.76 0.44 0.92 ;
        RECT 0.6 2.02 0.64 2.18 ;
        RECT 0.335 2.02 0.44 2.18 ;
        RECT 0.6 2.02 0.64 2.18 ;
        RECT 0.6 0.76 0.64 0.92 ;
        RECT 0.6 2.02 0.64 2.18 ;
        RECT 0.335 0.76 0.44 0.92 ;
        RECT 0.335 2.02 0.44 2.18 ;
        RECT 0.6 2.02 0.64 2.18 ;
        RECT 2.08 1.6 2.49 1.76 ;
        RECT 1.56 1.18 1.82 1.34 ;
        RECT 6.355 2.02 6.615 2.18 ;
        RECT 7.26 0.34 7.52 0.5 ;
        RECT 7.26 2.83 7.52 2.99 ;
        RECT 1.6 1.18 1.76 1.34 ;
        RECT 1.61 1.18 1.77 1.34 ;
        RECT 6.405 2.02 6.565 2.18 ;
        RECT 6.88 2.02 7.04 2.18 ;
        RECT 6.88 2.44 7.04 2.6 ;
        RECT 7.045 2.44 7.205 2.6 ;
        RECT 7.31 0.34 7.47 0.5 ;
        RECT 7.31 0.76 7.47 0.92 ;
        RECT 7.31 2.44 7.47 2.6 ;
        RECT 7.31 2.83 7.47 2.99 ;
        RECT 7.36 0.76 7.52 0.92 ;
        RECT 7.36 1.18 7.52 1.34 ;
        RECT 8.32 2.02 8.48 2.18 ;
        RECT 8.775 2.02 8.935 2.18 ;
        RECT 8.8 2.02 8.96 2.18 ;
        RECT 9.04 2.02 9.2 2.18 ;
        RECT 9.2 2.02 9.36 2.18 ;
        RECT 9.28 2.02 9.44 2.18 ;
        RECT 9.55 2.02 9.71 2.18 ;
        RECT 9.76 2.02 9.92 2.18 ;
        RECT 9.775 2.02 9.935 2.18 ;
        RECT 10.04 2.02 10.2 2.18 ;
        RECT 10.24 1.6 10.4 1.76 ;
        RECT 10.24 2.02 10.4 2.18 ;
        RECT 10.72 1.6 10.88 1.76 ;
        RECT 1.6 1.18 1.77 1.34 ;
        RECT 6.405 2.02 7.04 2.18 ;
        RECT 6.88 2.02 7.04 2.6 ;
        RECT 6.88 2.44 7.205 2.6 ;
        RECT 7.045 2.44 7.47 2.6 ;
        RECT 7.31 0.34 7.47 0.92 ;
        RECT 7.31 0.76 7.52 0.92 ;
        RECT 7.31 2.44 7.47 2.99 ;
        RECT 7.36 0.76 7.52 1.34 ;
        RECT 7.295 1.155 7.585 1.365 ;
        RECT 8.32 2.02 8.935 2.18 ;
        RECT 8.775 2.02 8.96 2.18 ;
        RECT 8.8 2.02 9.2 2.18 ;
        RECT 9.04 2.02 9.36 2.18 ;
        RECT 9.2 2.02 9.44 2.18 ;
        RECT 9.28 2.02 9.71 2.18 ;
        RECT 9.55 2.02 9.92 2.18 ;
        RECT 9.76 2.02 9.935 2.18 ;
        RECT 9.775 2.02 10.2 2.18 ;
        RECT 10.04 2.02 10.4 2.18 ;
        RECT 10.24 1.6 10.88 1.76 ;
        RECT 10.24 1.6 10.4 2.18 ;
        RECT 10.655 1.575 10.945 1.785 ;
        RECT 1.535 1.155 1.825 1.365 ;
        RECT 6.815 1.995 7.105 2.205 ;
        RECT 8.255 1.995 8.545 2.205 ;
        RECT 7.04 2.44 7.045 2.6 ;
        RECT 7.04 2.44 7.045 2.6 ;
        RECT 7.205 2.44 7.31 2.6 ;
        RECT 7.04 2.44 7.045 2.6 ;
        RECT 7.205 2.44 7.31 2.6 ;
        RECT 7.205 2.44 7.31 2.6 ;
        RECT 8.935 2.02 9.04 2.18 ;
        RECT 8.935 2.02 9.04 2.18 ;
        RECT 8.96 2.02 9.04 2.18 ;
        RECT 8.96 2.02 9.04 2.18 ;
        RECT 9.2 2.02 9.28 2.18 ;
        RECT 8.935 2.02 9.04 2.18 ;
        RECT 8.96 2.02 9.04 2.18 ;
        RECT 9.2 2.02 9.28 2.18 ;
        RECT 9.44 2.02 9.55 2.18 ;
        RECT 9.2 2.02 9.28 2.18 ;
        RECT 9.44 2.02 9.55 2.18 ;
        RECT 9.71 2.02 9.76 2.18 ;
        RECT 9.71 2.02 9.775 2.18 ;
        RECT 9.44 2.02 9.55 2.18 ;
        RECT 9.71 2.02 9.76 2.18 ;
        RECT 9.71 2.02 9.775 2.18 ;
        RECT 9.92 2.02 10.04 2.18 ;
        RECT 9.71 2.02 9.76 2.18 ;
        RECT 9.92 2.02 10.04 2.18 ;
        RECT 9.935 2.02 10.04 2.18 ;
        RECT 9.71 2.02 9.775 2.18 ;
        RECT 9.935 2.02 10.04 2.18 ;
        RECT 10.2 2.02 10.24 2.18 ;
        RECT 9.92 2.02 10.04 2.18 ;
        RECT 9.935 2.02 10.04 2.18 ;
        RECT 10.2 2.02 10.24 2.18 ;
        RECT 10.2 2.02 10.24 2.18 ;
        RECT 7.04 2.44 7.045 2.6 ;
        RECT 7.205 2.44 7.31 2.6 ;
        RECT 8.935 2.02 9.04 2.18 ;
        RECT 8.96 2.02 9.04 2.18 ;
        RECT 9.2 2.02 9.28 2.18 ;
        RECT 9.44 2.02 9.55 2.18 ;
        RECT 9.71 2.02 9.76 2.18 ;
        RECT 9.71 2.02 9.775 2.18 ;
        RECT 9.92 2.02 10.04 2.18 ;
        RECT 9.935 2.02 10.04 2.18 ;
        RECT 10.2 2.02 10.24 2.18 ;
        RECT 1.535 1.155 1.965 1.365 ;
        RECT 2.71 1.18 2.97 1.34 ;
        RECT 2.955 0.34 3.215 0.5 ;
        RECT 3.785 2.83 4.045 2.99 ;
        RECT 2.76 1.18 2.92 1.34 ;
        RECT 3.005 0.34 3.165 0.5 ;
        RECT 3.005 0.76 3.165 0.92 ;
        RECT 3.005 1.18 3.165 1.34 ;
        RECT 3.025 1.18 3.185 1.34 ;
        RECT 3.04 1.18 3.2 1.34 ;
        RECT 3.835 2.44 3.995 2.6 ;
        RECT 3.835 2.83 3.995 2.99 ;
        RECT 4 2.44 4.16 2.6 ;
        RECT 3.005 0.34 3.165 0.92 ;
        RECT 3.005 0.76 3.165 1.34 ;
        RECT 2.76 1.18 3.165 1.34 ;
        RECT 3.005 1.18 3.185 1.34 ;
        RECT 3.025 1.18 3.2 1.34 ;
        RECT 2.975 1.155 3.265 1.365 ;
        RECT 3.835 2.44 3.995 2.99 ;
        RECT 3.835 2.44 4.16 2.6 ;
        RECT 3.935 2.415 4.225 2.625 ;
        RECT 2.97 1.18 3.005 1.34 ;
        RECT 2.97 1.18 3.025 1.34 ;
        RECT 2.97 1.18 3.04 1.34 ;
        RECT 2.97 1.18 3.005 1.34 ;
        RECT 2.97 1.18 3.005 1.34 ;
        RECT 2.97 1.18 3.025 1.34 ;
        RECT 2.97 1.18 2.975 1.34 ;
        RECT 2.92 1.18 3.005 1.34 ;
        RECT 2.92 1.18 3.025 1.34 ;
        RECT 2.92 1.18 3.04 1.34 ;
        RECT 2.92 1.18 3.005 1.34 ;
        RECT 2.92 1.18 3.005 1.34 ;
        RECT 2.92 1.18 3.025 1.34 ;
        RECT 2.92 1.18 2.975 1.34 ;
        RECT 3.995 2.44 4 2.6 ;
        RECT 3.995 2.44 4 2.6 ;
        RECT 3.635 1.18 3.895 1.34 ;
        RECT 11.01 0.34 11.27 0.5 ;
        RECT 11.01 2.83 11.27 2.99 ;
        RECT 3.685 1.18 3.845 1.34 ;
        RECT 3.835 1.18 3.995 1.34 ;
        RECT 4 1.18 4.16 1.34 ;
        RECT 10.72 2.02 10.88 2.18 ;
        RECT 10.795 2.02 10.955 2.18 ;
        RECT 11.06 0.34 11.22 0.5 ;
        RECT 11.06 0.76 11.22 0.92 ;
        RECT 11.06 2.02 11.22 2.18 ;
        RECT 11.06 2.44 11.22 2.6 ;
        RECT 11.06 2.83 11.22 2.99 ;
        RECT 11.2 0.76 11.36 0.92 ;
        RECT 11.2 1.18 11.36 1.34 ;
        RECT 11.2 1.6 11.36 1.76 ;
        RECT 11.2 2.02 11.36 2.18 ;
        RECT 3.685 1.18 3.995 1.34 ;
        RECT 3.835 1.18 4.16 1.34 ;
        RECT 10.655 1.995 10.945 2.205 ;
        RECT 10.72 2.02 10.955 2.18 ;
        RECT 11.06 0.34 11.22 0.92 ;
        RECT 11.06 0.76 11.36 0.92 ;
        RECT 10.795 2.02 11.22 2.18 ;
        RECT 11.06 2.02 11.22 2.6 ;
        RECT 11.06 2.44 11.22 2.99 ;
        RECT 11.2 0.76 11.36 1.34 ;
        RECT 11.2 1.18 11.36 1.76 ;
        RECT 11.2 1.6 11.36 2.18 ;
        RECT 11.06 2.02 11.36 2.18 ;
        RECT 3.935 1.155 4.225 1.365 ;
        RECT 3.895 1.18 4 1.34 ;
        RECT 3.895 1.18 3.935 1.34 ;
        RECT 3.845 1.18 4 1.34 ;
        RECT 3.845 1.18 3.935 1.34 ;
        RECT 3.995 1.18 4 1.34 ;
        RECT 3.995 1.18 4 1.34 ;
        RECT 10.955 2.02 11.06 2.18 ;
        RECT 10.955 2.02 11.06 2.18 ;
        RECT 10.955 2.02 11.06 2.18 ;
        RECT 10.945 2.02 11.06 2.18 ;
        RECT 10.955 2.02 11.06 2.18 ;
        RECT 10.945 2.02 11.06 2.205 ;
        RECT 10.945 2.02 11.06 2.18 ;
        RECT 10.955 2.02 11.06 2.18 ;
        RECT 10.955 2.02 11.06 2.18 ;
        RECT 4.05 2.02 4.31 2.18 ;
        RECT 6.995 1.6 7.255 1.76 ;
        RECT 5.26 2.83 5.52 2.99 ;
        RECT 6.09 0.34 6.35 0.5 ;
        RECT 4.1 2.02 4.26 2.18 ;
        RECT 4.48 2.02 4.64 2.18 ;
        RECT 4.48 2.44 4.64 2.6 ;
        RECT 4.63 2.44 4.79 2.6 ;
        RECT 4.96 2.44 5.12 2.6 ;
        RECT 5.045 2.44 5.205 2.6 ;
        RECT 5.31 2.44 5.47 2.6 ;
        RECT 5.31 2.83 5.47 2.99 ;
        RECT 5.44 2.44 5.6 2.6 ;
        RECT 5.46 2.02 5.62 2.18 ;
        RECT 5.46 2.44 5.62 2.6 ;
        RECT 5.875 2.02 6.035 2.18 ;
        RECT 5.92 1.6 6.08 1.76 ;
        RECT 5.92 2.02 6.08 2.18 ;
        RECT 6.14 0.34 6.3 0.5 ;
        RECT 6.14 0.76 6.3 0.92 ;
        RECT 6.14 1.6 6.3 1.76 ;
        RECT 6.4 0.76 6.56 0.92 ;
        RECT 6.4 1.18 6.56 1.34 ;
        RECT 6.4 1.6 6.56 1.76 ;
        RECT 6.405 1.6 6.565 1.76 ;
        RECT 6.88 1.6 7.04 1.76 ;
        RECT 7.045 1.6 7.205 1.76 ;
        RECT 4.1 2.02 4.64 2.18 ;
        RECT 4.48 2.02 4.64 2.6 ;
        RECT 4.48 2.44 4.79 2.6 ;
        RECT 4.63 2.44 5.12 2.6 ;
        RECT 4.96 2.44 5.205 2.6 ;
        RECT 5.045 2.44 5.47 2.6 ;
        RECT 5.31 2.44 5.6 2.6 ;
        RECT 5.31 2.44 5.47 2.99 ;
        RECT 5.44 2.44 5.62 2.6 ;
        RECT 5.46 2.02 6.035 2.18 ;
        RECT 5.46 2.02 5.62 2.6 ;
        RECT 5.875 2.02 6.08 2.18 ;
        RECT 5.92 1.6 6.3 1.76 ;
        RECT 5.92 1.6 6.08 2.18 ;
        RECT 6.14 0.34 6.3 0.92 ;
        RECT 6.14 1.6 6.56 1.76 ;
        RECT 6.14 0.76 6.56 0.92 ;
        RECT 6.4 0.76 6.56 1.34 ;
        RECT 6.4 1.18 6.56 1.76 ;
        RECT 6.4 1.6 6.565 1.76 ;
        RECT 6.405 1.6 7.04 1.76 ;
        RECT 6.88 1.6 7.205 1.76 ;
        RECT 4.31 2.02 4.48 2.18 ;
        RECT 4.31 2.02 4.48 2.18 ;
        RECT 4.79 2.44 4.96 2.6 ;
        RECT 4.79 2.44 4.96 2.6 ;
        RECT 4.79 2.44 4.96 2.6 ;
        RECT 5.205 2.44 5.31 2.6 ;
        RECT 5.205 2.44 5.31 2.6 ;
        RECT 5.205 2.44 5.31 2.6 ;
        RECT 5.205 2.44 5.31 2.6 ;
        RECT 6.08 1.6 6.14 1.76 ;
        RECT 6.08 1.6 6.14 1.76 ;
        RECT 6.3 0.76 6.4 0.92 ;
        RECT 6.3 0.76 6.4 0.92 ;
        RECT 6.3 1.6 6.4 1.76 ;
        RECT 6.3 1.6 6.405 1.76 ;
        RECT 6.08 1.6 6.14 1.76 ;
        RECT 6.3 1.6 6.4 1.76 ;
        RECT 6.3 1.6 6.4 1.76 ;
        RECT 6.3 1.6 6.405 1.76 ;
        RECT 6.3 0.76 6.4 0.92 ;
        RECT 6.3 1.6 6.4 1.76 ;
        RECT 6.3 1.6 6.405 1.76 ;
        RECT 7.04 1.6 7.045 1.76 ;
        RECT 7.04 1.6 7.045 1.76 ;
        RECT 4.79 2.44 4.96 2.6 ;
        RECT 5.205 2.44 5.31 2.6 ;
        RECT 5.205 2.44 5.31 2.6 ;
        RECT 6.3 1.6 6.4 1.76 ;
        RECT 6.3 1.6 6.4 1.76 ;
        RECT 6.3 1.6 6.405 1.76 ;
        RECT 6.08 1.6 6.14 1.76 ;
        RECT 6.3 0.76 6.4 0.92 ;
        RECT 4.58 1.18 4.84 1.34 ;
        RECT 10.745 1.18 11.005 1.34 ;
        RECT 9.5 0.34 9.76 0.5 ;
        RECT 9.725 2.83 9.985 2.99 ;
        RECT 4.63 0.76 4.79 0.92 ;
        RECT 4.63 1.18 4.79 1.34 ;
        RECT 4.96 0.76 5.12 0.92 ;
        RECT 9.55 0.34 9.71 0.5 ;
        RECT 9.55 0.76 9.71 0.92 ;
        RECT 9.76 0.76 9.92 0.92 ;
        RECT 9.775 0.76 9.935 0.92 ;
        RECT 9.775 2.44 9.935 2.6 ;
        RECT 9.775 2.83 9.935 2.99 ;
        RECT 10.04 0.76 10.2 0.92 ;
        RECT 10.04 2.44 10.2 2.6 ;
        RECT 10.24 0.76 10.4 0.92 ;
        RECT 10.24 2.44 10.4 2.6 ;
        RECT 10.72 0.76 10.88 0.92 ;
        RECT 10.72 1.18 10.88 1.34 ;
        RECT 10.795 1.18 10.955 1.34 ;
        RECT 4.63 0.76 4.79 1.34 ;
        RECT 4.63 0.76 5.12 0.92 ;
        RECT 9.55 0.34 9.71 0.92 ;
        RECT 9.55 0.76 9.92 0.92 ;
        RECT 9.76 0.76 9.935 0.92 ;
        RECT 9.695 0.735 9.985 0.945 ;
        RECT 9.775 0.76 10.2 0.92 ;
        RECT 9.775 2.44 9.935 2.99 ;
        RECT 10.04 0.76 10.4 0.92 ;
        RECT 9.775 2.44 10.2 2.6 ;
        RECT 10.24 0.76 10.88 0.92 ;
        RECT 10.175 0.735 10.465 0.945 ;
        RECT 10.04 2.44 10.4 2.6 ;
        RECT 10.72 0.76 10.88 1.34 ;
        RECT 10.72 1.18 10.955 1.34 ;
        RECT 4.895 0.735 5.185 0.945 ;
        RECT 10.175 2.415 10.465 2.625 ;
        RECT 4.79 0.76 4.96 0.92 ;
        RECT 4.79 0.76 4.895 0.92 ;
        RECT 4.79 0.76 4.96 0.92 ;
        RECT 9.71 0.76 9.76 0.92 ;
        RECT 9.71 0.76 9.775 0.92 ;
        RECT 9.71 0.76 9.76 0.92 ;
        RECT 9.71 0.76 9.775 0.92 ;
        RECT 9.92 0.76 10.04 0.92 ;
        RECT 9.71 0.76 9.76 0.92 ;
        RECT 9.92 0.76 10.04 0.92 ;
        RECT 9.935 0.76 10.04 0.92 ;
        RECT 9.71 0.76 9.775 0.92 ;
        RECT 9.935 0.76 10.04 0.92 ;
        RECT 9.935 2.44 10.04 2.6 ;
        RECT 9.935 2.44 10.04 2.6 ;
        RECT 10.2 0.76 10.24 0.92 ;
        RECT 9.92 0.76 10.04 0.92 ;
        RECT 9.935 0.76 10.04 0.92 ;
        RECT 9.985 0.76 10.04 0.92 ;
        RECT 10.2 0.76 10.24 0.92 ;
        RECT 10.2 2.44 10.24 2.6 ;
        RECT 9.935 2.44 10.04 2.6 ;
        RECT 10.2 0.76 10.24 0.92 ;
        RECT 10.2 2.44 10.24 2.6 ;
        RECT 4.79 0.76 4.895 0.945 ;
        RECT 9.71 0.76 9.76 0.92 ;
        RECT 9.71 0.76 9.775 0.92 ;
        RECT 9.92 0.76 10.04 0.92 ;
        RECT 9.935 0.76 10.04 0.92 ;
        RECT 9.985 0.76 10.04 0.92 ;
        RECT 10.2 0.76 10.24 0.92 ;
        RECT 9.935 2.44 10.04 2.6 ;
        RECT 8.725 1.18 8.985 1.34 ;
        RECT 7.77 0.34 8.03 0.5 ;
        RECT 7.77 2.83 8.03 2.99 ;
        RECT 7.82 0.34 7.98 0.5 ;
        RECT 7.82 0.76 7.98 0.92 ;
        RECT 7.82 2.44 7.98 2.6 ;
        RECT 7.82 2.83 7.98 2.99 ;
        RECT 7.84 0.76 8 0.92 ;
        RECT 7.84 2.44 8 2.6 ;
        RECT 8.085 0.76 8.245 0.92 ;
        RECT 8.085 2.44 8.245 2.6 ;
        RECT 8.32 0.76 8.48 0.92 ;
        RECT 8.32 1.18 8.48 1.34 ;
        RECT 8.32 2.44 8.48 2.6 ;
        RECT 8.775 1.18 8.935 1.34 ;
        RECT 8.775 1.6 8.935 1.76 ;
        RECT 8.8 1.6 8.96 1.76 ;
        RECT 7.82 0.34 7.98 0.92 ;
        RECT 7.82 0.76 8 0.92 ;
        RECT 7.82 2.44 7.98 2.99 ;
        RECT 7.84 0.76 8.245 0.92 ;
        RECT 7.82 2.44 8 2.6 ;
        RECT 8.085 0.76 8.48 0.92 ;
        RECT 7.84 2.44 8.245 2.6 ;
        RECT 8.32 0.76 8.48 1.34 ;
        RECT 8.32 1.18 8.935 1.34 ;
        RECT 8.085 2.44 8.48 2.6 ;
        RECT 8.775 1.18 8.935 1.76 ;
        RECT 8.775 1.6 8.96 1.76 ;
        RECT 8.735 1.575 9.025 1.785 ;
        RECT 8.255 2.415 8.545 2.625 ;
        RECT 7.98 0.76 8.085 0.92 ;
        RECT 7.98 0.76 8.085 0.92 ;
        RECT 7.98 2.44 8.085 2.6 ;
        RECT 7.98 2.44 8.085 2.6 ;
        RECT 8 0.76 8.085 0.92 ;
        RECT 8 0.76 8.085 0.92 ;
        RECT 8 2.44 8.085 2.6 ;
        RECT 8 2.44 8.085 2.6 ;
        RECT 8.245 0.76 8.32 0.92 ;
        RECT 7.98 0.76 8.085 0.92 ;
        RECT 8 0.76 8.085 0.92 ;
        RECT 8.245 0.76 8.32 0.92 ;
        RECT 8.245 2.44 8.32 2.6 ;
        RECT 7.98 2.44 8.085 2.6 ;
        RECT 8 2.44 8.085 2.6 ;
        RECT 8.245 2.44 8.255 2.6 ;
        RECT 8.245 0.76 8.32 0.92 ;
        RECT 8.245 2.44 8.32 2.6 ;
        RECT 7.98 0.76 8.085 0.92 ;
        RECT 8 0.76 8.085 0.92 ;
        RECT 7.98 2.44 8.085 2.6 ;
        RECT 8.245 0.76 8.32 0.92 ;
        RECT 8 2.44 8.085 2.6 ;
        RECT 8.245 2.44 8.255 2.6 ;
        RECT 9.99 1.18 10.25 1.34 ;
        RECT 8.99 0.34 9.25 0.5 ;
        RECT 9.15 2.83 9.41 2.99 ;
        RECT 9.04 0.34 9.2 0.5 ;
        RECT 9.04 0.76 9.2 0.92 ;
        RECT 9.2 0.76 9.36 0.92 ;
        RECT 9.2 1.18 9.36 1.34 ;
        RECT 9.2 2.44 9.36 2.6 ;
        RECT 9.2 2.83 9.36 2.99 ;
        RECT 9.28 1.18 9.44 1.34 ;
        RECT 9.28 2.44 9.44 2.6 ;
        RECT 9.55 1.18 9.71 1.34 ;
        RECT 9.76 1.18 9.92 1.34 ;
        RECT 9.775 1.18 9.935 1.34 ;
        RECT 10.04 1.18 10.2 1.34 ;
        RECT 9.04 0.34 9.2 0.92 ;
        RECT 9.04 0.76 9.36 0.92 ;
        RECT 9.2 0.76 9.36 1.34 ;
        RECT 9.2 1.18 9.44 1.34 ;
        RECT 9.2 2.44 9.36 2.99 ;
        RECT 9.28 1.18 9.71 1.34 ;
        RECT 9.215 1.155 9.505 1.365 ;
        RECT 9.2 2.44 9.44 2.6 ;
        RECT 9.55 1.18 9.92 1.34 ;
        RECT 9.76 1.18 9.935 1.34 ;
        RECT 9.775 1.18 10.2 1.34 ;
        RECT 9.215 2.415 9.505 2.625 ;
        RECT 9.92 1.18 9.99 1.34 ;
        RECT 9.935 1.18 9.99 1.34 ;
        RECT 9.92 1.18 9.99 1.34 ;
        RECT 9.935 1.18 9.99 1.34 ;
        RECT 9.44 1.18 9.55 1.34 ;
        RECT 9.44 1.18 9.55 1.34 ;
        RECT 9.71 1.18 9.76 1.34 ;
        RECT 9.71 1.18 9.775 1.34 ;
        RECT 9.44 1.18 9.55 1.34 ;
        RECT 9.505 1.18 9.55 1.34 ;
        RECT 9.71 1.18 9.76 1.34 ;
        RECT 9.71 1.18 9.775 1.34 ;
        RECT 9.92 1.18 10.04 1.34 ;
        RECT 9.71 1.18 9.76 1.34 ;
        RECT 9.935 1.18 10.04 1.34 ;
        RECT 9.71 1.18 9.775 1.34 ;
        RECT 9.92 1.18 10.04 1.34 ;
        RECT 9.935 1.18 10.04 1.34 ;
        RECT 9.44 1.18 9.55 1.34 ;
        RECT 9.71 1.18 9.76 1.34 ;
        RECT 9.71 1.18 9.775 1.34 ;
        RECT 9.505 1.18 9.55 1.34 ;
      LAYER Metal2 ;
        RECT 0.62 1.16 0.82 1.36 ;
        RECT 0.62 1.58 0.82 1.78 ;
        RECT 0.62 2 0.82 2.2 ;
        RECT 1.1 2 1.3 2.2 ;
        RECT 1.1 2.42 1.3 2.62 ;
        RECT 1.1 2.84 1.3 3.04 ;
        RECT 1.58 2.84 1.78 3.04 ;
        RECT 2.06 2.84 2.26 3.04 ;
        RECT 2.54 2.84 2.74 3.04 ;
        RECT 3.02 2.42 3.22 2.62 ;
        RECT 3.02 2.84 3.22 3.04 ;
        RECT 0.575 1.16 0.865 1.36 ;
        RECT 0.62 1.16 0.82 1.78 ;
        RECT 0.62 1.58 0.82 2.2 ;
        RECT 0.62 2 1.3 2.2 ;
        RECT 1.1 2 1.3 2.62 ;
        RECT 1.055 2.42 1.345 2.62 ;
        RECT 1.1 2.42 1.3 3.04 ;
        RECT 1.1 2.84 1.78 3.04 ;
        RECT 1.58 2.84 2.26 3.04 ;
        RECT 2.06 2.84 2.74 3.04 ;
        RECT 2.54 2.84 3.22 3.04 ;
        RECT 2.975 2.42 3.265 2.62 ;
        RECT 3.02 2.42 3.22 3.04 ;
        RECT 0.62 0.74 0.82 0.94 ;
        RECT 1.1 0.74 1.3 0.94 ;
        RECT 1.1 1.16 1.3 1.36 ;
        RECT 1.1 1.58 1.3 1.78 ;
        RECT 1.58 1.58 1.78 1.78 ;
        RECT 2.06 1.58 2.26 1.78 ;
        RECT 0.575 0.74 0.865 0.94 ;
        RECT 0.62 0.74 1.3 0.94 ;
        RECT 1.1 0.74 1.3 1.36 ;
        RECT 1.1 1.16 1.3 1.78 ;
        RECT 1.055 1.58 1.345 1.78 ;
        RECT 1.1 1.58 1.78 1.78 ;
        RECT 1.58 1.58 2.26 1.78 ;
        RECT 2.015 1.58 2.305 1.78 ;
        RECT 1.58 0.32 1.78 0.52 ;
        RECT 1.58 0.74 1.78 0.94 ;
        RECT 1.58 1.16 1.78 1.36 ;
        RECT 2.06 0.32 2.26 0.52 ;
        RECT 2.54 0.32 2.74 0.52 ;
        RECT 3.02 0.32 3.22 0.52 ;
        RECT 3.5 0.32 3.7 0.52 ;
        RECT 3.98 0.32 4.18 0.52 ;
        RECT 4.46 0.32 4.66 0.52 ;
        RECT 4.94 0.32 5.14 0.52 ;
        RECT 5.42 0.32 5.62 0.52 ;
        RECT 5.9 0.32 6.1 0.52 ;
        RECT 6.38 0.32 6.58 0.52 ;
        RECT 6.86 0.32 7.06 0.52 ;
        RECT 6.86 2 7.06 2.2 ;
        RECT 7.34 0.32 7.54 0.52 ;
        RECT 7.34 1.16 7.54 1.36 ;
        RECT 7.34 2 7.54 2.2 ;
        RECT 7.82 0.32 8.02 0.52 ;
        RECT 7.82 1.16 8.02 1.36 ;
        RECT 7.82 2 8.02 2.2 ;
        RECT 8.3 0.32 8.5 0.52 ;
        RECT 8.3 1.16 8.5 1.36 ;
        RECT 8.3 1.58 8.5 1.78 ;
        RECT 8.3 2 8.5 2.2 ;
        RECT 8.78 0.32 8.98 0.52 ;
        RECT 9.26 0.32 9.46 0.52 ;
        RECT 9.74 0.32 9.94 0.52 ;
        RECT 10.22 0.32 10.42 0.52 ;
        RECT 10.7 0.32 10.9 0.52 ;
        RECT 10.7 0.74 10.9 0.94 ;
        RECT 10.7 1.16 10.9 1.36 ;
        RECT 10.7 1.58 10.9 1.78 ;
        RECT 7.295 1.16 7.585 1.36 ;
        RECT 10.655 1.58 10.945 1.78 ;
        RECT 1.58 0.32 1.78 0.94 ;
        RECT 1.58 0.74 1.78 1.36 ;
        RECT 1.535 1.16 1.825 1.36 ;
        RECT 1.58 0.32 2.26 0.52 ;
        RECT 2.06 0.32 2.74 0.52 ;
        RECT 2.54 0.32 3.22 0.52 ;
        RECT 3.02 0.32 3.7 0.52 ;
        RECT 3.5 0.32 4.18 0.52 ;
        RECT 3.98 0.32 4.66 0.52 ;
        RECT 4.46 0.32 5.14 0.52 ;
        RECT 4.94 0.32 5.62 0.52 ;
        RECT 5.42 0.32 6.1 0.52 ;
        RECT 5.9 0.32 6.58 0.52 ;
        RECT 6.38 0.32 7.06 0.52 ;
        RECT 6.815 2 7.105 2.2 ;
        RECT 6.86 0.32 7.54 0.52 ;
        RECT 7.34 1.16 8.02 1.36 ;
        RECT 6.86 2 7.54 2.2 ;
        RECT 7.34 0.32 8.02 0.52 ;
        RECT 7.82 1.16 8.5 1.36 ;
        RECT 7.34 2 8.02 2.2 ;
        RECT 7.82 0.32 8.5 0.52 ;
        RECT 8.3 1.16 8.5 1.78 ;
        RECT 8.3 1.58 8.5 2.2 ;
        RECT 8.255 2 8.545 2.2 ;
        RECT 7.82 2 8.5 2.2 ;
        RECT 8.3 0.32 8.98 0.52 ;
        RECT 8.78 0.32 9.46 0.52 ;
        RECT 9.26 0.32 9.94 0.52 ;
        RECT 9.74 0.32 10.42 0.52 ;
        RECT 10.22 0.32 10.9 0.52 ;
        RECT 10.7 0.32 10.9 0.94 ;
        RECT 10.7 0.74 10.9 1.36 ;
        RECT 10.7 1.16 10.9 1.78 ;
        RECT 3.02 1.16 3.22 1.36 ;
        RECT 3.02 1.58 3.22 1.78 ;
        RECT 3.5 1.58 3.7 1.78 ;
        RECT 3.98 1.58 4.18 1.78 ;
        RECT 3.98 2 4.18 2.2 ;
        RECT 3.98 2.42 4.18 2.62 ;
        RECT 2.975 1.16 3.265 1.36 ;
        RECT 3.02 1.16 3.22 1.78 ;
        RECT 3.02 1.58 3.7 1.78 ;
        RECT 3.5 1.58 4.18 1.78 ;
        RECT 3.98 1.58 4.18 2.2 ;
        RECT 3.98 2 4.18 2.62 ;
        RECT 3.935 2.42 4.225 2.62 ;
        RECT 3.98 1.16 4.18 1.36 ;
        RECT 4.46 1.16 4.66 1.36 ;
        RECT 4.46 1.58 4.66 1.78 ;
        RECT 4.46 2 4.66 2.2 ;
        RECT 4.46 2.42 4.66 2.62 ;
        RECT 4.94 2.42 5.14 2.62 ;
        RECT 5.42 2.42 5.62 2.62 ;
        RECT 5.42 2.84 5.62 3.04 ;
        RECT 5.9 2.84 6.1 3.04 ;
        RECT 6.38 2.84 6.58 3.04 ;
        RECT 6.86 2.84 7.06 3.04 ;
        RECT 7.34 2.84 7.54 3.04 ;
        RECT 7.82 2.84 8.02 3.04 ;
        RECT 8.3 2.84 8.5 3.04 ;
        RECT 8.78 2.84 8.98 3.04 ;
        RECT 9.26 2.84 9.46 3.04 ;
        RECT 9.74 2.84 9.94 3.04 ;
        RECT 10.22 2.84 10.42 3.04 ;
        RECT 10.7 2 10.9 2.2 ;
        RECT 10.7 2.42 10.9 2.62 ;
        RECT 10.7 2.84 10.9 3.04 ;
        RECT 10.655 2 10.945 2.2 ;
        RECT 3.935 1.16 4.225 1.36 ;
        RECT 3.98 1.16 4.66 1.36 ;
        RECT 4.46 1.16 4.66 1.78 ;
        RECT 4.46 1.58 4.66 2.2 ;
        RECT 4.46 2 4.66 2.62 ;
        RECT 4.46 2.42 5.14 2.62 ;
        RECT 4.94 2.42 5.62 2.62 ;
        RECT 5.42 2.42 5.62 3.04 ;
        RECT 5.42 2.84 6.1 3.04 ;
        RECT 5.9 2.84 6.58 3.04 ;
        RECT 6.38 2.84 7.06 3.04 ;
        RECT 6.86 2.84 7.54 3.04 ;
        RECT 7.34 2.84 8.02 3.04 ;
        RECT 7.82 2.84 8.5 3.04 ;
        RECT 8.3 2.84 8.98 3.04 ;
        RECT 8.78 2.84 9.46 3.04 ;
        RECT 9.26 2.84 9.94 3.04 ;
        RECT 9.74 2.84 10.42 3.04 ;
        RECT 10.7 2 10.9 2.62 ;
        RECT 10.7 2.42 10.9 3.04 ;
        RECT 10.22 2.84 10.9 3.04 ;
        RECT 4.94 0.74 5.14 0.94 ;
        RECT 5.42 0.74 5.62 0.94 ;
        RECT 5.9 0.74 6.1 0.94 ;
        RECT 6.38 0.74 6.58 0.94 ;
        RECT 6.86 0.74 7.06 0.94 ;
        RECT 7.34 0.74 7.54 0.94 ;
        RECT 7.82 0.74 8.02 0.94 ;
        RECT 8.3 0.74 8.5 0.94 ;
        RECT 8.78 0.74 8.98 0.94 ;
        RECT 9.26 0.74 9.46 0.94 ;
        RECT 9.74 0.74 9.94 0.94 ;
        RECT 10.22 0.74 10.42 0.94 ;
        RECT 10.22 1.16 10.42 1.36 ;
        RECT 10.22 1.58 10.42 1.78 ;
        RECT 10.22 2 10.42 2.2 ;
        RECT 10.22 2.42 10.42 2.62 ;
        RECT 9.695 0.74 9.985 0.94 ;
        RECT 10.175 0.74 10.465 0.94 ;
        RECT 4.895 0.74 5.185 0.94 ;
        RECT 4.94 0.74 5.62 0.94 ;
        RECT 5.42 0.74 6.1 0.94 ;
        RECT 5.9 0.74 6.58 0.94 ;
        RECT 6.38 0.74 7.06 0.94 ;
        RECT 6.86 0.74 7.54 0.94 ;
        RECT 7.34 0.74 8.02 0.94 ;
        RECT 7.82 0.74 8.5 0.94 ;
        RECT 8.3 0.74 8.98 0.94 ;
        RECT 8.78 0.74 9.46 0.94 ;
        RECT 9.26 0.74 9.94 0.94 ;
        RECT 10.22 0.74 10.42 1.36 ;
        RECT 10.22 1.16 10.42 1.78 ;
        RECT 10.22 1.58 10.42 2.2 ;
        RECT 10.22 2 10.42 2.62 ;
        RECT 10.175 2.42 10.465 2.62 ;
        RECT 9.985 0.74 10.175 0.94 ;
        RECT 8.3 2.42 8.5 2.62 ;
        RECT 8.78 1.58 8.98 1.78 ;
        RECT 8.78 2 8.98 2.2 ;
        RECT 8.78 2.42 8.98 2.62 ;
        RECT 8.735 1.58 9.025 1.78 ;
        RECT 8.255 2.42 8.545 2.62 ;
        RECT 8.78 1.58 8.98 2.2 ;
        RECT 8.78 2 8.98 2.62 ;
        RECT 8.3 2.42 8.98 2.62 ;
        RECT 9.26 1.16 9.46 1.36 ;
        RECT 9.26 1.58 9.46 1.78 ;
        RECT 9.26 2 9.46 2.2 ;
        RECT 9.26 2.42 9.46 2.62 ;
        RECT 9.215 1.16 9.505 1.36 ;
        RECT 9.26 1.16 9.46 1.78 ;
        RECT 9.26 1.58 9.46 2.2 ;
        RECT 9.26 2 9.46 2.62 ;
        RECT 9.215 2.42 9.505 2.62 ;
  END
END DDFF_ELM_NAND2

END LIBRARY
