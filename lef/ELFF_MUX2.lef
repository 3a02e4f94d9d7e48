# ELFF_MUX2.lef  written by muster.views.lef from the generated layout
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ELFF_MUX2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ELFF_MUX2 0 0 ;
  SIZE 17.76 BY 3.36 ;
  SYMMETRY X Y ;
  SITE MusterSite ;
  PIN D0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.335 2.44 5.595 2.6 ;
        RECT 4.96 2.02 5.12 2.18 ;
        RECT 5.12 2.02 5.28 2.18 ;
        RECT 5.12 2.44 5.28 2.6 ;
        RECT 5.385 2.02 5.545 2.18 ;
        RECT 5.385 2.44 5.545 2.6 ;
        RECT 5.44 2.02 5.6 2.18 ;
        RECT 4.96 2.02 5.28 2.18 ;
        RECT 4.96 2.02 5.28 2.18 ;
        RECT 5.12 2.02 5.545 2.18 ;
        RECT 5.12 2.02 5.28 2.6 ;
        RECT 5.385 2.02 5.6 2.18 ;
        RECT 5.12 2.44 5.545 2.6 ;
        RECT 4.895 1.995 5.665 2.205 ;
        RECT 5.135 1.995 5.425 2.205 ;
        RECT 5.28 2.44 5.335 2.6 ;
        RECT 5.28 2.44 5.335 2.6 ;
        RECT 5.12 2.02 5.135 2.18 ;
        RECT 5.28 2.02 5.385 2.18 ;
        RECT 5.28 2.02 5.44 2.18 ;
        RECT 5.28 2.02 5.385 2.18 ;
        RECT 5.28 2.44 5.385 2.6 ;
        RECT 5.28 2.02 5.385 2.18 ;
        RECT 5.28 2.02 5.385 2.18 ;
        RECT 5.28 2.02 5.385 2.18 ;
        RECT 5.28 2.44 5.385 2.6 ;
        RECT 5.28 2.02 5.44 2.18 ;
        RECT 5.28 2.02 5.44 2.18 ;
        RECT 5.28 2.02 5.44 2.18 ;
        RECT 5.425 2.02 5.44 2.18 ;
        RECT 5.28 2.02 5.385 2.18 ;
        RECT 5.28 2.02 5.385 2.18 ;
        RECT 5.28 2.02 5.385 2.18 ;
      LAYER Metal2 ;
        RECT 4.92 2 5.64 2.2 ;
    END
  END D0
  PIN D1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.805 1.18 5.065 1.34 ;
        RECT 4.48 1.18 4.64 1.34 ;
        RECT 4.705 1.18 4.865 1.34 ;
        RECT 4.855 1.18 5.015 1.34 ;
        RECT 4.96 1.18 5.12 1.34 ;
        RECT 4.48 1.18 4.865 1.34 ;
        RECT 4.48 1.18 4.865 1.34 ;
        RECT 4.705 1.18 5.015 1.34 ;
        RECT 4.705 1.18 5.015 1.34 ;
        RECT 4.855 1.18 5.12 1.34 ;
        RECT 4.415 1.155 5.185 1.365 ;
        RECT 4.655 1.155 4.945 1.365 ;
        RECT 4.64 1.18 4.805 1.34 ;
        RECT 4.64 1.18 4.705 1.34 ;
        RECT 4.64 1.18 4.705 1.34 ;
        RECT 4.64 1.18 4.705 1.34 ;
        RECT 4.64 1.18 4.655 1.34 ;
        RECT 4.865 1.18 4.96 1.34 ;
        RECT 4.865 1.18 4.96 1.34 ;
        RECT 4.865 1.18 4.96 1.34 ;
        RECT 4.945 1.18 4.96 1.34 ;
      LAYER Metal2 ;
        RECT 4.44 1.16 5.16 1.36 ;
    END
  END D1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.35 1.6 3.61 1.76 ;
        RECT 4.39 2.02 4.65 2.18 ;
        RECT 3.4 1.6 3.56 1.76 ;
        RECT 3.4 2.02 3.56 2.18 ;
        RECT 3.52 2.02 3.68 2.18 ;
        RECT 3.665 2.02 3.825 2.18 ;
        RECT 4 2.02 4.16 2.18 ;
        RECT 4.175 2.02 4.335 2.18 ;
        RECT 4.44 2.02 4.6 2.18 ;
        RECT 3.4 1.6 3.56 2.18 ;
        RECT 3.4 2.02 3.68 2.18 ;
        RECT 3.52 2.02 3.825 2.18 ;
        RECT 3.665 2.02 4.16 2.18 ;
        RECT 4 2.02 4.335 2.18 ;
        RECT 4.175 2.02 4.6 2.18 ;
        RECT 3.455 1.995 4.225 2.205 ;
        RECT 3.695 1.995 3.985 2.205 ;
        RECT 4.335 2.02 4.39 2.18 ;
        RECT 4.335 2.02 4.39 2.18 ;
        RECT 4.225 2.02 4.39 2.18 ;
        RECT 3.56 2.02 3.665 2.18 ;
        RECT 3.56 2.02 3.665 2.18 ;
        RECT 3.56 2.02 3.695 2.18 ;
        RECT 3.68 2.02 3.695 2.18 ;
        RECT 3.825 2.02 4 2.18 ;
        RECT 3.56 2.02 3.665 2.18 ;
        RECT 3.825 2.02 4 2.18 ;
        RECT 4.16 2.02 4.175 2.18 ;
        RECT 3.825 2.02 4 2.18 ;
        RECT 4.16 2.02 4.175 2.18 ;
        RECT 3.985 2.02 4 2.18 ;
        RECT 4.335 2.02 4.44 2.18 ;
        RECT 4.16 2.02 4.175 2.18 ;
        RECT 4.335 2.02 4.44 2.18 ;
        RECT 3.56 2.02 3.665 2.18 ;
        RECT 3.56 1.995 3.695 2.18 ;
        RECT 3.68 2.02 3.695 2.18 ;
        RECT 3.825 2.02 4 2.18 ;
        RECT 4.16 2.02 4.175 2.18 ;
        RECT 3.985 2.02 4 2.18 ;
      LAYER Metal2 ;
        RECT 3.48 2 4.2 2.2 ;
    END
  END S
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.28 1.18 6.54 1.34 ;
        RECT 8.38 2.02 8.64 2.18 ;
        RECT 13.53 1.6 13.79 1.76 ;
        RECT 5.92 1.18 6.08 1.34 ;
        RECT 6.065 1.18 6.225 1.34 ;
        RECT 6.33 1.18 6.49 1.34 ;
        RECT 6.4 1.18 6.56 1.34 ;
        RECT 7.36 1.18 7.52 1.34 ;
        RECT 7.39 1.18 7.55 1.34 ;
        RECT 7.39 1.6 7.55 1.76 ;
        RECT 7.655 1.6 7.815 1.76 ;
        RECT 7.84 1.6 8 1.76 ;
        RECT 7.9 1.6 8.06 1.76 ;
        RECT 7.9 2.02 8.06 2.18 ;
        RECT 8.165 2.02 8.325 2.18 ;
        RECT 8.32 2.02 8.48 2.18 ;
        RECT 8.43 2.02 8.59 2.18 ;
        RECT 13.58 1.6 13.74 1.76 ;
        RECT 13.6 1.6 13.76 1.76 ;
        RECT 5.92 1.18 6.225 1.34 ;
        RECT 5.92 1.18 6.225 1.34 ;
        RECT 6.065 1.18 6.49 1.34 ;
        RECT 6.065 1.18 6.49 1.34 ;
        RECT 6.33 1.18 6.56 1.34 ;
        RECT 6.335 1.155 6.625 1.365 ;
        RECT 7.36 1.18 7.55 1.34 ;
        RECT 7.39 1.18 7.55 1.76 ;
        RECT 7.39 1.6 7.815 1.76 ;
        RECT 7.655 1.6 8 1.76 ;
        RECT 7.84 1.6 8.06 1.76 ;
        RECT 7.9 1.6 8.06 2.18 ;
        RECT 7.9 2.02 8.325 2.18 ;
        RECT 8.165 2.02 8.48 2.18 ;
        RECT 8.32 2.02 8.59 2.18 ;
        RECT 13.58 1.6 13.76 1.76 ;
        RECT 7.295 1.155 7.585 1.365 ;
        RECT 13.535 1.575 13.825 1.785 ;
        RECT 5.855 1.155 6.625 1.365 ;
        RECT 6.225 1.18 6.28 1.34 ;
        RECT 6.225 1.18 6.28 1.34 ;
        RECT 6.225 1.18 6.28 1.34 ;
        RECT 8.325 2.02 8.38 2.18 ;
        RECT 8.325 2.02 8.38 2.18 ;
        RECT 6.225 1.18 6.33 1.34 ;
        RECT 6.225 1.18 6.4 1.34 ;
        RECT 6.225 1.18 6.33 1.34 ;
        RECT 6.225 1.18 6.335 1.34 ;
        RECT 6.225 1.18 6.33 1.34 ;
        RECT 6.225 1.18 6.33 1.34 ;
        RECT 6.225 1.18 6.4 1.34 ;
        RECT 6.225 1.18 6.4 1.34 ;
        RECT 7.55 1.6 7.655 1.76 ;
        RECT 7.55 1.6 7.655 1.76 ;
        RECT 7.815 1.6 7.84 1.76 ;
        RECT 7.815 1.6 7.9 1.76 ;
        RECT 7.55 1.6 7.655 1.76 ;
        RECT 7.815 1.6 7.84 1.76 ;
        RECT 7.815 1.6 7.9 1.76 ;
        RECT 7.815 1.6 7.84 1.76 ;
        RECT 7.815 1.6 7.9 1.76 ;
        RECT 8.06 2.02 8.165 2.18 ;
        RECT 8.06 2.02 8.165 2.18 ;
        RECT 8.325 2.02 8.43 2.18 ;
        RECT 8.06 2.02 8.165 2.18 ;
        RECT 8.325 2.02 8.43 2.18 ;
        RECT 6.225 1.18 6.33 1.34 ;
        RECT 6.225 1.18 6.335 1.34 ;
        RECT 6.225 1.18 6.33 1.34 ;
        RECT 6.225 1.18 6.335 1.34 ;
        RECT 7.55 1.6 7.655 1.76 ;
        RECT 7.815 1.6 7.84 1.76 ;
        RECT 7.815 1.6 7.9 1.76 ;
        RECT 8.06 2.02 8.165 2.18 ;
        RECT 13.395 1.575 13.825 1.785 ;
      LAYER Metal2 ;
        RECT 6.38 1.16 6.58 1.36 ;
        RECT 6.86 1.16 7.06 1.36 ;
        RECT 7.34 1.16 7.54 1.36 ;
        RECT 7.82 1.16 8.02 1.36 ;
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
        RECT 13.1 1.58 13.3 1.78 ;
        RECT 13.58 1.58 13.78 1.78 ;
        RECT 6.335 1.16 6.625 1.36 ;
        RECT 6.38 1.16 7.06 1.36 ;
        RECT 6.86 1.16 7.54 1.36 ;
        RECT 7.295 1.16 7.585 1.36 ;
        RECT 7.34 1.16 8.02 1.36 ;
        RECT 7.82 1.16 8.5 1.36 ;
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
        RECT 13.1 1.16 13.3 1.78 ;
        RECT 13.1 1.58 13.78 1.78 ;
        RECT 13.535 1.58 13.825 1.78 ;
        RECT 5.88 1.16 6.6 1.36 ;
    END
  END CLK
  PIN RN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.03 1.18 1.29 1.34 ;
        RECT 9.85 0.76 10.11 0.92 ;
        RECT 14.22 0.76 14.48 0.92 ;
        RECT 1.08 1.18 1.24 1.34 ;
        RECT 1.12 1.18 1.28 1.34 ;
        RECT 1.455 1.18 1.615 1.34 ;
        RECT 1.6 1.18 1.76 1.34 ;
        RECT 9.76 0.76 9.92 0.92 ;
        RECT 9.9 0.76 10.06 0.92 ;
        RECT 14.08 0.76 14.24 0.92 ;
        RECT 14.27 0.76 14.43 0.92 ;
        RECT 1.08 1.18 1.28 1.34 ;
        RECT 1.12 1.18 1.615 1.34 ;
        RECT 1.055 1.155 1.345 1.365 ;
        RECT 1.455 1.18 1.76 1.34 ;
        RECT 9.76 0.76 10.06 0.92 ;
        RECT 14.08 0.76 14.43 0.92 ;
        RECT 9.695 0.735 9.985 0.945 ;
        RECT 14.015 0.735 14.305 0.945 ;
        RECT 1.055 1.155 1.825 1.365 ;
        RECT 1.29 1.18 1.455 1.34 ;
        RECT 1.29 1.18 1.455 1.34 ;
        RECT 1.28 1.18 1.455 1.34 ;
        RECT 1.28 1.18 1.455 1.34 ;
        RECT 1.28 1.18 1.455 1.34 ;
        RECT 1.345 1.18 1.455 1.34 ;
        RECT 14.24 0.76 14.27 0.92 ;
        RECT 1.28 1.18 1.455 1.34 ;
        RECT 1.345 1.18 1.455 1.34 ;
        RECT 9.76 0.76 10.17 0.92 ;
        RECT 14.08 0.76 14.49 0.92 ;
      LAYER Metal2 ;
        RECT 1.1 0.32 1.3 0.52 ;
        RECT 1.1 0.74 1.3 0.94 ;
        RECT 1.1 1.16 1.3 1.36 ;
        RECT 1.58 0.32 1.78 0.52 ;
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
        RECT 7.34 0.32 7.54 0.52 ;
        RECT 7.82 0.32 8.02 0.52 ;
        RECT 8.3 0.32 8.5 0.52 ;
        RECT 8.78 0.32 8.98 0.52 ;
        RECT 9.26 0.32 9.46 0.52 ;
        RECT 9.74 0.32 9.94 0.52 ;
        RECT 9.74 0.74 9.94 0.94 ;
        RECT 10.22 0.32 10.42 0.52 ;
        RECT 10.7 0.32 10.9 0.52 ;
        RECT 11.18 0.32 11.38 0.52 ;
        RECT 11.66 0.32 11.86 0.52 ;
        RECT 12.14 0.32 12.34 0.52 ;
        RECT 12.62 0.32 12.82 0.52 ;
        RECT 13.1 0.32 13.3 0.52 ;
        RECT 13.1 0.74 13.3 0.94 ;
        RECT 13.58 0.74 13.78 0.94 ;
        RECT 14.06 0.74 14.26 0.94 ;
        RECT 1.055 1.16 1.345 1.36 ;
        RECT 1.1 0.32 1.78 0.52 ;
        RECT 1.1 0.32 1.3 0.94 ;
        RECT 1.1 0.74 1.3 1.36 ;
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
        RECT 6.86 0.32 7.54 0.52 ;
        RECT 7.34 0.32 8.02 0.52 ;
        RECT 7.82 0.32 8.5 0.52 ;
        RECT 8.3 0.32 8.98 0.52 ;
        RECT 8.78 0.32 9.46 0.52 ;
        RECT 9.26 0.32 9.94 0.52 ;
        RECT 9.74 0.32 9.94 0.94 ;
        RECT 9.74 0.32 10.42 0.52 ;
        RECT 9.695 0.74 9.985 0.94 ;
        RECT 10.22 0.32 10.9 0.52 ;
        RECT 10.7 0.32 11.38 0.52 ;
        RECT 11.18 0.32 11.86 0.52 ;
        RECT 11.66 0.32 12.34 0.52 ;
        RECT 12.14 0.32 12.82 0.52 ;
        RECT 12.62 0.32 13.3 0.52 ;
        RECT 13.1 0.32 13.3 0.94 ;
        RECT 13.1 0.74 13.78 0.94 ;
        RECT 13.58 0.74 14.26 0.94 ;
        RECT 14.015 0.74 14.305 0.94 ;
        RECT 1.08 1.16 1.8 1.36 ;
    END
  END RN
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.555 0.34 2.815 0.5 ;
        RECT 3.17 2.83 3.43 2.99 ;
        RECT 2.56 0.76 2.72 0.92 ;
        RECT 2.605 0.34 2.765 0.5 ;
        RECT 2.605 0.76 2.765 0.92 ;
        RECT 2.87 0.76 3.03 0.92 ;
        RECT 3.04 0.76 3.2 0.92 ;
        RECT 3.04 2.44 3.2 2.6 ;
        RECT 3.22 2.44 3.38 2.6 ;
        RECT 3.22 2.83 3.38 2.99 ;
        RECT 2.56 0.76 2.765 0.92 ;
        RECT 2.605 0.34 2.765 0.92 ;
        RECT 2.56 0.76 2.765 0.92 ;
        RECT 2.605 0.76 3.03 0.92 ;
        RECT 2.87 0.76 3.2 0.92 ;
        RECT 2.975 0.735 3.265 0.945 ;
        RECT 3.04 2.44 3.38 2.6 ;
        RECT 3.22 2.44 3.38 2.99 ;
        RECT 2.975 2.415 3.265 2.625 ;
        RECT 2.495 0.735 3.265 0.945 ;
        RECT 2.72 0.76 2.87 0.92 ;
        RECT 2.72 0.76 2.87 0.92 ;
        RECT 2.765 0.76 2.87 0.92 ;
        RECT 2.765 0.76 2.87 0.92 ;
        RECT 3.03 0.76 3.04 0.92 ;
        RECT 2.765 0.76 2.87 0.92 ;
        RECT 2.765 0.76 2.87 0.92 ;
        RECT 2.765 0.76 2.87 0.92 ;
        RECT 3.03 0.76 3.04 0.92 ;
        RECT 3.2 2.44 3.22 2.6 ;
        RECT 3.2 2.44 3.22 2.6 ;
        RECT 2.765 0.76 2.87 0.92 ;
        RECT 2.765 0.76 2.87 0.92 ;
        RECT 2.765 0.76 2.87 0.92 ;
      LAYER Metal2 ;
        RECT 3.02 0.74 3.22 0.94 ;
        RECT 3.02 1.16 3.22 1.36 ;
        RECT 3.02 1.58 3.22 1.78 ;
        RECT 3.02 2 3.22 2.2 ;
        RECT 3.02 2.42 3.22 2.62 ;
        RECT 2.975 0.74 3.265 0.94 ;
        RECT 3.02 0.74 3.22 1.36 ;
        RECT 3.02 1.16 3.22 1.78 ;
        RECT 3.02 1.58 3.22 2.2 ;
        RECT 3.02 2 3.22 2.62 ;
        RECT 2.975 2.42 3.265 2.62 ;
        RECT 2.52 0.74 3.24 0.94 ;
    END
  END Q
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
        RECT 4.125 2.83 4.385 2.99 ;
        RECT 4.125 2.83 4.385 3.36 ;
        RECT 6.545 2.83 6.805 2.99 ;
        RECT 6.545 2.83 6.805 3.36 ;
        RECT 7.585 2.83 7.845 2.99 ;
        RECT 7.585 2.83 7.845 3.36 ;
        RECT 9.475 2.83 9.735 2.99 ;
        RECT 9.475 2.83 9.735 3.36 ;
        RECT 10.975 2.83 11.235 2.99 ;
        RECT 10.975 2.83 11.235 3.36 ;
        RECT 13.795 2.83 14.055 2.99 ;
        RECT 13.795 2.83 14.055 3.36 ;
        RECT 15.495 2.83 15.755 2.99 ;
        RECT 15.495 2.83 15.755 3.36 ;
        RECT 0 3.21 17.76 3.51 ;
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
        RECT 3.085 0.34 3.345 0.5 ;
        RECT 3.085 0 3.345 0.5 ;
        RECT 7.075 0.34 7.335 0.5 ;
        RECT 7.075 0 7.335 0.5 ;
        RECT 9.475 0.34 9.735 0.5 ;
        RECT 9.475 0 9.735 0.5 ;
        RECT 11.905 0.34 12.165 0.5 ;
        RECT 11.905 0 12.165 0.5 ;
        RECT 13.795 0.34 14.055 0.5 ;
        RECT 13.795 0 14.055 0.5 ;
        RECT 17.145 0.34 17.405 0.5 ;
        RECT 17.145 0 17.405 0.5 ;
        RECT 0 -0.15 17.76 0.15 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.39 1.6 0.65 1.76 ;
        RECT 2.82 1.6 3.08 1.76 ;
        RECT 1.405 2.83 1.665 2.99 ;
        RECT 2.045 0.34 2.305 0.5 ;
        RECT 8.115 2.83 8.375 2.99 ;
        RECT 12.755 0.34 13.015 0.5 ;
        RECT 0.44 1.6 0.6 1.76 ;
        RECT 0.64 1.6 0.8 1.76 ;
        RECT 0.64 2.02 0.8 2.18 ;
        RECT 1.08 1.6 1.24 1.76 ;
        RECT 1.08 2.02 1.24 2.18 ;
        RECT 1.08 2.44 1.24 2.6 ;
        RECT 1.12 1.6 1.28 1.76 ;
        RECT 1.12 2.44 1.28 2.6 ;
        RECT 1.455 1.6 1.615 1.76 ;
        RECT 1.455 2.44 1.615 2.6 ;
        RECT 1.455 2.83 1.615 2.99 ;
        RECT 1.6 1.6 1.76 1.76 ;
        RECT 1.83 1.6 1.99 1.76 ;
        RECT 2.08 1.6 2.24 1.76 ;
        RECT 2.095 0.34 2.255 0.5 ;
        RECT 2.095 0.76 2.255 0.92 ;
        RECT 2.095 1.18 2.255 1.34 ;
        RECT 2.095 1.6 2.255 1.76 ;
        RECT 2.56 1.6 2.72 1.76 ;
        RECT 2.605 1.6 2.765 1.76 ;
        RECT 2.87 1.6 3.03 1.76 ;
        RECT 8.165 2.44 8.325 2.6 ;
        RECT 8.165 2.83 8.325 2.99 ;
        RECT 8.32 2.44 8.48 2.6 ;
        RECT 12.64 2.44 12.8 2.6 ;
        RECT 12.805 0.34 12.965 0.5 ;
        RECT 12.805 0.76 12.965 0.92 ;
        RECT 12.805 1.18 12.965 1.34 ;
        RECT 12.805 1.6 12.965 1.76 ;
        RECT 12.805 2.02 12.965 2.18 ;
        RECT 12.805 2.44 12.965 2.6 ;
        RECT 0.44 1.6 0.8 1.76 ;
        RECT 0.64 1.6 1.24 1.76 ;
        RECT 0.64 1.6 0.8 2.18 ;
        RECT 1.08 1.6 1.28 1.76 ;
        RECT 0.64 2.02 1.24 2.18 ;
        RECT 1.08 2.02 1.24 2.6 ;
        RECT 1.12 1.6 1.615 1.76 ;
        RECT 1.08 2.44 1.28 2.6 ;
        RECT 1.455 1.6 1.76 1.76 ;
        RECT 1.12 2.44 1.615 2.6 ;
        RECT 1.455 2.44 1.615 2.99 ;
        RECT 1.6 1.6 1.99 1.76 ;
        RECT 1.83 1.6 2.24 1.76 ;
        RECT 2.08 1.6 2.255 1.76 ;
        RECT 2.095 0.34 2.255 0.92 ;
        RECT 2.095 0.76 2.255 1.34 ;
        RECT 2.095 1.18 2.255 1.76 ;
        RECT 2.095 1.6 2.72 1.76 ;
        RECT 2.56 1.6 2.765 1.76 ;
        RECT 2.495 1.575 2.785 1.785 ;
        RECT 2.605 1.6 3.03 1.76 ;
        RECT 8.165 2.44 8.325 2.99 ;
        RECT 8.165 2.44 8.48 2.6 ;
        RECT 12.64 2.44 12.965 2.6 ;
        RECT 12.805 0.34 12.965 0.92 ;
        RECT 12.805 0.76 12.965 1.34 ;
        RECT 12.805 1.18 12.965 1.76 ;
        RECT 12.805 1.6 12.965 2.18 ;
        RECT 12.805 2.02 12.965 2.6 ;
        RECT 8.255 2.415 8.545 2.625 ;
        RECT 12.575 2.415 12.865 2.625 ;
        RECT 2.72 1.6 2.82 1.76 ;
        RECT 2.765 1.6 2.82 1.76 ;
        RECT 2.72 1.6 2.82 1.76 ;
        RECT 2.765 1.6 2.82 1.76 ;
        RECT 2.785 1.6 2.82 1.76 ;
        RECT 0.6 1.6 0.64 1.76 ;
        RECT 0.6 1.6 0.64 1.76 ;
        RECT 0.6 1.6 0.64 1.76 ;
        RECT 1.28 1.6 1.455 1.76 ;
        RECT 1.28 1.6 1.455 1.76 ;
        RECT 1.28 2.44 1.455 2.6 ;
        RECT 1.28 2.44 1.455 2.6 ;
        RECT 1.28 1.6 1.455 1.76 ;
        RECT 1.28 2.44 1.455 2.6 ;
        RECT 1.76 1.6 1.83 1.76 ;
        RECT 1.76 1.6 1.83 1.76 ;
        RECT 1.99 1.6 2.08 1.76 ;
        RECT 1.99 1.6 2.095 1.76 ;
        RECT 1.76 1.6 1.83 1.76 ;
        RECT 1.99 1.6 2.08 1.76 ;
        RECT 1.99 1.6 2.095 1.76 ;
        RECT 1.99 1.6 2.095 1.76 ;
        RECT 1.99 1.6 2.08 1.76 ;
        RECT 1.99 1.6 2.095 1.76 ;
        RECT 2.72 1.6 2.87 1.76 ;
        RECT 2.765 1.6 2.87 1.76 ;
        RECT 2.72 1.6 2.87 1.76 ;
        RECT 2.765 1.6 2.87 1.76 ;
        RECT 2.785 1.6 2.87 1.76 ;
        RECT 12.8 2.44 12.805 2.6 ;
        RECT 12.8 2.44 12.805 2.6 ;
        RECT 1.28 1.6 1.455 1.76 ;
        RECT 1.28 2.44 1.455 2.6 ;
        RECT 1.76 1.6 1.83 1.76 ;
        RECT 1.99 1.6 2.08 1.76 ;
        RECT 1.99 1.6 2.095 1.76 ;
        RECT 1.99 1.6 2.095 1.76 ;
        RECT 1.78 2.02 2.04 2.18 ;
        RECT 0.125 0.34 0.385 0.5 ;
        RECT 0.125 2.83 0.385 2.99 ;
        RECT 0.175 0.34 0.335 0.5 ;
        RECT 0.175 0.76 0.335 0.92 ;
        RECT 0.175 2.44 0.335 2.6 ;
        RECT 0.175 2.83 0.335 2.99 ;
        RECT 0.44 0.76 0.6 0.92 ;
        RECT 0.44 2.44 0.6 2.6 ;
        RECT 0.64 0.76 0.8 0.92 ;
        RECT 0.64 2.44 0.8 2.6 ;
        RECT 1.6 2.02 1.76 2.18 ;
        RECT 1.83 2.02 1.99 2.18 ;
        RECT 0.175 0.34 0.335 0.92 ;
        RECT 0.175 0.76 0.6 0.92 ;
        RECT 0.175 2.44 0.335 2.99 ;
        RECT 0.44 0.76 0.8 0.92 ;
        RECT 0.175 2.44 0.6 2.6 ;
        RECT 0.575 0.735 0.865 0.945 ;
        RECT 0.44 2.44 0.8 2.6 ;
        RECT 1.6 2.02 1.99 2.18 ;
        RECT 0.575 2.415 0.865 2.625 ;
        RECT 1.535 1.995 1.825 2.205 ;
        RECT 1.76 2.02 1.78 2.18 ;
        RECT 0.335 0.76 0.44 0.92 ;
        RECT 0.335 0.76 0.44 0.92 ;
        RECT 0.335 2.44 0.44 2.6 ;
        RECT 0.335 2.44 0.44 2.6 ;
        RECT 0.6 0.76 0.64 0.92 ;
        RECT 0.335 0.76 0.44 0.92 ;
        RECT 0.6 2.44 0.64 2.6 ;
        RECT 0.335 2.44 0.44 2.6 ;
        RECT 0.6 0.76 0.64 0.92 ;
        RECT 0.6 2.44 0.64 2.6 ;
        RECT 1.76 2.02 1.83 2.18 ;
        RECT 1.825 2.02 1.83 2.18 ;
        RECT 0.335 0.76 0.44 0.92 ;
        RECT 0.335 2.44 0.44 2.6 ;
        RECT 5.75 1.6 6.01 1.76 ;
        RECT 3.615 0.34 3.875 0.5 ;
        RECT 4.655 2.83 4.915 2.99 ;
        RECT 3.665 0.34 3.825 0.5 ;
        RECT 3.665 0.76 3.825 0.92 ;
        RECT 3.665 1.18 3.825 1.34 ;
        RECT 4 1.18 4.16 1.34 ;
        RECT 4.48 2.44 4.64 2.6 ;
        RECT 4.705 2.44 4.865 2.6 ;
        RECT 4.705 2.83 4.865 2.99 ;
        RECT 4.96 1.6 5.12 1.76 ;
        RECT 5.12 1.6 5.28 1.76 ;
        RECT 5.385 1.6 5.545 1.76 ;
        RECT 5.44 1.6 5.6 1.76 ;
        RECT 5.8 1.6 5.96 1.76 ;
        RECT 3.665 0.34 3.825 0.92 ;
        RECT 3.665 0.76 3.825 1.34 ;
        RECT 3.665 1.18 4.16 1.34 ;
        RECT 3.935 1.155 4.225 1.365 ;
        RECT 4.48 2.44 4.865 2.6 ;
        RECT 4.705 2.44 4.865 2.99 ;
        RECT 4.96 1.6 5.28 1.76 ;
        RECT 5.12 1.6 5.545 1.76 ;
        RECT 5.385 1.6 5.6 1.76 ;
        RECT 5.44 1.6 5.96 1.76 ;
        RECT 4.415 2.415 4.705 2.625 ;
        RECT 4.895 1.575 5.185 1.785 ;
        RECT 5.6 1.6 5.75 1.76 ;
        RECT 5.6 1.6 5.75 1.76 ;
        RECT 3.825 1.18 4 1.34 ;
        RECT 3.825 1.18 3.935 1.34 ;
        RECT 3.825 1.18 4 1.34 ;
        RECT 4.64 2.44 4.705 2.6 ;
        RECT 4.64 2.44 4.705 2.6 ;
        RECT 5.28 1.6 5.385 1.76 ;
        RECT 5.28 1.6 5.44 1.76 ;
        RECT 5.28 1.6 5.385 1.76 ;
        RECT 5.28 1.6 5.44 1.76 ;
        RECT 5.28 1.6 5.385 1.76 ;
        RECT 5.28 1.6 5.44 1.76 ;
        RECT 3.825 1.155 3.935 1.34 ;
        RECT 5.28 1.6 5.385 1.76 ;
        RECT 5.28 1.6 5.44 1.76 ;
        RECT 6.81 2.02 7.07 2.18 ;
        RECT 7.34 2.02 7.6 2.18 ;
        RECT 15.845 0.34 16.105 0.5 ;
        RECT 16.795 2.83 17.055 2.99 ;
        RECT 6.86 2.02 7.02 2.18 ;
        RECT 6.88 2.02 7.04 2.18 ;
        RECT 7.125 2.02 7.285 2.18 ;
        RECT 7.36 2.02 7.52 2.18 ;
        RECT 7.39 2.02 7.55 2.18 ;
        RECT 15.895 0.34 16.055 0.5 ;
        RECT 15.895 0.76 16.055 0.92 ;
        RECT 16 0.76 16.16 0.92 ;
        RECT 16.48 0.76 16.64 0.92 ;
        RECT 16.845 2.44 17.005 2.6 ;
        RECT 16.845 2.83 17.005 2.99 ;
        RECT 16.96 2.44 17.12 2.6 ;
        RECT 6.86 2.02 7.04 2.18 ;
        RECT 6.88 2.02 7.285 2.18 ;
        RECT 7.125 2.02 7.52 2.18 ;
        RECT 7.36 2.02 7.55 2.18 ;
        RECT 15.895 0.34 16.055 0.92 ;
        RECT 15.895 0.76 16.16 0.92 ;
        RECT 16 0.76 16.64 0.92 ;
        RECT 16.415 0.735 16.705 0.945 ;
        RECT 16.845 2.44 17.005 2.99 ;
        RECT 16.845 2.44 17.12 2.6 ;
        RECT 7.295 1.995 7.585 2.205 ;
        RECT 16.895 2.415 17.185 2.625 ;
        RECT 7.07 2.02 7.125 2.18 ;
        RECT 7.07 2.02 7.125 2.18 ;
        RECT 7.285 2.02 7.34 2.18 ;
        RECT 7.285 2.02 7.34 2.18 ;
        RECT 7.02 2.02 7.125 2.18 ;
        RECT 7.02 2.02 7.125 2.18 ;
        RECT 7.04 2.02 7.125 2.18 ;
        RECT 7.04 2.02 7.125 2.18 ;
        RECT 7.285 2.02 7.36 2.18 ;
        RECT 7.285 2.02 7.39 2.18 ;
        RECT 7.04 2.02 7.125 2.18 ;
        RECT 7.285 2.02 7.36 2.18 ;
        RECT 7.285 2.02 7.295 2.18 ;
        RECT 7.285 2.02 7.36 2.18 ;
        RECT 7.285 2.02 7.39 2.18 ;
        RECT 7.04 2.02 7.125 2.18 ;
        RECT 7.285 2.02 7.36 2.18 ;
        RECT 7.285 2.02 7.295 2.18 ;
        RECT 7.85 1.18 8.11 1.34 ;
        RECT 8.115 0.34 8.375 0.5 ;
        RECT 8.945 2.83 9.205 2.99 ;
        RECT 7.9 1.18 8.06 1.34 ;
        RECT 8.165 0.34 8.325 0.5 ;
        RECT 8.165 0.76 8.325 0.92 ;
        RECT 8.165 1.18 8.325 1.34 ;
        RECT 8.32 1.18 8.48 1.34 ;
        RECT 8.43 1.18 8.59 1.34 ;
        RECT 8.43 1.6 8.59 1.76 ;
        RECT 8.8 1.6 8.96 1.76 ;
        RECT 8.845 1.6 9.005 1.76 ;
        RECT 8.845 2.02 9.005 2.18 ;
        RECT 8.845 2.44 9.005 2.6 ;
        RECT 8.995 2.44 9.155 2.6 ;
        RECT 8.995 2.83 9.155 2.99 ;
        RECT 8.165 0.34 8.325 0.92 ;
        RECT 8.165 0.76 8.325 1.34 ;
        RECT 7.9 1.18 8.325 1.34 ;
        RECT 8.165 1.18 8.48 1.34 ;
        RECT 8.32 1.18 8.59 1.34 ;
        RECT 8.43 1.18 8.59 1.76 ;
        RECT 8.43 1.6 8.96 1.76 ;
        RECT 8.8 1.6 9.005 1.76 ;
        RECT 8.845 1.6 9.005 2.18 ;
        RECT 8.845 2.02 9.005 2.6 ;
        RECT 8.845 2.44 9.155 2.6 ;
        RECT 8.995 2.44 9.155 2.99 ;
        RECT 8.11 1.18 8.165 1.34 ;
        RECT 8.11 1.18 8.165 1.34 ;
        RECT 8.11 1.18 8.165 1.34 ;
        RECT 8.06 1.18 8.165 1.34 ;
        RECT 8.06 1.18 8.165 1.34 ;
        RECT 8.06 1.18 8.165 1.34 ;
        RECT 8.325 1.18 8.43 1.34 ;
        RECT 8.325 1.18 8.43 1.34 ;
        RECT 8.325 1.18 8.43 1.34 ;
        RECT 8.325 1.18 8.43 1.34 ;
        RECT 8.325 1.18 8.43 1.34 ;
        RECT 8.325 1.18 8.43 1.34 ;
        RECT 8.795 1.18 9.055 1.34 ;
        RECT 7.075 2.83 7.335 2.99 ;
        RECT 7.605 0.34 7.865 0.5 ;
        RECT 6.4 1.6 6.56 1.76 ;
        RECT 6.4 2.02 6.56 2.18 ;
        RECT 6.86 0.76 7.02 0.92 ;
        RECT 6.86 1.18 7.02 1.34 ;
        RECT 6.86 1.6 7.02 1.76 ;
        RECT 6.88 0.76 7.04 0.92 ;
        RECT 6.88 2.44 7.04 2.6 ;
        RECT 7.125 0.76 7.285 0.92 ;
        RECT 7.125 2.44 7.285 2.6 ;
        RECT 7.125 2.83 7.285 2.99 ;
        RECT 7.36 0.76 7.52 0.92 ;
        RECT 7.39 0.76 7.55 0.92 ;
        RECT 7.655 0.34 7.815 0.5 ;
        RECT 7.655 0.76 7.815 0.92 ;
        RECT 8.8 0.76 8.96 0.92 ;
        RECT 8.845 0.76 9.005 0.92 ;
        RECT 8.845 1.18 9.005 1.34 ;
        RECT 6.4 1.6 7.02 1.76 ;
        RECT 6.4 1.6 6.56 2.18 ;
        RECT 6.86 0.76 7.04 0.92 ;
        RECT 6.86 0.76 7.02 1.34 ;
        RECT 6.86 1.18 7.02 1.76 ;
        RECT 6.88 0.76 7.285 0.92 ;
        RECT 6.815 2.415 7.105 2.625 ;
        RECT 7.125 0.76 7.52 0.92 ;
        RECT 6.88 2.44 7.285 2.6 ;
        RECT 7.125 2.44 7.285 2.99 ;
        RECT 7.36 0.76 7.55 0.92 ;
        RECT 7.295 0.735 7.585 0.945 ;
        RECT 7.39 0.76 7.815 0.92 ;
        RECT 7.655 0.34 7.815 0.92 ;
        RECT 8.8 0.76 9.005 0.92 ;
        RECT 8.845 0.76 9.005 1.34 ;
        RECT 6.335 1.995 6.625 2.205 ;
        RECT 8.735 0.735 9.025 0.945 ;
        RECT 7.02 0.76 7.125 0.92 ;
        RECT 7.02 0.76 7.125 0.92 ;
        RECT 7.04 0.76 7.125 0.92 ;
        RECT 7.04 0.76 7.125 0.92 ;
        RECT 7.04 2.44 7.125 2.6 ;
        RECT 7.04 2.44 7.125 2.6 ;
        RECT 7.285 0.76 7.36 0.92 ;
        RECT 7.285 0.76 7.39 0.92 ;
        RECT 7.04 0.76 7.125 0.92 ;
        RECT 7.02 0.76 7.125 0.92 ;
        RECT 7.285 0.76 7.36 0.92 ;
        RECT 7.285 0.76 7.295 0.92 ;
        RECT 7.285 0.76 7.39 0.92 ;
        RECT 7.105 2.44 7.125 2.6 ;
        RECT 7.52 0.76 7.655 0.92 ;
        RECT 7.285 0.76 7.36 0.92 ;
        RECT 7.52 0.76 7.655 0.92 ;
        RECT 7.55 0.76 7.655 0.92 ;
        RECT 7.285 0.76 7.39 0.92 ;
        RECT 7.55 0.76 7.655 0.92 ;
        RECT 7.52 0.76 7.655 0.92 ;
        RECT 7.55 0.76 7.655 0.92 ;
        RECT 7.585 0.76 7.655 0.92 ;
        RECT 7.04 0.76 7.125 0.92 ;
        RECT 7.02 0.76 7.125 0.92 ;
        RECT 7.285 0.76 7.36 0.92 ;
        RECT 7.285 0.76 7.295 0.92 ;
        RECT 7.285 0.76 7.39 0.92 ;
        RECT 7.105 2.44 7.125 2.625 ;
        RECT 7.52 0.76 7.655 0.92 ;
        RECT 7.55 0.76 7.655 0.92 ;
        RECT 7.585 0.735 7.655 0.92 ;
        RECT 9.21 2.02 9.47 2.18 ;
        RECT 11.64 1.6 11.9 1.76 ;
        RECT 5.07 0.34 5.33 0.5 ;
        RECT 6.015 2.83 6.275 2.99 ;
        RECT 10.225 2.83 10.485 2.99 ;
        RECT 10.865 0.34 11.125 0.5 ;
        RECT 5.12 0.34 5.28 0.5 ;
        RECT 5.12 0.76 5.28 0.92 ;
        RECT 5.385 0.76 5.545 0.92 ;
        RECT 5.44 0.76 5.6 0.92 ;
        RECT 5.44 1.18 5.6 1.34 ;
        RECT 5.92 2.44 6.08 2.6 ;
        RECT 6.065 2.44 6.225 2.6 ;
        RECT 6.065 2.83 6.225 2.99 ;
        RECT 9.26 2.02 9.42 2.18 ;
        RECT 9.28 1.6 9.44 1.76 ;
        RECT 9.28 2.02 9.44 2.18 ;
        RECT 9.76 1.6 9.92 1.76 ;
        RECT 9.76 2.02 9.92 2.18 ;
        RECT 9.76 2.44 9.92 2.6 ;
        RECT 9.9 1.6 10.06 1.76 ;
        RECT 9.9 2.44 10.06 2.6 ;
        RECT 10.24 1.6 10.4 1.76 ;
        RECT 10.24 2.44 10.4 2.6 ;
        RECT 10.275 1.6 10.435 1.76 ;
        RECT 10.275 2.44 10.435 2.6 ;
        RECT 10.275 2.83 10.435 2.99 ;
        RECT 10.65 1.6 10.81 1.76 ;
        RECT 10.72 1.6 10.88 1.76 ;
        RECT 10.915 0.34 11.075 0.5 ;
        RECT 10.915 0.76 11.075 0.92 ;
        RECT 10.915 1.18 11.075 1.34 ;
        RECT 10.915 1.6 11.075 1.76 ;
        RECT 11.2 1.6 11.36 1.76 ;
        RECT 11.425 1.6 11.585 1.76 ;
        RECT 11.68 1.6 11.84 1.76 ;
        RECT 11.69 1.6 11.85 1.76 ;
        RECT 5.12 0.34 5.28 0.92 ;
        RECT 5.12 0.76 5.545 0.92 ;
        RECT 5.385 0.76 5.6 0.92 ;
        RECT 5.44 0.76 5.6 1.34 ;
        RECT 5.375 1.155 5.665 1.365 ;
        RECT 5.92 2.44 6.225 2.6 ;
        RECT 6.065 2.44 6.225 2.99 ;
        RECT 9.28 1.6 9.44 2.18 ;
        RECT 9.28 1.6 9.92 1.76 ;
        RECT 9.26 2.02 9.44 2.18 ;
        RECT 9.28 2.02 9.92 2.18 ;
        RECT 9.76 1.6 10.06 1.76 ;
        RECT 9.76 2.02 9.92 2.6 ;
        RECT 9.76 2.44 10.06 2.6 ;
        RECT 9.9 1.6 10.4 1.76 ;
        RECT 9.9 2.44 10.4 2.6 ;
        RECT 10.24 1.6 10.435 1.76 ;
        RECT 10.24 2.44 10.435 2.6 ;
        RECT 10.275 1.6 10.81 1.76 ;
        RECT 10.275 2.44 10.435 2.99 ;
        RECT 10.65 1.6 10.88 1.76 ;
        RECT 10.72 1.6 11.075 1.76 ;
        RECT 10.915 0.34 11.075 0.92 ;
        RECT 10.915 0.76 11.075 1.34 ;
        RECT 10.915 1.18 11.075 1.76 ;
        RECT 10.915 1.6 11.36 1.76 ;
        RECT 11.2 1.6 11.585 1.76 ;
        RECT 11.425 1.6 11.84 1.76 ;
        RECT 11.68 1.6 11.85 1.76 ;
        RECT 5.855 2.415 6.145 2.625 ;
        RECT 9.215 1.575 9.505 1.785 ;
        RECT 11.585 1.6 11.64 1.76 ;
        RECT 11.585 1.6 11.64 1.76 ;
        RECT 5.28 0.76 5.385 0.92 ;
        RECT 5.28 0.76 5.44 0.92 ;
        RECT 5.28 0.76 5.385 0.92 ;
        RECT 5.28 0.76 5.44 0.92 ;
        RECT 5.28 0.76 5.385 0.92 ;
        RECT 5.28 0.76 5.44 0.92 ;
        RECT 10.81 1.6 10.915 1.76 ;
        RECT 10.81 1.6 10.915 1.76 ;
        RECT 10.81 1.6 10.915 1.76 ;
        RECT 10.88 1.6 10.915 1.76 ;
        RECT 10.88 1.6 10.915 1.76 ;
        RECT 10.88 1.6 10.915 1.76 ;
        RECT 11.075 1.6 11.2 1.76 ;
        RECT 10.81 1.6 10.915 1.76 ;
        RECT 10.88 1.6 10.915 1.76 ;
        RECT 11.075 1.6 11.2 1.76 ;
        RECT 11.36 1.6 11.425 1.76 ;
        RECT 11.075 1.6 11.2 1.76 ;
        RECT 11.075 1.6 11.2 1.76 ;
        RECT 11.36 1.6 11.425 1.76 ;
        RECT 11.585 1.6 11.68 1.76 ;
        RECT 11.585 1.6 11.69 1.76 ;
        RECT 11.36 1.6 11.425 1.76 ;
        RECT 11.585 1.6 11.68 1.76 ;
        RECT 11.585 1.6 11.68 1.76 ;
        RECT 11.585 1.6 11.69 1.76 ;
        RECT 5.28 0.76 5.385 0.92 ;
        RECT 5.28 0.76 5.44 0.92 ;
        RECT 10.81 1.6 10.915 1.76 ;
        RECT 10.81 1.6 10.915 1.76 ;
        RECT 10.88 1.6 10.915 1.76 ;
        RECT 10.88 1.6 10.915 1.76 ;
        RECT 11.075 1.6 11.2 1.76 ;
        RECT 11.075 1.6 11.2 1.76 ;
        RECT 11.36 1.6 11.425 1.76 ;
        RECT 11.585 1.6 11.68 1.76 ;
        RECT 10.6 2.02 10.86 2.18 ;
        RECT 12.33 0.76 12.59 0.92 ;
        RECT 11.375 0.34 11.635 0.5 ;
        RECT 11.905 2.83 12.165 2.99 ;
        RECT 10.65 2.02 10.81 2.18 ;
        RECT 10.72 2.02 10.88 2.18 ;
        RECT 10.915 2.02 11.075 2.18 ;
        RECT 11.2 2.02 11.36 2.18 ;
        RECT 11.425 0.34 11.585 0.5 ;
        RECT 11.425 0.76 11.585 0.92 ;
        RECT 11.425 2.02 11.585 2.18 ;
        RECT 11.68 0.76 11.84 0.92 ;
        RECT 11.68 2.02 11.84 2.18 ;
        RECT 11.69 0.76 11.85 0.92 ;
        RECT 11.69 2.02 11.85 2.18 ;
        RECT 11.955 0.76 12.115 0.92 ;
        RECT 11.955 2.02 12.115 2.18 ;
        RECT 11.955 2.44 12.115 2.6 ;
        RECT 11.955 2.83 12.115 2.99 ;
        RECT 12.16 0.76 12.32 0.92 ;
        RECT 12.16 1.18 12.32 1.34 ;
        RECT 12.16 1.6 12.32 1.76 ;
        RECT 12.16 2.02 12.32 2.18 ;
        RECT 12.16 2.44 12.32 2.6 ;
        RECT 12.38 0.76 12.54 0.92 ;
        RECT 10.65 2.02 10.88 2.18 ;
        RECT 10.72 2.02 11.075 2.18 ;
        RECT 10.915 2.02 11.36 2.18 ;
        RECT 11.425 0.34 11.585 0.92 ;
        RECT 11.425 0.76 11.84 0.92 ;
        RECT 11.2 2.02 11.585 2.18 ;
        RECT 11.68 0.76 11.85 0.92 ;
        RECT 11.425 2.02 11.84 2.18 ;
        RECT 11.69 0.76 12.115 0.92 ;
        RECT 11.68 2.02 11.85 2.18 ;
        RECT 11.955 0.76 12.32 0.92 ;
        RECT 11.69 2.02 12.115 2.18 ;
        RECT 11.955 2.44 12.115 2.99 ;
        RECT 12.16 0.76 12.32 1.34 ;
        RECT 12.16 0.76 12.54 0.92 ;
        RECT 12.16 1.18 12.32 1.76 ;
        RECT 12.16 1.6 12.32 2.18 ;
        RECT 11.955 2.02 12.32 2.18 ;
        RECT 12.16 2.02 12.32 2.6 ;
        RECT 11.955 2.44 12.32 2.6 ;
        RECT 10.86 2.02 10.915 2.18 ;
        RECT 10.86 2.02 10.915 2.18 ;
        RECT 12.32 0.76 12.33 0.92 ;
        RECT 12.32 0.76 12.33 0.92 ;
        RECT 12.32 0.76 12.33 0.92 ;
        RECT 10.81 2.02 10.915 2.18 ;
        RECT 10.81 2.02 10.915 2.18 ;
        RECT 10.88 2.02 10.915 2.18 ;
        RECT 10.88 2.02 10.915 2.18 ;
        RECT 11.075 2.02 11.2 2.18 ;
        RECT 10.88 2.02 10.915 2.18 ;
        RECT 11.075 2.02 11.2 2.18 ;
        RECT 11.36 2.02 11.425 2.18 ;
        RECT 11.075 2.02 11.2 2.18 ;
        RECT 11.36 2.02 11.425 2.18 ;
        RECT 11.585 0.76 11.68 0.92 ;
        RECT 11.585 0.76 11.69 0.92 ;
        RECT 11.585 0.76 11.68 0.92 ;
        RECT 11.585 0.76 11.69 0.92 ;
        RECT 11.585 2.02 11.68 2.18 ;
        RECT 11.585 2.02 11.69 2.18 ;
        RECT 11.36 2.02 11.425 2.18 ;
        RECT 11.585 2.02 11.68 2.18 ;
        RECT 11.585 2.02 11.69 2.18 ;
        RECT 11.84 0.76 11.955 0.92 ;
        RECT 11.585 0.76 11.68 0.92 ;
        RECT 11.84 0.76 11.955 0.92 ;
        RECT 11.84 2.02 11.955 2.18 ;
        RECT 11.585 2.02 11.68 2.18 ;
        RECT 11.84 2.02 11.955 2.18 ;
        RECT 11.85 0.76 11.955 0.92 ;
        RECT 11.585 0.76 11.69 0.92 ;
        RECT 11.85 0.76 11.955 0.92 ;
        RECT 11.85 2.02 11.955 2.18 ;
        RECT 11.585 2.02 11.69 2.18 ;
        RECT 11.85 2.02 11.955 2.18 ;
        RECT 12.115 0.76 12.16 0.92 ;
        RECT 11.84 0.76 11.955 0.92 ;
        RECT 11.85 0.76 11.955 0.92 ;
        RECT 12.115 0.76 12.16 0.92 ;
        RECT 12.115 0.76 12.16 0.92 ;
        RECT 12.115 2.02 12.16 2.18 ;
        RECT 11.84 2.02 11.955 2.18 ;
        RECT 11.85 2.02 11.955 2.18 ;
        RECT 12.115 2.02 12.16 2.18 ;
        RECT 12.115 2.02 12.16 2.18 ;
        RECT 12.115 2.44 12.16 2.6 ;
        RECT 12.115 2.44 12.16 2.6 ;
        RECT 12.32 0.76 12.38 0.92 ;
        RECT 12.115 0.76 12.16 0.92 ;
        RECT 12.115 2.02 12.16 2.18 ;
        RECT 12.115 2.44 12.16 2.6 ;
        RECT 12.32 0.76 12.38 0.92 ;
        RECT 12.32 0.76 12.38 0.92 ;
        RECT 10.88 2.02 10.915 2.18 ;
        RECT 11.075 2.02 11.2 2.18 ;
        RECT 11.36 2.02 11.425 2.18 ;
        RECT 11.585 0.76 11.68 0.92 ;
        RECT 11.585 0.76 11.69 0.92 ;
        RECT 11.84 0.76 11.955 0.92 ;
        RECT 11.585 2.02 11.68 2.18 ;
        RECT 11.585 2.02 11.69 2.18 ;
        RECT 11.85 0.76 11.955 0.92 ;
        RECT 11.84 2.02 11.955 2.18 ;
        RECT 12.115 0.76 12.16 0.92 ;
        RECT 12.115 0.76 12.16 0.92 ;
        RECT 11.85 2.02 11.955 2.18 ;
        RECT 12.115 2.02 12.16 2.18 ;
        RECT 12.115 2.02 12.16 2.18 ;
        RECT 12.115 2.44 12.16 2.6 ;
        RECT 15.07 1.18 15.33 1.34 ;
        RECT 13.265 0.34 13.525 0.5 ;
        RECT 13.265 2.83 13.525 2.99 ;
        RECT 13.315 0.34 13.475 0.5 ;
        RECT 13.315 0.76 13.475 0.92 ;
        RECT 13.315 2.44 13.475 2.6 ;
        RECT 13.315 2.83 13.475 2.99 ;
        RECT 13.58 0.76 13.74 0.92 ;
        RECT 13.58 2.44 13.74 2.6 ;
        RECT 13.6 0.76 13.76 0.92 ;
        RECT 13.6 1.18 13.76 1.34 ;
        RECT 13.6 2.02 13.76 2.18 ;
        RECT 13.6 2.44 13.76 2.6 ;
        RECT 14.08 1.18 14.24 1.34 ;
        RECT 14.08 1.6 14.24 1.76 ;
        RECT 14.08 2.02 14.24 2.18 ;
        RECT 14.27 1.18 14.43 1.34 ;
        RECT 14.56 1.18 14.72 1.34 ;
        RECT 14.695 1.18 14.855 1.34 ;
        RECT 15.04 1.18 15.2 1.34 ;
        RECT 15.12 1.18 15.28 1.34 ;
        RECT 13.315 0.34 13.475 0.92 ;
        RECT 13.315 0.76 13.74 0.92 ;
        RECT 13.315 2.44 13.475 2.99 ;
        RECT 13.58 0.76 13.76 0.92 ;
        RECT 13.315 2.44 13.74 2.6 ;
        RECT 13.6 0.76 13.76 1.34 ;
        RECT 13.6 1.18 14.24 1.34 ;
        RECT 13.6 2.02 13.76 2.6 ;
        RECT 13.58 2.44 13.76 2.6 ;
        RECT 14.08 1.18 14.24 1.76 ;
        RECT 14.08 1.18 14.43 1.34 ;
        RECT 14.08 1.6 14.24 2.18 ;
        RECT 13.6 2.02 14.24 2.18 ;
        RECT 14.27 1.18 14.72 1.34 ;
        RECT 14.56 1.18 14.855 1.34 ;
        RECT 14.695 1.18 15.2 1.34 ;
        RECT 15.04 1.18 15.28 1.34 ;
        RECT 13.475 0.76 13.58 0.92 ;
        RECT 13.475 0.76 13.6 0.92 ;
        RECT 13.475 0.76 13.58 0.92 ;
        RECT 13.475 0.76 13.6 0.92 ;
        RECT 13.475 2.44 13.58 2.6 ;
        RECT 13.475 2.44 13.6 2.6 ;
        RECT 13.475 2.44 13.6 2.6 ;
        RECT 13.475 2.44 13.58 2.6 ;
        RECT 13.475 0.76 13.58 0.92 ;
        RECT 13.475 2.44 13.58 2.6 ;
        RECT 13.475 0.76 13.6 0.92 ;
        RECT 13.475 2.44 13.6 2.6 ;
        RECT 14.24 1.18 14.27 1.34 ;
        RECT 14.24 1.18 14.27 1.34 ;
        RECT 14.43 1.18 14.56 1.34 ;
        RECT 14.24 1.18 14.27 1.34 ;
        RECT 14.24 1.18 14.27 1.34 ;
        RECT 14.43 1.18 14.56 1.34 ;
        RECT 14.43 1.18 14.56 1.34 ;
        RECT 13.475 0.76 13.58 0.92 ;
        RECT 13.475 0.76 13.6 0.92 ;
        RECT 13.475 2.44 13.6 2.6 ;
        RECT 13.475 2.44 13.58 2.6 ;
        RECT 14.24 1.18 14.27 1.34 ;
        RECT 14.24 1.18 14.27 1.34 ;
        RECT 14.43 1.18 14.56 1.34 ;
        RECT 16.495 2.02 16.755 2.18 ;
        RECT 14.645 2.83 14.905 2.99 ;
        RECT 15.335 0.34 15.595 0.5 ;
        RECT 14.695 2.44 14.855 2.6 ;
        RECT 14.695 2.83 14.855 2.99 ;
        RECT 15.04 2.44 15.2 2.6 ;
        RECT 15.12 2.44 15.28 2.6 ;
        RECT 15.385 0.34 15.545 0.5 ;
        RECT 15.385 0.76 15.545 0.92 ;
        RECT 15.385 2.44 15.545 2.6 ;
        RECT 15.52 0.76 15.68 0.92 ;
        RECT 15.52 1.18 15.68 1.34 ;
        RECT 15.52 1.6 15.68 1.76 ;
        RECT 15.52 2.02 15.68 2.18 ;
        RECT 15.52 2.44 15.68 2.6 ;
        RECT 15.895 2.02 16.055 2.18 ;
        RECT 15.895 2.44 16.055 2.6 ;
        RECT 16 2.02 16.16 2.18 ;
        RECT 16 2.44 16.16 2.6 ;
        RECT 16.48 2.02 16.64 2.18 ;
        RECT 16.545 2.02 16.705 2.18 ;
        RECT 14.695 2.44 15.2 2.6 ;
        RECT 14.695 2.44 14.855 2.99 ;
        RECT 15.04 2.44 15.28 2.6 ;
        RECT 15.12 2.44 15.545 2.6 ;
        RECT 15.385 0.34 15.545 0.92 ;
        RECT 15.385 2.44 15.68 2.6 ;
        RECT 15.385 0.76 15.68 0.92 ;
        RECT 15.52 0.76 15.68 1.34 ;
        RECT 15.52 1.18 15.68 1.76 ;
        RECT 15.52 1.6 15.68 2.18 ;
        RECT 15.52 2.44 16.055 2.6 ;
        RECT 15.52 2.02 16.055 2.18 ;
        RECT 15.895 2.44 16.16 2.6 ;
        RECT 15.895 2.02 16.16 2.18 ;
        RECT 16 2.02 16.64 2.18 ;
        RECT 16 2.02 16.16 2.6 ;
        RECT 16.48 2.02 16.705 2.18 ;
        RECT 15.28 2.44 15.385 2.6 ;
        RECT 15.28 2.44 15.385 2.6 ;
        RECT 15.28 2.44 15.385 2.6 ;
        RECT 15.28 2.44 15.385 2.6 ;
        RECT 4.125 0.34 4.385 0.5 ;
        RECT 6.015 0.34 6.275 0.5 ;
        RECT 4.175 0.34 4.335 0.5 ;
        RECT 4.175 0.76 4.335 0.92 ;
        RECT 4.44 0.76 4.6 0.92 ;
        RECT 4.48 0.76 4.64 0.92 ;
        RECT 5.92 0.76 6.08 0.92 ;
        RECT 6.065 0.34 6.225 0.5 ;
        RECT 6.065 0.76 6.225 0.92 ;
        RECT 4.175 0.34 4.335 0.92 ;
        RECT 4.175 0.76 4.6 0.92 ;
        RECT 4.44 0.76 4.64 0.92 ;
        RECT 4.415 0.735 4.705 0.945 ;
        RECT 5.92 0.76 6.225 0.92 ;
        RECT 6.065 0.34 6.225 0.92 ;
        RECT 5.855 0.735 6.145 0.945 ;
        RECT 4.335 0.76 4.44 0.92 ;
        RECT 4.335 0.76 4.48 0.92 ;
        RECT 4.335 0.76 4.44 0.92 ;
        RECT 4.335 0.76 4.415 0.92 ;
        RECT 4.335 0.76 4.44 0.92 ;
        RECT 4.335 0.76 4.48 0.92 ;
        RECT 4.335 0.76 4.44 0.92 ;
        RECT 4.335 0.735 4.415 0.92 ;
      LAYER Metal2 ;
        RECT 2.54 1.58 2.74 1.78 ;
        RECT 2.54 2 2.74 2.2 ;
        RECT 2.54 2.42 2.74 2.62 ;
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
        RECT 8.78 2.84 8.98 3.04 ;
        RECT 9.26 2.84 9.46 3.04 ;
        RECT 9.74 2.84 9.94 3.04 ;
        RECT 10.22 2.84 10.42 3.04 ;
        RECT 10.7 2.84 10.9 3.04 ;
        RECT 11.18 2.84 11.38 3.04 ;
        RECT 11.66 2.84 11.86 3.04 ;
        RECT 12.14 2.42 12.34 2.62 ;
        RECT 12.14 2.84 12.34 3.04 ;
        RECT 12.62 2.42 12.82 2.62 ;
        RECT 2.495 1.58 2.785 1.78 ;
        RECT 2.54 1.58 2.74 2.2 ;
        RECT 2.54 2 2.74 2.62 ;
        RECT 2.54 2.42 2.74 3.04 ;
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
        RECT 8.3 2.84 8.98 3.04 ;
        RECT 8.78 2.84 9.46 3.04 ;
        RECT 9.26 2.84 9.94 3.04 ;
        RECT 9.74 2.84 10.42 3.04 ;
        RECT 10.22 2.84 10.9 3.04 ;
        RECT 10.7 2.84 11.38 3.04 ;
        RECT 11.18 2.84 11.86 3.04 ;
        RECT 11.66 2.84 12.34 3.04 ;
        RECT 12.14 2.42 12.82 2.62 ;
        RECT 12.14 2.42 12.34 3.04 ;
        RECT 12.575 2.42 12.865 2.62 ;
        RECT 0.62 0.74 0.82 0.94 ;
        RECT 0.62 1.16 0.82 1.36 ;
        RECT 0.62 1.58 0.82 1.78 ;
        RECT 0.62 2 0.82 2.2 ;
        RECT 0.62 2.42 0.82 2.62 ;
        RECT 1.1 2 1.3 2.2 ;
        RECT 1.58 2 1.78 2.2 ;
        RECT 0.575 0.74 0.865 0.94 ;
        RECT 0.62 0.74 0.82 1.36 ;
        RECT 0.62 1.16 0.82 1.78 ;
        RECT 0.62 1.58 0.82 2.2 ;
        RECT 0.62 2 0.82 2.62 ;
        RECT 0.62 2 1.3 2.2 ;
        RECT 0.575 2.42 0.865 2.62 ;
        RECT 1.1 2 1.78 2.2 ;
        RECT 1.535 2 1.825 2.2 ;
        RECT 3.98 1.16 4.18 1.36 ;
        RECT 3.98 1.58 4.18 1.78 ;
        RECT 4.46 1.58 4.66 1.78 ;
        RECT 4.46 2 4.66 2.2 ;
        RECT 4.46 2.42 4.66 2.62 ;
        RECT 4.94 1.58 5.14 1.78 ;
        RECT 3.935 1.16 4.225 1.36 ;
        RECT 3.98 1.16 4.18 1.78 ;
        RECT 3.98 1.58 4.66 1.78 ;
        RECT 4.46 1.58 4.66 2.2 ;
        RECT 4.46 1.58 5.14 1.78 ;
        RECT 4.46 2 4.66 2.62 ;
        RECT 4.415 2.42 4.705 2.62 ;
        RECT 4.895 1.58 5.185 1.78 ;
        RECT 7.34 2 7.54 2.2 ;
        RECT 7.82 2 8.02 2.2 ;
        RECT 8.3 2 8.5 2.2 ;
        RECT 8.78 2 8.98 2.2 ;
        RECT 9.26 2 9.46 2.2 ;
        RECT 9.74 2 9.94 2.2 ;
        RECT 10.22 2 10.42 2.2 ;
        RECT 10.7 2 10.9 2.2 ;
        RECT 11.18 2 11.38 2.2 ;
        RECT 11.66 2 11.86 2.2 ;
        RECT 12.14 2 12.34 2.2 ;
        RECT 12.62 2 12.82 2.2 ;
        RECT 13.1 2 13.3 2.2 ;
        RECT 13.58 2 13.78 2.2 ;
        RECT 14.06 2 14.26 2.2 ;
        RECT 14.54 2 14.74 2.2 ;
        RECT 15.02 2 15.22 2.2 ;
        RECT 15.5 2 15.7 2.2 ;
        RECT 15.98 2 16.18 2.2 ;
        RECT 16.46 0.74 16.66 0.94 ;
        RECT 16.46 1.16 16.66 1.36 ;
        RECT 16.46 1.58 16.66 1.78 ;
        RECT 16.46 2 16.66 2.2 ;
        RECT 16.46 2.42 16.66 2.62 ;
        RECT 16.94 2.42 17.14 2.62 ;
        RECT 16.415 0.74 16.705 0.94 ;
        RECT 7.295 2 7.585 2.2 ;
        RECT 7.34 2 8.02 2.2 ;
        RECT 7.82 2 8.5 2.2 ;
        RECT 8.3 2 8.98 2.2 ;
        RECT 8.78 2 9.46 2.2 ;
        RECT 9.26 2 9.94 2.2 ;
        RECT 9.74 2 10.42 2.2 ;
        RECT 10.22 2 10.9 2.2 ;
        RECT 10.7 2 11.38 2.2 ;
        RECT 11.18 2 11.86 2.2 ;
        RECT 11.66 2 12.34 2.2 ;
        RECT 12.14 2 12.82 2.2 ;
        RECT 12.62 2 13.3 2.2 ;
        RECT 13.1 2 13.78 2.2 ;
        RECT 13.58 2 14.26 2.2 ;
        RECT 14.06 2 14.74 2.2 ;
        RECT 14.54 2 15.22 2.2 ;
        RECT 15.02 2 15.7 2.2 ;
        RECT 15.5 2 16.18 2.2 ;
        RECT 16.46 0.74 16.66 1.36 ;
        RECT 16.46 1.16 16.66 1.78 ;
        RECT 16.46 1.58 16.66 2.2 ;
        RECT 15.98 2 16.66 2.2 ;
        RECT 16.46 2 16.66 2.62 ;
        RECT 16.46 2.42 17.14 2.62 ;
        RECT 16.895 2.42 17.185 2.62 ;
        RECT 6.38 2 6.58 2.2 ;
        RECT 6.38 2.42 6.58 2.62 ;
        RECT 6.86 2.42 7.06 2.62 ;
        RECT 7.34 0.74 7.54 0.94 ;
        RECT 7.82 0.74 8.02 0.94 ;
        RECT 8.3 0.74 8.5 0.94 ;
        RECT 8.78 0.74 8.98 0.94 ;
        RECT 6.815 2.42 7.105 2.62 ;
        RECT 7.295 0.74 7.585 0.94 ;
        RECT 6.335 2 6.625 2.2 ;
        RECT 6.38 2 6.58 2.62 ;
        RECT 6.38 2.42 7.06 2.62 ;
        RECT 7.34 0.74 8.02 0.94 ;
        RECT 7.82 0.74 8.5 0.94 ;
        RECT 8.3 0.74 8.98 0.94 ;
        RECT 8.735 0.74 9.025 0.94 ;
        RECT 5.42 1.16 5.62 1.36 ;
        RECT 5.42 1.58 5.62 1.78 ;
        RECT 5.9 1.58 6.1 1.78 ;
        RECT 5.9 2 6.1 2.2 ;
        RECT 5.9 2.42 6.1 2.62 ;
        RECT 6.38 1.58 6.58 1.78 ;
        RECT 6.86 1.58 7.06 1.78 ;
        RECT 7.34 1.58 7.54 1.78 ;
        RECT 7.82 1.58 8.02 1.78 ;
        RECT 8.3 1.58 8.5 1.78 ;
        RECT 8.78 1.58 8.98 1.78 ;
        RECT 9.26 1.58 9.46 1.78 ;
        RECT 5.375 1.16 5.665 1.36 ;
        RECT 5.42 1.16 5.62 1.78 ;
        RECT 5.42 1.58 6.1 1.78 ;
        RECT 5.9 1.58 6.1 2.2 ;
        RECT 5.9 1.58 6.58 1.78 ;
        RECT 5.9 2 6.1 2.62 ;
        RECT 5.855 2.42 6.145 2.62 ;
        RECT 6.38 1.58 7.06 1.78 ;
        RECT 6.86 1.58 7.54 1.78 ;
        RECT 7.34 1.58 8.02 1.78 ;
        RECT 7.82 1.58 8.5 1.78 ;
        RECT 8.3 1.58 8.98 1.78 ;
        RECT 8.78 1.58 9.46 1.78 ;
        RECT 9.215 1.58 9.505 1.78 ;
        RECT 4.46 0.74 4.66 0.94 ;
        RECT 4.94 0.74 5.14 0.94 ;
        RECT 5.42 0.74 5.62 0.94 ;
        RECT 5.9 0.74 6.1 0.94 ;
        RECT 4.415 0.74 4.705 0.94 ;
        RECT 4.46 0.74 5.14 0.94 ;
        RECT 4.94 0.74 5.62 0.94 ;
        RECT 5.42 0.74 6.1 0.94 ;
        RECT 5.855 0.74 6.145 0.94 ;
  END
END ELFF_MUX2

END LIBRARY
