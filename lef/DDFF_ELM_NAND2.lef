# DDFF_ELM_NAND2.lef  written by muster.views.lef from the generated layout
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO DDFF_ELM_NAND2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN DDFF_ELM_NAND2 0 0 ;
  SIZE 11.04 BY 3.36 ;
  SYMMETRY X Y ;
  SITE MusterSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.18 1.18 5.44 1.34 ;
        RECT 4.96 1.18 5.12 1.34 ;
        RECT 4.975 1.18 5.135 1.34 ;
        RECT 5.085 1.18 5.245 1.34 ;
        RECT 5.23 1.18 5.39 1.34 ;
        RECT 5.44 1.18 5.6 1.34 ;
        RECT 4.96 1.18 5.135 1.34 ;
        RECT 4.96 1.18 5.135 1.34 ;
        RECT 4.975 1.18 5.245 1.34 ;
        RECT 4.975 1.18 5.245 1.34 ;
        RECT 5.085 1.18 5.39 1.34 ;
        RECT 5.085 1.18 5.39 1.34 ;
        RECT 5.23 1.18 5.6 1.34 ;
        RECT 4.895 1.155 5.665 1.365 ;
        RECT 5.135 1.155 5.425 1.365 ;
        RECT 5.12 1.18 5.18 1.34 ;
        RECT 5.135 1.18 5.18 1.34 ;
        RECT 5.135 1.18 5.18 1.34 ;
        RECT 5.135 1.18 5.18 1.34 ;
        RECT 5.12 1.18 5.23 1.34 ;
        RECT 5.12 1.18 5.23 1.34 ;
        RECT 5.12 1.18 5.135 1.34 ;
        RECT 5.135 1.18 5.23 1.34 ;
        RECT 5.135 1.18 5.23 1.34 ;
        RECT 5.39 1.18 5.44 1.34 ;
        RECT 5.135 1.18 5.23 1.34 ;
        RECT 5.135 1.18 5.23 1.34 ;
        RECT 5.39 1.18 5.44 1.34 ;
        RECT 5.39 1.18 5.44 1.34 ;
        RECT 5.425 1.18 5.44 1.34 ;
        RECT 5.135 1.18 5.23 1.34 ;
        RECT 5.135 1.18 5.23 1.34 ;
      LAYER Metal2 ;
        RECT 4.92 1.16 5.64 1.36 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.575 2.02 5.835 2.18 ;
        RECT 5.625 2.02 5.785 2.18 ;
        RECT 5.625 2.44 5.785 2.6 ;
        RECT 5.92 2.44 6.08 2.6 ;
        RECT 6.02 2.44 6.18 2.6 ;
        RECT 6.4 2.44 6.56 2.6 ;
        RECT 5.625 2.02 5.785 2.6 ;
        RECT 5.625 2.44 6.08 2.6 ;
        RECT 5.92 2.44 6.18 2.6 ;
        RECT 6.02 2.44 6.56 2.6 ;
        RECT 5.855 2.415 6.625 2.625 ;
        RECT 6.095 2.415 6.385 2.625 ;
        RECT 5.785 2.44 5.92 2.6 ;
        RECT 5.785 2.44 5.92 2.6 ;
        RECT 5.785 2.44 5.855 2.6 ;
        RECT 5.785 2.44 5.92 2.6 ;
        RECT 6.08 2.44 6.095 2.6 ;
        RECT 6.385 2.44 6.4 2.6 ;
        RECT 5.785 2.44 5.92 2.6 ;
        RECT 5.785 2.415 5.855 2.6 ;
        RECT 6.08 2.44 6.095 2.6 ;
      LAYER Metal2 ;
        RECT 5.88 2.42 6.6 2.62 ;
    END
  END B
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.03 1.18 3.29 1.34 ;
        RECT 5.97 1.18 6.23 1.34 ;
        RECT 7.665 1.18 7.925 1.34 ;
        RECT 3.04 1.18 3.2 1.34 ;
        RECT 3.08 1.18 3.24 1.34 ;
        RECT 3.335 1.18 3.495 1.34 ;
        RECT 3.52 1.18 3.68 1.34 ;
        RECT 5.92 1.18 6.08 1.34 ;
        RECT 6.02 1.18 6.18 1.34 ;
        RECT 7.715 1.18 7.875 1.34 ;
        RECT 7.84 1.18 8 1.34 ;
        RECT 3.04 1.18 3.24 1.34 ;
        RECT 3.04 1.18 3.24 1.34 ;
        RECT 3.08 1.18 3.495 1.34 ;
        RECT 3.335 1.18 3.68 1.34 ;
        RECT 3.455 1.155 3.745 1.365 ;
        RECT 5.92 1.18 6.18 1.34 ;
        RECT 7.715 1.18 8 1.34 ;
        RECT 5.855 1.155 6.145 1.365 ;
        RECT 7.775 1.155 8.065 1.365 ;
        RECT 2.975 1.155 3.745 1.365 ;
        RECT 3.29 1.18 3.335 1.34 ;
        RECT 3.29 1.18 3.335 1.34 ;
        RECT 3.29 1.18 3.455 1.34 ;
        RECT 3.2 1.18 3.335 1.34 ;
        RECT 3.2 1.18 3.335 1.34 ;
        RECT 3.24 1.18 3.335 1.34 ;
        RECT 3.24 1.18 3.335 1.34 ;
        RECT 3.495 1.18 3.52 1.34 ;
        RECT 3.24 1.18 3.335 1.34 ;
        RECT 3.24 1.18 3.335 1.34 ;
        RECT 3.495 1.18 3.52 1.34 ;
        RECT 3.24 1.18 3.335 1.34 ;
        RECT 3.24 1.18 3.335 1.34 ;
        RECT 5.855 1.155 6.145 1.42 ;
        RECT 7.775 1.155 8.065 1.405 ;
      LAYER Metal2 ;
        RECT 3.5 1.16 3.7 1.36 ;
        RECT 3.98 1.16 4.18 1.36 ;
        RECT 4.46 0.74 4.66 0.94 ;
        RECT 4.46 1.16 4.66 1.36 ;
        RECT 4.94 0.74 5.14 0.94 ;
        RECT 5.42 0.74 5.62 0.94 ;
        RECT 5.9 0.74 6.1 0.94 ;
        RECT 5.9 1.16 6.1 1.36 ;
        RECT 6.38 1.16 6.58 1.36 ;
        RECT 6.86 1.16 7.06 1.36 ;
        RECT 7.34 1.16 7.54 1.36 ;
        RECT 7.82 1.16 8.02 1.36 ;
        RECT 3.455 1.16 3.745 1.36 ;
        RECT 3.5 1.16 4.18 1.36 ;
        RECT 3.98 1.16 4.66 1.36 ;
        RECT 4.46 0.74 5.14 0.94 ;
        RECT 4.46 0.74 4.66 1.36 ;
        RECT 4.94 0.74 5.62 0.94 ;
        RECT 5.42 0.74 6.1 0.94 ;
        RECT 5.9 0.74 6.1 1.36 ;
        RECT 5.855 1.16 6.145 1.36 ;
        RECT 5.9 1.16 6.58 1.36 ;
        RECT 6.38 1.16 7.06 1.36 ;
        RECT 6.86 1.16 7.54 1.36 ;
        RECT 7.34 1.16 8.02 1.36 ;
        RECT 7.775 1.16 8.065 1.36 ;
        RECT 3 1.16 3.72 1.36 ;
    END
  END CLK
  PIN QN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.43 0.34 8.69 0.5 ;
        RECT 9.56 2.83 9.82 2.99 ;
        RECT 8.32 1.18 8.48 1.34 ;
        RECT 8.48 0.34 8.64 0.5 ;
        RECT 8.48 0.76 8.64 0.92 ;
        RECT 8.48 1.18 8.64 1.34 ;
        RECT 8.735 1.18 8.895 1.34 ;
        RECT 8.8 1.18 8.96 1.34 ;
        RECT 9.61 2.44 9.77 2.6 ;
        RECT 9.61 2.83 9.77 2.99 ;
        RECT 9.76 2.44 9.92 2.6 ;
        RECT 8.32 1.18 8.64 1.34 ;
        RECT 8.48 0.34 8.64 0.92 ;
        RECT 8.48 0.76 8.64 1.34 ;
        RECT 8.32 1.18 8.64 1.34 ;
        RECT 8.48 1.18 8.895 1.34 ;
        RECT 8.735 1.18 8.96 1.34 ;
        RECT 8.735 1.155 9.025 1.365 ;
        RECT 9.61 2.44 9.77 2.99 ;
        RECT 9.61 2.44 9.92 2.6 ;
        RECT 9.695 2.415 9.985 2.625 ;
        RECT 8.255 1.155 9.025 1.365 ;
        RECT 8.64 1.18 8.735 1.34 ;
        RECT 8.64 1.18 8.8 1.34 ;
        RECT 8.64 1.18 8.735 1.34 ;
        RECT 8.64 1.18 8.735 1.34 ;
        RECT 8.64 1.18 8.735 1.34 ;
        RECT 8.64 1.18 8.735 1.34 ;
        RECT 8.64 1.18 8.735 1.34 ;
        RECT 8.64 1.18 8.8 1.34 ;
        RECT 8.64 1.18 8.8 1.34 ;
        RECT 8.64 1.18 8.8 1.34 ;
        RECT 8.64 1.18 8.735 1.34 ;
        RECT 8.64 1.18 8.735 1.34 ;
        RECT 8.64 1.18 8.735 1.34 ;
        RECT 8.64 1.155 8.735 1.34 ;
        RECT 8.64 1.18 8.735 1.34 ;
        RECT 8.64 1.18 8.735 1.34 ;
      LAYER Metal2 ;
        RECT 8.78 1.16 8.98 1.36 ;
        RECT 8.78 1.58 8.98 1.78 ;
        RECT 8.78 2 8.98 2.2 ;
        RECT 8.78 2.42 8.98 2.62 ;
        RECT 9.26 2.42 9.46 2.62 ;
        RECT 9.74 2.42 9.94 2.62 ;
        RECT 8.735 1.16 9.025 1.36 ;
        RECT 8.78 1.16 8.98 1.78 ;
        RECT 8.78 1.58 8.98 2.2 ;
        RECT 8.78 2 8.98 2.62 ;
        RECT 8.78 2.42 9.46 2.62 ;
        RECT 9.26 2.42 9.94 2.62 ;
        RECT 9.695 2.42 9.985 2.62 ;
        RECT 8.28 1.16 9 1.36 ;
    END
  END QN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.86 2.83 1.12 2.99 ;
        RECT 0.86 2.83 1.12 3.36 ;
        RECT 2.775 2.83 3.035 2.99 ;
        RECT 2.775 2.83 3.035 3.36 ;
        RECT 4.305 2.83 4.565 2.99 ;
        RECT 4.305 2.83 4.565 3.36 ;
        RECT 6.225 2.83 6.485 2.99 ;
        RECT 6.225 2.83 6.485 3.36 ;
        RECT 8.315 2.83 8.575 2.99 ;
        RECT 8.315 2.83 8.575 3.36 ;
        RECT 10.07 2.83 10.33 2.99 ;
        RECT 10.07 2.83 10.33 3.36 ;
        RECT 0 3.21 11.04 3.51 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.085 0.34 1.345 0.5 ;
        RECT 1.085 0 1.345 0.5 ;
        RECT 2.775 0.34 3.035 0.5 ;
        RECT 2.775 0 3.035 0.5 ;
        RECT 4.305 0.34 4.565 0.5 ;
        RECT 4.305 0 4.565 0.5 ;
        RECT 6.62 0.34 6.88 0.5 ;
        RECT 6.62 0 6.88 0.5 ;
        RECT 8.94 0.34 9.2 0.5 ;
        RECT 8.94 0 9.2 0.5 ;
        RECT 10.07 0.34 10.33 0.5 ;
        RECT 10.07 0 10.33 0.5 ;
        RECT 0 -0.15 11.04 0.15 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.605 0.76 0.865 0.92 ;
        RECT 1.595 0.34 1.855 0.5 ;
        RECT 1.755 2.83 2.015 2.99 ;
        RECT 0.655 0.76 0.815 0.92 ;
        RECT 1.12 0.76 1.28 0.92 ;
        RECT 1.39 0.76 1.55 0.92 ;
        RECT 1.6 0.76 1.76 0.92 ;
        RECT 1.645 0.34 1.805 0.5 ;
        RECT 1.645 0.76 1.805 0.92 ;
        RECT 1.645 1.18 1.805 1.34 ;
        RECT 1.645 1.6 1.805 1.76 ;
        RECT 1.645 2.02 1.805 2.18 ;
        RECT 1.805 2.02 1.965 2.18 ;
        RECT 1.805 2.44 1.965 2.6 ;
        RECT 1.805 2.83 1.965 2.99 ;
        RECT 0.655 0.76 1.28 0.92 ;
        RECT 1.12 0.76 1.55 0.92 ;
        RECT 1.39 0.76 1.76 0.92 ;
        RECT 1.645 0.34 1.805 0.92 ;
        RECT 1.6 0.76 1.805 0.92 ;
        RECT 1.645 0.76 1.805 1.34 ;
        RECT 1.645 1.18 1.805 1.76 ;
        RECT 1.645 1.6 1.805 2.18 ;
        RECT 1.645 2.02 1.965 2.18 ;
        RECT 1.805 2.02 1.965 2.6 ;
        RECT 1.805 2.44 1.965 2.99 ;
        RECT 1.28 0.76 1.39 0.92 ;
        RECT 1.28 0.76 1.39 0.92 ;
        RECT 1.55 0.76 1.6 0.92 ;
        RECT 1.55 0.76 1.645 0.92 ;
        RECT 1.28 0.76 1.39 0.92 ;
        RECT 1.55 0.76 1.645 0.92 ;
        RECT 1.55 0.76 1.6 0.92 ;
        RECT 1.55 0.76 1.645 0.92 ;
        RECT 1.55 0.76 1.6 0.92 ;
        RECT 1.55 0.76 1.645 0.92 ;
        RECT 1.28 0.76 1.39 0.92 ;
        RECT 1.55 0.76 1.645 0.92 ;
        RECT 1.55 0.76 1.6 0.92 ;
        RECT 1.55 0.76 1.645 0.92 ;
        RECT 1.34 2.44 1.6 2.6 ;
        RECT 3.285 0.34 3.545 0.5 ;
        RECT 3.285 2.83 3.545 2.99 ;
        RECT 1.12 1.18 1.28 1.34 ;
        RECT 1.12 1.6 1.28 1.76 ;
        RECT 1.12 2.02 1.28 2.18 ;
        RECT 1.12 2.44 1.28 2.6 ;
        RECT 1.39 2.44 1.55 2.6 ;
        RECT 3.04 0.76 3.2 0.92 ;
        RECT 3.04 2.44 3.2 2.6 ;
        RECT 3.08 0.76 3.24 0.92 ;
        RECT 3.08 2.44 3.24 2.6 ;
        RECT 3.335 0.34 3.495 0.5 ;
        RECT 3.335 0.76 3.495 0.92 ;
        RECT 3.335 2.44 3.495 2.6 ;
        RECT 3.335 2.83 3.495 2.99 ;
        RECT 1.12 1.18 1.28 1.76 ;
        RECT 1.12 1.6 1.28 2.18 ;
        RECT 1.12 2.02 1.28 2.6 ;
        RECT 1.12 2.44 1.55 2.6 ;
        RECT 1.055 2.415 1.345 2.625 ;
        RECT 2.975 0.735 3.265 0.945 ;
        RECT 3.04 2.44 3.24 2.6 ;
        RECT 3.04 0.76 3.24 0.92 ;
        RECT 3.08 2.44 3.495 2.6 ;
        RECT 3.335 0.34 3.495 0.92 ;
        RECT 3.08 0.76 3.495 0.92 ;
        RECT 3.335 2.44 3.495 2.99 ;
        RECT 1.055 1.155 1.345 1.365 ;
        RECT 2.975 2.415 3.265 2.625 ;
        RECT 1.28 2.44 1.34 2.6 ;
        RECT 1.28 2.44 1.34 2.6 ;
        RECT 1.28 2.44 1.39 2.6 ;
        RECT 1.28 2.44 1.39 2.6 ;
        RECT 1.345 2.44 1.39 2.6 ;
        RECT 3.2 0.76 3.335 0.92 ;
        RECT 3.2 0.76 3.335 0.92 ;
        RECT 3.2 2.44 3.335 2.6 ;
        RECT 3.2 2.44 3.335 2.6 ;
        RECT 3.24 0.76 3.335 0.92 ;
        RECT 3.24 0.76 3.335 0.92 ;
        RECT 3.24 2.44 3.335 2.6 ;
        RECT 3.24 2.44 3.335 2.6 ;
        RECT 3.265 0.76 3.335 0.92 ;
        RECT 3.24 0.76 3.335 0.92 ;
        RECT 3.24 2.44 3.335 2.6 ;
        RECT 3.265 2.44 3.335 2.6 ;
        RECT 3.265 0.735 3.335 0.92 ;
        RECT 3.24 2.44 3.335 2.6 ;
        RECT 3.24 0.76 3.335 0.92 ;
        RECT 3.265 2.44 3.335 2.625 ;
        RECT 2.52 1.6 2.78 1.76 ;
        RECT 6.365 2.02 6.625 2.18 ;
        RECT 0.125 0.34 0.385 0.5 ;
        RECT 0.35 2.83 0.61 2.99 ;
        RECT 0.175 0.34 0.335 0.5 ;
        RECT 0.175 0.76 0.335 0.92 ;
        RECT 0.175 1.18 0.335 1.34 ;
        RECT 0.4 1.18 0.56 1.34 ;
        RECT 0.4 1.6 0.56 1.76 ;
        RECT 0.4 2.02 0.56 2.18 ;
        RECT 0.4 2.44 0.56 2.6 ;
        RECT 0.4 2.83 0.56 2.99 ;
        RECT 0.64 1.6 0.8 1.76 ;
        RECT 2.08 1.6 2.24 1.76 ;
        RECT 2.315 1.6 2.475 1.76 ;
        RECT 2.56 1.6 2.72 1.76 ;
        RECT 2.57 1.6 2.73 1.76 ;
        RECT 3.04 1.6 3.2 1.76 ;
        RECT 6.4 2.02 6.56 2.18 ;
        RECT 6.415 2.02 6.575 2.18 ;
        RECT 0.175 0.34 0.335 0.92 ;
        RECT 0.175 0.76 0.335 1.34 ;
        RECT 0.175 1.18 0.56 1.34 ;
        RECT 0.4 1.18 0.56 1.76 ;
        RECT 0.4 1.6 0.56 2.18 ;
        RECT 0.4 1.6 0.8 1.76 ;
        RECT 0.4 2.02 0.56 2.6 ;
        RECT 0.4 2.44 0.56 2.99 ;
        RECT 0.575 1.575 0.865 1.785 ;
        RECT 2.08 1.6 2.475 1.76 ;
        RECT 2.315 1.6 2.72 1.76 ;
        RECT 2.56 1.6 2.73 1.76 ;
        RECT 2.57 1.6 3.2 1.76 ;
        RECT 2.975 1.575 3.265 1.785 ;
        RECT 6.4 2.02 6.575 2.18 ;
        RECT 2.015 1.575 2.305 1.785 ;
        RECT 6.335 1.995 6.625 2.205 ;
        RECT 2.475 1.6 2.52 1.76 ;
        RECT 2.475 1.6 2.52 1.76 ;
        RECT 0.335 1.18 0.4 1.34 ;
        RECT 0.335 1.18 0.4 1.34 ;
        RECT 0.335 1.18 0.4 1.34 ;
        RECT 0.56 1.6 0.64 1.76 ;
        RECT 0.56 1.6 0.575 1.76 ;
        RECT 0.56 1.6 0.64 1.76 ;
        RECT 0.56 1.6 0.64 1.76 ;
        RECT 2.24 1.6 2.315 1.76 ;
        RECT 2.24 1.6 2.315 1.76 ;
        RECT 2.475 1.6 2.56 1.76 ;
        RECT 2.475 1.6 2.57 1.76 ;
        RECT 2.475 1.6 2.56 1.76 ;
        RECT 2.475 1.6 2.57 1.76 ;
        RECT 2.305 1.6 2.315 1.76 ;
        RECT 2.475 1.6 2.56 1.76 ;
        RECT 2.475 1.6 2.57 1.76 ;
        RECT 0.335 1.18 0.4 1.34 ;
        RECT 0.56 1.575 0.575 1.76 ;
        RECT 0.56 1.6 0.575 1.785 ;
        RECT 2.475 1.6 2.56 1.76 ;
        RECT 2.475 1.6 2.57 1.76 ;
        RECT 2.305 1.6 2.315 1.76 ;
        RECT 6.195 1.995 6.625 2.205 ;
        RECT 4.05 1.18 4.31 1.34 ;
        RECT 6.875 1.18 7.135 1.34 ;
        RECT 4.925 0.34 5.185 0.5 ;
        RECT 5.035 2.83 5.295 2.99 ;
        RECT 4.1 1.18 4.26 1.34 ;
        RECT 4.48 0.76 4.64 0.92 ;
        RECT 4.48 1.18 4.64 1.34 ;
        RECT 4.72 0.76 4.88 0.92 ;
        RECT 4.96 0.76 5.12 0.92 ;
        RECT 4.975 0.34 5.135 0.5 ;
        RECT 4.975 0.76 5.135 0.92 ;
        RECT 5.085 0.76 5.245 0.92 ;
        RECT 5.085 2.02 5.245 2.18 ;
        RECT 5.085 2.44 5.245 2.6 ;
        RECT 5.085 2.83 5.245 2.99 ;
        RECT 5.23 0.76 5.39 0.92 ;
        RECT 5.23 1.6 5.39 1.76 ;
        RECT 5.23 2.02 5.39 2.18 ;
        RECT 5.44 0.76 5.6 0.92 ;
        RECT 5.44 1.6 5.6 1.76 ;
        RECT 5.625 0.76 5.785 0.92 ;
        RECT 5.625 1.6 5.785 1.76 ;
        RECT 5.92 0.76 6.08 0.92 ;
        RECT 5.92 1.6 6.08 1.76 ;
        RECT 6.02 0.76 6.18 0.92 ;
        RECT 6.02 1.6 6.18 1.76 ;
        RECT 6.4 0.76 6.56 0.92 ;
        RECT 6.4 1.6 6.56 1.76 ;
        RECT 6.415 0.76 6.575 0.92 ;
        RECT 6.415 1.18 6.575 1.34 ;
        RECT 6.415 1.6 6.575 1.76 ;
        RECT 6.88 0.76 7.04 0.92 ;
        RECT 6.88 1.18 7.04 1.34 ;
        RECT 6.925 0.76 7.085 0.92 ;
        RECT 6.925 1.18 7.085 1.34 ;
        RECT 4.48 0.76 4.64 1.34 ;
        RECT 4.1 1.18 4.64 1.34 ;
        RECT 4.48 0.76 4.88 0.92 ;
        RECT 4.72 0.76 5.12 0.92 ;
        RECT 4.975 0.34 5.135 0.92 ;
        RECT 4.96 0.76 5.135 0.92 ;
        RECT 4.975 0.76 5.245 0.92 ;
        RECT 5.085 0.76 5.39 0.92 ;
        RECT 5.085 2.02 5.245 2.6 ;
        RECT 5.085 2.44 5.245 2.99 ;
        RECT 5.23 0.76 5.6 0.92 ;
        RECT 5.23 1.6 5.39 2.18 ;
        RECT 5.085 2.02 5.39 2.18 ;
        RECT 5.44 0.76 5.785 0.92 ;
        RECT 5.23 1.6 5.6 1.76 ;
        RECT 5.625 0.76 6.08 0.92 ;
        RECT 5.44 1.6 5.785 1.76 ;
        RECT 5.92 0.76 6.18 0.92 ;
        RECT 5.625 1.6 6.08 1.76 ;
        RECT 6.02 0.76 6.56 0.92 ;
        RECT 5.92 1.6 6.18 1.76 ;
        RECT 6.4 0.76 6.575 0.92 ;
        RECT 6.02 1.6 6.56 1.76 ;
        RECT 6.415 0.76 7.04 0.92 ;
        RECT 6.415 1.18 6.575 1.76 ;
        RECT 6.4 1.6 6.575 1.76 ;
        RECT 6.88 0.76 7.085 0.92 ;
        RECT 6.415 1.18 7.04 1.34 ;
        RECT 6.925 0.76 7.085 1.34 ;
        RECT 6.88 1.18 7.085 1.34 ;
        RECT 4.31 1.18 4.48 1.34 ;
        RECT 4.31 1.18 4.48 1.34 ;
        RECT 4.64 0.76 4.72 0.92 ;
        RECT 4.64 0.76 4.72 0.92 ;
        RECT 4.88 0.76 4.96 0.92 ;
        RECT 4.88 0.76 4.975 0.92 ;
        RECT 4.64 0.76 4.72 0.92 ;
        RECT 4.88 0.76 4.975 0.92 ;
        RECT 4.88 0.76 4.96 0.92 ;
        RECT 4.88 0.76 4.975 0.92 ;
        RECT 5.12 0.76 5.23 0.92 ;
        RECT 4.88 0.76 4.96 0.92 ;
        RECT 5.12 0.76 5.23 0.92 ;
        RECT 5.135 0.76 5.23 0.92 ;
        RECT 4.88 0.76 4.975 0.92 ;
        RECT 5.135 0.76 5.23 0.92 ;
        RECT 5.39 0.76 5.44 0.92 ;
        RECT 5.12 0.76 5.23 0.92 ;
        RECT 5.135 0.76 5.23 0.92 ;
        RECT 5.135 0.76 5.23 0.92 ;
        RECT 5.39 0.76 5.44 0.92 ;
        RECT 5.39 1.6 5.44 1.76 ;
        RECT 5.39 1.6 5.44 1.76 ;
        RECT 5.6 0.76 5.625 0.92 ;
        RECT 5.39 0.76 5.44 0.92 ;
        RECT 5.6 0.76 5.625 0.92 ;
        RECT 5.6 1.6 5.625 1.76 ;
        RECT 5.39 1.6 5.44 1.76 ;
        RECT 5.6 1.6 5.625 1.76 ;
        RECT 5.785 0.76 5.92 0.92 ;
        RECT 5.6 0.76 5.625 0.92 ;
        RECT 5.785 0.76 5.92 0.92 ;
        RECT 5.785 1.6 5.92 1.76 ;
        RECT 5.6 1.6 5.625 1.76 ;
        RECT 5.785 1.6 5.92 1.76 ;
        RECT 5.785 0.76 5.92 0.92 ;
        RECT 5.785 1.6 5.92 1.76 ;
        RECT 4.64 0.76 4.72 0.92 ;
        RECT 4.88 0.76 4.975 0.92 ;
        RECT 4.88 0.76 4.96 0.92 ;
        RECT 4.88 0.76 4.975 0.92 ;
        RECT 5.12 0.76 5.23 0.92 ;
        RECT 5.135 0.76 5.23 0.92 ;
        RECT 5.135 0.76 5.23 0.92 ;
        RECT 5.39 0.76 5.44 0.92 ;
        RECT 5.6 0.76 5.625 0.92 ;
        RECT 5.39 1.6 5.44 1.76 ;
        RECT 5.785 0.76 5.92 0.92 ;
        RECT 5.6 1.6 5.625 1.76 ;
        RECT 5.785 1.6 5.92 1.76 ;
        RECT 4.67 1.6 4.93 1.76 ;
        RECT 9.195 1.6 9.455 1.76 ;
        RECT 3.795 0.34 4.055 0.5 ;
        RECT 3.795 2.83 4.055 2.99 ;
        RECT 3.845 0.34 4.005 0.5 ;
        RECT 3.845 0.76 4.005 0.92 ;
        RECT 3.845 1.6 4.005 1.76 ;
        RECT 3.845 2.02 4.005 2.18 ;
        RECT 3.845 2.44 4.005 2.6 ;
        RECT 3.845 2.83 4.005 2.99 ;
        RECT 4 0.76 4.16 0.92 ;
        RECT 4 1.6 4.16 1.76 ;
        RECT 4.1 1.6 4.26 1.76 ;
        RECT 4.48 1.6 4.64 1.76 ;
        RECT 4.72 1.6 4.88 1.76 ;
        RECT 8.32 1.6 8.48 1.76 ;
        RECT 8.48 1.6 8.64 1.76 ;
        RECT 8.735 1.6 8.895 1.76 ;
        RECT 8.8 1.6 8.96 1.76 ;
        RECT 9.1 1.6 9.26 1.76 ;
        RECT 9.245 1.6 9.405 1.76 ;
        RECT 9.28 1.6 9.44 1.76 ;
        RECT 3.845 0.34 4.005 0.92 ;
        RECT 3.845 0.76 4.16 0.92 ;
        RECT 3.845 1.6 4.005 2.18 ;
        RECT 3.845 2.02 4.005 2.6 ;
        RECT 3.845 2.44 4.005 2.99 ;
        RECT 3.935 0.735 4.225 0.945 ;
        RECT 3.845 1.6 4.16 1.76 ;
        RECT 4 1.6 4.26 1.76 ;
        RECT 4.1 1.6 4.64 1.76 ;
        RECT 4.48 1.6 4.88 1.76 ;
        RECT 8.255 1.575 8.545 1.785 ;
        RECT 8.32 1.6 8.64 1.76 ;
        RECT 8.48 1.6 8.895 1.76 ;
        RECT 8.735 1.6 8.96 1.76 ;
        RECT 8.8 1.6 9.26 1.76 ;
        RECT 9.1 1.6 9.405 1.76 ;
        RECT 9.245 1.6 9.44 1.76 ;
        RECT 4.415 1.575 4.705 1.785 ;
        RECT 9.215 1.575 9.505 1.785 ;
        RECT 4.64 1.6 4.67 1.76 ;
        RECT 4.64 1.6 4.67 1.76 ;
        RECT 4.005 1.6 4.1 1.76 ;
        RECT 4.005 1.6 4.1 1.76 ;
        RECT 4.005 1.6 4.1 1.76 ;
        RECT 4.26 1.6 4.415 1.76 ;
        RECT 4.64 1.6 4.72 1.76 ;
        RECT 4.64 1.6 4.72 1.76 ;
        RECT 4.705 1.6 4.72 1.76 ;
        RECT 8.64 1.6 8.735 1.76 ;
        RECT 8.64 1.6 8.8 1.76 ;
        RECT 8.64 1.6 8.735 1.76 ;
        RECT 8.64 1.6 8.8 1.76 ;
        RECT 8.64 1.6 8.735 1.76 ;
        RECT 8.96 1.6 9.1 1.76 ;
        RECT 8.64 1.6 8.8 1.76 ;
        RECT 8.96 1.6 9.1 1.76 ;
        RECT 9.26 1.6 9.28 1.76 ;
        RECT 8.96 1.6 9.1 1.76 ;
        RECT 9.26 1.6 9.28 1.76 ;
        RECT 4.005 1.6 4.1 1.76 ;
        RECT 4.26 1.6 4.415 1.76 ;
        RECT 8.64 1.6 8.735 1.76 ;
        RECT 8.64 1.6 8.8 1.76 ;
        RECT 8.96 1.6 9.1 1.76 ;
        RECT 7.27 2.02 7.53 2.18 ;
        RECT 2.265 0.34 2.525 0.5 ;
        RECT 2.265 2.83 2.525 2.99 ;
        RECT 2.315 0.34 2.475 0.5 ;
        RECT 2.315 0.76 2.475 0.92 ;
        RECT 2.315 2.44 2.475 2.6 ;
        RECT 2.315 2.83 2.475 2.99 ;
        RECT 2.56 0.76 2.72 0.92 ;
        RECT 2.56 1.18 2.72 1.34 ;
        RECT 2.56 2.02 2.72 2.18 ;
        RECT 2.56 2.44 2.72 2.6 ;
        RECT 7.32 2.02 7.48 2.18 ;
        RECT 7.36 2.02 7.52 2.18 ;
        RECT 2.315 0.34 2.475 0.92 ;
        RECT 2.315 0.76 2.72 0.92 ;
        RECT 2.315 2.44 2.475 2.99 ;
        RECT 2.56 0.76 2.72 1.34 ;
        RECT 2.495 1.155 2.785 1.365 ;
        RECT 2.56 2.02 2.72 2.6 ;
        RECT 2.315 2.44 2.72 2.6 ;
        RECT 7.32 2.02 7.52 2.18 ;
        RECT 2.495 1.995 2.785 2.205 ;
        RECT 7.295 1.995 7.585 2.205 ;
        RECT 2.475 0.76 2.56 0.92 ;
        RECT 2.475 0.76 2.56 0.92 ;
        RECT 2.475 2.44 2.56 2.6 ;
        RECT 2.475 2.44 2.56 2.6 ;
        RECT 2.475 0.76 2.56 0.92 ;
        RECT 2.475 2.44 2.56 2.6 ;
        RECT 2.475 0.76 2.56 0.92 ;
        RECT 2.475 2.44 2.56 2.6 ;
        RECT 7.295 1.95 7.585 2.25 ;
        RECT 8.06 2.02 8.32 2.18 ;
        RECT 7.13 2.83 7.39 2.99 ;
        RECT 7.92 0.34 8.18 0.5 ;
        RECT 6.925 1.6 7.085 1.76 ;
        RECT 6.925 2.02 7.085 2.18 ;
        RECT 6.925 2.44 7.085 2.6 ;
        RECT 7.18 1.6 7.34 1.76 ;
        RECT 7.18 2.44 7.34 2.6 ;
        RECT 7.18 2.83 7.34 2.99 ;
        RECT 7.32 0.76 7.48 0.92 ;
        RECT 7.32 1.18 7.48 1.34 ;
        RECT 7.32 1.6 7.48 1.76 ;
        RECT 7.36 0.76 7.52 0.92 ;
        RECT 7.36 1.6 7.52 1.76 ;
        RECT 7.715 0.76 7.875 0.92 ;
        RECT 7.715 1.6 7.875 1.76 ;
        RECT 7.84 0.76 8 0.92 ;
        RECT 7.84 1.6 8 1.76 ;
        RECT 7.855 0.76 8.015 0.92 ;
        RECT 7.855 1.6 8.015 1.76 ;
        RECT 7.855 2.02 8.015 2.18 ;
        RECT 7.97 0.34 8.13 0.5 ;
        RECT 7.97 0.76 8.13 0.92 ;
        RECT 7.97 2.02 8.13 2.18 ;
        RECT 8.11 2.02 8.27 2.18 ;
        RECT 6.925 1.6 7.34 1.76 ;
        RECT 6.925 1.6 7.085 2.18 ;
        RECT 6.925 2.02 7.085 2.6 ;
        RECT 7.18 1.6 7.48 1.76 ;
        RECT 6.925 2.44 7.34 2.6 ;
        RECT 7.18 2.44 7.34 2.99 ;
        RECT 7.32 0.76 7.52 0.92 ;
        RECT 7.32 0.76 7.48 1.34 ;
        RECT 7.32 1.18 7.48 1.76 ;
        RECT 7.32 1.6 7.52 1.76 ;
        RECT 7.36 0.76 7.875 0.92 ;
        RECT 7.36 1.6 7.875 1.76 ;
        RECT 7.715 0.76 8 0.92 ;
        RECT 7.715 1.6 8 1.76 ;
        RECT 7.84 0.76 8.015 0.92 ;
        RECT 7.84 1.6 8.015 1.76 ;
        RECT 7.855 0.76 8.13 0.92 ;
        RECT 7.855 1.6 8.015 2.18 ;
        RECT 7.855 2.02 8.13 2.18 ;
        RECT 7.97 0.34 8.13 0.92 ;
        RECT 7.97 2.02 8.27 2.18 ;
        RECT 8.015 2.02 8.06 2.18 ;
        RECT 8.015 2.02 8.06 2.18 ;
        RECT 7.085 1.6 7.18 1.76 ;
        RECT 7.085 1.6 7.18 1.76 ;
        RECT 7.085 2.44 7.18 2.6 ;
        RECT 7.085 2.44 7.18 2.6 ;
        RECT 7.34 1.6 7.36 1.76 ;
        RECT 7.085 1.6 7.18 1.76 ;
        RECT 7.34 1.6 7.36 1.76 ;
        RECT 7.085 2.44 7.18 2.6 ;
        RECT 7.34 1.6 7.36 1.76 ;
        RECT 7.875 0.76 7.97 0.92 ;
        RECT 7.875 0.76 7.97 0.92 ;
        RECT 8.015 2.02 8.11 2.18 ;
        RECT 7.875 0.76 7.97 0.92 ;
        RECT 8.015 2.02 8.11 2.18 ;
        RECT 7.34 1.6 7.36 1.76 ;
        RECT 7.085 1.6 7.18 1.76 ;
        RECT 7.085 2.44 7.18 2.6 ;
        RECT 7.875 0.76 7.97 0.92 ;
        RECT 8.685 2.02 8.945 2.18 ;
        RECT 9.815 1.18 10.075 1.34 ;
        RECT 10.58 0.34 10.84 0.5 ;
        RECT 10.58 2.83 10.84 2.99 ;
        RECT 8.735 2.02 8.895 2.18 ;
        RECT 8.8 2.02 8.96 2.18 ;
        RECT 9.1 2.02 9.26 2.18 ;
        RECT 9.245 2.02 9.405 2.18 ;
        RECT 9.28 2.02 9.44 2.18 ;
        RECT 9.5 2.02 9.66 2.18 ;
        RECT 9.61 2.02 9.77 2.18 ;
        RECT 9.76 1.18 9.92 1.34 ;
        RECT 9.76 1.6 9.92 1.76 ;
        RECT 9.76 2.02 9.92 2.18 ;
        RECT 9.865 1.18 10.025 1.34 ;
        RECT 9.865 2.02 10.025 2.18 ;
        RECT 10.24 0.76 10.4 0.92 ;
        RECT 10.24 1.18 10.4 1.34 ;
        RECT 10.24 2.02 10.4 2.18 ;
        RECT 10.375 0.76 10.535 0.92 ;
        RECT 10.375 2.02 10.535 2.18 ;
        RECT 10.63 0.34 10.79 0.5 ;
        RECT 10.63 0.76 10.79 0.92 ;
        RECT 10.63 2.02 10.79 2.18 ;
        RECT 10.63 2.44 10.79 2.6 ;
        RECT 10.63 2.83 10.79 2.99 ;
        RECT 8.735 2.02 8.96 2.18 ;
        RECT 8.8 2.02 9.26 2.18 ;
        RECT 9.1 2.02 9.405 2.18 ;
        RECT 9.245 2.02 9.44 2.18 ;
        RECT 9.28 2.02 9.66 2.18 ;
        RECT 9.5 2.02 9.77 2.18 ;
        RECT 9.76 1.18 9.92 1.76 ;
        RECT 9.76 1.6 9.92 2.18 ;
        RECT 9.61 2.02 9.92 2.18 ;
        RECT 9.76 2.02 10.025 2.18 ;
        RECT 9.76 1.18 10.025 1.34 ;
        RECT 9.865 2.02 10.4 2.18 ;
        RECT 10.24 0.76 10.4 1.34 ;
        RECT 9.865 1.18 10.4 1.34 ;
        RECT 10.24 2.02 10.535 2.18 ;
        RECT 10.24 0.76 10.535 0.92 ;
        RECT 10.375 2.02 10.79 2.18 ;
        RECT 10.63 0.34 10.79 0.92 ;
        RECT 10.375 0.76 10.79 0.92 ;
        RECT 10.63 2.02 10.79 2.6 ;
        RECT 10.63 2.44 10.79 2.99 ;
        RECT 8.945 2.02 9.1 2.18 ;
        RECT 8.945 2.02 9.1 2.18 ;
        RECT 10.075 1.18 10.24 1.34 ;
        RECT 10.075 1.18 10.24 1.34 ;
        RECT 8.96 2.02 9.1 2.18 ;
        RECT 8.96 2.02 9.1 2.18 ;
        RECT 9.26 2.02 9.28 2.18 ;
        RECT 8.96 2.02 9.1 2.18 ;
        RECT 9.26 2.02 9.28 2.18 ;
        RECT 9.405 2.02 9.5 2.18 ;
        RECT 9.405 2.02 9.5 2.18 ;
        RECT 9.44 2.02 9.5 2.18 ;
        RECT 9.44 2.02 9.61 2.18 ;
        RECT 9.26 2.02 9.28 2.18 ;
        RECT 9.44 2.02 9.5 2.18 ;
        RECT 9.44 2.02 9.61 2.18 ;
        RECT 9.66 2.02 9.76 2.18 ;
        RECT 9.405 2.02 9.5 2.18 ;
        RECT 9.44 2.02 9.5 2.18 ;
        RECT 9.66 2.02 9.76 2.18 ;
        RECT 9.66 2.02 9.76 2.18 ;
        RECT 9.77 2.02 9.865 2.18 ;
        RECT 9.44 2.02 9.61 2.18 ;
        RECT 9.77 2.02 9.865 2.18 ;
        RECT 9.66 2.02 9.76 2.18 ;
        RECT 9.77 2.02 9.865 2.18 ;
        RECT 10.535 0.76 10.63 0.92 ;
        RECT 10.535 0.76 10.63 0.92 ;
        RECT 10.535 2.02 10.63 2.18 ;
        RECT 10.535 2.02 10.63 2.18 ;
        RECT 10.535 0.76 10.63 0.92 ;
        RECT 10.535 2.02 10.63 2.18 ;
        RECT 8.96 2.02 9.1 2.18 ;
        RECT 9.26 2.02 9.28 2.18 ;
        RECT 9.405 2.02 9.5 2.18 ;
        RECT 9.44 2.02 9.5 2.18 ;
        RECT 9.44 2.02 9.61 2.18 ;
        RECT 9.66 2.02 9.76 2.18 ;
        RECT 9.66 2.02 9.76 2.18 ;
        RECT 9.77 2.02 9.865 2.18 ;
        RECT 10.535 2.02 10.63 2.18 ;
        RECT 10.535 0.76 10.63 0.92 ;
        RECT 10.325 1.6 10.585 1.76 ;
        RECT 7.805 2.83 8.065 2.99 ;
        RECT 9.05 2.83 9.31 2.99 ;
        RECT 9.45 0.34 9.71 0.5 ;
        RECT 7.84 2.44 8 2.6 ;
        RECT 7.855 2.44 8.015 2.6 ;
        RECT 7.855 2.83 8.015 2.99 ;
        RECT 7.97 2.44 8.13 2.6 ;
        RECT 8.11 2.44 8.27 2.6 ;
        RECT 8.32 2.44 8.48 2.6 ;
        RECT 8.48 2.44 8.64 2.6 ;
        RECT 8.735 2.44 8.895 2.6 ;
        RECT 8.8 2.44 8.96 2.6 ;
        RECT 9.1 2.44 9.26 2.6 ;
        RECT 9.1 2.83 9.26 2.99 ;
        RECT 9.5 0.34 9.66 0.5 ;
        RECT 9.5 0.76 9.66 0.92 ;
        RECT 9.61 0.76 9.77 0.92 ;
        RECT 9.76 0.76 9.92 0.92 ;
        RECT 10.24 1.6 10.4 1.76 ;
        RECT 10.375 1.6 10.535 1.76 ;
        RECT 7.775 2.415 8.065 2.625 ;
        RECT 7.84 2.44 8.015 2.6 ;
        RECT 7.855 2.44 8.13 2.6 ;
        RECT 7.855 2.44 8.015 2.99 ;
        RECT 7.97 2.44 8.27 2.6 ;
        RECT 8.11 2.44 8.48 2.6 ;
        RECT 8.32 2.44 8.64 2.6 ;
        RECT 8.48 2.44 8.895 2.6 ;
        RECT 8.735 2.44 8.96 2.6 ;
        RECT 8.8 2.44 9.26 2.6 ;
        RECT 9.1 2.44 9.26 2.99 ;
        RECT 9.5 0.34 9.66 0.92 ;
        RECT 9.5 0.76 9.77 0.92 ;
        RECT 9.61 0.76 9.92 0.92 ;
        RECT 10.24 1.6 10.535 1.76 ;
        RECT 9.695 0.735 9.985 0.945 ;
        RECT 10.175 1.575 10.465 1.785 ;
        RECT 8 2.44 8.11 2.6 ;
        RECT 8 2.44 8.11 2.6 ;
        RECT 8.015 2.44 8.11 2.6 ;
        RECT 8.015 2.44 8.11 2.6 ;
        RECT 8.27 2.44 8.32 2.6 ;
        RECT 8.065 2.44 8.11 2.6 ;
        RECT 8.015 2.44 8.11 2.6 ;
        RECT 8.015 2.44 8.11 2.6 ;
        RECT 8.27 2.44 8.32 2.6 ;
        RECT 8.27 2.44 8.32 2.6 ;
        RECT 8.64 2.44 8.735 2.6 ;
        RECT 8.64 2.44 8.8 2.6 ;
        RECT 8.64 2.44 8.735 2.6 ;
        RECT 8.64 2.44 8.8 2.6 ;
        RECT 8.64 2.44 8.735 2.6 ;
        RECT 8.96 2.44 9.1 2.6 ;
        RECT 8.64 2.44 8.8 2.6 ;
        RECT 8.96 2.44 9.1 2.6 ;
        RECT 8.96 2.44 9.1 2.6 ;
        RECT 9.66 0.76 9.76 0.92 ;
        RECT 9.66 0.76 9.695 0.92 ;
        RECT 9.66 0.76 9.76 0.92 ;
        RECT 8.065 2.44 8.11 2.6 ;
        RECT 8.015 2.44 8.11 2.6 ;
        RECT 8.015 2.44 8.11 2.6 ;
        RECT 8.27 2.44 8.32 2.6 ;
        RECT 8.64 2.44 8.735 2.6 ;
        RECT 8.64 2.44 8.8 2.6 ;
        RECT 8.96 2.44 9.1 2.6 ;
        RECT 9.66 0.735 9.695 0.92 ;
        RECT 10.24 1.6 10.65 1.76 ;
      LAYER Metal2 ;
        RECT 1.1 0.32 1.3 0.52 ;
        RECT 1.1 0.74 1.3 0.94 ;
        RECT 1.1 1.16 1.3 1.36 ;
        RECT 1.1 2.42 1.3 2.62 ;
        RECT 1.58 0.32 1.78 0.52 ;
        RECT 1.58 2.42 1.78 2.62 ;
        RECT 2.06 0.32 2.26 0.52 ;
        RECT 2.06 2.42 2.26 2.62 ;
        RECT 2.54 0.32 2.74 0.52 ;
        RECT 2.54 2.42 2.74 2.62 ;
        RECT 3.02 0.32 3.22 0.52 ;
        RECT 3.02 0.74 3.22 0.94 ;
        RECT 3.02 2.42 3.22 2.62 ;
        RECT 1.055 2.42 1.345 2.62 ;
        RECT 2.975 0.74 3.265 0.94 ;
        RECT 1.1 0.32 1.3 0.94 ;
        RECT 1.1 0.74 1.3 1.36 ;
        RECT 1.055 1.16 1.345 1.36 ;
        RECT 1.1 2.42 1.78 2.62 ;
        RECT 1.1 0.32 1.78 0.52 ;
        RECT 1.58 2.42 2.26 2.62 ;
        RECT 1.58 0.32 2.26 0.52 ;
        RECT 2.06 2.42 2.74 2.62 ;
        RECT 2.06 0.32 2.74 0.52 ;
        RECT 2.54 2.42 3.22 2.62 ;
        RECT 2.54 0.32 3.22 0.52 ;
        RECT 3.02 0.32 3.22 0.94 ;
        RECT 2.975 2.42 3.265 2.62 ;
        RECT 0.62 1.58 0.82 1.78 ;
        RECT 1.1 1.58 1.3 1.78 ;
        RECT 1.58 1.58 1.78 1.78 ;
        RECT 2.06 1.58 2.26 1.78 ;
        RECT 3.02 1.58 3.22 1.78 ;
        RECT 3.5 1.58 3.7 1.78 ;
        RECT 3.5 2 3.7 2.2 ;
        RECT 3.98 2 4.18 2.2 ;
        RECT 4.46 2 4.66 2.2 ;
        RECT 4.94 2 5.14 2.2 ;
        RECT 5.42 2 5.62 2.2 ;
        RECT 5.9 2 6.1 2.2 ;
        RECT 6.38 2 6.58 2.2 ;
        RECT 0.575 1.58 0.865 1.78 ;
        RECT 2.975 1.58 3.265 1.78 ;
        RECT 0.62 1.58 1.3 1.78 ;
        RECT 1.1 1.58 1.78 1.78 ;
        RECT 1.58 1.58 2.26 1.78 ;
        RECT 2.015 1.58 2.305 1.78 ;
        RECT 3.02 1.58 3.7 1.78 ;
        RECT 3.5 1.58 3.7 2.2 ;
        RECT 3.5 2 4.18 2.2 ;
        RECT 3.98 2 4.66 2.2 ;
        RECT 4.46 2 5.14 2.2 ;
        RECT 4.94 2 5.62 2.2 ;
        RECT 5.42 2 6.1 2.2 ;
        RECT 5.9 2 6.58 2.2 ;
        RECT 6.335 2 6.625 2.2 ;
        RECT 3.98 0.32 4.18 0.52 ;
        RECT 3.98 0.74 4.18 0.94 ;
        RECT 4.46 0.32 4.66 0.52 ;
        RECT 4.46 1.58 4.66 1.78 ;
        RECT 4.94 0.32 5.14 0.52 ;
        RECT 4.94 1.58 5.14 1.78 ;
        RECT 5.42 0.32 5.62 0.52 ;
        RECT 5.42 1.58 5.62 1.78 ;
        RECT 5.9 0.32 6.1 0.52 ;
        RECT 5.9 1.58 6.1 1.78 ;
        RECT 6.38 0.32 6.58 0.52 ;
        RECT 6.38 1.58 6.58 1.78 ;
        RECT 6.86 0.32 7.06 0.52 ;
        RECT 6.86 1.58 7.06 1.78 ;
        RECT 7.34 0.32 7.54 0.52 ;
        RECT 7.34 1.58 7.54 1.78 ;
        RECT 7.82 0.32 8.02 0.52 ;
        RECT 7.82 1.58 8.02 1.78 ;
        RECT 8.3 0.32 8.5 0.52 ;
        RECT 8.3 1.58 8.5 1.78 ;
        RECT 8.78 0.32 8.98 0.52 ;
        RECT 9.26 0.32 9.46 0.52 ;
        RECT 9.26 0.74 9.46 0.94 ;
        RECT 9.26 1.16 9.46 1.36 ;
        RECT 9.26 1.58 9.46 1.78 ;
        RECT 3.935 0.74 4.225 0.94 ;
        RECT 8.255 1.58 8.545 1.78 ;
        RECT 3.98 0.32 4.66 0.52 ;
        RECT 3.98 0.32 4.18 0.94 ;
        RECT 4.46 0.32 5.14 0.52 ;
        RECT 4.415 1.58 4.705 1.78 ;
        RECT 4.94 0.32 5.62 0.52 ;
        RECT 4.46 1.58 5.14 1.78 ;
        RECT 5.42 0.32 6.1 0.52 ;
        RECT 4.94 1.58 5.62 1.78 ;
        RECT 5.9 0.32 6.58 0.52 ;
        RECT 5.42 1.58 6.1 1.78 ;
        RECT 6.38 0.32 7.06 0.52 ;
        RECT 5.9 1.58 6.58 1.78 ;
        RECT 6.86 0.32 7.54 0.52 ;
        RECT 6.38 1.58 7.06 1.78 ;
        RECT 7.34 0.32 8.02 0.52 ;
        RECT 6.86 1.58 7.54 1.78 ;
        RECT 7.82 0.32 8.5 0.52 ;
        RECT 7.34 1.58 8.02 1.78 ;
        RECT 8.3 0.32 8.98 0.52 ;
        RECT 7.82 1.58 8.5 1.78 ;
        RECT 8.78 0.32 9.46 0.52 ;
        RECT 9.26 0.32 9.46 0.94 ;
        RECT 9.26 0.74 9.46 1.36 ;
        RECT 9.26 1.16 9.46 1.78 ;
        RECT 9.215 1.58 9.505 1.78 ;
        RECT 0.62 2 0.82 2.2 ;
        RECT 0.62 2.42 0.82 2.62 ;
        RECT 0.62 2.84 0.82 3.04 ;
        RECT 1.1 2 1.3 2.2 ;
        RECT 1.1 2.84 1.3 3.04 ;
        RECT 1.58 2 1.78 2.2 ;
        RECT 1.58 2.84 1.78 3.04 ;
        RECT 2.06 2 2.26 2.2 ;
        RECT 2.06 2.84 2.26 3.04 ;
        RECT 2.54 1.16 2.74 1.36 ;
        RECT 2.54 1.58 2.74 1.78 ;
        RECT 2.54 2 2.74 2.2 ;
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
        RECT 7.34 2 7.54 2.2 ;
        RECT 7.34 2.42 7.54 2.62 ;
        RECT 7.34 2.84 7.54 3.04 ;
        RECT 2.495 1.16 2.785 1.36 ;
        RECT 0.62 2 0.82 2.62 ;
        RECT 0.62 2.42 0.82 3.04 ;
        RECT 0.62 2.84 1.3 3.04 ;
        RECT 0.62 2 1.3 2.2 ;
        RECT 1.1 2.84 1.78 3.04 ;
        RECT 1.1 2 1.78 2.2 ;
        RECT 1.58 2.84 2.26 3.04 ;
        RECT 1.58 2 2.26 2.2 ;
        RECT 2.06 2.84 2.74 3.04 ;
        RECT 2.54 1.16 2.74 1.78 ;
        RECT 2.54 1.58 2.74 2.2 ;
        RECT 2.495 2 2.785 2.2 ;
        RECT 2.06 2 2.74 2.2 ;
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
        RECT 7.295 2 7.585 2.2 ;
        RECT 7.34 2 7.54 2.62 ;
        RECT 7.34 2.42 7.54 3.04 ;
        RECT 7.82 2.42 8.02 2.62 ;
        RECT 7.82 2.84 8.02 3.04 ;
        RECT 8.3 2.84 8.5 3.04 ;
        RECT 8.78 2.84 8.98 3.04 ;
        RECT 9.26 2.84 9.46 3.04 ;
        RECT 9.74 0.74 9.94 0.94 ;
        RECT 9.74 2.84 9.94 3.04 ;
        RECT 10.22 0.74 10.42 0.94 ;
        RECT 10.22 1.16 10.42 1.36 ;
        RECT 10.22 1.58 10.42 1.78 ;
        RECT 10.22 2 10.42 2.2 ;
        RECT 10.22 2.42 10.42 2.62 ;
        RECT 10.22 2.84 10.42 3.04 ;
        RECT 7.775 2.42 8.065 2.62 ;
        RECT 7.82 2.42 8.02 3.04 ;
        RECT 7.82 2.84 8.5 3.04 ;
        RECT 8.3 2.84 8.98 3.04 ;
        RECT 8.78 2.84 9.46 3.04 ;
        RECT 9.26 2.84 9.94 3.04 ;
        RECT 9.695 0.74 9.985 0.94 ;
        RECT 9.74 2.84 10.42 3.04 ;
        RECT 9.74 0.74 10.42 0.94 ;
        RECT 10.22 0.74 10.42 1.36 ;
        RECT 10.175 1.58 10.465 1.78 ;
        RECT 10.22 1.16 10.42 1.78 ;
        RECT 10.22 1.58 10.42 2.2 ;
        RECT 10.22 2 10.42 2.62 ;
        RECT 10.22 2.42 10.42 3.04 ;
  END
END DDFF_ELM_NAND2

END LIBRARY
