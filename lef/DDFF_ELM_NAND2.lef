# DDFF_ELM_NAND2.lef  written by muster.views.lef from the generated layout
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO DDFF_ELM_NAND2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN DDFF_ELM_NAND2 0 0 ;
  SIZE 12.96 BY 3.36 ;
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
        RECT 6.88 2.02 7.04 2.18 ;
        RECT 7.14 2.02 7.3 2.18 ;
        RECT 7.36 2.02 7.52 2.18 ;
        RECT 6.725 2.02 7.04 2.18 ;
        RECT 6.88 2.02 7.3 2.18 ;
        RECT 7.14 2.02 7.52 2.18 ;
        RECT 6.815 1.995 7.585 2.205 ;
        RECT 7.055 1.995 7.345 2.205 ;
        RECT 6.935 2.02 7.055 2.18 ;
        RECT 6.885 2.02 7.055 2.18 ;
        RECT 7.04 2.02 7.14 2.18 ;
        RECT 7.04 2.02 7.14 2.18 ;
        RECT 7.04 2.02 7.055 2.18 ;
        RECT 7.3 2.02 7.36 2.18 ;
        RECT 7.04 2.02 7.14 2.18 ;
        RECT 7.3 2.02 7.36 2.18 ;
        RECT 7.345 2.02 7.36 2.18 ;
        RECT 7.04 2.02 7.14 2.18 ;
        RECT 7.04 2.02 7.055 2.18 ;
      LAYER Metal2 ;
        RECT 6.84 2 7.56 2.2 ;
    END
  END B
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.22 1.6 3.48 1.76 ;
        RECT 7.09 1.18 7.35 1.34 ;
        RECT 9.78 1.6 10.04 1.76 ;
        RECT 3.27 1.6 3.43 1.76 ;
        RECT 3.52 1.6 3.68 1.76 ;
        RECT 3.685 1.6 3.845 1.76 ;
        RECT 4 1.6 4.16 1.76 ;
        RECT 6.88 0.76 7.04 0.92 ;
        RECT 7.14 0.76 7.3 0.92 ;
        RECT 7.14 1.18 7.3 1.34 ;
        RECT 7.36 1.18 7.52 1.34 ;
        RECT 7.36 1.6 7.52 1.76 ;
        RECT 7.78 1.6 7.94 1.76 ;
        RECT 7.84 1.6 8 1.76 ;
        RECT 8.155 1.6 8.315 1.76 ;
        RECT 8.32 1.6 8.48 1.76 ;
        RECT 8.47 1.6 8.63 1.76 ;
        RECT 8.8 1.6 8.96 1.76 ;
        RECT 8.895 1.6 9.055 1.76 ;
        RECT 9.28 1.6 9.44 1.76 ;
        RECT 9.405 1.6 9.565 1.76 ;
        RECT 9.455 1.6 9.615 1.76 ;
        RECT 9.76 1.6 9.92 1.76 ;
        RECT 9.83 1.6 9.99 1.76 ;
        RECT 3.27 1.6 3.68 1.76 ;
        RECT 3.52 1.6 3.845 1.76 ;
        RECT 3.455 1.575 3.745 1.785 ;
        RECT 3.685 1.6 4.16 1.76 ;
        RECT 6.88 0.76 7.3 0.92 ;
        RECT 7.14 0.76 7.3 1.34 ;
        RECT 7.14 1.18 7.52 1.34 ;
        RECT 7.36 1.18 7.52 1.76 ;
        RECT 7.36 1.6 7.94 1.76 ;
        RECT 7.78 1.6 8 1.76 ;
        RECT 7.84 1.6 8.315 1.76 ;
        RECT 8.155 1.6 8.48 1.76 ;
        RECT 8.32 1.6 8.63 1.76 ;
        RECT 8.47 1.6 8.96 1.76 ;
        RECT 8.8 1.6 9.055 1.76 ;
        RECT 8.895 1.6 9.44 1.76 ;
        RECT 9.28 1.6 9.565 1.76 ;
        RECT 9.405 1.6 9.615 1.76 ;
        RECT 9.455 1.6 9.92 1.76 ;
        RECT 9.76 1.6 9.99 1.76 ;
        RECT 6.815 0.735 7.105 0.945 ;
        RECT 3.455 1.575 4.225 1.785 ;
        RECT 3.48 1.6 3.52 1.76 ;
        RECT 3.48 1.6 3.52 1.76 ;
        RECT 7.35 1.18 7.36 1.34 ;
        RECT 7.35 1.18 7.36 1.34 ;
        RECT 9.615 1.6 9.78 1.76 ;
        RECT 9.615 1.6 9.78 1.76 ;
        RECT 3.43 1.6 3.52 1.76 ;
        RECT 3.43 1.6 3.52 1.76 ;
        RECT 3.43 1.6 3.455 1.76 ;
        RECT 3.43 1.6 3.455 1.76 ;
        RECT 3.68 1.6 3.685 1.76 ;
        RECT 3.68 1.6 3.685 1.76 ;
        RECT 3.845 1.6 4 1.76 ;
        RECT 3.68 1.6 3.685 1.76 ;
        RECT 3.845 1.6 4 1.76 ;
        RECT 7.04 0.76 7.14 0.92 ;
        RECT 7.04 0.76 7.14 0.92 ;
        RECT 7.105 0.76 7.14 0.92 ;
        RECT 7.3 1.18 7.36 1.34 ;
        RECT 7.3 1.18 7.36 1.34 ;
        RECT 7.3 1.18 7.36 1.34 ;
        RECT 8 1.6 8.155 1.76 ;
        RECT 8 1.6 8.155 1.76 ;
        RECT 8.315 1.6 8.32 1.76 ;
        RECT 8.315 1.6 8.47 1.76 ;
        RECT 8 1.6 8.155 1.76 ;
        RECT 8.315 1.6 8.32 1.76 ;
        RECT 8.315 1.6 8.47 1.76 ;
        RECT 8.315 1.6 8.32 1.76 ;
        RECT 8.63 1.6 8.8 1.76 ;
        RECT 8.315 1.6 8.47 1.76 ;
        RECT 8.63 1.6 8.8 1.76 ;
        RECT 8.63 1.6 8.8 1.76 ;
        RECT 9.44 1.6 9.455 1.76 ;
        RECT 9.44 1.6 9.455 1.76 ;
        RECT 9.615 1.6 9.76 1.76 ;
        RECT 9.44 1.6 9.455 1.76 ;
        RECT 9.615 1.6 9.76 1.76 ;
        RECT 9.615 1.6 9.76 1.76 ;
        RECT 3.68 1.6 3.685 1.76 ;
        RECT 7.3 1.18 7.36 1.34 ;
        RECT 7.105 0.76 7.14 0.945 ;
        RECT 8 1.6 8.155 1.76 ;
        RECT 8.315 1.6 8.32 1.76 ;
        RECT 8.315 1.6 8.47 1.76 ;
        RECT 8.63 1.6 8.8 1.76 ;
        RECT 9.44 1.6 9.455 1.76 ;
        RECT 9.615 1.6 9.76 1.76 ;
      LAYER Metal2 ;
        RECT 3.5 1.16 3.7 1.36 ;
        RECT 3.5 1.58 3.7 1.78 ;
        RECT 3.98 1.16 4.18 1.36 ;
        RECT 4.46 1.16 4.66 1.36 ;
        RECT 4.94 0.32 5.14 0.52 ;
        RECT 4.94 0.74 5.14 0.94 ;
        RECT 4.94 1.16 5.14 1.36 ;
        RECT 5.42 0.32 5.62 0.52 ;
        RECT 5.9 0.32 6.1 0.52 ;
        RECT 6.38 0.32 6.58 0.52 ;
        RECT 6.38 0.74 6.58 0.94 ;
        RECT 6.86 0.74 7.06 0.94 ;
        RECT 3.455 1.58 3.745 1.78 ;
        RECT 3.5 1.16 4.18 1.36 ;
        RECT 3.5 1.16 3.7 1.78 ;
        RECT 3.98 1.16 4.66 1.36 ;
        RECT 4.46 1.16 5.14 1.36 ;
        RECT 4.94 0.32 5.62 0.52 ;
        RECT 4.94 0.32 5.14 0.94 ;
        RECT 4.94 0.74 5.14 1.36 ;
        RECT 5.42 0.32 6.1 0.52 ;
        RECT 5.9 0.32 6.58 0.52 ;
        RECT 6.38 0.32 6.58 0.94 ;
        RECT 6.38 0.74 7.06 0.94 ;
        RECT 6.815 0.74 7.105 0.94 ;
        RECT 3.48 1.58 4.2 1.78 ;
    END
  END CLK
  PIN QN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.445 0.34 2.705 0.5 ;
        RECT 1.915 2.83 2.175 2.99 ;
        RECT 1.965 2.44 2.125 2.6 ;
        RECT 1.965 2.83 2.125 2.99 ;
        RECT 2.08 0.76 2.24 0.92 ;
        RECT 2.08 2.44 2.24 2.6 ;
        RECT 2.23 0.76 2.39 0.92 ;
        RECT 2.495 0.34 2.655 0.5 ;
        RECT 2.495 0.76 2.655 0.92 ;
        RECT 2.56 0.76 2.72 0.92 ;
        RECT 1.965 2.44 2.125 2.99 ;
        RECT 2.08 0.76 2.39 0.92 ;
        RECT 1.965 2.44 2.24 2.6 ;
        RECT 2.08 0.76 2.39 0.92 ;
        RECT 2.23 0.76 2.655 0.92 ;
        RECT 2.495 0.34 2.655 0.92 ;
        RECT 2.23 0.76 2.655 0.92 ;
        RECT 2.495 0.76 2.72 0.92 ;
        RECT 2.495 0.735 2.785 0.945 ;
        RECT 2.015 2.415 2.305 2.625 ;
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
        RECT 2.06 2.42 2.26 2.62 ;
        RECT 2.54 0.74 2.74 0.94 ;
        RECT 2.54 1.16 2.74 1.36 ;
        RECT 2.54 1.58 2.74 1.78 ;
        RECT 2.54 2 2.74 2.2 ;
        RECT 2.54 2.42 2.74 2.62 ;
        RECT 2.495 0.74 2.785 0.94 ;
        RECT 2.015 2.42 2.305 2.62 ;
        RECT 2.54 0.74 2.74 1.36 ;
        RECT 2.54 1.16 2.74 1.78 ;
        RECT 2.54 1.58 2.74 2.2 ;
        RECT 2.54 2 2.74 2.62 ;
        RECT 2.06 2.42 2.74 2.62 ;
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
        RECT 10.155 2.83 10.415 2.99 ;
        RECT 10.155 2.83 10.415 3.36 ;
        RECT 11.615 2.83 11.875 2.99 ;
        RECT 11.615 2.83 11.875 3.36 ;
        RECT 0 3.21 12.96 3.51 ;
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
        RECT 7.995 0.34 8.255 0.5 ;
        RECT 7.995 0 8.255 0.5 ;
        RECT 10.205 0.34 10.465 0.5 ;
        RECT 10.205 0 10.465 0.5 ;
        RECT 12.415 0.34 12.675 0.5 ;
        RECT 12.415 0 12.675 0.5 ;
        RECT 0 -0.15 12.96 0.15 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.39 1.6 0.65 1.76 ;
        RECT 1.295 0.34 1.555 0.5 ;
        RECT 1.405 2.83 1.665 2.99 ;
        RECT 2.975 2.83 3.235 2.99 ;
        RECT 0.44 1.6 0.6 1.76 ;
        RECT 0.64 1.6 0.8 1.76 ;
        RECT 1.08 1.6 1.24 1.76 ;
        RECT 1.12 0.76 1.28 0.92 ;
        RECT 1.12 1.6 1.28 1.76 ;
        RECT 1.12 2.02 1.28 2.18 ;
        RECT 1.345 0.34 1.505 0.5 ;
        RECT 1.345 0.76 1.505 0.92 ;
        RECT 1.345 2.02 1.505 2.18 ;
        RECT 1.455 2.02 1.615 2.18 ;
        RECT 1.455 2.44 1.615 2.6 ;
        RECT 1.455 2.83 1.615 2.99 ;
        RECT 1.6 2.02 1.76 2.18 ;
        RECT 1.61 2.02 1.77 2.18 ;
        RECT 1.965 2.02 2.125 2.18 ;
        RECT 2.08 2.02 2.24 2.18 ;
        RECT 2.23 2.02 2.39 2.18 ;
        RECT 2.495 2.02 2.655 2.18 ;
        RECT 2.56 2.02 2.72 2.18 ;
        RECT 2.76 2.02 2.92 2.18 ;
        RECT 2.76 2.44 2.92 2.6 ;
        RECT 3.005 2.44 3.165 2.6 ;
        RECT 3.025 2.44 3.185 2.6 ;
        RECT 3.025 2.83 3.185 2.99 ;
        RECT 0.44 1.6 0.8 1.76 ;
        RECT 0.64 1.6 1.24 1.76 ;
        RECT 1.055 0.735 1.345 0.945 ;
        RECT 1.08 1.6 1.28 1.76 ;
        RECT 1.12 1.6 1.28 2.18 ;
        RECT 1.12 2.02 1.505 2.18 ;
        RECT 1.345 0.34 1.505 0.92 ;
        RECT 1.12 0.76 1.505 0.92 ;
        RECT 1.345 2.02 1.615 2.18 ;
        RECT 1.455 2.02 1.615 2.6 ;
        RECT 1.455 2.02 1.76 2.18 ;
        RECT 1.455 2.44 1.615 2.99 ;
        RECT 1.6 2.02 1.77 2.18 ;
        RECT 1.61 2.02 2.125 2.18 ;
        RECT 1.965 2.02 2.24 2.18 ;
        RECT 2.08 2.02 2.39 2.18 ;
        RECT 2.23 2.02 2.655 2.18 ;
        RECT 2.495 2.02 2.72 2.18 ;
        RECT 2.56 2.02 2.92 2.18 ;
        RECT 2.76 2.02 2.92 2.6 ;
        RECT 2.76 2.44 3.165 2.6 ;
        RECT 3.005 2.44 3.185 2.6 ;
        RECT 3.025 2.44 3.185 2.99 ;
        RECT 1.055 1.575 1.345 1.785 ;
        RECT 0.6 1.6 0.64 1.76 ;
        RECT 0.6 1.6 0.64 1.76 ;
        RECT 1.28 0.76 1.345 0.92 ;
        RECT 1.28 0.76 1.345 0.92 ;
        RECT 1.28 2.02 1.345 2.18 ;
        RECT 1.28 2.02 1.455 2.18 ;
        RECT 1.28 2.02 1.345 2.18 ;
        RECT 1.28 2.02 1.455 2.18 ;
        RECT 1.28 2.02 1.455 2.18 ;
        RECT 1.505 2.02 1.6 2.18 ;
        RECT 1.505 2.02 1.61 2.18 ;
        RECT 1.28 2.02 1.345 2.18 ;
        RECT 1.505 2.02 1.6 2.18 ;
        RECT 1.505 2.02 1.61 2.18 ;
        RECT 1.28 2.02 1.455 2.18 ;
        RECT 1.505 2.02 1.6 2.18 ;
        RECT 1.505 2.02 1.61 2.18 ;
        RECT 2.125 2.02 2.23 2.18 ;
        RECT 2.125 2.02 2.23 2.18 ;
        RECT 2.39 2.02 2.495 2.18 ;
        RECT 2.39 2.02 2.56 2.18 ;
        RECT 2.125 2.02 2.23 2.18 ;
        RECT 2.39 2.02 2.495 2.18 ;
        RECT 2.39 2.02 2.56 2.18 ;
        RECT 2.655 2.02 2.76 2.18 ;
        RECT 2.39 2.02 2.495 2.18 ;
        RECT 2.655 2.02 2.76 2.18 ;
        RECT 2.72 2.02 2.76 2.18 ;
        RECT 2.39 2.02 2.56 2.18 ;
        RECT 2.72 2.02 2.76 2.18 ;
        RECT 2.655 2.02 2.76 2.18 ;
        RECT 2.72 2.02 2.76 2.18 ;
        RECT 2.92 2.44 3.005 2.6 ;
        RECT 2.92 2.44 3.025 2.6 ;
        RECT 2.92 2.44 3.005 2.6 ;
        RECT 2.92 2.44 3.025 2.6 ;
        RECT 2.92 2.44 3.005 2.6 ;
        RECT 2.92 2.44 3.025 2.6 ;
        RECT 1.28 2.02 1.345 2.18 ;
        RECT 1.28 2.02 1.455 2.18 ;
        RECT 1.28 2.02 1.455 2.18 ;
        RECT 1.505 2.02 1.6 2.18 ;
        RECT 1.505 2.02 1.61 2.18 ;
        RECT 2.125 2.02 2.23 2.18 ;
        RECT 2.39 2.02 2.495 2.18 ;
        RECT 2.39 2.02 2.56 2.18 ;
        RECT 2.655 2.02 2.76 2.18 ;
        RECT 2.72 2.02 2.76 2.18 ;
        RECT 2.92 2.44 3.005 2.6 ;
        RECT 2.92 2.44 3.025 2.6 ;
        RECT 1.03 1.18 1.29 1.34 ;
        RECT 2.18 1.6 2.44 1.76 ;
        RECT 0.125 0.34 0.385 0.5 ;
        RECT 0.125 2.83 0.385 2.99 ;
        RECT 0.175 0.34 0.335 0.5 ;
        RECT 0.175 0.76 0.335 0.92 ;
        RECT 0.175 2.44 0.335 2.6 ;
        RECT 0.175 2.83 0.335 2.99 ;
        RECT 0.44 0.76 0.6 0.92 ;
        RECT 0.44 2.44 0.6 2.6 ;
        RECT 0.64 0.76 0.8 0.92 ;
        RECT 0.64 1.18 0.8 1.34 ;
        RECT 0.64 2.44 0.8 2.6 ;
        RECT 1.08 1.18 1.24 1.34 ;
        RECT 2.08 1.6 2.24 1.76 ;
        RECT 2.23 1.6 2.39 1.76 ;
        RECT 0.175 0.34 0.335 0.92 ;
        RECT 0.175 0.76 0.6 0.92 ;
        RECT 0.175 2.44 0.335 2.99 ;
        RECT 0.44 0.76 0.8 0.92 ;
        RECT 0.175 2.44 0.6 2.6 ;
        RECT 0.64 0.76 0.8 1.34 ;
        RECT 0.64 1.18 1.24 1.34 ;
        RECT 0.575 1.155 0.865 1.365 ;
        RECT 0.44 2.44 0.8 2.6 ;
        RECT 2.08 1.6 2.39 1.76 ;
        RECT 0.575 2.415 0.865 2.625 ;
        RECT 2.015 1.575 2.305 1.785 ;
        RECT 0.865 1.18 1.03 1.34 ;
        RECT 0.335 0.76 0.44 0.92 ;
        RECT 0.335 0.76 0.44 0.92 ;
        RECT 0.335 2.44 0.44 2.6 ;
        RECT 0.335 2.44 0.44 2.6 ;
        RECT 0.6 0.76 0.64 0.92 ;
        RECT 0.335 0.76 0.44 0.92 ;
        RECT 0.6 0.76 0.64 0.92 ;
        RECT 0.6 2.44 0.64 2.6 ;
        RECT 0.335 2.44 0.44 2.6 ;
        RECT 0.6 0.76 0.64 0.92 ;
        RECT 0.6 2.44 0.64 2.6 ;
        RECT 0.335 0.76 0.44 0.92 ;
        RECT 0.6 0.76 0.64 0.92 ;
        RECT 0.335 2.44 0.44 2.6 ;
        RECT 2.08 1.6 2.49 1.76 ;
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
        RECT 4.96 2.44 5.12 2.6 ;
        RECT 5.14 0.76 5.3 0.92 ;
        RECT 5.14 2.44 5.3 2.6 ;
        RECT 5.44 0.76 5.6 0.92 ;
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
        RECT 4.96 0.76 5.3 0.92 ;
        RECT 4.875 2.44 5.12 2.6 ;
        RECT 5.14 0.76 5.6 0.92 ;
        RECT 4.96 2.44 5.3 2.6 ;
        RECT 5.44 0.76 5.6 1.34 ;
        RECT 5.44 1.18 5.94 1.34 ;
        RECT 5.44 2.02 5.6 2.6 ;
        RECT 5.14 2.44 5.6 2.6 ;
        RECT 5.78 1.18 5.94 1.76 ;
        RECT 5.78 1.6 5.94 2.18 ;
        RECT 5.44 2.02 5.94 2.18 ;
        RECT 1.535 1.155 1.825 1.365 ;
        RECT 5.6 1.18 5.73 1.34 ;
        RECT 5.6 1.18 5.73 1.34 ;
        RECT 5.035 0.76 5.14 0.92 ;
        RECT 4.705 0.76 4.875 0.92 ;
        RECT 5.035 0.76 5.14 0.92 ;
        RECT 5.035 2.44 5.14 2.6 ;
        RECT 5.035 2.44 5.14 2.6 ;
        RECT 5.12 0.76 5.14 0.92 ;
        RECT 5.12 0.76 5.14 0.92 ;
        RECT 5.12 2.44 5.14 2.6 ;
        RECT 5.12 2.44 5.14 2.6 ;
        RECT 5.3 0.76 5.44 0.92 ;
        RECT 5.035 0.76 5.14 0.92 ;
        RECT 5.035 0.76 5.14 0.92 ;
        RECT 5.12 0.76 5.14 0.92 ;
        RECT 5.3 0.76 5.44 0.92 ;
        RECT 5.3 2.44 5.44 2.6 ;
        RECT 5.035 2.44 5.14 2.6 ;
        RECT 5.12 2.44 5.14 2.6 ;
        RECT 5.3 2.44 5.44 2.6 ;
        RECT 5.3 0.76 5.44 0.92 ;
        RECT 5.3 2.44 5.44 2.6 ;
        RECT 4.705 0.735 4.875 0.92 ;
        RECT 4.705 0.76 4.875 0.92 ;
        RECT 5.035 0.76 5.14 0.92 ;
        RECT 5.035 0.76 5.14 0.92 ;
        RECT 5.12 0.76 5.14 0.92 ;
        RECT 5.035 2.44 5.14 2.6 ;
        RECT 5.3 0.76 5.44 0.92 ;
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
        RECT 4.365 2.44 4.525 2.6 ;
        RECT 4.365 2.83 4.525 2.99 ;
        RECT 4.48 2.02 4.64 2.18 ;
        RECT 4.48 2.44 4.64 2.6 ;
        RECT 3.005 0.34 3.165 0.92 ;
        RECT 3.005 0.76 3.165 1.34 ;
        RECT 2.76 1.18 3.165 1.34 ;
        RECT 3.005 1.18 3.185 1.34 ;
        RECT 3.025 1.18 3.2 1.34 ;
        RECT 2.975 1.155 3.265 1.365 ;
        RECT 4.365 2.44 4.525 2.99 ;
        RECT 4.48 2.02 4.64 2.6 ;
        RECT 4.365 2.44 4.64 2.6 ;
        RECT 4.415 1.995 4.705 2.205 ;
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
        RECT 3.635 2.44 3.895 2.6 ;
        RECT 8.105 2.83 8.365 2.99 ;
        RECT 8.845 0.34 9.105 0.5 ;
        RECT 3.52 2.44 3.68 2.6 ;
        RECT 3.685 2.44 3.845 2.6 ;
        RECT 8.155 2.44 8.315 2.6 ;
        RECT 8.155 2.83 8.315 2.99 ;
        RECT 8.32 2.44 8.48 2.6 ;
        RECT 8.8 0.76 8.96 0.92 ;
        RECT 8.895 0.34 9.055 0.5 ;
        RECT 8.895 0.76 9.055 0.92 ;
        RECT 3.52 2.44 3.845 2.6 ;
        RECT 8.155 2.44 8.48 2.6 ;
        RECT 8.155 2.44 8.315 2.99 ;
        RECT 8.255 2.415 8.545 2.625 ;
        RECT 8.8 0.76 9.055 0.92 ;
        RECT 8.895 0.34 9.055 0.92 ;
        RECT 3.455 2.415 3.745 2.625 ;
        RECT 8.735 0.735 9.025 0.945 ;
        RECT 3.68 2.44 3.685 2.6 ;
        RECT 8.315 2.44 8.32 2.6 ;
        RECT 8.315 2.44 8.32 2.6 ;
        RECT 3.52 2.44 3.93 2.6 ;
        RECT 4.05 1.18 4.31 1.34 ;
        RECT 5.09 1.6 5.35 1.76 ;
        RECT 5.995 0.34 6.255 0.5 ;
        RECT 6.105 2.83 6.365 2.99 ;
        RECT 4.1 1.18 4.26 1.34 ;
        RECT 4.365 1.18 4.525 1.34 ;
        RECT 4.48 1.18 4.64 1.34 ;
        RECT 4.875 1.18 5.035 1.34 ;
        RECT 4.875 1.6 5.035 1.76 ;
        RECT 4.96 1.6 5.12 1.76 ;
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
        RECT 4.48 1.18 5.035 1.34 ;
        RECT 4.875 1.18 5.035 1.76 ;
        RECT 4.875 1.6 5.12 1.76 ;
        RECT 4.96 1.6 5.3 1.76 ;
        RECT 5.855 0.735 6.145 0.945 ;
        RECT 5.92 2.44 6.205 2.6 ;
        RECT 6.045 0.34 6.205 0.92 ;
        RECT 5.92 0.76 6.205 0.92 ;
        RECT 6.045 2.44 6.315 2.6 ;
        RECT 6.155 2.44 6.315 2.99 ;
        RECT 4.895 1.575 5.185 1.785 ;
        RECT 5.855 2.415 6.145 2.625 ;
        RECT 4.31 1.18 4.365 1.34 ;
        RECT 4.31 1.18 4.48 1.34 ;
        RECT 4.31 1.18 4.365 1.34 ;
        RECT 4.31 1.18 4.48 1.34 ;
        RECT 5.035 1.6 5.09 1.76 ;
        RECT 5.035 1.6 5.09 1.76 ;
        RECT 4.26 1.18 4.365 1.34 ;
        RECT 4.26 1.18 4.365 1.34 ;
        RECT 5.035 1.6 5.14 1.76 ;
        RECT 5.12 1.6 5.14 1.76 ;
        RECT 5.035 1.6 5.14 1.76 ;
        RECT 5.12 1.6 5.14 1.76 ;
        RECT 6.08 2.44 6.155 2.6 ;
        RECT 6.08 2.44 6.155 2.6 ;
        RECT 6.145 2.44 6.155 2.6 ;
        RECT 6.145 2.44 6.155 2.625 ;
        RECT 7.73 1.18 7.99 1.34 ;
        RECT 8.42 1.18 8.68 1.34 ;
        RECT 11.565 0.34 11.825 0.5 ;
        RECT 12.365 2.83 12.625 2.99 ;
        RECT 7.78 1.18 7.94 1.34 ;
        RECT 7.84 1.18 8 1.34 ;
        RECT 8.155 1.18 8.315 1.34 ;
        RECT 8.32 1.18 8.48 1.34 ;
        RECT 8.47 1.18 8.63 1.34 ;
        RECT 8.8 1.18 8.96 1.34 ;
        RECT 8.895 1.18 9.055 1.34 ;
        RECT 9.28 1.18 9.44 1.34 ;
        RECT 9.405 1.18 9.565 1.34 ;
        RECT 9.455 1.18 9.615 1.34 ;
        RECT 9.76 1.18 9.92 1.34 ;
        RECT 9.83 1.18 9.99 1.34 ;
        RECT 10.24 1.18 10.4 1.34 ;
        RECT 10.68 1.18 10.84 1.34 ;
        RECT 10.72 1.18 10.88 1.34 ;
        RECT 11.055 1.18 11.215 1.34 ;
        RECT 11.105 1.18 11.265 1.34 ;
        RECT 11.2 1.18 11.36 1.34 ;
        RECT 11.615 0.34 11.775 0.5 ;
        RECT 11.615 0.76 11.775 0.92 ;
        RECT 11.615 1.18 11.775 1.34 ;
        RECT 11.615 1.6 11.775 1.76 ;
        RECT 11.68 1.6 11.84 1.76 ;
        RECT 12.04 1.6 12.2 1.76 ;
        RECT 12.16 1.6 12.32 1.76 ;
        RECT 12.415 1.6 12.575 1.76 ;
        RECT 12.415 2.02 12.575 2.18 ;
        RECT 12.415 2.44 12.575 2.6 ;
        RECT 12.415 2.83 12.575 2.99 ;
        RECT 7.78 1.18 8 1.34 ;
        RECT 7.84 1.18 8.315 1.34 ;
        RECT 8.155 1.18 8.48 1.34 ;
        RECT 8.32 1.18 8.63 1.34 ;
        RECT 8.47 1.18 8.96 1.34 ;
        RECT 8.8 1.18 9.055 1.34 ;
        RECT 8.895 1.18 9.44 1.34 ;
        RECT 9.28 1.18 9.565 1.34 ;
        RECT 9.405 1.18 9.615 1.34 ;
        RECT 9.455 1.18 9.92 1.34 ;
        RECT 9.76 1.18 9.99 1.34 ;
        RECT 9.83 1.18 10.4 1.34 ;
        RECT 10.24 1.18 10.84 1.34 ;
        RECT 10.68 1.18 10.88 1.34 ;
        RECT 10.72 1.18 11.215 1.34 ;
        RECT 11.055 1.18 11.265 1.34 ;
        RECT 11.105 1.18 11.36 1.34 ;
        RECT 11.615 0.34 11.775 0.92 ;
        RECT 11.615 0.76 11.775 1.34 ;
        RECT 11.2 1.18 11.775 1.34 ;
        RECT 11.615 1.18 11.775 1.76 ;
        RECT 11.615 1.6 11.84 1.76 ;
        RECT 11.68 1.6 12.2 1.76 ;
        RECT 12.04 1.6 12.32 1.76 ;
        RECT 12.16 1.6 12.575 1.76 ;
        RECT 12.415 1.6 12.575 2.18 ;
        RECT 12.415 2.02 12.575 2.6 ;
        RECT 12.415 2.44 12.575 2.99 ;
        RECT 7.99 1.18 8.155 1.34 ;
        RECT 7.99 1.18 8.155 1.34 ;
        RECT 8.315 1.18 8.42 1.34 ;
        RECT 8.68 1.18 8.8 1.34 ;
        RECT 8.315 1.18 8.42 1.34 ;
        RECT 8.68 1.18 8.8 1.34 ;
        RECT 8 1.18 8.155 1.34 ;
        RECT 8 1.18 8.155 1.34 ;
        RECT 8.315 1.18 8.32 1.34 ;
        RECT 8.315 1.18 8.47 1.34 ;
        RECT 8 1.18 8.155 1.34 ;
        RECT 8.315 1.18 8.32 1.34 ;
        RECT 8.315 1.18 8.47 1.34 ;
        RECT 8.315 1.18 8.32 1.34 ;
        RECT 8.63 1.18 8.8 1.34 ;
        RECT 8.315 1.18 8.47 1.34 ;
        RECT 8.63 1.18 8.8 1.34 ;
        RECT 8.63 1.18 8.8 1.34 ;
        RECT 9.44 1.18 9.455 1.34 ;
        RECT 9.44 1.18 9.455 1.34 ;
        RECT 9.615 1.18 9.76 1.34 ;
        RECT 9.44 1.18 9.455 1.34 ;
        RECT 9.615 1.18 9.76 1.34 ;
        RECT 9.615 1.18 9.76 1.34 ;
        RECT 10.88 1.18 11.055 1.34 ;
        RECT 10.88 1.18 11.055 1.34 ;
        RECT 10.88 1.18 11.055 1.34 ;
        RECT 12.32 1.6 12.415 1.76 ;
        RECT 12.32 1.6 12.415 1.76 ;
        RECT 12.32 1.6 12.415 1.76 ;
        RECT 8 1.18 8.155 1.34 ;
        RECT 8.315 1.18 8.32 1.34 ;
        RECT 8.315 1.18 8.47 1.34 ;
        RECT 8.63 1.18 8.8 1.34 ;
        RECT 9.44 1.18 9.455 1.34 ;
        RECT 9.615 1.18 9.76 1.34 ;
        RECT 10.88 1.18 11.055 1.34 ;
        RECT 12.32 1.6 12.415 1.76 ;
        RECT 10.63 0.76 10.89 0.92 ;
        RECT 9.355 0.34 9.615 0.5 ;
        RECT 9.405 2.83 9.665 2.99 ;
        RECT 9.405 0.34 9.565 0.5 ;
        RECT 9.405 0.76 9.565 0.92 ;
        RECT 9.455 0.76 9.615 0.92 ;
        RECT 9.455 2.44 9.615 2.6 ;
        RECT 9.455 2.83 9.615 2.99 ;
        RECT 9.76 0.76 9.92 0.92 ;
        RECT 9.76 2.44 9.92 2.6 ;
        RECT 9.83 0.76 9.99 0.92 ;
        RECT 10.24 0.76 10.4 0.92 ;
        RECT 10.68 0.76 10.84 0.92 ;
        RECT 9.405 0.34 9.565 0.92 ;
        RECT 9.405 0.76 9.615 0.92 ;
        RECT 9.455 0.76 9.92 0.92 ;
        RECT 9.455 2.44 9.615 2.99 ;
        RECT 9.76 0.76 9.99 0.92 ;
        RECT 9.695 0.735 9.985 0.945 ;
        RECT 9.455 2.44 9.92 2.6 ;
        RECT 9.83 0.76 10.4 0.92 ;
        RECT 10.24 0.76 10.84 0.92 ;
        RECT 9.695 2.415 9.985 2.625 ;
        RECT 9.565 0.76 9.695 0.92 ;
        RECT 9.615 0.76 9.76 0.92 ;
        RECT 9.615 0.76 9.76 0.92 ;
        RECT 9.615 0.76 9.695 0.92 ;
        RECT 9.615 2.44 9.76 2.6 ;
        RECT 9.615 2.44 9.695 2.6 ;
        RECT 9.615 0.76 9.76 0.92 ;
        RECT 9.615 2.44 9.76 2.6 ;
        RECT 9.565 0.735 9.695 0.92 ;
        RECT 9.615 0.76 9.76 0.92 ;
        RECT 9.615 0.76 9.695 0.92 ;
        RECT 9.615 2.44 9.695 2.625 ;
        RECT 11.99 0.76 12.25 0.92 ;
        RECT 11.055 0.34 11.315 0.5 ;
        RECT 11.005 2.83 11.265 2.99 ;
        RECT 11.055 2.44 11.215 2.6 ;
        RECT 11.055 2.83 11.215 2.99 ;
        RECT 11.105 0.34 11.265 0.5 ;
        RECT 11.105 0.76 11.265 0.92 ;
        RECT 11.105 2.44 11.265 2.6 ;
        RECT 11.2 0.76 11.36 0.92 ;
        RECT 11.2 2.44 11.36 2.6 ;
        RECT 12.04 0.76 12.2 0.92 ;
        RECT 12.16 0.76 12.32 0.92 ;
        RECT 11.055 2.44 11.215 2.99 ;
        RECT 11.105 0.34 11.265 0.92 ;
        RECT 11.105 0.76 11.36 0.92 ;
        RECT 11.055 2.44 11.265 2.6 ;
        RECT 11.135 0.735 11.425 0.945 ;
        RECT 11.105 2.44 11.36 2.6 ;
        RECT 12.04 0.76 12.32 0.92 ;
        RECT 11.135 2.415 11.425 2.625 ;
        RECT 12.095 0.735 12.385 0.945 ;
        RECT 12.095 0.735 12.445 0.945 ;
      LAYER Metal2 ;
        RECT 1.1 0.74 1.3 0.94 ;
        RECT 1.1 1.16 1.3 1.36 ;
        RECT 1.1 1.58 1.3 1.78 ;
        RECT 1.055 0.74 1.345 0.94 ;
        RECT 1.1 0.74 1.3 1.36 ;
        RECT 1.1 1.16 1.3 1.78 ;
        RECT 1.055 1.58 1.345 1.78 ;
        RECT 0.62 1.16 0.82 1.36 ;
        RECT 0.62 1.58 0.82 1.78 ;
        RECT 0.62 2 0.82 2.2 ;
        RECT 0.62 2.42 0.82 2.62 ;
        RECT 1.1 2 1.3 2.2 ;
        RECT 1.58 2 1.78 2.2 ;
        RECT 2.06 1.58 2.26 1.78 ;
        RECT 2.06 2 2.26 2.2 ;
        RECT 0.575 1.16 0.865 1.36 ;
        RECT 0.62 1.16 0.82 1.78 ;
        RECT 0.62 1.58 0.82 2.2 ;
        RECT 0.62 2 0.82 2.62 ;
        RECT 0.62 2 1.3 2.2 ;
        RECT 0.575 2.42 0.865 2.62 ;
        RECT 1.1 2 1.78 2.2 ;
        RECT 1.58 2 2.26 2.2 ;
        RECT 2.015 1.58 2.305 1.78 ;
        RECT 2.06 1.58 2.26 2.2 ;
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
        RECT 3.02 1.16 3.22 1.36 ;
        RECT 3.02 1.58 3.22 1.78 ;
        RECT 3.02 2 3.22 2.2 ;
        RECT 3.5 2 3.7 2.2 ;
        RECT 3.98 2 4.18 2.2 ;
        RECT 4.46 2 4.66 2.2 ;
        RECT 2.975 1.16 3.265 1.36 ;
        RECT 3.02 1.16 3.22 1.78 ;
        RECT 3.02 1.58 3.22 2.2 ;
        RECT 3.02 2 3.7 2.2 ;
        RECT 3.5 2 4.18 2.2 ;
        RECT 3.98 2 4.66 2.2 ;
        RECT 4.415 2 4.705 2.2 ;
        RECT 3.5 2.42 3.7 2.62 ;
        RECT 3.98 2.42 4.18 2.62 ;
        RECT 3.98 2.84 4.18 3.04 ;
        RECT 4.46 2.84 4.66 3.04 ;
        RECT 4.94 2.84 5.14 3.04 ;
        RECT 5.42 2.84 5.62 3.04 ;
        RECT 5.9 2.84 6.1 3.04 ;
        RECT 6.38 2.84 6.58 3.04 ;
        RECT 6.86 2.84 7.06 3.04 ;
        RECT 7.34 2.84 7.54 3.04 ;
        RECT 7.82 2.84 8.02 3.04 ;
        RECT 8.3 0.74 8.5 0.94 ;
        RECT 8.3 1.16 8.5 1.36 ;
        RECT 8.3 1.58 8.5 1.78 ;
        RECT 8.3 2 8.5 2.2 ;
        RECT 8.3 2.42 8.5 2.62 ;
        RECT 8.3 2.84 8.5 3.04 ;
        RECT 8.78 0.74 8.98 0.94 ;
        RECT 8.255 2.42 8.545 2.62 ;
        RECT 3.455 2.42 3.745 2.62 ;
        RECT 3.5 2.42 4.18 2.62 ;
        RECT 3.98 2.42 4.18 3.04 ;
        RECT 3.98 2.84 4.66 3.04 ;
        RECT 4.46 2.84 5.14 3.04 ;
        RECT 4.94 2.84 5.62 3.04 ;
        RECT 5.42 2.84 6.1 3.04 ;
        RECT 5.9 2.84 6.58 3.04 ;
        RECT 6.38 2.84 7.06 3.04 ;
        RECT 6.86 2.84 7.54 3.04 ;
        RECT 7.34 2.84 8.02 3.04 ;
        RECT 8.3 0.74 8.98 0.94 ;
        RECT 8.3 0.74 8.5 1.36 ;
        RECT 8.3 1.16 8.5 1.78 ;
        RECT 8.3 1.58 8.5 2.2 ;
        RECT 8.3 2 8.5 2.62 ;
        RECT 8.3 2.42 8.5 3.04 ;
        RECT 7.82 2.84 8.5 3.04 ;
        RECT 8.735 0.74 9.025 0.94 ;
        RECT 4.94 1.58 5.14 1.78 ;
        RECT 5.42 1.58 5.62 1.78 ;
        RECT 5.9 0.74 6.1 0.94 ;
        RECT 5.9 1.16 6.1 1.36 ;
        RECT 5.9 1.58 6.1 1.78 ;
        RECT 5.9 2 6.1 2.2 ;
        RECT 5.9 2.42 6.1 2.62 ;
        RECT 5.855 0.74 6.145 0.94 ;
        RECT 4.895 1.58 5.185 1.78 ;
        RECT 4.94 1.58 5.62 1.78 ;
        RECT 5.9 0.74 6.1 1.36 ;
        RECT 5.9 1.16 6.1 1.78 ;
        RECT 5.42 1.58 6.1 1.78 ;
        RECT 5.9 1.58 6.1 2.2 ;
        RECT 5.9 2 6.1 2.62 ;
        RECT 5.855 2.42 6.145 2.62 ;
        RECT 9.74 0.74 9.94 0.94 ;
        RECT 9.74 1.16 9.94 1.36 ;
        RECT 9.74 1.58 9.94 1.78 ;
        RECT 9.74 2 9.94 2.2 ;
        RECT 9.74 2.42 9.94 2.62 ;
        RECT 9.695 0.74 9.985 0.94 ;
        RECT 9.74 0.74 9.94 1.36 ;
        RECT 9.74 1.16 9.94 1.78 ;
        RECT 9.74 1.58 9.94 2.2 ;
        RECT 9.74 2 9.94 2.62 ;
        RECT 9.695 2.42 9.985 2.62 ;
        RECT 11.18 0.74 11.38 0.94 ;
        RECT 11.18 1.16 11.38 1.36 ;
        RECT 11.18 1.58 11.38 1.78 ;
        RECT 11.18 2 11.38 2.2 ;
        RECT 11.18 2.42 11.38 2.62 ;
        RECT 11.66 0.74 11.86 0.94 ;
        RECT 12.14 0.74 12.34 0.94 ;
        RECT 11.135 0.74 11.425 0.94 ;
        RECT 11.18 0.74 11.38 1.36 ;
        RECT 11.18 0.74 11.86 0.94 ;
        RECT 11.18 1.16 11.38 1.78 ;
        RECT 11.18 1.58 11.38 2.2 ;
        RECT 11.18 2 11.38 2.62 ;
        RECT 11.135 2.42 11.425 2.62 ;
        RECT 11.66 0.74 12.34 0.94 ;
        RECT 12.095 0.74 12.385 0.94 ;
  END
END DDFF_ELM_NAND2

END LIBRARY
