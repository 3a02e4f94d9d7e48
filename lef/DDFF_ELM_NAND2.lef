# DDFF_ELM_NAND2.lef  written by muster.views.lef from the generated layout
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO DDFF_ELM_NAND2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN DDFF_ELM_NAND2 0 0 ;
  SIZE 13.92 BY 3.36 ;
  SYMMETRY X Y ;
  SITE MusterSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.985 1.18 6.245 1.34 ;
        RECT 5.92 1.18 6.08 1.34 ;
        RECT 6.035 1.18 6.195 1.34 ;
        RECT 6.4 1.18 6.56 1.34 ;
        RECT 5.92 1.18 6.195 1.34 ;
        RECT 5.92 1.18 6.195 1.34 ;
        RECT 6.035 1.18 6.56 1.34 ;
        RECT 6.245 1.18 6.4 1.34 ;
        RECT 5.855 1.155 6.625 1.365 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.5 2.44 6.76 2.6 ;
        RECT 6.4 2.44 6.56 2.6 ;
        RECT 6.55 2.44 6.71 2.6 ;
        RECT 6.88 2.44 7.04 2.6 ;
        RECT 6.4 2.44 6.71 2.6 ;
        RECT 6.4 2.44 6.71 2.6 ;
        RECT 6.55 2.44 7.04 2.6 ;
        RECT 6.76 2.44 6.88 2.6 ;
        RECT 6.71 2.44 6.88 2.6 ;
        RECT 6.71 2.44 6.88 2.6 ;
        RECT 6.71 2.44 6.88 2.6 ;
        RECT 6.335 2.415 7.105 2.625 ;
    END
  END B
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.585 1.6 3.845 1.76 ;
        RECT 7.015 1.18 7.275 1.34 ;
        RECT 9.855 0.76 10.115 0.92 ;
        RECT 3.52 1.6 3.68 1.76 ;
        RECT 3.635 1.6 3.795 1.76 ;
        RECT 4 1.6 4.16 1.76 ;
        RECT 4.15 1.6 4.31 1.76 ;
        RECT 4.35 1.6 4.51 1.76 ;
        RECT 4.48 1.6 4.64 1.76 ;
        RECT 4.665 1.6 4.825 1.76 ;
        RECT 4.96 1.6 5.12 1.76 ;
        RECT 6.88 1.18 7.04 1.34 ;
        RECT 7.065 1.18 7.225 1.34 ;
        RECT 9.905 0.76 10.065 0.92 ;
        RECT 10.24 0.76 10.4 0.92 ;
        RECT 3.52 1.6 3.795 1.76 ;
        RECT 3.52 1.6 3.795 1.76 ;
        RECT 3.635 1.6 4.16 1.76 ;
        RECT 4 1.6 4.31 1.76 ;
        RECT 4.15 1.6 4.51 1.76 ;
        RECT 4.35 1.6 4.64 1.76 ;
        RECT 4.48 1.6 4.825 1.76 ;
        RECT 4.665 1.6 5.12 1.76 ;
        RECT 4.895 1.575 5.185 1.785 ;
        RECT 6.88 1.18 7.225 1.34 ;
        RECT 9.905 0.76 10.4 0.92 ;
        RECT 6.815 1.155 7.105 1.365 ;
        RECT 10.175 0.735 10.465 0.945 ;
        RECT 3.845 1.6 4 1.76 ;
        RECT 3.845 1.6 4 1.76 ;
        RECT 10.115 0.76 10.24 0.92 ;
        RECT 10.115 0.76 10.175 0.92 ;
        RECT 4.31 1.6 4.35 1.76 ;
        RECT 4.31 1.6 4.48 1.76 ;
        RECT 4.31 1.6 4.35 1.76 ;
        RECT 4.31 1.6 4.48 1.76 ;
        RECT 4.51 1.6 4.665 1.76 ;
        RECT 4.31 1.6 4.35 1.76 ;
        RECT 4.51 1.6 4.665 1.76 ;
        RECT 4.64 1.6 4.665 1.76 ;
        RECT 4.31 1.6 4.48 1.76 ;
        RECT 4.64 1.6 4.665 1.76 ;
        RECT 4.825 1.6 4.96 1.76 ;
        RECT 4.51 1.6 4.665 1.76 ;
        RECT 4.64 1.6 4.665 1.76 ;
        RECT 4.825 1.6 4.895 1.76 ;
        RECT 4.825 1.6 4.96 1.76 ;
        RECT 7.04 1.18 7.065 1.34 ;
        RECT 10.065 0.76 10.24 0.92 ;
        RECT 10.065 0.76 10.175 0.92 ;
        RECT 4.31 1.6 4.35 1.76 ;
        RECT 4.31 1.6 4.48 1.76 ;
        RECT 4.51 1.6 4.665 1.76 ;
        RECT 4.64 1.6 4.665 1.76 ;
        RECT 4.825 1.6 4.895 1.76 ;
        RECT 6.88 1.18 7.29 1.34 ;
        RECT 3.455 1.575 4.225 1.785 ;
      LAYER Metal2 ;
        RECT 4.94 1.16 5.14 1.36 ;
        RECT 4.94 1.58 5.14 1.78 ;
        RECT 5.42 1.16 5.62 1.36 ;
        RECT 5.9 1.16 6.1 1.36 ;
        RECT 6.38 1.16 6.58 1.36 ;
        RECT 6.86 0.74 7.06 0.94 ;
        RECT 6.86 1.16 7.06 1.36 ;
        RECT 7.34 0.74 7.54 0.94 ;
        RECT 7.82 0.74 8.02 0.94 ;
        RECT 8.3 0.74 8.5 0.94 ;
        RECT 8.78 0.74 8.98 0.94 ;
        RECT 9.26 0.74 9.46 0.94 ;
        RECT 9.74 0.74 9.94 0.94 ;
        RECT 10.22 0.74 10.42 0.94 ;
        RECT 4.895 1.58 5.185 1.78 ;
        RECT 4.94 1.16 5.62 1.36 ;
        RECT 4.94 1.16 5.14 1.78 ;
        RECT 5.42 1.16 6.1 1.36 ;
        RECT 5.9 1.16 6.58 1.36 ;
        RECT 6.38 1.16 7.06 1.36 ;
        RECT 6.86 0.74 7.54 0.94 ;
        RECT 6.815 1.16 7.105 1.36 ;
        RECT 6.86 0.74 7.06 1.36 ;
        RECT 7.34 0.74 8.02 0.94 ;
        RECT 7.82 0.74 8.5 0.94 ;
        RECT 8.3 0.74 8.98 0.94 ;
        RECT 8.78 0.74 9.46 0.94 ;
        RECT 9.26 0.74 9.94 0.94 ;
        RECT 9.74 0.74 10.42 0.94 ;
        RECT 10.175 0.74 10.465 0.94 ;
    END
  END CLK
  PIN QN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.755 0.34 3.015 0.5 ;
        RECT 2.125 2.83 2.385 2.99 ;
        RECT 2.175 2.02 2.335 2.18 ;
        RECT 2.175 2.44 2.335 2.6 ;
        RECT 2.175 2.83 2.335 2.99 ;
        RECT 2.49 2.02 2.65 2.18 ;
        RECT 2.56 1.18 2.72 1.34 ;
        RECT 2.56 2.02 2.72 2.18 ;
        RECT 2.805 0.34 2.965 0.5 ;
        RECT 2.805 0.76 2.965 0.92 ;
        RECT 2.805 1.18 2.965 1.34 ;
        RECT 3.04 1.18 3.2 1.34 ;
        RECT 2.175 2.02 2.335 2.6 ;
        RECT 2.175 2.44 2.335 2.99 ;
        RECT 2.175 2.02 2.65 2.18 ;
        RECT 2.56 1.18 2.965 1.34 ;
        RECT 2.495 1.155 2.785 1.365 ;
        RECT 2.49 2.02 2.72 2.18 ;
        RECT 2.805 0.34 2.965 0.92 ;
        RECT 2.805 0.76 2.965 1.34 ;
        RECT 2.56 1.18 2.965 1.34 ;
        RECT 2.805 1.18 3.2 1.34 ;
        RECT 2.495 1.995 2.785 2.205 ;
        RECT 2.335 2.02 2.49 2.18 ;
        RECT 2.335 2.02 2.49 2.18 ;
        RECT 2.335 2.02 2.495 2.18 ;
        RECT 2.335 2.02 2.49 2.18 ;
        RECT 2.72 1.18 2.805 1.34 ;
        RECT 2.72 1.18 2.805 1.34 ;
        RECT 2.72 1.18 2.805 1.34 ;
        RECT 2.965 1.18 3.04 1.34 ;
        RECT 2.785 1.18 2.805 1.34 ;
        RECT 2.965 1.18 3.04 1.34 ;
        RECT 2.965 1.18 3.04 1.34 ;
        RECT 2.965 1.18 3.04 1.34 ;
        RECT 2.335 2.02 2.49 2.18 ;
        RECT 2.335 2.02 2.495 2.205 ;
        RECT 2.785 1.155 2.805 1.34 ;
        RECT 2.785 1.18 2.805 1.34 ;
        RECT 2.495 1.155 3.265 1.365 ;
      LAYER Metal2 ;
        RECT 2.54 1.16 2.74 1.36 ;
        RECT 2.54 1.58 2.74 1.78 ;
        RECT 2.54 2 2.74 2.2 ;
        RECT 2.495 1.16 2.785 1.36 ;
        RECT 2.54 1.16 2.74 1.78 ;
        RECT 2.54 1.58 2.74 2.2 ;
        RECT 2.495 2 2.785 2.2 ;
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
        RECT 2.755 2.83 3.015 2.99 ;
        RECT 2.755 2.83 3.015 3.36 ;
        RECT 4.93 2.83 5.19 2.99 ;
        RECT 4.93 2.83 5.19 3.36 ;
        RECT 7.33 2.83 7.59 2.99 ;
        RECT 7.33 2.83 7.59 3.36 ;
        RECT 10.28 2.83 10.54 2.99 ;
        RECT 10.28 2.83 10.54 3.36 ;
        RECT 12.27 2.83 12.53 2.99 ;
        RECT 12.27 2.83 12.53 3.36 ;
        RECT 0 3.21 13.92 3.51 ;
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
        RECT 2.125 0.34 2.385 0.5 ;
        RECT 2.125 0 2.385 0.5 ;
        RECT 4.93 0.34 5.19 0.5 ;
        RECT 4.93 0 5.19 0.5 ;
        RECT 8.07 0.34 8.33 0.5 ;
        RECT 8.07 0 8.33 0.5 ;
        RECT 10.28 0.34 10.54 0.5 ;
        RECT 10.28 0 10.54 0.5 ;
        RECT 12.27 0.34 12.53 0.5 ;
        RECT 12.27 0 12.53 0.5 ;
        RECT 0 -0.15 13.92 0.15 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.44 1.18 0.7 1.34 ;
        RECT 1.495 0.34 1.755 0.5 ;
        RECT 1.605 2.83 1.865 2.99 ;
        RECT 3.385 2.83 3.645 2.99 ;
        RECT 0.49 1.18 0.65 1.34 ;
        RECT 0.64 1.18 0.8 1.34 ;
        RECT 0.64 2.44 0.8 2.6 ;
        RECT 1.12 0.76 1.28 0.92 ;
        RECT 1.12 1.18 1.28 1.34 ;
        RECT 1.12 2.44 1.28 2.6 ;
        RECT 1.23 0.76 1.39 0.92 ;
        RECT 1.23 2.44 1.39 2.6 ;
        RECT 1.545 0.34 1.705 0.5 ;
        RECT 1.545 0.76 1.705 0.92 ;
        RECT 1.545 2.44 1.705 2.6 ;
        RECT 1.6 2.44 1.76 2.6 ;
        RECT 1.655 2.44 1.815 2.6 ;
        RECT 1.655 2.83 1.815 2.99 ;
        RECT 3.04 2.44 3.2 2.6 ;
        RECT 3.12 2.44 3.28 2.6 ;
        RECT 3.32 2.44 3.48 2.6 ;
        RECT 3.435 2.44 3.595 2.6 ;
        RECT 3.435 2.83 3.595 2.99 ;
        RECT 0.49 1.18 0.8 1.34 ;
        RECT 0.575 1.155 0.865 1.365 ;
        RECT 0.64 2.44 1.28 2.6 ;
        RECT 1.12 0.76 1.28 1.34 ;
        RECT 0.64 1.18 1.28 1.34 ;
        RECT 1.12 2.44 1.39 2.6 ;
        RECT 1.12 0.76 1.39 0.92 ;
        RECT 1.23 2.44 1.705 2.6 ;
        RECT 1.545 0.34 1.705 0.92 ;
        RECT 1.23 0.76 1.705 0.92 ;
        RECT 1.545 2.44 1.76 2.6 ;
        RECT 1.6 2.44 1.815 2.6 ;
        RECT 1.535 2.415 1.825 2.625 ;
        RECT 1.655 2.44 1.815 2.99 ;
        RECT 3.04 2.44 3.28 2.6 ;
        RECT 3.12 2.44 3.48 2.6 ;
        RECT 3.32 2.44 3.595 2.6 ;
        RECT 3.435 2.44 3.595 2.99 ;
        RECT 0.575 2.415 0.865 2.625 ;
        RECT 2.975 2.415 3.265 2.625 ;
        RECT 1.39 0.76 1.545 0.92 ;
        RECT 1.39 0.76 1.545 0.92 ;
        RECT 1.39 2.44 1.545 2.6 ;
        RECT 1.39 2.44 1.545 2.6 ;
        RECT 1.39 2.44 1.535 2.6 ;
        RECT 1.39 0.76 1.545 0.92 ;
        RECT 1.39 2.44 1.545 2.6 ;
        RECT 3.2 2.44 3.32 2.6 ;
        RECT 3.2 2.44 3.32 2.6 ;
        RECT 3.28 2.44 3.32 2.6 ;
        RECT 3.28 2.44 3.435 2.6 ;
        RECT 3.28 2.44 3.32 2.6 ;
        RECT 3.28 2.44 3.435 2.6 ;
        RECT 3.28 2.44 3.32 2.6 ;
        RECT 3.265 2.44 3.32 2.6 ;
        RECT 3.28 2.44 3.435 2.6 ;
        RECT 3.265 2.44 3.435 2.6 ;
        RECT 1.39 2.44 1.545 2.6 ;
        RECT 1.39 2.44 1.535 2.6 ;
        RECT 1.39 0.76 1.545 0.92 ;
        RECT 3.28 2.44 3.32 2.6 ;
        RECT 3.28 2.44 3.435 2.6 ;
        RECT 3.265 2.44 3.32 2.6 ;
        RECT 3.265 2.44 3.435 2.625 ;
        RECT 1.18 2.02 1.44 2.18 ;
        RECT 2.44 1.6 2.7 1.76 ;
        RECT 0.125 0.34 0.385 0.5 ;
        RECT 0.125 2.83 0.385 2.99 ;
        RECT 0.175 0.34 0.335 0.5 ;
        RECT 0.175 0.76 0.335 0.92 ;
        RECT 0.175 2.02 0.335 2.18 ;
        RECT 0.175 2.44 0.335 2.6 ;
        RECT 0.175 2.83 0.335 2.99 ;
        RECT 0.49 0.76 0.65 0.92 ;
        RECT 0.49 2.02 0.65 2.18 ;
        RECT 0.64 0.76 0.8 0.92 ;
        RECT 0.64 2.02 0.8 2.18 ;
        RECT 1.12 2.02 1.28 2.18 ;
        RECT 1.23 2.02 1.39 2.18 ;
        RECT 2.08 1.6 2.24 1.76 ;
        RECT 2.175 1.6 2.335 1.76 ;
        RECT 2.49 1.6 2.65 1.76 ;
        RECT 0.175 0.34 0.335 0.92 ;
        RECT 0.175 0.76 0.65 0.92 ;
        RECT 0.175 2.02 0.335 2.6 ;
        RECT 0.175 2.44 0.335 2.99 ;
        RECT 0.49 0.76 0.8 0.92 ;
        RECT 0.175 2.02 0.65 2.18 ;
        RECT 0.575 0.735 0.865 0.945 ;
        RECT 0.49 2.02 0.8 2.18 ;
        RECT 0.64 2.02 1.28 2.18 ;
        RECT 1.12 2.02 1.39 2.18 ;
        RECT 2.08 1.6 2.335 1.76 ;
        RECT 2.175 1.6 2.65 1.76 ;
        RECT 1.055 1.995 1.345 2.205 ;
        RECT 2.015 1.575 2.305 1.785 ;
        RECT 2.335 1.6 2.44 1.76 ;
        RECT 2.335 1.6 2.44 1.76 ;
        RECT 2.305 1.6 2.44 1.76 ;
        RECT 0.335 0.76 0.49 0.92 ;
        RECT 0.335 0.76 0.49 0.92 ;
        RECT 0.335 2.02 0.49 2.18 ;
        RECT 0.335 2.02 0.49 2.18 ;
        RECT 0.335 0.76 0.49 0.92 ;
        RECT 0.335 2.02 0.49 2.18 ;
        RECT 2.335 1.6 2.49 1.76 ;
        RECT 2.335 1.6 2.49 1.76 ;
        RECT 0.335 0.76 0.49 0.92 ;
        RECT 0.335 2.02 0.49 2.18 ;
        RECT 1.81 1.18 2.07 1.34 ;
        RECT 5.355 2.44 5.615 2.6 ;
        RECT 11.64 0.34 11.9 0.5 ;
        RECT 11.64 2.83 11.9 2.99 ;
        RECT 1.86 1.18 2.02 1.34 ;
        RECT 2.08 0.76 2.24 0.92 ;
        RECT 2.08 1.18 2.24 1.34 ;
        RECT 4.96 2.44 5.12 2.6 ;
        RECT 5.405 2.44 5.565 2.6 ;
        RECT 11.68 2.44 11.84 2.6 ;
        RECT 11.69 0.34 11.85 0.5 ;
        RECT 11.69 0.76 11.85 0.92 ;
        RECT 11.69 1.18 11.85 1.34 ;
        RECT 11.69 2.44 11.85 2.6 ;
        RECT 11.69 2.83 11.85 2.99 ;
        RECT 12.005 1.18 12.165 1.34 ;
        RECT 12.005 2.44 12.165 2.6 ;
        RECT 12.16 1.18 12.32 1.34 ;
        RECT 12.16 2.02 12.32 2.18 ;
        RECT 12.16 2.44 12.32 2.6 ;
        RECT 12.64 1.18 12.8 1.34 ;
        RECT 12.64 1.6 12.8 1.76 ;
        RECT 12.64 2.02 12.8 2.18 ;
        RECT 2.08 0.76 2.24 1.34 ;
        RECT 1.86 1.18 2.24 1.34 ;
        RECT 4.96 2.44 5.565 2.6 ;
        RECT 11.615 2.415 11.905 2.625 ;
        RECT 11.69 0.34 11.85 0.92 ;
        RECT 11.69 0.76 11.85 1.34 ;
        RECT 11.69 1.18 12.165 1.34 ;
        RECT 11.68 2.44 11.85 2.6 ;
        RECT 11.69 2.44 11.85 2.99 ;
        RECT 12.005 1.18 12.32 1.34 ;
        RECT 11.69 2.44 12.165 2.6 ;
        RECT 12.16 1.18 12.8 1.34 ;
        RECT 12.16 2.02 12.32 2.6 ;
        RECT 12.005 2.44 12.32 2.6 ;
        RECT 12.64 1.18 12.8 1.76 ;
        RECT 12.64 1.6 12.8 2.18 ;
        RECT 12.16 2.02 12.8 2.18 ;
        RECT 2.015 0.735 2.305 0.945 ;
        RECT 4.895 2.415 5.185 2.625 ;
        RECT 2.07 1.18 2.08 1.34 ;
        RECT 2.07 1.18 2.08 1.34 ;
        RECT 5.185 2.44 5.355 2.6 ;
        RECT 2.02 1.18 2.08 1.34 ;
        RECT 2.02 1.18 2.08 1.34 ;
        RECT 11.84 2.44 12.005 2.6 ;
        RECT 11.84 2.44 12.005 2.6 ;
        RECT 11.85 1.18 12.005 1.34 ;
        RECT 11.85 1.18 12.005 1.34 ;
        RECT 11.85 2.44 12.005 2.6 ;
        RECT 11.85 2.44 12.005 2.6 ;
        RECT 11.85 1.18 12.005 1.34 ;
        RECT 11.905 2.44 12.005 2.6 ;
        RECT 11.85 2.44 12.005 2.6 ;
        RECT 11.85 2.44 12.005 2.6 ;
        RECT 11.905 2.44 12.005 2.6 ;
        RECT 11.85 1.18 12.005 1.34 ;
        RECT 11.85 2.44 12.005 2.6 ;
        RECT 11.85 2.44 12.005 2.6 ;
        RECT 3.07 2.02 3.33 2.18 ;
        RECT 3.27 0.34 3.53 0.5 ;
        RECT 4.3 2.83 4.56 2.99 ;
        RECT 3.12 2.02 3.28 2.18 ;
        RECT 3.32 0.34 3.48 0.5 ;
        RECT 3.32 0.76 3.48 0.92 ;
        RECT 3.32 2.02 3.48 2.18 ;
        RECT 3.435 0.76 3.595 0.92 ;
        RECT 3.435 2.02 3.595 2.18 ;
        RECT 3.52 0.76 3.68 0.92 ;
        RECT 3.52 2.02 3.68 2.18 ;
        RECT 3.635 2.02 3.795 2.18 ;
        RECT 4 2.02 4.16 2.18 ;
        RECT 4 2.44 4.16 2.6 ;
        RECT 4.15 2.44 4.31 2.6 ;
        RECT 4.35 2.44 4.51 2.6 ;
        RECT 4.35 2.83 4.51 2.99 ;
        RECT 3.32 0.34 3.48 0.92 ;
        RECT 3.32 0.76 3.595 0.92 ;
        RECT 3.12 2.02 3.48 2.18 ;
        RECT 3.435 0.76 3.68 0.92 ;
        RECT 3.32 2.02 3.595 2.18 ;
        RECT 3.455 0.735 3.745 0.945 ;
        RECT 3.435 2.02 3.68 2.18 ;
        RECT 3.52 2.02 3.795 2.18 ;
        RECT 3.635 2.02 4.16 2.18 ;
        RECT 4 2.02 4.16 2.6 ;
        RECT 4 2.44 4.31 2.6 ;
        RECT 4.15 2.44 4.51 2.6 ;
        RECT 4.35 2.44 4.51 2.99 ;
        RECT 3.935 1.995 4.225 2.205 ;
        RECT 3.33 2.02 3.435 2.18 ;
        RECT 3.33 2.02 3.435 2.18 ;
        RECT 3.28 2.02 3.32 2.18 ;
        RECT 3.28 2.02 3.435 2.18 ;
        RECT 3.28 2.02 3.32 2.18 ;
        RECT 3.28 2.02 3.435 2.18 ;
        RECT 3.48 0.76 3.52 0.92 ;
        RECT 3.48 2.02 3.52 2.18 ;
        RECT 3.48 2.02 3.635 2.18 ;
        RECT 3.48 2.02 3.52 2.18 ;
        RECT 3.48 2.02 3.635 2.18 ;
        RECT 3.595 2.02 3.635 2.18 ;
        RECT 3.595 2.02 3.635 2.18 ;
        RECT 3.48 0.76 3.52 0.92 ;
        RECT 3.48 2.02 3.52 2.18 ;
        RECT 3.48 2.02 3.635 2.18 ;
        RECT 3.595 2.02 3.635 2.18 ;
        RECT 3.795 2.02 3.935 2.18 ;
        RECT 4.31 2.44 4.35 2.6 ;
        RECT 4.31 2.44 4.35 2.6 ;
        RECT 4.31 2.44 4.35 2.6 ;
        RECT 3.48 2.02 3.52 2.18 ;
        RECT 3.48 2.02 3.635 2.18 ;
        RECT 3.595 2.02 3.635 2.18 ;
        RECT 3.795 2.02 3.935 2.18 ;
        RECT 4.31 2.44 4.35 2.6 ;
        RECT 4.1 1.18 4.36 1.34 ;
        RECT 8.18 2.83 8.44 2.99 ;
        RECT 8.92 0.34 9.18 0.5 ;
        RECT 4 1.18 4.16 1.34 ;
        RECT 4.15 1.18 4.31 1.34 ;
        RECT 6.4 0.76 6.56 0.92 ;
        RECT 6.55 0.76 6.71 0.92 ;
        RECT 6.88 0.76 7.04 0.92 ;
        RECT 7.065 0.76 7.225 0.92 ;
        RECT 7.36 0.76 7.52 0.92 ;
        RECT 7.805 0.76 7.965 0.92 ;
        RECT 7.84 0.76 8 0.92 ;
        RECT 8.23 0.76 8.39 0.92 ;
        RECT 8.23 2.44 8.39 2.6 ;
        RECT 8.23 2.83 8.39 2.99 ;
        RECT 8.32 0.76 8.48 0.92 ;
        RECT 8.32 2.44 8.48 2.6 ;
        RECT 8.545 0.76 8.705 0.92 ;
        RECT 8.545 2.44 8.705 2.6 ;
        RECT 8.8 0.76 8.96 0.92 ;
        RECT 8.8 2.44 8.96 2.6 ;
        RECT 8.97 0.34 9.13 0.5 ;
        RECT 8.97 0.76 9.13 0.92 ;
        RECT 8.97 1.18 9.13 1.34 ;
        RECT 8.97 1.6 9.13 1.76 ;
        RECT 8.97 2.02 9.13 2.18 ;
        RECT 8.97 2.44 9.13 2.6 ;
        RECT 4 1.18 4.31 1.34 ;
        RECT 6.335 0.735 6.625 0.945 ;
        RECT 6.4 0.76 6.71 0.92 ;
        RECT 6.55 0.76 7.04 0.92 ;
        RECT 6.88 0.76 7.225 0.92 ;
        RECT 7.065 0.76 7.52 0.92 ;
        RECT 7.36 0.76 7.965 0.92 ;
        RECT 7.805 0.76 8 0.92 ;
        RECT 7.84 0.76 8.39 0.92 ;
        RECT 8.23 2.44 8.48 2.6 ;
        RECT 8.23 2.44 8.39 2.99 ;
        RECT 8.23 0.76 8.48 0.92 ;
        RECT 8.32 2.44 8.705 2.6 ;
        RECT 8.32 0.76 8.705 0.92 ;
        RECT 8.545 2.44 8.96 2.6 ;
        RECT 8.545 0.76 8.96 0.92 ;
        RECT 8.8 2.44 9.13 2.6 ;
        RECT 8.8 0.76 9.13 0.92 ;
        RECT 8.97 0.34 9.13 0.92 ;
        RECT 8.97 0.76 9.13 1.34 ;
        RECT 8.97 1.18 9.13 1.76 ;
        RECT 8.97 1.6 9.13 2.18 ;
        RECT 8.97 2.02 9.13 2.6 ;
        RECT 3.935 1.155 4.225 1.365 ;
        RECT 6.71 0.76 6.88 0.92 ;
        RECT 6.71 0.76 6.88 0.92 ;
        RECT 7.04 0.76 7.065 0.92 ;
        RECT 6.71 0.76 6.88 0.92 ;
        RECT 7.04 0.76 7.065 0.92 ;
        RECT 7.225 0.76 7.36 0.92 ;
        RECT 7.04 0.76 7.065 0.92 ;
        RECT 7.225 0.76 7.36 0.92 ;
        RECT 7.225 0.76 7.36 0.92 ;
        RECT 8.39 0.76 8.545 0.92 ;
        RECT 8.39 0.76 8.545 0.92 ;
        RECT 8.39 2.44 8.545 2.6 ;
        RECT 8.39 2.44 8.545 2.6 ;
        RECT 8.48 0.76 8.545 0.92 ;
        RECT 8.48 0.76 8.545 0.92 ;
        RECT 8.48 2.44 8.545 2.6 ;
        RECT 8.48 2.44 8.545 2.6 ;
        RECT 8.705 0.76 8.8 0.92 ;
        RECT 8.39 0.76 8.545 0.92 ;
        RECT 8.48 0.76 8.545 0.92 ;
        RECT 8.705 0.76 8.8 0.92 ;
        RECT 8.705 2.44 8.8 2.6 ;
        RECT 8.48 2.44 8.545 2.6 ;
        RECT 8.39 2.44 8.545 2.6 ;
        RECT 8.705 2.44 8.8 2.6 ;
        RECT 8.96 0.76 8.97 0.92 ;
        RECT 8.705 0.76 8.8 0.92 ;
        RECT 8.96 0.76 8.97 0.92 ;
        RECT 8.96 0.76 8.97 0.92 ;
        RECT 8.96 2.44 8.97 2.6 ;
        RECT 8.705 2.44 8.8 2.6 ;
        RECT 8.96 2.44 8.97 2.6 ;
        RECT 8.96 0.76 8.97 0.92 ;
        RECT 8.96 2.44 8.97 2.6 ;
        RECT 6.71 0.76 6.88 0.92 ;
        RECT 7.04 0.76 7.065 0.92 ;
        RECT 7.225 0.76 7.36 0.92 ;
        RECT 8.39 0.76 8.545 0.92 ;
        RECT 8.48 2.44 8.545 2.6 ;
        RECT 8.39 2.44 8.545 2.6 ;
        RECT 8.48 0.76 8.545 0.92 ;
        RECT 8.705 2.44 8.8 2.6 ;
        RECT 8.705 0.76 8.8 0.92 ;
        RECT 8.96 2.44 8.97 2.6 ;
        RECT 8.96 0.76 8.97 0.92 ;
        RECT 8.96 0.76 8.97 0.92 ;
        RECT 4 1.18 4.41 1.34 ;
        RECT 4.615 1.18 4.875 1.34 ;
        RECT 11.955 1.6 12.215 1.76 ;
        RECT 5.67 0.34 5.93 0.5 ;
        RECT 5.78 2.83 6.04 2.99 ;
        RECT 4.665 0.76 4.825 0.92 ;
        RECT 4.665 1.18 4.825 1.34 ;
        RECT 4.96 0.76 5.12 0.92 ;
        RECT 5.405 0.76 5.565 0.92 ;
        RECT 5.44 0.76 5.6 0.92 ;
        RECT 5.44 1.18 5.6 1.34 ;
        RECT 5.44 1.6 5.6 1.76 ;
        RECT 5.72 0.34 5.88 0.5 ;
        RECT 5.72 0.76 5.88 0.92 ;
        RECT 5.72 1.6 5.88 1.76 ;
        RECT 5.83 1.6 5.99 1.76 ;
        RECT 5.83 2.02 5.99 2.18 ;
        RECT 5.83 2.44 5.99 2.6 ;
        RECT 5.83 2.83 5.99 2.99 ;
        RECT 5.92 1.6 6.08 1.76 ;
        RECT 12.005 1.6 12.165 1.76 ;
        RECT 12.16 1.6 12.32 1.76 ;
        RECT 4.665 0.76 4.825 1.34 ;
        RECT 4.665 0.76 5.12 0.92 ;
        RECT 4.96 0.76 5.565 0.92 ;
        RECT 5.405 0.76 5.6 0.92 ;
        RECT 5.44 0.76 5.6 1.34 ;
        RECT 5.44 1.18 5.6 1.76 ;
        RECT 5.44 1.6 5.88 1.76 ;
        RECT 5.72 0.34 5.88 0.92 ;
        RECT 5.44 0.76 5.88 0.92 ;
        RECT 5.72 1.6 5.99 1.76 ;
        RECT 5.83 1.6 5.99 2.18 ;
        RECT 5.83 1.6 6.08 1.76 ;
        RECT 5.83 2.02 5.99 2.6 ;
        RECT 5.83 2.44 5.99 2.99 ;
        RECT 5.855 1.575 6.145 1.785 ;
        RECT 12.005 1.6 12.32 1.76 ;
        RECT 12.095 1.575 12.385 1.785 ;
        RECT 4.825 0.76 4.96 0.92 ;
        RECT 4.825 0.76 4.96 0.92 ;
        RECT 4.825 0.76 4.96 0.92 ;
        RECT 5.565 0.76 5.72 0.92 ;
        RECT 5.565 0.76 5.72 0.92 ;
        RECT 5.6 0.76 5.72 0.92 ;
        RECT 5.6 0.76 5.72 0.92 ;
        RECT 5.6 1.6 5.72 1.76 ;
        RECT 5.6 1.6 5.72 1.76 ;
        RECT 5.565 0.76 5.72 0.92 ;
        RECT 5.6 0.76 5.72 0.92 ;
        RECT 5.6 0.76 5.72 0.92 ;
        RECT 5.88 1.6 5.92 1.76 ;
        RECT 5.6 1.6 5.72 1.76 ;
        RECT 5.88 1.6 5.92 1.76 ;
        RECT 4.825 0.76 4.96 0.92 ;
        RECT 5.565 0.76 5.72 0.92 ;
        RECT 5.6 0.76 5.72 0.92 ;
        RECT 5.6 0.76 5.72 0.92 ;
        RECT 5.6 1.6 5.72 1.76 ;
        RECT 12.005 1.6 12.43 1.76 ;
        RECT 7.755 1.18 8.015 1.34 ;
        RECT 8.495 1.18 8.755 1.34 ;
        RECT 13.12 0.34 13.38 0.5 ;
        RECT 13.12 2.83 13.38 2.99 ;
        RECT 7.805 1.18 7.965 1.34 ;
        RECT 7.84 1.18 8 1.34 ;
        RECT 8.23 1.18 8.39 1.34 ;
        RECT 8.32 1.18 8.48 1.34 ;
        RECT 8.545 1.18 8.705 1.34 ;
        RECT 13.12 1.18 13.28 1.34 ;
        RECT 13.17 0.34 13.33 0.5 ;
        RECT 13.17 0.76 13.33 0.92 ;
        RECT 13.17 1.18 13.33 1.34 ;
        RECT 13.17 1.6 13.33 1.76 ;
        RECT 13.17 2.02 13.33 2.18 ;
        RECT 13.17 2.44 13.33 2.6 ;
        RECT 13.17 2.83 13.33 2.99 ;
        RECT 7.805 1.18 8 1.34 ;
        RECT 7.84 1.18 8.39 1.34 ;
        RECT 8.23 1.18 8.48 1.34 ;
        RECT 8.32 1.18 8.705 1.34 ;
        RECT 13.055 1.155 13.345 1.365 ;
        RECT 13.17 0.34 13.33 0.92 ;
        RECT 13.17 0.76 13.33 1.34 ;
        RECT 13.12 1.18 13.33 1.34 ;
        RECT 13.17 1.18 13.33 1.76 ;
        RECT 13.17 1.6 13.33 2.18 ;
        RECT 13.17 2.02 13.33 2.6 ;
        RECT 13.17 2.44 13.33 2.99 ;
        RECT 8.255 1.155 8.545 1.365 ;
        RECT 8.39 1.18 8.495 1.34 ;
        RECT 8.48 1.18 8.495 1.34 ;
        RECT 8.39 1.18 8.495 1.34 ;
        RECT 8.48 1.18 8.495 1.34 ;
        RECT 8.39 1.18 8.545 1.34 ;
        RECT 8.48 1.18 8.545 1.34 ;
        RECT 8.39 1.18 8.545 1.34 ;
        RECT 8.48 1.18 8.545 1.34 ;
        RECT 10.705 1.18 10.965 1.34 ;
        RECT 9.43 0.34 9.69 0.5 ;
        RECT 9.43 2.83 9.69 2.99 ;
        RECT 9.48 0.34 9.64 0.5 ;
        RECT 9.48 0.76 9.64 0.92 ;
        RECT 9.48 1.18 9.64 1.34 ;
        RECT 9.48 1.6 9.64 1.76 ;
        RECT 9.48 2.02 9.64 2.18 ;
        RECT 9.48 2.44 9.64 2.6 ;
        RECT 9.48 2.83 9.64 2.99 ;
        RECT 9.76 1.18 9.92 1.34 ;
        RECT 9.905 1.18 10.065 1.34 ;
        RECT 10.24 1.18 10.4 1.34 ;
        RECT 10.72 1.18 10.88 1.34 ;
        RECT 10.755 1.18 10.915 1.34 ;
        RECT 9.48 0.34 9.64 0.92 ;
        RECT 9.48 0.76 9.64 1.34 ;
        RECT 9.48 1.18 9.64 1.76 ;
        RECT 9.48 1.18 9.92 1.34 ;
        RECT 9.48 1.6 9.64 2.18 ;
        RECT 9.48 2.02 9.64 2.6 ;
        RECT 9.48 2.44 9.64 2.99 ;
        RECT 9.76 1.18 10.065 1.34 ;
        RECT 9.905 1.18 10.4 1.34 ;
        RECT 10.24 1.18 10.88 1.34 ;
        RECT 10.72 1.18 10.915 1.34 ;
        RECT 9.64 1.18 9.76 1.34 ;
        RECT 9.64 1.18 9.76 1.34 ;
        RECT 9.64 1.18 9.76 1.34 ;
        RECT 9.64 1.18 9.76 1.34 ;
        RECT 10.065 1.18 10.24 1.34 ;
        RECT 10.065 1.18 10.24 1.34 ;
        RECT 10.065 1.18 10.24 1.34 ;
        RECT 9.64 1.18 9.76 1.34 ;
        RECT 9.64 1.18 9.76 1.34 ;
        RECT 10.065 1.18 10.24 1.34 ;
        RECT 12.695 0.76 12.955 0.92 ;
        RECT 11.13 0.34 11.39 0.5 ;
        RECT 11.13 2.83 11.39 2.99 ;
        RECT 11.18 0.34 11.34 0.5 ;
        RECT 11.18 0.76 11.34 0.92 ;
        RECT 11.18 1.18 11.34 1.34 ;
        RECT 11.18 1.6 11.34 1.76 ;
        RECT 11.18 2.02 11.34 2.18 ;
        RECT 11.18 2.44 11.34 2.6 ;
        RECT 11.18 2.83 11.34 2.99 ;
        RECT 11.2 0.76 11.36 0.92 ;
        RECT 12.16 0.76 12.32 0.92 ;
        RECT 12.64 0.76 12.8 0.92 ;
        RECT 12.745 0.76 12.905 0.92 ;
        RECT 11.18 0.34 11.34 0.92 ;
        RECT 11.18 0.76 11.34 1.34 ;
        RECT 11.18 0.76 11.36 0.92 ;
        RECT 11.18 1.18 11.34 1.76 ;
        RECT 11.18 1.6 11.34 2.18 ;
        RECT 11.18 2.02 11.34 2.6 ;
        RECT 11.18 2.44 11.34 2.99 ;
        RECT 11.135 0.735 11.425 0.945 ;
        RECT 12.16 0.76 12.8 0.92 ;
        RECT 12.64 0.76 12.905 0.92 ;
        RECT 12.095 0.735 12.385 0.945 ;
      LAYER Metal2 ;
        RECT 0.62 1.16 0.82 1.36 ;
        RECT 0.62 1.58 0.82 1.78 ;
        RECT 0.62 2 0.82 2.2 ;
        RECT 0.62 2.42 0.82 2.62 ;
        RECT 1.58 2.42 1.78 2.62 ;
        RECT 2.06 2.42 2.26 2.62 ;
        RECT 2.54 2.42 2.74 2.62 ;
        RECT 3.02 2.42 3.22 2.62 ;
        RECT 0.575 1.16 0.865 1.36 ;
        RECT 1.535 2.42 1.825 2.62 ;
        RECT 0.62 1.16 0.82 1.78 ;
        RECT 0.62 1.58 0.82 2.2 ;
        RECT 0.62 2 0.82 2.62 ;
        RECT 0.575 2.42 0.865 2.62 ;
        RECT 1.58 2.42 2.26 2.62 ;
        RECT 2.06 2.42 2.74 2.62 ;
        RECT 2.54 2.42 3.22 2.62 ;
        RECT 2.975 2.42 3.265 2.62 ;
        RECT 0.62 0.74 0.82 0.94 ;
        RECT 1.1 0.74 1.3 0.94 ;
        RECT 1.1 1.16 1.3 1.36 ;
        RECT 1.1 1.58 1.3 1.78 ;
        RECT 1.1 2 1.3 2.2 ;
        RECT 1.58 1.58 1.78 1.78 ;
        RECT 2.06 1.58 2.26 1.78 ;
        RECT 0.575 0.74 0.865 0.94 ;
        RECT 0.62 0.74 1.3 0.94 ;
        RECT 1.1 0.74 1.3 1.36 ;
        RECT 1.1 1.16 1.3 1.78 ;
        RECT 1.1 1.58 1.3 2.2 ;
        RECT 1.1 1.58 1.78 1.78 ;
        RECT 1.055 2 1.345 2.2 ;
        RECT 1.58 1.58 2.26 1.78 ;
        RECT 2.015 1.58 2.305 1.78 ;
        RECT 2.06 0.74 2.26 0.94 ;
        RECT 2.54 0.74 2.74 0.94 ;
        RECT 3.02 0.74 3.22 0.94 ;
        RECT 3.02 1.16 3.22 1.36 ;
        RECT 3.02 1.58 3.22 1.78 ;
        RECT 3.02 2 3.22 2.2 ;
        RECT 3.5 2 3.7 2.2 ;
        RECT 3.5 2.42 3.7 2.62 ;
        RECT 3.98 2.42 4.18 2.62 ;
        RECT 4.46 2.42 4.66 2.62 ;
        RECT 4.94 2.42 5.14 2.62 ;
        RECT 5.42 2.42 5.62 2.62 ;
        RECT 5.9 2.42 6.1 2.62 ;
        RECT 6.38 2.42 6.58 2.62 ;
        RECT 6.86 2.42 7.06 2.62 ;
        RECT 7.34 2.42 7.54 2.62 ;
        RECT 7.82 2.42 8.02 2.62 ;
        RECT 8.3 2.42 8.5 2.62 ;
        RECT 8.78 2.42 8.98 2.62 ;
        RECT 9.26 2.42 9.46 2.62 ;
        RECT 9.74 2.42 9.94 2.62 ;
        RECT 10.22 2.42 10.42 2.62 ;
        RECT 10.7 2.42 10.9 2.62 ;
        RECT 11.18 2.42 11.38 2.62 ;
        RECT 11.66 2.42 11.86 2.62 ;
        RECT 11.615 2.42 11.905 2.62 ;
        RECT 2.015 0.74 2.305 0.94 ;
        RECT 2.06 0.74 2.74 0.94 ;
        RECT 2.54 0.74 3.22 0.94 ;
        RECT 3.02 0.74 3.22 1.36 ;
        RECT 3.02 1.16 3.22 1.78 ;
        RECT 3.02 1.58 3.22 2.2 ;
        RECT 3.02 2 3.7 2.2 ;
        RECT 3.5 2 3.7 2.62 ;
        RECT 3.5 2.42 4.18 2.62 ;
        RECT 3.98 2.42 4.66 2.62 ;
        RECT 4.895 2.42 5.185 2.62 ;
        RECT 4.46 2.42 5.14 2.62 ;
        RECT 4.94 2.42 5.62 2.62 ;
        RECT 5.42 2.42 6.1 2.62 ;
        RECT 5.9 2.42 6.58 2.62 ;
        RECT 6.38 2.42 7.06 2.62 ;
        RECT 6.86 2.42 7.54 2.62 ;
        RECT 7.34 2.42 8.02 2.62 ;
        RECT 7.82 2.42 8.5 2.62 ;
        RECT 8.3 2.42 8.98 2.62 ;
        RECT 8.78 2.42 9.46 2.62 ;
        RECT 9.26 2.42 9.94 2.62 ;
        RECT 9.74 2.42 10.42 2.62 ;
        RECT 10.22 2.42 10.9 2.62 ;
        RECT 10.7 2.42 11.38 2.62 ;
        RECT 11.18 2.42 11.86 2.62 ;
        RECT 3.5 0.74 3.7 0.94 ;
        RECT 3.5 1.16 3.7 1.36 ;
        RECT 3.5 1.58 3.7 1.78 ;
        RECT 3.98 1.58 4.18 1.78 ;
        RECT 3.98 2 4.18 2.2 ;
        RECT 3.455 0.74 3.745 0.94 ;
        RECT 3.5 0.74 3.7 1.36 ;
        RECT 3.5 1.16 3.7 1.78 ;
        RECT 3.5 1.58 4.18 1.78 ;
        RECT 3.98 1.58 4.18 2.2 ;
        RECT 3.935 2 4.225 2.2 ;
        RECT 3.98 0.74 4.18 0.94 ;
        RECT 3.98 1.16 4.18 1.36 ;
        RECT 4.46 0.74 4.66 0.94 ;
        RECT 4.94 0.74 5.14 0.94 ;
        RECT 5.42 0.74 5.62 0.94 ;
        RECT 5.9 0.74 6.1 0.94 ;
        RECT 6.38 0.74 6.58 0.94 ;
        RECT 6.335 0.74 6.625 0.94 ;
        RECT 3.98 0.74 4.18 1.36 ;
        RECT 3.935 1.16 4.225 1.36 ;
        RECT 3.98 0.74 4.66 0.94 ;
        RECT 4.46 0.74 5.14 0.94 ;
        RECT 4.94 0.74 5.62 0.94 ;
        RECT 5.42 0.74 6.1 0.94 ;
        RECT 5.9 0.74 6.58 0.94 ;
        RECT 5.9 1.58 6.1 1.78 ;
        RECT 6.38 1.58 6.58 1.78 ;
        RECT 6.86 1.58 7.06 1.78 ;
        RECT 7.34 1.58 7.54 1.78 ;
        RECT 7.82 1.58 8.02 1.78 ;
        RECT 8.3 1.58 8.5 1.78 ;
        RECT 8.78 1.58 8.98 1.78 ;
        RECT 9.26 1.58 9.46 1.78 ;
        RECT 9.74 1.58 9.94 1.78 ;
        RECT 10.22 1.58 10.42 1.78 ;
        RECT 10.7 1.58 10.9 1.78 ;
        RECT 11.18 1.58 11.38 1.78 ;
        RECT 11.66 1.58 11.86 1.78 ;
        RECT 12.14 1.58 12.34 1.78 ;
        RECT 5.855 1.58 6.145 1.78 ;
        RECT 5.9 1.58 6.58 1.78 ;
        RECT 6.38 1.58 7.06 1.78 ;
        RECT 6.86 1.58 7.54 1.78 ;
        RECT 7.34 1.58 8.02 1.78 ;
        RECT 7.82 1.58 8.5 1.78 ;
        RECT 8.3 1.58 8.98 1.78 ;
        RECT 8.78 1.58 9.46 1.78 ;
        RECT 9.26 1.58 9.94 1.78 ;
        RECT 9.74 1.58 10.42 1.78 ;
        RECT 10.22 1.58 10.9 1.78 ;
        RECT 10.7 1.58 11.38 1.78 ;
        RECT 11.18 1.58 11.86 1.78 ;
        RECT 11.66 1.58 12.34 1.78 ;
        RECT 12.095 1.58 12.385 1.78 ;
        RECT 8.3 1.16 8.5 1.36 ;
        RECT 8.78 1.16 8.98 1.36 ;
        RECT 9.26 1.16 9.46 1.36 ;
        RECT 9.74 1.16 9.94 1.36 ;
        RECT 10.22 1.16 10.42 1.36 ;
        RECT 10.7 1.16 10.9 1.36 ;
        RECT 11.18 1.16 11.38 1.36 ;
        RECT 11.66 1.16 11.86 1.36 ;
        RECT 12.14 1.16 12.34 1.36 ;
        RECT 12.62 1.16 12.82 1.36 ;
        RECT 13.1 1.16 13.3 1.36 ;
        RECT 13.055 1.16 13.345 1.36 ;
        RECT 8.255 1.16 8.545 1.36 ;
        RECT 8.3 1.16 8.98 1.36 ;
        RECT 8.78 1.16 9.46 1.36 ;
        RECT 9.26 1.16 9.94 1.36 ;
        RECT 9.74 1.16 10.42 1.36 ;
        RECT 10.22 1.16 10.9 1.36 ;
        RECT 10.7 1.16 11.38 1.36 ;
        RECT 11.18 1.16 11.86 1.36 ;
        RECT 11.66 1.16 12.34 1.36 ;
        RECT 12.14 1.16 12.82 1.36 ;
        RECT 12.62 1.16 13.3 1.36 ;
        RECT 11.18 0.74 11.38 0.94 ;
        RECT 11.66 0.74 11.86 0.94 ;
        RECT 12.14 0.74 12.34 0.94 ;
        RECT 11.135 0.74 11.425 0.94 ;
        RECT 11.18 0.74 11.86 0.94 ;
        RECT 11.66 0.74 12.34 0.94 ;
        RECT 12.095 0.74 12.385 0.94 ;
  END
END DDFF_ELM_NAND2

END LIBRARY
