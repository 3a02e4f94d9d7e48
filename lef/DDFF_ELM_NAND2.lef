# DDFF_ELM_NAND2.lef  written by muster.views.lef from the generated layout
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO DDFF_ELM_NAND2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN DDFF_ELM_NAND2 0 0 ;
  SIZE 12.48 BY 3.36 ;
  SYMMETRY X Y ;
  SITE MusterSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.26 1.18 6.52 1.34 ;
        RECT 6.31 1.18 6.47 1.34 ;
        RECT 6.31 1.6 6.47 1.76 ;
        RECT 6.4 1.6 6.56 1.76 ;
        RECT 6.725 1.6 6.885 1.76 ;
        RECT 6.88 1.6 7.04 1.76 ;
        RECT 6.31 1.18 6.47 1.76 ;
        RECT 6.31 1.6 6.56 1.76 ;
        RECT 6.4 1.6 6.885 1.76 ;
        RECT 6.725 1.6 7.04 1.76 ;
        RECT 6.335 1.575 7.105 1.785 ;
        RECT 6.575 1.575 6.865 1.785 ;
        RECT 6.47 1.6 6.575 1.76 ;
        RECT 6.56 1.6 6.725 1.76 ;
        RECT 6.56 1.6 6.725 1.76 ;
        RECT 6.56 1.6 6.575 1.76 ;
        RECT 6.56 1.6 6.725 1.76 ;
        RECT 6.865 1.6 6.88 1.76 ;
        RECT 6.47 1.575 6.575 1.76 ;
        RECT 6.56 1.6 6.725 1.76 ;
        RECT 6.56 1.6 6.575 1.76 ;
      LAYER Metal2 ;
        RECT 6.36 1.58 7.08 1.78 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.675 2.02 6.935 2.18 ;
        RECT 6.725 2.02 6.885 2.18 ;
        RECT 6.725 2.44 6.885 2.6 ;
        RECT 6.88 2.44 7.04 2.6 ;
        RECT 7.14 2.44 7.3 2.6 ;
        RECT 7.36 2.44 7.52 2.6 ;
        RECT 6.725 2.02 6.885 2.6 ;
        RECT 6.725 2.44 7.04 2.6 ;
        RECT 6.88 2.44 7.3 2.6 ;
        RECT 7.14 2.44 7.52 2.6 ;
        RECT 6.815 2.415 7.585 2.625 ;
        RECT 7.055 2.415 7.345 2.625 ;
        RECT 6.885 2.44 7.055 2.6 ;
        RECT 7.04 2.44 7.14 2.6 ;
        RECT 7.04 2.44 7.14 2.6 ;
        RECT 7.04 2.44 7.055 2.6 ;
        RECT 7.3 2.44 7.36 2.6 ;
        RECT 7.04 2.44 7.14 2.6 ;
        RECT 7.3 2.44 7.36 2.6 ;
        RECT 7.345 2.44 7.36 2.6 ;
        RECT 6.885 2.415 7.055 2.6 ;
        RECT 7.04 2.44 7.14 2.6 ;
        RECT 7.04 2.44 7.055 2.6 ;
      LAYER Metal2 ;
        RECT 6.84 2.42 7.56 2.62 ;
    END
  END B
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.22 1.6 3.48 1.76 ;
        RECT 7.09 1.18 7.35 1.34 ;
        RECT 8.66 1.18 8.92 1.34 ;
        RECT 3.04 2.02 3.2 2.18 ;
        RECT 3.27 1.6 3.43 1.76 ;
        RECT 3.27 2.02 3.43 2.18 ;
        RECT 3.52 2.02 3.68 2.18 ;
        RECT 6.88 1.18 7.04 1.34 ;
        RECT 7.14 1.18 7.3 1.34 ;
        RECT 7.36 1.18 7.52 1.34 ;
        RECT 7.67 1.18 7.83 1.34 ;
        RECT 7.84 1.18 8 1.34 ;
        RECT 7.935 1.18 8.095 1.34 ;
        RECT 8.32 1.18 8.48 1.34 ;
        RECT 8.445 1.18 8.605 1.34 ;
        RECT 8.71 1.18 8.87 1.34 ;
        RECT 3.04 2.02 3.43 2.18 ;
        RECT 3.27 1.6 3.43 2.18 ;
        RECT 3.04 2.02 3.43 2.18 ;
        RECT 3.27 2.02 3.68 2.18 ;
        RECT 3.455 1.995 3.745 2.205 ;
        RECT 6.88 1.18 7.3 1.34 ;
        RECT 7.14 1.18 7.52 1.34 ;
        RECT 7.36 1.18 7.83 1.34 ;
        RECT 7.67 1.18 8 1.34 ;
        RECT 7.84 1.18 8.095 1.34 ;
        RECT 7.935 1.18 8.48 1.34 ;
        RECT 8.32 1.18 8.605 1.34 ;
        RECT 8.445 1.18 8.87 1.34 ;
        RECT 6.815 1.155 7.105 1.365 ;
        RECT 2.975 1.995 3.745 2.205 ;
        RECT 7.04 1.18 7.09 1.34 ;
        RECT 7.35 1.18 7.36 1.34 ;
        RECT 7.35 1.18 7.36 1.34 ;
        RECT 8.605 1.18 8.66 1.34 ;
        RECT 8.605 1.18 8.66 1.34 ;
        RECT 3.2 2.02 3.27 2.18 ;
        RECT 3.2 2.02 3.27 2.18 ;
        RECT 3.2 2.02 3.27 2.18 ;
        RECT 3.43 2.02 3.52 2.18 ;
        RECT 3.43 2.02 3.455 2.18 ;
        RECT 3.43 2.02 3.52 2.18 ;
        RECT 3.43 2.02 3.52 2.18 ;
        RECT 3.43 2.02 3.52 2.18 ;
        RECT 7.04 1.18 7.14 1.34 ;
        RECT 7.04 1.18 7.14 1.34 ;
        RECT 7.3 1.18 7.36 1.34 ;
        RECT 7.3 1.18 7.36 1.34 ;
        RECT 7.105 1.18 7.14 1.34 ;
        RECT 7.52 1.18 7.67 1.34 ;
        RECT 7.3 1.18 7.36 1.34 ;
        RECT 7.52 1.18 7.67 1.34 ;
        RECT 7.83 1.18 7.84 1.34 ;
        RECT 7.83 1.18 7.935 1.34 ;
        RECT 7.52 1.18 7.67 1.34 ;
        RECT 7.83 1.18 7.84 1.34 ;
        RECT 7.83 1.18 7.935 1.34 ;
        RECT 7.83 1.18 7.84 1.34 ;
        RECT 7.83 1.18 7.935 1.34 ;
        RECT 8.605 1.18 8.71 1.34 ;
        RECT 8.605 1.18 8.71 1.34 ;
        RECT 3.43 2.02 3.455 2.18 ;
        RECT 3.43 1.995 3.455 2.18 ;
        RECT 3.43 2.02 3.455 2.18 ;
        RECT 7.3 1.18 7.36 1.34 ;
        RECT 7.52 1.18 7.67 1.34 ;
        RECT 7.105 1.18 7.14 1.34 ;
        RECT 7.83 1.18 7.84 1.34 ;
        RECT 7.83 1.18 7.935 1.34 ;
      LAYER Metal2 ;
        RECT 3.5 1.58 3.7 1.78 ;
        RECT 3.5 2 3.7 2.2 ;
        RECT 3.98 1.58 4.18 1.78 ;
        RECT 4.46 1.58 4.66 1.78 ;
        RECT 4.94 1.58 5.14 1.78 ;
        RECT 5.42 1.16 5.62 1.36 ;
        RECT 5.42 1.58 5.62 1.78 ;
        RECT 5.9 1.16 6.1 1.36 ;
        RECT 6.38 1.16 6.58 1.36 ;
        RECT 6.86 1.16 7.06 1.36 ;
        RECT 3.455 2 3.745 2.2 ;
        RECT 3.5 1.58 4.18 1.78 ;
        RECT 3.5 1.58 3.7 2.2 ;
        RECT 3.98 1.58 4.66 1.78 ;
        RECT 4.46 1.58 5.14 1.78 ;
        RECT 4.94 1.58 5.62 1.78 ;
        RECT 5.42 1.16 6.1 1.36 ;
        RECT 5.42 1.16 5.62 1.78 ;
        RECT 5.9 1.16 6.58 1.36 ;
        RECT 6.38 1.16 7.06 1.36 ;
        RECT 6.815 1.16 7.105 1.36 ;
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
        RECT 2.015 0.735 2.305 0.945 ;
        RECT 1.965 2.02 2.24 2.18 ;
        RECT 2.08 0.76 2.39 0.92 ;
        RECT 2.23 0.76 2.655 0.92 ;
        RECT 2.495 0.34 2.655 0.92 ;
        RECT 2.23 0.76 2.655 0.92 ;
        RECT 2.495 0.76 2.72 0.92 ;
        RECT 2.015 1.995 2.305 2.205 ;
        RECT 2.015 0.735 2.785 0.945 ;
        RECT 2.39 0.76 2.495 0.92 ;
        RECT 2.39 0.76 2.56 0.92 ;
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
      LAYER Metal2 ;
        RECT 2.06 0.74 2.26 0.94 ;
        RECT 2.06 1.16 2.26 1.36 ;
        RECT 2.06 1.58 2.26 1.78 ;
        RECT 2.06 2 2.26 2.2 ;
        RECT 2.015 0.74 2.305 0.94 ;
        RECT 2.06 0.74 2.26 1.36 ;
        RECT 2.06 1.16 2.26 1.78 ;
        RECT 2.06 1.58 2.26 2.2 ;
        RECT 2.015 2 2.305 2.2 ;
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
        RECT 3.785 2.83 4.045 2.99 ;
        RECT 3.785 2.83 4.045 3.36 ;
        RECT 5.355 2.83 5.615 2.99 ;
        RECT 5.355 2.83 5.615 3.36 ;
        RECT 7.355 2.83 7.615 2.99 ;
        RECT 7.355 2.83 7.615 3.36 ;
        RECT 8.925 2.83 9.185 2.99 ;
        RECT 8.925 2.83 9.185 3.36 ;
        RECT 11.52 2.83 11.78 2.99 ;
        RECT 11.52 2.83 11.78 3.36 ;
        RECT 0 3.21 12.48 3.51 ;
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
        RECT 5.355 0.34 5.615 0.5 ;
        RECT 5.355 0 5.615 0.5 ;
        RECT 7.885 0.34 8.145 0.5 ;
        RECT 7.885 0 8.145 0.5 ;
        RECT 8.925 0.34 9.185 0.5 ;
        RECT 8.925 0 9.185 0.5 ;
        RECT 10.655 0.34 10.915 0.5 ;
        RECT 10.655 0 10.915 0.5 ;
        RECT 0 -0.15 12.48 0.15 ;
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
        RECT 1.12 1.6 1.28 1.76 ;
        RECT 1.12 2.44 1.28 2.6 ;
        RECT 1.345 0.34 1.505 0.5 ;
        RECT 1.345 0.76 1.505 0.92 ;
        RECT 1.345 2.44 1.505 2.6 ;
        RECT 1.455 2.44 1.615 2.6 ;
        RECT 1.455 2.83 1.615 2.99 ;
        RECT 2.56 2.44 2.72 2.6 ;
        RECT 2.76 2.44 2.92 2.6 ;
        RECT 3.005 2.44 3.165 2.6 ;
        RECT 3.025 2.44 3.185 2.6 ;
        RECT 3.025 2.83 3.185 2.99 ;
        RECT 0.44 1.18 0.8 1.34 ;
        RECT 0.64 1.18 1.24 1.34 ;
        RECT 1.12 0.76 1.28 1.34 ;
        RECT 1.08 1.18 1.28 1.34 ;
        RECT 1.12 1.18 1.28 1.76 ;
        RECT 1.055 1.575 1.345 1.785 ;
        RECT 1.12 2.44 1.505 2.6 ;
        RECT 1.345 0.34 1.505 0.92 ;
        RECT 1.12 0.76 1.505 0.92 ;
        RECT 1.345 2.44 1.615 2.6 ;
        RECT 1.455 2.44 1.615 2.99 ;
        RECT 2.56 2.44 2.92 2.6 ;
        RECT 2.76 2.44 3.165 2.6 ;
        RECT 3.005 2.44 3.185 2.6 ;
        RECT 3.025 2.44 3.185 2.99 ;
        RECT 1.055 2.415 1.345 2.625 ;
        RECT 2.495 2.415 2.785 2.625 ;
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
        RECT 2.72 2.44 2.76 2.6 ;
        RECT 2.72 2.44 2.76 2.6 ;
        RECT 2.92 2.44 3.005 2.6 ;
        RECT 2.92 2.44 3.025 2.6 ;
        RECT 2.92 2.44 3.005 2.6 ;
        RECT 2.92 2.44 3.025 2.6 ;
        RECT 2.92 2.44 3.005 2.6 ;
        RECT 2.92 2.44 3.025 2.6 ;
        RECT 1.28 0.76 1.345 0.92 ;
        RECT 1.345 2.44 1.455 2.625 ;
        RECT 2.92 2.44 3.005 2.6 ;
        RECT 2.92 2.44 3.025 2.6 ;
        RECT 1.03 2.02 1.29 2.18 ;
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
        RECT 0.64 2.02 0.8 2.18 ;
        RECT 1.08 2.02 1.24 2.18 ;
        RECT 1.12 2.02 1.28 2.18 ;
        RECT 1.345 2.02 1.505 2.18 ;
        RECT 1.455 2.02 1.615 2.18 ;
        RECT 1.6 2.02 1.76 2.18 ;
        RECT 1.61 1.6 1.77 1.76 ;
        RECT 1.61 2.02 1.77 2.18 ;
        RECT 1.965 1.6 2.125 1.76 ;
        RECT 2.08 1.6 2.24 1.76 ;
        RECT 2.23 1.6 2.39 1.76 ;
        RECT 0.175 0.34 0.335 0.92 ;
        RECT 0.175 0.76 0.6 0.92 ;
        RECT 0.175 2.02 0.335 2.6 ;
        RECT 0.175 2.44 0.335 2.99 ;
        RECT 0.44 0.76 0.8 0.92 ;
        RECT 0.175 2.02 0.6 2.18 ;
        RECT 0.575 0.735 0.865 0.945 ;
        RECT 0.44 2.02 0.8 2.18 ;
        RECT 0.64 2.02 1.24 2.18 ;
        RECT 1.08 2.02 1.28 2.18 ;
        RECT 1.12 2.02 1.505 2.18 ;
        RECT 1.345 2.02 1.615 2.18 ;
        RECT 1.455 2.02 1.76 2.18 ;
        RECT 1.6 2.02 1.77 2.18 ;
        RECT 1.61 1.6 2.125 1.76 ;
        RECT 1.61 1.6 1.77 2.18 ;
        RECT 1.965 1.6 2.24 1.76 ;
        RECT 2.08 1.6 2.39 1.76 ;
        RECT 0.575 1.995 0.865 2.205 ;
        RECT 1.29 2.02 1.345 2.18 ;
        RECT 1.29 2.02 1.455 2.18 ;
        RECT 1.29 2.02 1.345 2.18 ;
        RECT 1.29 2.02 1.455 2.18 ;
        RECT 0.865 2.02 1.03 2.18 ;
        RECT 2.125 1.6 2.18 1.76 ;
        RECT 2.125 1.6 2.18 1.76 ;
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
        RECT 1.24 2.02 1.345 2.18 ;
        RECT 1.24 2.02 1.345 2.18 ;
        RECT 1.28 2.02 1.345 2.18 ;
        RECT 1.28 2.02 1.455 2.18 ;
        RECT 1.28 2.02 1.345 2.18 ;
        RECT 1.28 2.02 1.455 2.18 ;
        RECT 1.505 2.02 1.6 2.18 ;
        RECT 1.505 2.02 1.61 2.18 ;
        RECT 1.24 2.02 1.345 2.18 ;
        RECT 1.28 2.02 1.345 2.18 ;
        RECT 1.505 2.02 1.6 2.18 ;
        RECT 1.505 2.02 1.61 2.18 ;
        RECT 1.28 2.02 1.455 2.18 ;
        RECT 1.505 2.02 1.6 2.18 ;
        RECT 1.505 2.02 1.61 2.18 ;
        RECT 2.125 1.6 2.23 1.76 ;
        RECT 2.125 1.6 2.23 1.76 ;
        RECT 0.335 0.76 0.44 0.92 ;
        RECT 0.335 2.02 0.44 2.18 ;
        RECT 0.6 2.02 0.64 2.18 ;
        RECT 1.24 2.02 1.345 2.18 ;
        RECT 1.28 2.02 1.345 2.18 ;
        RECT 1.28 2.02 1.455 2.18 ;
        RECT 1.505 2.02 1.6 2.18 ;
        RECT 1.505 2.02 1.61 2.18 ;
        RECT 1.56 1.18 1.82 1.34 ;
        RECT 5.73 1.18 5.99 1.34 ;
        RECT 4.825 0.34 5.085 0.5 ;
        RECT 4.825 2.83 5.085 2.99 ;
        RECT 1.6 1.18 1.76 1.34 ;
        RECT 1.61 1.18 1.77 1.34 ;
        RECT 4.48 0.76 4.64 0.92 ;
        RECT 4.875 0.34 5.035 0.5 ;
        RECT 4.875 0.76 5.035 0.92 ;
        RECT 4.875 2.44 5.035 2.6 ;
        RECT 4.875 2.83 5.035 2.99 ;
        RECT 4.96 0.76 5.12 0.92 ;
        RECT 4.96 1.18 5.12 1.34 ;
        RECT 4.96 2.44 5.12 2.6 ;
        RECT 5.14 1.18 5.3 1.34 ;
        RECT 5.14 2.44 5.3 2.6 ;
        RECT 5.44 1.18 5.6 1.34 ;
        RECT 5.44 2.02 5.6 2.18 ;
        RECT 5.44 2.44 5.6 2.6 ;
        RECT 5.78 1.18 5.94 1.34 ;
        RECT 5.78 1.6 5.94 1.76 ;
        RECT 5.78 2.02 5.94 2.18 ;
        RECT 1.6 1.18 1.77 1.34 ;
        RECT 4.415 0.735 4.705 0.945 ;
        RECT 4.875 0.34 5.035 0.92 ;
        RECT 4.48 0.76 5.035 0.92 ;
        RECT 4.875 0.76 5.12 0.92 ;
        RECT 4.875 2.44 5.035 2.99 ;
        RECT 4.96 0.76 5.12 1.34 ;
        RECT 4.96 1.18 5.3 1.34 ;
        RECT 4.875 2.44 5.12 2.6 ;
        RECT 5.14 1.18 5.6 1.34 ;
        RECT 4.96 2.44 5.3 2.6 ;
        RECT 5.44 1.18 5.94 1.34 ;
        RECT 5.44 2.02 5.6 2.6 ;
        RECT 5.14 2.44 5.6 2.6 ;
        RECT 5.78 1.18 5.94 1.76 ;
        RECT 5.78 1.6 5.94 2.18 ;
        RECT 5.44 2.02 5.94 2.18 ;
        RECT 1.535 1.155 1.825 1.365 ;
        RECT 5.6 1.18 5.73 1.34 ;
        RECT 5.6 1.18 5.73 1.34 ;
        RECT 4.705 0.76 4.875 0.92 ;
        RECT 5.035 2.44 5.14 2.6 ;
        RECT 5.035 2.44 5.14 2.6 ;
        RECT 5.12 1.18 5.14 1.34 ;
        RECT 5.12 1.18 5.14 1.34 ;
        RECT 5.12 2.44 5.14 2.6 ;
        RECT 5.12 2.44 5.14 2.6 ;
        RECT 5.3 1.18 5.44 1.34 ;
        RECT 5.12 1.18 5.14 1.34 ;
        RECT 5.3 1.18 5.44 1.34 ;
        RECT 5.3 2.44 5.44 2.6 ;
        RECT 5.035 2.44 5.14 2.6 ;
        RECT 5.12 2.44 5.14 2.6 ;
        RECT 5.3 2.44 5.44 2.6 ;
        RECT 5.3 1.18 5.44 1.34 ;
        RECT 5.3 2.44 5.44 2.6 ;
        RECT 4.705 0.735 4.875 0.92 ;
        RECT 4.705 0.76 4.875 0.92 ;
        RECT 5.035 2.44 5.14 2.6 ;
        RECT 5.12 1.18 5.14 1.34 ;
        RECT 5.3 1.18 5.44 1.34 ;
        RECT 5.12 2.44 5.14 2.6 ;
        RECT 5.3 2.44 5.44 2.6 ;
        RECT 1.535 1.155 1.965 1.365 ;
        RECT 2.71 1.18 2.97 1.34 ;
        RECT 2.955 0.34 3.215 0.5 ;
        RECT 4.315 2.83 4.575 2.99 ;
        RECT 2.76 1.18 2.92 1.34 ;
        RECT 3.005 0.34 3.165 0.5 ;
        RECT 3.005 0.76 3.165 0.92 ;
        RECT 3.005 1.18 3.165 1.34 ;
        RECT 3.025 1.18 3.185 1.34 ;
        RECT 3.04 1.18 3.2 1.34 ;
        RECT 3.27 1.18 3.43 1.34 ;
        RECT 3.52 1.18 3.68 1.34 ;
        RECT 3.685 1.18 3.845 1.34 ;
        RECT 3.685 1.6 3.845 1.76 ;
        RECT 4 1.6 4.16 1.76 ;
        RECT 4.1 1.6 4.26 1.76 ;
        RECT 4.1 2.02 4.26 2.18 ;
        RECT 4.365 2.02 4.525 2.18 ;
        RECT 4.365 2.44 4.525 2.6 ;
        RECT 4.365 2.83 4.525 2.99 ;
        RECT 3.005 0.34 3.165 0.92 ;
        RECT 3.005 0.76 3.165 1.34 ;
        RECT 2.76 1.18 3.165 1.34 ;
        RECT 3.005 1.18 3.185 1.34 ;
        RECT 3.025 1.18 3.2 1.34 ;
        RECT 3.04 1.18 3.43 1.34 ;
        RECT 3.27 1.18 3.68 1.34 ;
        RECT 3.52 1.18 3.845 1.34 ;
        RECT 3.685 1.18 3.845 1.76 ;
        RECT 3.685 1.6 4.16 1.76 ;
        RECT 4 1.6 4.26 1.76 ;
        RECT 4.1 1.6 4.26 2.18 ;
        RECT 4.1 2.02 4.525 2.18 ;
        RECT 4.365 2.02 4.525 2.6 ;
        RECT 4.365 2.44 4.525 2.99 ;
        RECT 2.97 1.18 3.005 1.34 ;
        RECT 2.97 1.18 3.025 1.34 ;
        RECT 2.97 1.18 3.04 1.34 ;
        RECT 2.97 1.18 3.005 1.34 ;
        RECT 2.97 1.18 3.005 1.34 ;
        RECT 2.97 1.18 3.025 1.34 ;
        RECT 2.97 1.18 3.04 1.34 ;
        RECT 2.92 1.18 3.005 1.34 ;
        RECT 2.92 1.18 3.025 1.34 ;
        RECT 2.92 1.18 3.04 1.34 ;
        RECT 2.92 1.18 3.005 1.34 ;
        RECT 2.92 1.18 3.005 1.34 ;
        RECT 2.92 1.18 3.025 1.34 ;
        RECT 2.92 1.18 3.04 1.34 ;
        RECT 3.165 1.18 3.27 1.34 ;
        RECT 3.165 1.18 3.27 1.34 ;
        RECT 3.185 1.18 3.27 1.34 ;
        RECT 3.185 1.18 3.27 1.34 ;
        RECT 3.2 1.18 3.27 1.34 ;
        RECT 3.2 1.18 3.27 1.34 ;
        RECT 3.43 1.18 3.52 1.34 ;
        RECT 3.165 1.18 3.27 1.34 ;
        RECT 3.165 1.18 3.27 1.34 ;
        RECT 3.185 1.18 3.27 1.34 ;
        RECT 3.2 1.18 3.27 1.34 ;
        RECT 3.43 1.18 3.52 1.34 ;
        RECT 3.68 1.18 3.685 1.34 ;
        RECT 3.43 1.18 3.52 1.34 ;
        RECT 3.68 1.18 3.685 1.34 ;
        RECT 3.68 1.18 3.685 1.34 ;
        RECT 3.845 1.6 4 1.76 ;
        RECT 3.845 1.6 4 1.76 ;
        RECT 3.845 1.6 4 1.76 ;
        RECT 4.26 2.02 4.365 2.18 ;
        RECT 4.26 2.02 4.365 2.18 ;
        RECT 4.26 2.02 4.365 2.18 ;
        RECT 3.165 1.18 3.27 1.34 ;
        RECT 3.165 1.18 3.27 1.34 ;
        RECT 3.185 1.18 3.27 1.34 ;
        RECT 3.2 1.18 3.27 1.34 ;
        RECT 3.43 1.18 3.52 1.34 ;
        RECT 3.68 1.18 3.685 1.34 ;
        RECT 3.845 1.6 4 1.76 ;
        RECT 4.26 2.02 4.365 2.18 ;
        RECT 3.635 2.44 3.895 2.6 ;
        RECT 7.885 2.83 8.145 2.99 ;
        RECT 10.125 0.34 10.385 0.5 ;
        RECT 3.52 2.44 3.68 2.6 ;
        RECT 3.685 2.44 3.845 2.6 ;
        RECT 7.84 2.44 8 2.6 ;
        RECT 7.935 2.44 8.095 2.6 ;
        RECT 7.935 2.83 8.095 2.99 ;
        RECT 10.175 0.34 10.335 0.5 ;
        RECT 10.175 0.76 10.335 0.92 ;
        RECT 10.24 0.76 10.4 0.92 ;
        RECT 3.52 2.44 3.845 2.6 ;
        RECT 7.775 2.415 8.065 2.625 ;
        RECT 7.84 2.44 8.095 2.6 ;
        RECT 7.935 2.44 8.095 2.99 ;
        RECT 10.175 0.34 10.335 0.92 ;
        RECT 10.175 0.76 10.4 0.92 ;
        RECT 3.455 2.415 3.745 2.625 ;
        RECT 10.175 0.735 10.465 0.945 ;
        RECT 3.68 2.44 3.685 2.6 ;
        RECT 3.52 2.44 3.93 2.6 ;
        RECT 4.05 1.18 4.31 1.34 ;
        RECT 5.09 1.6 5.35 1.76 ;
        RECT 5.995 0.34 6.255 0.5 ;
        RECT 6.105 2.83 6.365 2.99 ;
        RECT 4.1 1.18 4.26 1.34 ;
        RECT 4.365 1.18 4.525 1.34 ;
        RECT 4.48 1.18 4.64 1.34 ;
        RECT 4.48 1.6 4.64 1.76 ;
        RECT 4.875 1.6 5.035 1.76 ;
        RECT 4.96 1.6 5.12 1.76 ;
        RECT 4.96 2.02 5.12 2.18 ;
        RECT 5.14 1.6 5.3 1.76 ;
        RECT 5.92 0.76 6.08 0.92 ;
        RECT 5.92 2.44 6.08 2.6 ;
        RECT 6.045 0.34 6.205 0.5 ;
        RECT 6.045 0.76 6.205 0.92 ;
        RECT 6.045 2.44 6.205 2.6 ;
        RECT 6.155 2.44 6.315 2.6 ;
        RECT 6.155 2.83 6.315 2.99 ;
        RECT 4.1 1.18 4.525 1.34 ;
        RECT 4.365 1.18 4.64 1.34 ;
        RECT 4.48 1.18 4.64 1.76 ;
        RECT 4.48 1.6 5.035 1.76 ;
        RECT 4.875 1.6 5.12 1.76 ;
        RECT 4.96 1.6 5.12 2.18 ;
        RECT 4.96 1.6 5.3 1.76 ;
        RECT 4.895 1.995 5.185 2.205 ;
        RECT 5.855 0.735 6.145 0.945 ;
        RECT 5.92 2.44 6.205 2.6 ;
        RECT 6.045 0.34 6.205 0.92 ;
        RECT 5.92 0.76 6.205 0.92 ;
        RECT 6.045 2.44 6.315 2.6 ;
        RECT 6.155 2.44 6.315 2.99 ;
        RECT 4.415 1.155 4.705 1.365 ;
        RECT 5.855 2.415 6.145 2.625 ;
        RECT 4.31 1.18 4.365 1.34 ;
        RECT 4.31 1.18 4.48 1.34 ;
        RECT 4.31 1.18 4.365 1.34 ;
        RECT 4.31 1.18 4.48 1.34 ;
        RECT 4.31 1.18 4.415 1.34 ;
        RECT 5.035 1.6 5.09 1.76 ;
        RECT 5.035 1.6 5.09 1.76 ;
        RECT 4.26 1.18 4.365 1.34 ;
        RECT 4.26 1.18 4.365 1.34 ;
        RECT 4.26 1.18 4.415 1.34 ;
        RECT 5.035 1.6 5.14 1.76 ;
        RECT 5.12 1.6 5.14 1.76 ;
        RECT 5.035 1.6 5.14 1.76 ;
        RECT 5.12 1.6 5.14 1.76 ;
        RECT 5.12 1.6 5.14 1.76 ;
        RECT 6.08 2.44 6.155 2.6 ;
        RECT 6.08 2.44 6.155 2.6 ;
        RECT 6.145 2.44 6.155 2.6 ;
        RECT 6.145 2.44 6.155 2.625 ;
        RECT 7.62 2.02 7.88 2.18 ;
        RECT 10.39 1.18 10.65 1.34 ;
        RECT 11.855 0.34 12.115 0.5 ;
        RECT 10.99 2.83 11.25 2.99 ;
        RECT 7.67 2.02 7.83 2.18 ;
        RECT 7.84 2.02 8 2.18 ;
        RECT 7.935 2.02 8.095 2.18 ;
        RECT 8.32 2.02 8.48 2.18 ;
        RECT 8.445 2.02 8.605 2.18 ;
        RECT 8.71 2.02 8.87 2.18 ;
        RECT 8.8 2.02 8.96 2.18 ;
        RECT 9.28 2.02 9.44 2.18 ;
        RECT 10.44 1.18 10.6 1.34 ;
        RECT 10.72 0.76 10.88 0.92 ;
        RECT 10.72 1.18 10.88 1.34 ;
        RECT 10.72 2.44 10.88 2.6 ;
        RECT 11.04 0.76 11.2 0.92 ;
        RECT 11.04 2.44 11.2 2.6 ;
        RECT 11.04 2.83 11.2 2.99 ;
        RECT 11.2 0.76 11.36 0.92 ;
        RECT 11.305 0.76 11.465 0.92 ;
        RECT 11.68 0.76 11.84 0.92 ;
        RECT 11.905 0.34 12.065 0.5 ;
        RECT 11.905 0.76 12.065 0.92 ;
        RECT 7.67 2.02 8 2.18 ;
        RECT 7.84 2.02 8.095 2.18 ;
        RECT 7.935 2.02 8.48 2.18 ;
        RECT 8.32 2.02 8.605 2.18 ;
        RECT 8.445 2.02 8.87 2.18 ;
        RECT 8.71 2.02 8.96 2.18 ;
        RECT 8.8 2.02 9.44 2.18 ;
        RECT 10.72 0.76 10.88 1.34 ;
        RECT 10.44 1.18 10.88 1.34 ;
        RECT 10.655 1.155 10.945 1.365 ;
        RECT 10.72 2.44 11.2 2.6 ;
        RECT 10.72 0.76 11.2 0.92 ;
        RECT 11.04 2.44 11.2 2.99 ;
        RECT 11.04 0.76 11.36 0.92 ;
        RECT 11.2 0.76 11.465 0.92 ;
        RECT 11.305 0.76 11.84 0.92 ;
        RECT 11.905 0.34 12.065 0.92 ;
        RECT 11.68 0.76 12.065 0.92 ;
        RECT 9.215 1.995 9.505 2.205 ;
        RECT 10.655 2.415 10.945 2.625 ;
        RECT 7.88 2.02 7.935 2.18 ;
        RECT 7.88 2.02 7.935 2.18 ;
        RECT 10.65 1.18 10.72 1.34 ;
        RECT 10.65 1.18 10.72 1.34 ;
        RECT 10.65 1.18 10.655 1.34 ;
        RECT 7.83 2.02 7.84 2.18 ;
        RECT 7.83 2.02 7.935 2.18 ;
        RECT 7.83 2.02 7.84 2.18 ;
        RECT 7.83 2.02 7.935 2.18 ;
        RECT 8.605 2.02 8.71 2.18 ;
        RECT 8.605 2.02 8.71 2.18 ;
        RECT 8.605 2.02 8.71 2.18 ;
        RECT 10.6 1.18 10.72 1.34 ;
        RECT 10.6 1.18 10.72 1.34 ;
        RECT 10.6 1.18 10.655 1.34 ;
        RECT 10.88 0.76 11.04 0.92 ;
        RECT 10.88 0.76 11.04 0.92 ;
        RECT 10.88 2.44 11.04 2.6 ;
        RECT 10.88 2.44 11.04 2.6 ;
        RECT 11.2 0.76 11.305 0.92 ;
        RECT 10.88 0.76 11.04 0.92 ;
        RECT 11.2 0.76 11.305 0.92 ;
        RECT 10.945 2.44 11.04 2.6 ;
        RECT 11.2 0.76 11.305 0.92 ;
        RECT 11.84 0.76 11.905 0.92 ;
        RECT 11.84 0.76 11.905 0.92 ;
        RECT 11.84 0.76 11.905 0.92 ;
        RECT 8.605 2.02 8.71 2.18 ;
        RECT 10.88 0.76 11.04 0.92 ;
        RECT 11.2 0.76 11.305 0.92 ;
        RECT 10.945 2.44 11.04 2.625 ;
        RECT 11.84 0.76 11.905 0.92 ;
        RECT 9.35 1.18 9.61 1.34 ;
        RECT 8.395 0.34 8.655 0.5 ;
        RECT 8.395 2.83 8.655 2.99 ;
        RECT 8.445 0.34 8.605 0.5 ;
        RECT 8.445 0.76 8.605 0.92 ;
        RECT 8.445 2.44 8.605 2.6 ;
        RECT 8.445 2.83 8.605 2.99 ;
        RECT 8.71 0.76 8.87 0.92 ;
        RECT 8.71 2.44 8.87 2.6 ;
        RECT 8.8 0.76 8.96 0.92 ;
        RECT 8.8 2.44 8.96 2.6 ;
        RECT 9.28 0.76 9.44 0.92 ;
        RECT 9.28 1.18 9.44 1.34 ;
        RECT 9.4 1.18 9.56 1.34 ;
        RECT 8.445 0.34 8.605 0.92 ;
        RECT 8.445 0.76 8.87 0.92 ;
        RECT 8.445 2.44 8.605 2.99 ;
        RECT 8.71 0.76 8.96 0.92 ;
        RECT 8.445 2.44 8.87 2.6 ;
        RECT 8.8 0.76 9.44 0.92 ;
        RECT 8.71 2.44 8.96 2.6 ;
        RECT 9.28 0.76 9.44 1.34 ;
        RECT 9.28 1.18 9.56 1.34 ;
        RECT 9.215 1.155 9.505 1.365 ;
        RECT 8.735 2.415 9.025 2.625 ;
        RECT 8.605 0.76 8.71 0.92 ;
        RECT 8.605 0.76 8.71 0.92 ;
        RECT 8.605 2.44 8.71 2.6 ;
        RECT 8.605 2.44 8.71 2.6 ;
        RECT 8.605 2.44 8.735 2.6 ;
        RECT 8.605 0.76 8.71 0.92 ;
        RECT 8.605 2.44 8.71 2.6 ;
        RECT 8.605 0.76 8.71 0.92 ;
        RECT 8.605 2.44 8.71 2.6 ;
        RECT 8.605 2.44 8.735 2.625 ;
        RECT 11.255 2.02 11.515 2.18 ;
        RECT 9.615 0.34 9.875 0.5 ;
        RECT 9.775 2.83 10.035 2.99 ;
        RECT 9.665 0.34 9.825 0.5 ;
        RECT 9.665 0.76 9.825 0.92 ;
        RECT 9.76 0.76 9.92 0.92 ;
        RECT 9.825 0.76 9.985 0.92 ;
        RECT 9.825 1.18 9.985 1.34 ;
        RECT 9.825 1.6 9.985 1.76 ;
        RECT 9.825 2.02 9.985 2.18 ;
        RECT 9.825 2.44 9.985 2.6 ;
        RECT 9.825 2.83 9.985 2.99 ;
        RECT 10.175 2.02 10.335 2.18 ;
        RECT 10.24 2.02 10.4 2.18 ;
        RECT 10.44 2.02 10.6 2.18 ;
        RECT 10.72 2.02 10.88 2.18 ;
        RECT 11.04 2.02 11.2 2.18 ;
        RECT 11.2 2.02 11.36 2.18 ;
        RECT 11.305 2.02 11.465 2.18 ;
        RECT 9.665 0.34 9.825 0.92 ;
        RECT 9.665 0.76 9.92 0.92 ;
        RECT 9.76 0.76 9.985 0.92 ;
        RECT 9.825 0.76 9.985 1.34 ;
        RECT 9.825 1.18 9.985 1.76 ;
        RECT 9.825 1.6 9.985 2.18 ;
        RECT 9.825 2.02 9.985 2.6 ;
        RECT 9.825 2.02 10.335 2.18 ;
        RECT 9.825 2.44 9.985 2.99 ;
        RECT 10.175 2.02 10.4 2.18 ;
        RECT 10.24 2.02 10.6 2.18 ;
        RECT 10.44 2.02 10.88 2.18 ;
        RECT 10.72 2.02 11.2 2.18 ;
        RECT 11.04 2.02 11.36 2.18 ;
        RECT 11.2 2.02 11.465 2.18 ;
        RECT 11.2 2.02 11.255 2.18 ;
        RECT 11.2 2.02 11.255 2.18 ;
        RECT 10.335 2.02 10.44 2.18 ;
        RECT 10.335 2.02 10.44 2.18 ;
        RECT 10.4 2.02 10.44 2.18 ;
        RECT 10.4 2.02 10.44 2.18 ;
        RECT 10.6 2.02 10.72 2.18 ;
        RECT 10.335 2.02 10.44 2.18 ;
        RECT 10.4 2.02 10.44 2.18 ;
        RECT 10.6 2.02 10.72 2.18 ;
        RECT 10.88 2.02 11.04 2.18 ;
        RECT 10.6 2.02 10.72 2.18 ;
        RECT 10.88 2.02 11.04 2.18 ;
        RECT 11.2 2.02 11.305 2.18 ;
        RECT 10.88 2.02 11.04 2.18 ;
        RECT 11.2 2.02 11.305 2.18 ;
        RECT 10.335 2.02 10.44 2.18 ;
        RECT 10.4 2.02 10.44 2.18 ;
        RECT 10.6 2.02 10.72 2.18 ;
        RECT 10.88 2.02 11.04 2.18 ;
      LAYER Metal2 ;
        RECT 1.1 1.58 1.3 1.78 ;
        RECT 1.1 2 1.3 2.2 ;
        RECT 1.1 2.42 1.3 2.62 ;
        RECT 1.58 2.42 1.78 2.62 ;
        RECT 2.06 2.42 2.26 2.62 ;
        RECT 2.54 2.42 2.74 2.62 ;
        RECT 1.055 1.58 1.345 1.78 ;
        RECT 1.1 1.58 1.3 2.2 ;
        RECT 1.1 2 1.3 2.62 ;
        RECT 1.055 2.42 1.345 2.62 ;
        RECT 1.1 2.42 1.78 2.62 ;
        RECT 1.58 2.42 2.26 2.62 ;
        RECT 2.06 2.42 2.74 2.62 ;
        RECT 2.495 2.42 2.785 2.62 ;
        RECT 0.62 0.74 0.82 0.94 ;
        RECT 0.62 1.16 0.82 1.36 ;
        RECT 0.62 1.58 0.82 1.78 ;
        RECT 0.62 2 0.82 2.2 ;
        RECT 0.575 0.74 0.865 0.94 ;
        RECT 0.62 0.74 0.82 1.36 ;
        RECT 0.62 1.16 0.82 1.78 ;
        RECT 0.62 1.58 0.82 2.2 ;
        RECT 0.575 2 0.865 2.2 ;
        RECT 1.58 0.32 1.78 0.52 ;
        RECT 1.58 0.74 1.78 0.94 ;
        RECT 1.58 1.16 1.78 1.36 ;
        RECT 2.06 0.32 2.26 0.52 ;
        RECT 2.54 0.32 2.74 0.52 ;
        RECT 3.02 0.32 3.22 0.52 ;
        RECT 3.5 0.32 3.7 0.52 ;
        RECT 3.98 0.32 4.18 0.52 ;
        RECT 4.46 0.32 4.66 0.52 ;
        RECT 4.46 0.74 4.66 0.94 ;
        RECT 4.415 0.74 4.705 0.94 ;
        RECT 1.58 0.32 1.78 0.94 ;
        RECT 1.58 0.74 1.78 1.36 ;
        RECT 1.535 1.16 1.825 1.36 ;
        RECT 1.58 0.32 2.26 0.52 ;
        RECT 2.06 0.32 2.74 0.52 ;
        RECT 2.54 0.32 3.22 0.52 ;
        RECT 3.02 0.32 3.7 0.52 ;
        RECT 3.5 0.32 4.18 0.52 ;
        RECT 3.98 0.32 4.66 0.52 ;
        RECT 4.46 0.32 4.66 0.94 ;
        RECT 3.5 2.42 3.7 2.62 ;
        RECT 3.98 2.42 4.18 2.62 ;
        RECT 4.46 2.42 4.66 2.62 ;
        RECT 4.46 2.84 4.66 3.04 ;
        RECT 4.94 2.84 5.14 3.04 ;
        RECT 5.42 2.84 5.62 3.04 ;
        RECT 5.9 2.84 6.1 3.04 ;
        RECT 6.38 2.84 6.58 3.04 ;
        RECT 6.86 2.84 7.06 3.04 ;
        RECT 7.34 2.84 7.54 3.04 ;
        RECT 7.82 0.74 8.02 0.94 ;
        RECT 7.82 1.16 8.02 1.36 ;
        RECT 7.82 1.58 8.02 1.78 ;
        RECT 7.82 2 8.02 2.2 ;
        RECT 7.82 2.42 8.02 2.62 ;
        RECT 7.82 2.84 8.02 3.04 ;
        RECT 8.3 0.74 8.5 0.94 ;
        RECT 8.78 0.74 8.98 0.94 ;
        RECT 9.26 0.74 9.46 0.94 ;
        RECT 9.74 0.74 9.94 0.94 ;
        RECT 10.22 0.74 10.42 0.94 ;
        RECT 7.775 2.42 8.065 2.62 ;
        RECT 3.455 2.42 3.745 2.62 ;
        RECT 3.5 2.42 4.18 2.62 ;
        RECT 3.98 2.42 4.66 2.62 ;
        RECT 4.46 2.42 4.66 3.04 ;
        RECT 4.46 2.84 5.14 3.04 ;
        RECT 4.94 2.84 5.62 3.04 ;
        RECT 5.42 2.84 6.1 3.04 ;
        RECT 5.9 2.84 6.58 3.04 ;
        RECT 6.38 2.84 7.06 3.04 ;
        RECT 6.86 2.84 7.54 3.04 ;
        RECT 7.82 0.74 8.5 0.94 ;
        RECT 7.82 0.74 8.02 1.36 ;
        RECT 7.82 1.16 8.02 1.78 ;
        RECT 7.82 1.58 8.02 2.2 ;
        RECT 7.82 2 8.02 2.62 ;
        RECT 7.82 2.42 8.02 3.04 ;
        RECT 7.34 2.84 8.02 3.04 ;
        RECT 8.3 0.74 8.98 0.94 ;
        RECT 8.78 0.74 9.46 0.94 ;
        RECT 9.26 0.74 9.94 0.94 ;
        RECT 9.74 0.74 10.42 0.94 ;
        RECT 10.175 0.74 10.465 0.94 ;
        RECT 4.46 1.16 4.66 1.36 ;
        RECT 4.94 0.74 5.14 0.94 ;
        RECT 4.94 1.16 5.14 1.36 ;
        RECT 4.94 2 5.14 2.2 ;
        RECT 4.94 2.42 5.14 2.62 ;
        RECT 5.42 0.74 5.62 0.94 ;
        RECT 5.42 2.42 5.62 2.62 ;
        RECT 5.9 0.74 6.1 0.94 ;
        RECT 5.9 2.42 6.1 2.62 ;
        RECT 4.895 2 5.185 2.2 ;
        RECT 5.855 0.74 6.145 0.94 ;
        RECT 4.415 1.16 4.705 1.36 ;
        RECT 4.94 0.74 5.14 1.36 ;
        RECT 4.46 1.16 5.14 1.36 ;
        RECT 4.94 2 5.14 2.62 ;
        RECT 4.94 2.42 5.62 2.62 ;
        RECT 4.94 0.74 5.62 0.94 ;
        RECT 5.42 2.42 6.1 2.62 ;
        RECT 5.42 0.74 6.1 0.94 ;
        RECT 5.855 2.42 6.145 2.62 ;
        RECT 9.26 2 9.46 2.2 ;
        RECT 9.74 2 9.94 2.2 ;
        RECT 10.22 2 10.42 2.2 ;
        RECT 10.7 1.16 10.9 1.36 ;
        RECT 10.7 1.58 10.9 1.78 ;
        RECT 10.7 2 10.9 2.2 ;
        RECT 10.7 2.42 10.9 2.62 ;
        RECT 10.655 1.16 10.945 1.36 ;
        RECT 9.215 2 9.505 2.2 ;
        RECT 9.26 2 9.94 2.2 ;
        RECT 9.74 2 10.42 2.2 ;
        RECT 10.7 1.16 10.9 1.78 ;
        RECT 10.7 1.58 10.9 2.2 ;
        RECT 10.22 2 10.9 2.2 ;
        RECT 10.7 2 10.9 2.62 ;
        RECT 10.655 2.42 10.945 2.62 ;
        RECT 8.78 1.58 8.98 1.78 ;
        RECT 8.78 2 8.98 2.2 ;
        RECT 8.78 2.42 8.98 2.62 ;
        RECT 9.26 1.16 9.46 1.36 ;
        RECT 9.26 1.58 9.46 1.78 ;
        RECT 9.215 1.16 9.505 1.36 ;
        RECT 8.78 1.58 8.98 2.2 ;
        RECT 8.78 2 8.98 2.62 ;
        RECT 8.735 2.42 9.025 2.62 ;
        RECT 9.26 1.16 9.46 1.78 ;
        RECT 8.78 1.58 9.46 1.78 ;
  END
END DDFF_ELM_NAND2

END LIBRARY
