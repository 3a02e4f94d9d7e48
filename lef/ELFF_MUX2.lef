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
        RECT 7.99 2.44 8.25 2.6 ;
        RECT 7.84 2.44 8 2.6 ;
        RECT 8.04 2.44 8.2 2.6 ;
        RECT 8.32 2.44 8.48 2.6 ;
        RECT 7.84 2.44 8.2 2.6 ;
        RECT 7.84 2.44 8.2 2.6 ;
        RECT 8.04 2.44 8.48 2.6 ;
        RECT 7.775 2.415 8.545 2.625 ;
        RECT 8.25 2.44 8.32 2.6 ;
        RECT 8 2.44 8.04 2.6 ;
        RECT 8 2.44 8.04 2.6 ;
        RECT 8.2 2.44 8.32 2.6 ;
        RECT 8.2 2.44 8.32 2.6 ;
        RECT 8.2 2.44 8.32 2.6 ;
    END
  END D0
  PIN D1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 9.35 2.02 9.61 2.18 ;
        RECT 9.28 2.02 9.44 2.18 ;
        RECT 9.4 2.02 9.56 2.18 ;
        RECT 9.665 2.02 9.825 2.18 ;
        RECT 9.76 2.02 9.92 2.18 ;
        RECT 9.28 2.02 9.56 2.18 ;
        RECT 9.28 2.02 9.56 2.18 ;
        RECT 9.4 2.02 9.825 2.18 ;
        RECT 9.665 2.02 9.92 2.18 ;
        RECT 9.215 1.995 9.985 2.205 ;
        RECT 9.61 2.02 9.665 2.18 ;
        RECT 9.61 2.02 9.76 2.18 ;
        RECT 9.61 2.02 9.665 2.18 ;
        RECT 9.56 2.02 9.665 2.18 ;
        RECT 9.56 2.02 9.665 2.18 ;
        RECT 9.56 2.02 9.665 2.18 ;
        RECT 9.56 2.02 9.665 2.18 ;
        RECT 9.56 2.02 9.665 2.18 ;
        RECT 9.56 2.02 9.665 2.18 ;
    END
  END D1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.935 1.18 9.195 1.34 ;
        RECT 11.56 1.6 11.82 1.76 ;
        RECT 8.8 1.18 8.96 1.34 ;
        RECT 8.985 1.18 9.145 1.34 ;
        RECT 9.25 1.18 9.41 1.34 ;
        RECT 9.25 1.6 9.41 1.76 ;
        RECT 9.28 1.18 9.44 1.34 ;
        RECT 9.28 1.6 9.44 1.76 ;
        RECT 10.72 1.6 10.88 1.76 ;
        RECT 11.08 1.6 11.24 1.76 ;
        RECT 11.2 1.6 11.36 1.76 ;
        RECT 11.455 1.6 11.615 1.76 ;
        RECT 11.61 1.6 11.77 1.76 ;
        RECT 8.8 1.18 9.145 1.34 ;
        RECT 8.8 1.18 9.145 1.34 ;
        RECT 8.985 1.18 9.41 1.34 ;
        RECT 9.25 1.18 9.41 1.76 ;
        RECT 9.25 1.18 9.44 1.34 ;
        RECT 9.25 1.6 9.44 1.76 ;
        RECT 9.215 1.575 9.505 1.785 ;
        RECT 10.72 1.6 11.24 1.76 ;
        RECT 11.08 1.6 11.36 1.76 ;
        RECT 11.2 1.6 11.615 1.76 ;
        RECT 11.455 1.6 11.77 1.76 ;
        RECT 10.655 1.575 10.945 1.785 ;
        RECT 8.735 1.155 9.505 1.365 ;
        RECT 9.195 1.18 9.25 1.34 ;
        RECT 9.195 1.18 9.28 1.34 ;
        RECT 9.195 1.18 9.25 1.34 ;
        RECT 9.195 1.18 9.25 1.34 ;
        RECT 8.96 1.18 8.985 1.34 ;
        RECT 8.96 1.18 8.985 1.34 ;
        RECT 9.145 1.18 9.25 1.34 ;
        RECT 9.145 1.18 9.28 1.34 ;
        RECT 9.145 1.18 9.25 1.34 ;
        RECT 9.145 1.18 9.25 1.34 ;
        RECT 9.145 1.18 9.25 1.34 ;
        RECT 9.145 1.18 9.25 1.34 ;
        RECT 9.145 1.18 9.28 1.34 ;
        RECT 9.145 1.18 9.28 1.34 ;
        RECT 10.945 1.6 11.08 1.76 ;
        RECT 11.36 1.6 11.455 1.76 ;
        RECT 11.36 1.6 11.455 1.76 ;
        RECT 11.36 1.6 11.455 1.76 ;
        RECT 9.145 1.18 9.25 1.34 ;
        RECT 9.145 1.18 9.25 1.34 ;
        RECT 9.145 1.18 9.25 1.34 ;
        RECT 9.145 1.18 9.25 1.34 ;
        RECT 11.36 1.6 11.455 1.76 ;
        RECT 10.945 1.6 11.08 1.76 ;
      LAYER Metal2 ;
        RECT 9.26 1.58 9.46 1.78 ;
        RECT 9.74 1.58 9.94 1.78 ;
        RECT 10.22 1.58 10.42 1.78 ;
        RECT 10.7 1.58 10.9 1.78 ;
        RECT 9.215 1.58 9.505 1.78 ;
        RECT 9.26 1.58 9.94 1.78 ;
        RECT 9.74 1.58 10.42 1.78 ;
        RECT 10.22 1.58 10.9 1.78 ;
        RECT 10.655 1.58 10.945 1.78 ;
    END
  END S
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.2 1.18 4.46 1.34 ;
        RECT 10.39 1.18 10.65 1.34 ;
        RECT 12.785 1.18 13.045 1.34 ;
        RECT 4.25 1.18 4.41 1.34 ;
        RECT 4.48 0.76 4.64 0.92 ;
        RECT 4.48 1.18 4.64 1.34 ;
        RECT 4.665 0.76 4.825 0.92 ;
        RECT 4.665 1.18 4.825 1.34 ;
        RECT 4.96 0.76 5.12 0.92 ;
        RECT 4.96 1.18 5.12 1.34 ;
        RECT 6.4 0.76 6.56 0.92 ;
        RECT 6.76 0.76 6.92 0.92 ;
        RECT 6.88 0.76 7.04 0.92 ;
        RECT 7.135 0.76 7.295 0.92 ;
        RECT 7.36 0.76 7.52 0.92 ;
        RECT 7.36 1.18 7.52 1.34 ;
        RECT 7.51 1.18 7.67 1.34 ;
        RECT 7.775 1.18 7.935 1.34 ;
        RECT 7.84 1.18 8 1.34 ;
        RECT 8.04 1.18 8.2 1.34 ;
        RECT 8.32 1.18 8.48 1.34 ;
        RECT 10.24 1.18 10.4 1.34 ;
        RECT 10.44 1.18 10.6 1.34 ;
        RECT 12.64 1.18 12.8 1.34 ;
        RECT 12.835 1.18 12.995 1.34 ;
        RECT 4.25 1.18 4.64 1.34 ;
        RECT 4.48 0.76 4.825 0.92 ;
        RECT 4.48 0.76 4.64 1.34 ;
        RECT 4.48 1.18 4.825 1.34 ;
        RECT 4.665 0.76 5.12 0.92 ;
        RECT 4.665 1.18 5.12 1.34 ;
        RECT 4.895 0.735 5.185 0.945 ;
        RECT 6.4 0.76 6.92 0.92 ;
        RECT 6.76 0.76 7.04 0.92 ;
        RECT 6.88 0.76 7.295 0.92 ;
        RECT 7.135 0.76 7.52 0.92 ;
        RECT 7.36 0.76 7.52 1.34 ;
        RECT 7.36 1.18 7.67 1.34 ;
        RECT 7.51 1.18 7.935 1.34 ;
        RECT 7.775 1.18 8 1.34 ;
        RECT 7.84 1.18 8.2 1.34 ;
        RECT 8.04 1.18 8.48 1.34 ;
        RECT 8.255 1.155 8.545 1.365 ;
        RECT 10.24 1.18 10.6 1.34 ;
        RECT 12.64 1.18 12.995 1.34 ;
        RECT 6.335 0.735 6.625 0.945 ;
        RECT 10.175 1.155 10.465 1.365 ;
        RECT 12.575 1.155 12.865 1.365 ;
        RECT 4.415 1.155 5.185 1.365 ;
        RECT 4.46 1.18 4.48 1.34 ;
        RECT 4.46 1.18 4.48 1.34 ;
        RECT 4.46 1.18 4.48 1.34 ;
        RECT 4.41 1.18 4.48 1.34 ;
        RECT 4.41 1.18 4.48 1.34 ;
        RECT 4.41 1.18 4.48 1.34 ;
        RECT 4.41 1.18 4.415 1.34 ;
        RECT 4.64 0.76 4.665 0.92 ;
        RECT 4.64 0.76 4.665 0.92 ;
        RECT 4.64 1.18 4.665 1.34 ;
        RECT 4.64 1.18 4.665 1.34 ;
        RECT 4.825 0.76 4.96 0.92 ;
        RECT 4.64 0.76 4.665 0.92 ;
        RECT 4.825 0.76 4.895 0.92 ;
        RECT 4.825 1.18 4.96 1.34 ;
        RECT 4.64 1.18 4.665 1.34 ;
        RECT 4.64 1.18 4.665 1.34 ;
        RECT 4.825 0.76 4.96 0.92 ;
        RECT 4.825 1.18 4.96 1.34 ;
        RECT 6.625 0.76 6.76 0.92 ;
        RECT 7.04 0.76 7.135 0.92 ;
        RECT 7.04 0.76 7.135 0.92 ;
        RECT 7.295 0.76 7.36 0.92 ;
        RECT 7.04 0.76 7.135 0.92 ;
        RECT 7.295 0.76 7.36 0.92 ;
        RECT 7.295 0.76 7.36 0.92 ;
        RECT 7.67 1.18 7.775 1.34 ;
        RECT 7.67 1.18 7.84 1.34 ;
        RECT 7.67 1.18 7.775 1.34 ;
        RECT 7.67 1.18 7.84 1.34 ;
        RECT 7.935 1.18 8.04 1.34 ;
        RECT 7.67 1.18 7.775 1.34 ;
        RECT 7.935 1.18 8.04 1.34 ;
        RECT 8 1.18 8.04 1.34 ;
        RECT 7.67 1.18 7.84 1.34 ;
        RECT 8 1.18 8.04 1.34 ;
        RECT 8.2 1.18 8.32 1.34 ;
        RECT 7.935 1.18 8.04 1.34 ;
        RECT 8 1.18 8.04 1.34 ;
        RECT 8.2 1.18 8.255 1.34 ;
        RECT 8.2 1.18 8.32 1.34 ;
        RECT 10.4 1.18 10.44 1.34 ;
        RECT 12.8 1.18 12.835 1.34 ;
        RECT 4.64 1.18 4.665 1.34 ;
        RECT 4.825 0.76 4.895 0.92 ;
        RECT 4.64 0.76 4.665 0.92 ;
        RECT 4.64 1.18 4.665 1.34 ;
        RECT 7.04 0.76 7.135 0.92 ;
        RECT 6.625 0.76 6.76 0.92 ;
        RECT 7.295 0.76 7.36 0.92 ;
        RECT 7.67 1.18 7.775 1.34 ;
        RECT 7.67 1.18 7.84 1.34 ;
        RECT 7.935 1.18 8.04 1.34 ;
        RECT 8 1.18 8.04 1.34 ;
        RECT 8.2 1.18 8.255 1.34 ;
        RECT 12.64 1.18 13.05 1.34 ;
      LAYER Metal2 ;
        RECT 4.94 0.74 5.14 0.94 ;
        RECT 5.42 0.74 5.62 0.94 ;
        RECT 5.9 0.74 6.1 0.94 ;
        RECT 6.38 0.74 6.58 0.94 ;
        RECT 8.3 1.16 8.5 1.36 ;
        RECT 8.78 1.16 8.98 1.36 ;
        RECT 9.26 1.16 9.46 1.36 ;
        RECT 9.74 1.16 9.94 1.36 ;
        RECT 10.22 1.16 10.42 1.36 ;
        RECT 10.7 0.74 10.9 0.94 ;
        RECT 10.7 1.16 10.9 1.36 ;
        RECT 11.18 0.74 11.38 0.94 ;
        RECT 11.66 0.74 11.86 0.94 ;
        RECT 12.14 0.74 12.34 0.94 ;
        RECT 12.62 0.74 12.82 0.94 ;
        RECT 12.62 1.16 12.82 1.36 ;
        RECT 4.895 0.74 5.185 0.94 ;
        RECT 8.255 1.16 8.545 1.36 ;
        RECT 4.94 0.74 5.62 0.94 ;
        RECT 5.42 0.74 6.1 0.94 ;
        RECT 5.9 0.74 6.58 0.94 ;
        RECT 6.335 0.74 6.625 0.94 ;
        RECT 8.3 1.16 8.98 1.36 ;
        RECT 8.78 1.16 9.46 1.36 ;
        RECT 9.26 1.16 9.94 1.36 ;
        RECT 9.74 1.16 10.42 1.36 ;
        RECT 10.175 1.16 10.465 1.36 ;
        RECT 10.22 1.16 10.9 1.36 ;
        RECT 10.7 0.74 11.38 0.94 ;
        RECT 10.7 0.74 10.9 1.36 ;
        RECT 11.18 0.74 11.86 0.94 ;
        RECT 11.66 0.74 12.34 0.94 ;
        RECT 12.14 0.74 12.82 0.94 ;
        RECT 12.62 0.74 12.82 1.36 ;
        RECT 12.575 1.16 12.865 1.36 ;
    END
  END CLK
  PIN RN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.03 1.6 1.29 1.76 ;
        RECT 6.71 1.18 6.97 1.34 ;
        RECT 15.845 1.18 16.105 1.34 ;
        RECT 1.08 1.6 1.24 1.76 ;
        RECT 1.12 1.6 1.28 1.76 ;
        RECT 1.455 1.6 1.615 1.76 ;
        RECT 1.6 1.6 1.76 1.76 ;
        RECT 6.76 1.18 6.92 1.34 ;
        RECT 6.88 1.18 7.04 1.34 ;
        RECT 15.895 1.18 16.055 1.34 ;
        RECT 16 1.18 16.16 1.34 ;
        RECT 1.08 1.6 1.28 1.76 ;
        RECT 1.12 1.6 1.615 1.76 ;
        RECT 1.055 1.575 1.345 1.785 ;
        RECT 1.455 1.6 1.76 1.76 ;
        RECT 6.76 1.18 7.04 1.34 ;
        RECT 15.895 1.18 16.16 1.34 ;
        RECT 6.815 1.155 7.105 1.365 ;
        RECT 15.935 1.155 16.225 1.365 ;
        RECT 1.055 1.575 1.825 1.785 ;
        RECT 1.29 1.6 1.455 1.76 ;
        RECT 1.29 1.6 1.455 1.76 ;
        RECT 1.28 1.6 1.455 1.76 ;
        RECT 1.28 1.6 1.455 1.76 ;
        RECT 1.28 1.6 1.455 1.76 ;
        RECT 1.345 1.6 1.455 1.76 ;
        RECT 1.28 1.6 1.455 1.76 ;
        RECT 1.345 1.6 1.455 1.76 ;
        RECT 6.815 1.155 7.165 1.365 ;
        RECT 15.935 1.155 16.295 1.365 ;
      LAYER Metal2 ;
        RECT 1.1 1.58 1.3 1.78 ;
        RECT 1.58 0.32 1.78 0.52 ;
        RECT 1.58 0.74 1.78 0.94 ;
        RECT 1.58 1.16 1.78 1.36 ;
        RECT 1.58 1.58 1.78 1.78 ;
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
        RECT 6.86 0.74 7.06 0.94 ;
        RECT 6.86 1.16 7.06 1.36 ;
        RECT 7.34 0.32 7.54 0.52 ;
        RECT 7.82 0.32 8.02 0.52 ;
        RECT 8.3 0.32 8.5 0.52 ;
        RECT 8.78 0.32 8.98 0.52 ;
        RECT 9.26 0.32 9.46 0.52 ;
        RECT 9.74 0.32 9.94 0.52 ;
        RECT 10.22 0.32 10.42 0.52 ;
        RECT 10.7 0.32 10.9 0.52 ;
        RECT 11.18 0.32 11.38 0.52 ;
        RECT 11.66 0.32 11.86 0.52 ;
        RECT 12.14 0.32 12.34 0.52 ;
        RECT 12.62 0.32 12.82 0.52 ;
        RECT 13.1 0.32 13.3 0.52 ;
        RECT 13.58 0.32 13.78 0.52 ;
        RECT 14.06 0.32 14.26 0.52 ;
        RECT 14.54 0.32 14.74 0.52 ;
        RECT 15.02 0.32 15.22 0.52 ;
        RECT 15.5 0.32 15.7 0.52 ;
        RECT 15.98 0.32 16.18 0.52 ;
        RECT 15.98 0.74 16.18 0.94 ;
        RECT 15.98 1.16 16.18 1.36 ;
        RECT 1.055 1.58 1.345 1.78 ;
        RECT 1.1 1.58 1.78 1.78 ;
        RECT 1.58 0.32 2.26 0.52 ;
        RECT 1.58 0.32 1.78 0.94 ;
        RECT 1.58 0.74 1.78 1.36 ;
        RECT 1.58 1.16 1.78 1.78 ;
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
        RECT 6.86 0.32 7.06 0.94 ;
        RECT 6.86 0.32 7.54 0.52 ;
        RECT 6.86 0.74 7.06 1.36 ;
        RECT 6.815 1.16 7.105 1.36 ;
        RECT 7.34 0.32 8.02 0.52 ;
        RECT 7.82 0.32 8.5 0.52 ;
        RECT 8.3 0.32 8.98 0.52 ;
        RECT 8.78 0.32 9.46 0.52 ;
        RECT 9.26 0.32 9.94 0.52 ;
        RECT 9.74 0.32 10.42 0.52 ;
        RECT 10.22 0.32 10.9 0.52 ;
        RECT 10.7 0.32 11.38 0.52 ;
        RECT 11.18 0.32 11.86 0.52 ;
        RECT 11.66 0.32 12.34 0.52 ;
        RECT 12.14 0.32 12.82 0.52 ;
        RECT 12.62 0.32 13.3 0.52 ;
        RECT 13.1 0.32 13.78 0.52 ;
        RECT 13.58 0.32 14.26 0.52 ;
        RECT 14.06 0.32 14.74 0.52 ;
        RECT 14.54 0.32 15.22 0.52 ;
        RECT 15.02 0.32 15.7 0.52 ;
        RECT 15.5 0.32 16.18 0.52 ;
        RECT 15.98 0.32 16.18 0.94 ;
        RECT 15.98 0.74 16.18 1.36 ;
        RECT 15.935 1.16 16.225 1.36 ;
    END
  END RN
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.425 0.34 3.685 0.5 ;
        RECT 2.81 2.83 3.07 2.99 ;
        RECT 2.86 2.44 3.02 2.6 ;
        RECT 2.86 2.83 3.02 2.99 ;
        RECT 3.04 0.76 3.2 0.92 ;
        RECT 3.04 2.44 3.2 2.6 ;
        RECT 3.21 0.76 3.37 0.92 ;
        RECT 3.475 0.34 3.635 0.5 ;
        RECT 3.475 0.76 3.635 0.92 ;
        RECT 3.52 0.76 3.68 0.92 ;
        RECT 2.86 2.44 3.02 2.99 ;
        RECT 3.04 0.76 3.37 0.92 ;
        RECT 2.975 0.735 3.265 0.945 ;
        RECT 2.86 2.44 3.2 2.6 ;
        RECT 3.04 0.76 3.37 0.92 ;
        RECT 3.21 0.76 3.635 0.92 ;
        RECT 3.475 0.34 3.635 0.92 ;
        RECT 3.21 0.76 3.635 0.92 ;
        RECT 3.475 0.76 3.68 0.92 ;
        RECT 2.975 2.415 3.265 2.625 ;
        RECT 2.975 0.735 3.745 0.945 ;
        RECT 3.02 2.44 3.04 2.6 ;
        RECT 3.2 0.76 3.21 0.92 ;
        RECT 3.2 0.76 3.21 0.92 ;
        RECT 3.2 0.76 3.21 0.92 ;
        RECT 3.02 2.44 3.04 2.6 ;
        RECT 3.37 0.76 3.475 0.92 ;
        RECT 3.37 0.76 3.52 0.92 ;
        RECT 3.37 0.76 3.475 0.92 ;
        RECT 3.37 0.76 3.475 0.92 ;
        RECT 3.37 0.76 3.475 0.92 ;
        RECT 3.37 0.76 3.475 0.92 ;
        RECT 3.37 0.76 3.52 0.92 ;
        RECT 3.37 0.76 3.52 0.92 ;
        RECT 3.37 0.76 3.475 0.92 ;
        RECT 3.37 0.76 3.475 0.92 ;
        RECT 3.37 0.76 3.475 0.92 ;
        RECT 3.37 0.76 3.475 0.92 ;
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
        RECT 3.51 2.83 3.77 2.99 ;
        RECT 3.51 2.83 3.77 3.36 ;
        RECT 4.765 2.83 5.025 2.99 ;
        RECT 4.765 2.83 5.025 3.36 ;
        RECT 6.335 2.83 6.595 2.99 ;
        RECT 6.335 2.83 6.595 3.36 ;
        RECT 7.835 2.83 8.095 2.99 ;
        RECT 7.835 2.83 8.095 3.36 ;
        RECT 10.655 2.83 10.915 2.99 ;
        RECT 10.655 2.83 10.915 3.36 ;
        RECT 13.16 2.83 13.42 2.99 ;
        RECT 13.16 2.83 13.42 3.36 ;
        RECT 16.22 2.83 16.48 2.99 ;
        RECT 16.22 2.83 16.48 3.36 ;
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
        RECT 2.895 0.34 3.155 0.5 ;
        RECT 2.895 0 3.155 0.5 ;
        RECT 5.295 0.34 5.555 0.5 ;
        RECT 5.295 0 5.555 0.5 ;
        RECT 6.335 0.34 6.595 0.5 ;
        RECT 6.335 0 6.595 0.5 ;
        RECT 11.295 0.34 11.555 0.5 ;
        RECT 11.295 0 11.555 0.5 ;
        RECT 13.235 0.34 13.495 0.5 ;
        RECT 13.235 0 13.495 0.5 ;
        RECT 16.295 0.34 16.555 0.5 ;
        RECT 16.295 0 16.555 0.5 ;
        RECT 0 -0.15 17.76 0.15 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.39 1.6 0.65 1.76 ;
        RECT 3.16 1.6 3.42 1.76 ;
        RECT 1.405 2.83 1.665 2.99 ;
        RECT 2.045 0.34 2.305 0.5 ;
        RECT 4.04 2.83 4.3 2.99 ;
        RECT 0.44 1.6 0.6 1.76 ;
        RECT 0.64 1.6 0.8 1.76 ;
        RECT 0.64 2.02 0.8 2.18 ;
        RECT 1.08 2.02 1.24 2.18 ;
        RECT 1.08 2.44 1.24 2.6 ;
        RECT 1.12 2.44 1.28 2.6 ;
        RECT 1.455 2.44 1.615 2.6 ;
        RECT 1.455 2.83 1.615 2.99 ;
        RECT 1.6 2.44 1.76 2.6 ;
        RECT 1.83 2.44 1.99 2.6 ;
        RECT 2.08 2.44 2.24 2.6 ;
        RECT 2.095 0.34 2.255 0.5 ;
        RECT 2.095 0.76 2.255 0.92 ;
        RECT 2.095 1.18 2.255 1.34 ;
        RECT 2.095 1.6 2.255 1.76 ;
        RECT 2.095 2.44 2.255 2.6 ;
        RECT 2.52 1.6 2.68 1.76 ;
        RECT 2.52 2.02 2.68 2.18 ;
        RECT 2.52 2.44 2.68 2.6 ;
        RECT 2.56 2.02 2.72 2.18 ;
        RECT 2.86 2.02 3.02 2.18 ;
        RECT 3.04 1.6 3.2 1.76 ;
        RECT 3.04 2.02 3.2 2.18 ;
        RECT 3.21 1.6 3.37 1.76 ;
        RECT 4 2.44 4.16 2.6 ;
        RECT 4.09 2.44 4.25 2.6 ;
        RECT 4.09 2.83 4.25 2.99 ;
        RECT 0.44 1.6 0.8 1.76 ;
        RECT 0.64 1.6 0.8 2.18 ;
        RECT 0.64 2.02 1.24 2.18 ;
        RECT 1.08 2.02 1.24 2.6 ;
        RECT 1.08 2.44 1.28 2.6 ;
        RECT 1.12 2.44 1.615 2.6 ;
        RECT 1.455 2.44 1.76 2.6 ;
        RECT 1.455 2.44 1.615 2.99 ;
        RECT 1.6 2.44 1.99 2.6 ;
        RECT 1.83 2.44 2.24 2.6 ;
        RECT 2.08 2.44 2.255 2.6 ;
        RECT 2.015 2.415 2.305 2.625 ;
        RECT 2.095 0.34 2.255 0.92 ;
        RECT 2.095 0.76 2.255 1.34 ;
        RECT 2.095 1.18 2.255 1.76 ;
        RECT 2.095 2.44 2.68 2.6 ;
        RECT 2.095 1.6 2.68 1.76 ;
        RECT 2.52 1.6 2.68 2.18 ;
        RECT 2.52 2.02 2.72 2.18 ;
        RECT 2.52 2.02 2.68 2.6 ;
        RECT 2.56 2.02 3.02 2.18 ;
        RECT 2.86 2.02 3.2 2.18 ;
        RECT 3.04 1.6 3.37 1.76 ;
        RECT 3.04 1.6 3.2 2.18 ;
        RECT 4 2.44 4.25 2.6 ;
        RECT 4.09 2.44 4.25 2.99 ;
        RECT 3.935 2.415 4.225 2.625 ;
        RECT 0.6 1.6 0.64 1.76 ;
        RECT 0.6 1.6 0.64 1.76 ;
        RECT 1.28 2.44 1.455 2.6 ;
        RECT 1.28 2.44 1.455 2.6 ;
        RECT 1.28 2.44 1.455 2.6 ;
        RECT 1.28 2.44 1.455 2.6 ;
        RECT 1.76 2.44 1.83 2.6 ;
        RECT 1.76 2.44 1.83 2.6 ;
        RECT 1.99 2.44 2.08 2.6 ;
        RECT 1.99 2.44 2.095 2.6 ;
        RECT 1.76 2.44 1.83 2.6 ;
        RECT 1.99 2.44 2.08 2.6 ;
        RECT 1.99 2.44 2.015 2.6 ;
        RECT 1.99 2.44 2.095 2.6 ;
        RECT 1.99 2.44 2.08 2.6 ;
        RECT 1.99 2.44 2.095 2.6 ;
        RECT 2.72 2.02 2.86 2.18 ;
        RECT 2.72 2.02 2.86 2.18 ;
        RECT 3.02 2.02 3.04 2.18 ;
        RECT 2.72 2.02 2.86 2.18 ;
        RECT 3.02 2.02 3.04 2.18 ;
        RECT 3.2 1.6 3.21 1.76 ;
        RECT 3.02 2.02 3.04 2.18 ;
        RECT 3.2 1.6 3.21 1.76 ;
        RECT 1.28 2.44 1.455 2.6 ;
        RECT 1.28 2.44 1.455 2.6 ;
        RECT 1.76 2.44 1.83 2.6 ;
        RECT 1.99 2.44 2.08 2.6 ;
        RECT 1.99 2.44 2.015 2.6 ;
        RECT 1.99 2.44 2.095 2.6 ;
        RECT 2.72 2.02 2.86 2.18 ;
        RECT 3.02 2.02 3.04 2.18 ;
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
        RECT 2.47 1.18 2.73 1.34 ;
        RECT 7.46 1.6 7.72 1.76 ;
        RECT 5.805 0.34 6.065 0.5 ;
        RECT 5.805 2.83 6.065 2.99 ;
        RECT 2.52 1.18 2.68 1.34 ;
        RECT 2.56 1.18 2.72 1.34 ;
        RECT 2.86 1.18 3.02 1.34 ;
        RECT 3.04 1.18 3.2 1.34 ;
        RECT 3.21 1.18 3.37 1.34 ;
        RECT 3.475 1.18 3.635 1.34 ;
        RECT 3.52 1.18 3.68 1.34 ;
        RECT 3.825 1.18 3.985 1.34 ;
        RECT 3.825 1.6 3.985 1.76 ;
        RECT 3.985 1.6 4.145 1.76 ;
        RECT 4 1.6 4.16 1.76 ;
        RECT 5.855 0.34 6.015 0.5 ;
        RECT 5.855 0.76 6.015 0.92 ;
        RECT 5.855 2.44 6.015 2.6 ;
        RECT 5.855 2.83 6.015 2.99 ;
        RECT 5.92 0.76 6.08 0.92 ;
        RECT 5.92 1.18 6.08 1.34 ;
        RECT 5.92 2.44 6.08 2.6 ;
        RECT 6.88 1.6 7.04 1.76 ;
        RECT 7.135 1.6 7.295 1.76 ;
        RECT 7.36 1.6 7.52 1.76 ;
        RECT 7.51 1.6 7.67 1.76 ;
        RECT 2.52 1.18 2.72 1.34 ;
        RECT 2.56 1.18 3.02 1.34 ;
        RECT 2.86 1.18 3.2 1.34 ;
        RECT 3.04 1.18 3.37 1.34 ;
        RECT 3.21 1.18 3.635 1.34 ;
        RECT 3.475 1.18 3.68 1.34 ;
        RECT 3.52 1.18 3.985 1.34 ;
        RECT 3.825 1.18 3.985 1.76 ;
        RECT 3.825 1.6 4.145 1.76 ;
        RECT 3.985 1.6 4.16 1.76 ;
        RECT 5.855 0.34 6.015 0.92 ;
        RECT 5.855 0.76 6.08 0.92 ;
        RECT 5.855 2.44 6.015 2.99 ;
        RECT 5.92 0.76 6.08 1.34 ;
        RECT 5.855 1.155 6.145 1.365 ;
        RECT 5.855 2.44 6.08 2.6 ;
        RECT 6.88 1.6 7.295 1.76 ;
        RECT 7.135 1.6 7.52 1.76 ;
        RECT 7.36 1.6 7.67 1.76 ;
        RECT 3.935 1.575 4.225 1.785 ;
        RECT 5.855 2.415 6.145 2.625 ;
        RECT 6.815 1.575 7.105 1.785 ;
        RECT 2.73 1.18 2.86 1.34 ;
        RECT 2.73 1.18 2.86 1.34 ;
        RECT 7.295 1.6 7.46 1.76 ;
        RECT 7.295 1.6 7.46 1.76 ;
        RECT 2.72 1.18 2.86 1.34 ;
        RECT 2.72 1.18 2.86 1.34 ;
        RECT 3.02 1.18 3.04 1.34 ;
        RECT 2.72 1.18 2.86 1.34 ;
        RECT 3.02 1.18 3.04 1.34 ;
        RECT 3.2 1.18 3.21 1.34 ;
        RECT 3.02 1.18 3.04 1.34 ;
        RECT 3.2 1.18 3.21 1.34 ;
        RECT 3.37 1.18 3.475 1.34 ;
        RECT 3.37 1.18 3.52 1.34 ;
        RECT 3.2 1.18 3.21 1.34 ;
        RECT 3.37 1.18 3.475 1.34 ;
        RECT 3.37 1.18 3.52 1.34 ;
        RECT 3.37 1.18 3.475 1.34 ;
        RECT 3.68 1.18 3.825 1.34 ;
        RECT 3.37 1.18 3.52 1.34 ;
        RECT 3.68 1.18 3.825 1.34 ;
        RECT 3.68 1.18 3.825 1.34 ;
        RECT 3.985 1.6 4 1.76 ;
        RECT 3.985 1.6 4 1.76 ;
        RECT 7.04 1.6 7.135 1.76 ;
        RECT 7.04 1.6 7.135 1.76 ;
        RECT 7.295 1.6 7.36 1.76 ;
        RECT 7.295 1.6 7.36 1.76 ;
        RECT 7.105 1.6 7.135 1.76 ;
        RECT 7.295 1.6 7.36 1.76 ;
        RECT 2.72 1.18 2.86 1.34 ;
        RECT 3.02 1.18 3.04 1.34 ;
        RECT 3.2 1.18 3.21 1.34 ;
        RECT 3.37 1.18 3.475 1.34 ;
        RECT 3.37 1.18 3.52 1.34 ;
        RECT 3.68 1.18 3.825 1.34 ;
        RECT 7.295 1.6 7.36 1.76 ;
        RECT 7.105 1.6 7.135 1.76 ;
        RECT 3.775 2.02 4.035 2.18 ;
        RECT 3.935 0.34 4.195 0.5 ;
        RECT 5.295 2.83 5.555 2.99 ;
        RECT 3.52 2.02 3.68 2.18 ;
        RECT 3.825 2.02 3.985 2.18 ;
        RECT 3.985 0.34 4.145 0.5 ;
        RECT 3.985 0.76 4.145 0.92 ;
        RECT 4 0.76 4.16 0.92 ;
        RECT 5.345 2.44 5.505 2.6 ;
        RECT 5.345 2.83 5.505 2.99 ;
        RECT 5.44 2.02 5.6 2.18 ;
        RECT 5.44 2.44 5.6 2.6 ;
        RECT 3.52 2.02 3.985 2.18 ;
        RECT 3.985 0.34 4.145 0.92 ;
        RECT 3.985 0.76 4.16 0.92 ;
        RECT 3.935 0.735 4.225 0.945 ;
        RECT 5.345 2.44 5.505 2.99 ;
        RECT 5.44 2.02 5.6 2.6 ;
        RECT 5.345 2.44 5.6 2.6 ;
        RECT 3.455 1.995 3.745 2.205 ;
        RECT 5.375 1.995 5.665 2.205 ;
        RECT 3.68 2.02 3.775 2.18 ;
        RECT 3.745 2.02 3.775 2.18 ;
        RECT 3.68 2.02 3.825 2.18 ;
        RECT 3.745 2.02 3.825 2.18 ;
        RECT 4.615 2.44 4.875 2.6 ;
        RECT 11.405 2.83 11.665 2.99 ;
        RECT 14.135 0.34 14.395 0.5 ;
        RECT 4.48 2.02 4.64 2.18 ;
        RECT 4.48 2.44 4.64 2.6 ;
        RECT 4.665 2.44 4.825 2.6 ;
        RECT 11.455 2.44 11.615 2.6 ;
        RECT 11.455 2.83 11.615 2.99 ;
        RECT 11.61 2.44 11.77 2.6 ;
        RECT 11.68 2.44 11.84 2.6 ;
        RECT 14.08 0.76 14.24 0.92 ;
        RECT 14.185 0.34 14.345 0.5 ;
        RECT 14.185 0.76 14.345 0.92 ;
        RECT 4.48 2.02 4.64 2.6 ;
        RECT 4.48 2.44 4.825 2.6 ;
        RECT 11.455 2.44 11.77 2.6 ;
        RECT 11.455 2.44 11.615 2.99 ;
        RECT 11.61 2.44 11.84 2.6 ;
        RECT 11.615 2.415 11.905 2.625 ;
        RECT 14.08 0.76 14.345 0.92 ;
        RECT 14.185 0.34 14.345 0.92 ;
        RECT 4.415 1.995 4.705 2.205 ;
        RECT 14.015 0.735 14.305 0.945 ;
        RECT 4.64 2.44 4.665 2.6 ;
        RECT 4.64 2.44 4.665 2.6 ;
        RECT 11.615 2.44 11.68 2.6 ;
        RECT 11.615 2.44 11.68 2.6 ;
        RECT 5.03 1.6 5.29 1.76 ;
        RECT 6.07 1.6 6.33 1.76 ;
        RECT 7.085 2.83 7.345 2.99 ;
        RECT 7.725 0.34 7.985 0.5 ;
        RECT 9.615 0.34 9.875 0.5 ;
        RECT 10.125 2.83 10.385 2.99 ;
        RECT 5.08 1.6 5.24 1.76 ;
        RECT 5.345 1.6 5.505 1.76 ;
        RECT 5.44 1.6 5.6 1.76 ;
        RECT 5.855 1.6 6.015 1.76 ;
        RECT 5.92 1.6 6.08 1.76 ;
        RECT 6.12 1.6 6.28 1.76 ;
        RECT 6.12 2.02 6.28 2.18 ;
        RECT 6.4 2.02 6.56 2.18 ;
        RECT 6.4 2.44 6.56 2.6 ;
        RECT 6.76 2.44 6.92 2.6 ;
        RECT 6.88 2.44 7.04 2.6 ;
        RECT 7.135 2.44 7.295 2.6 ;
        RECT 7.135 2.83 7.295 2.99 ;
        RECT 7.36 2.44 7.52 2.6 ;
        RECT 7.775 0.34 7.935 0.5 ;
        RECT 7.775 0.76 7.935 0.92 ;
        RECT 7.84 0.76 8 0.92 ;
        RECT 9.665 0.34 9.825 0.5 ;
        RECT 9.665 0.76 9.825 0.92 ;
        RECT 9.76 0.76 9.92 0.92 ;
        RECT 9.76 1.18 9.92 1.34 ;
        RECT 9.76 1.6 9.92 1.76 ;
        RECT 9.76 2.44 9.92 2.6 ;
        RECT 10.175 1.6 10.335 1.76 ;
        RECT 10.175 2.02 10.335 2.18 ;
        RECT 10.175 2.44 10.335 2.6 ;
        RECT 10.175 2.83 10.335 2.99 ;
        RECT 5.08 1.6 5.505 1.76 ;
        RECT 5.345 1.6 5.6 1.76 ;
        RECT 5.44 1.6 6.015 1.76 ;
        RECT 5.855 1.6 6.08 1.76 ;
        RECT 5.92 1.6 6.28 1.76 ;
        RECT 6.12 1.6 6.28 2.18 ;
        RECT 6.12 2.02 6.56 2.18 ;
        RECT 6.4 2.02 6.56 2.6 ;
        RECT 6.4 2.44 6.92 2.6 ;
        RECT 6.76 2.44 7.04 2.6 ;
        RECT 6.88 2.44 7.295 2.6 ;
        RECT 7.135 2.44 7.52 2.6 ;
        RECT 7.135 2.44 7.295 2.99 ;
        RECT 7.295 2.415 7.585 2.625 ;
        RECT 7.775 0.34 7.935 0.92 ;
        RECT 7.775 0.76 8 0.92 ;
        RECT 9.665 0.34 9.825 0.92 ;
        RECT 9.665 0.76 9.92 0.92 ;
        RECT 9.76 0.76 9.92 1.34 ;
        RECT 9.76 1.18 9.92 1.76 ;
        RECT 9.76 2.44 10.335 2.6 ;
        RECT 9.76 1.6 10.335 1.76 ;
        RECT 10.175 1.6 10.335 2.18 ;
        RECT 10.175 2.02 10.335 2.6 ;
        RECT 10.175 2.44 10.335 2.99 ;
        RECT 7.775 0.735 8.065 0.945 ;
        RECT 9.695 2.415 9.985 2.625 ;
        RECT 5.29 1.6 5.345 1.76 ;
        RECT 5.29 1.6 5.44 1.76 ;
        RECT 5.29 1.6 5.345 1.76 ;
        RECT 5.29 1.6 5.44 1.76 ;
        RECT 6.015 1.6 6.07 1.76 ;
        RECT 6.015 1.6 6.07 1.76 ;
        RECT 5.24 1.6 5.345 1.76 ;
        RECT 5.24 1.6 5.345 1.76 ;
        RECT 6.015 1.6 6.12 1.76 ;
        RECT 6.015 1.6 6.12 1.76 ;
        RECT 6.08 1.6 6.12 1.76 ;
        RECT 6.08 1.6 6.12 1.76 ;
        RECT 6.015 1.6 6.12 1.76 ;
        RECT 6.08 1.6 6.12 1.76 ;
        RECT 6.28 2.02 6.4 2.18 ;
        RECT 6.28 2.02 6.4 2.18 ;
        RECT 6.28 2.02 6.4 2.18 ;
        RECT 7.04 2.44 7.135 2.6 ;
        RECT 7.04 2.44 7.135 2.6 ;
        RECT 7.04 2.44 7.135 2.6 ;
        RECT 7.295 2.44 7.36 2.6 ;
        RECT 7.04 2.44 7.135 2.6 ;
        RECT 7.295 2.44 7.36 2.6 ;
        RECT 7.295 2.44 7.36 2.6 ;
        RECT 6.015 1.6 6.12 1.76 ;
        RECT 6.08 1.6 6.12 1.76 ;
        RECT 6.28 2.02 6.4 2.18 ;
        RECT 7.04 2.44 7.135 2.6 ;
        RECT 7.04 2.44 7.135 2.6 ;
        RECT 8.405 1.6 8.665 1.76 ;
        RECT 9.2 2.83 9.46 2.99 ;
        RECT 11.825 0.34 12.085 0.5 ;
        RECT 8.455 1.6 8.615 1.76 ;
        RECT 8.72 1.6 8.88 1.76 ;
        RECT 8.72 2.02 8.88 2.18 ;
        RECT 8.8 2.02 8.96 2.18 ;
        RECT 8.8 2.44 8.96 2.6 ;
        RECT 8.985 2.44 9.145 2.6 ;
        RECT 9.25 2.44 9.41 2.6 ;
        RECT 9.25 2.83 9.41 2.99 ;
        RECT 11.875 0.34 12.035 0.5 ;
        RECT 11.875 0.76 12.035 0.92 ;
        RECT 11.875 1.18 12.035 1.34 ;
        RECT 12.16 1.18 12.32 1.34 ;
        RECT 12.16 1.6 12.32 1.76 ;
        RECT 12.16 2.02 12.32 2.18 ;
        RECT 8.455 1.6 8.88 1.76 ;
        RECT 8.72 1.6 8.88 2.18 ;
        RECT 8.72 2.02 8.96 2.18 ;
        RECT 8.735 1.995 9.025 2.205 ;
        RECT 8.8 2.02 8.96 2.6 ;
        RECT 8.8 2.44 9.145 2.6 ;
        RECT 8.985 2.44 9.41 2.6 ;
        RECT 9.25 2.44 9.41 2.99 ;
        RECT 11.875 0.34 12.035 0.92 ;
        RECT 11.875 0.76 12.035 1.34 ;
        RECT 11.875 1.18 12.32 1.34 ;
        RECT 12.16 1.18 12.32 1.76 ;
        RECT 12.16 1.6 12.32 2.18 ;
        RECT 12.095 1.995 12.385 2.205 ;
        RECT 8.665 1.6 8.72 1.76 ;
        RECT 8.665 1.6 8.72 1.76 ;
        RECT 8.615 1.6 8.72 1.76 ;
        RECT 8.615 1.6 8.72 1.76 ;
        RECT 8.96 2.44 8.985 2.6 ;
        RECT 8.96 2.44 8.985 2.6 ;
        RECT 9.145 2.44 9.25 2.6 ;
        RECT 8.96 2.44 8.985 2.6 ;
        RECT 9.145 2.44 9.25 2.6 ;
        RECT 9.145 2.44 9.25 2.6 ;
        RECT 12.035 1.18 12.16 1.34 ;
        RECT 12.035 1.18 12.16 1.34 ;
        RECT 12.035 1.18 12.16 1.34 ;
        RECT 8.96 2.44 8.985 2.6 ;
        RECT 9.145 2.44 9.25 2.6 ;
        RECT 12.035 1.18 12.16 1.34 ;
        RECT 11.03 1.18 11.29 1.34 ;
        RECT 13.685 1.6 13.945 1.76 ;
        RECT 17.195 0.34 17.455 0.5 ;
        RECT 17.12 2.83 17.38 2.99 ;
        RECT 11.08 1.18 11.24 1.34 ;
        RECT 11.2 1.18 11.36 1.34 ;
        RECT 12.64 1.6 12.8 1.76 ;
        RECT 12.835 1.6 12.995 1.76 ;
        RECT 13.12 1.6 13.28 1.76 ;
        RECT 13.6 1.6 13.76 1.76 ;
        RECT 13.735 1.6 13.895 1.76 ;
        RECT 14.08 1.6 14.24 1.76 ;
        RECT 14.08 2.02 14.24 2.18 ;
        RECT 14.185 2.02 14.345 2.18 ;
        RECT 14.56 2.02 14.72 2.18 ;
        RECT 14.695 2.02 14.855 2.18 ;
        RECT 15.04 2.02 15.2 2.18 ;
        RECT 15.145 2.02 15.305 2.18 ;
        RECT 15.52 2.02 15.68 2.18 ;
        RECT 15.895 2.02 16.055 2.18 ;
        RECT 16 2.02 16.16 2.18 ;
        RECT 16.48 2.02 16.64 2.18 ;
        RECT 16.795 2.02 16.955 2.18 ;
        RECT 16.96 2.02 17.12 2.18 ;
        RECT 17.17 1.6 17.33 1.76 ;
        RECT 17.17 2.02 17.33 2.18 ;
        RECT 17.17 2.44 17.33 2.6 ;
        RECT 17.17 2.83 17.33 2.99 ;
        RECT 17.245 0.34 17.405 0.5 ;
        RECT 17.245 0.76 17.405 0.92 ;
        RECT 17.245 1.18 17.405 1.34 ;
        RECT 17.245 1.6 17.405 1.76 ;
        RECT 11.08 1.18 11.36 1.34 ;
        RECT 12.575 1.575 12.865 1.785 ;
        RECT 12.64 1.6 12.995 1.76 ;
        RECT 12.835 1.6 13.28 1.76 ;
        RECT 13.12 1.6 13.76 1.76 ;
        RECT 13.6 1.6 13.895 1.76 ;
        RECT 13.735 1.6 14.24 1.76 ;
        RECT 14.08 1.6 14.24 2.18 ;
        RECT 14.08 2.02 14.345 2.18 ;
        RECT 14.185 2.02 14.72 2.18 ;
        RECT 14.56 2.02 14.855 2.18 ;
        RECT 14.695 2.02 15.2 2.18 ;
        RECT 15.04 2.02 15.305 2.18 ;
        RECT 15.145 2.02 15.68 2.18 ;
        RECT 15.52 2.02 16.055 2.18 ;
        RECT 15.895 2.02 16.16 2.18 ;
        RECT 16 2.02 16.64 2.18 ;
        RECT 16.48 2.02 16.955 2.18 ;
        RECT 16.795 2.02 17.12 2.18 ;
        RECT 17.17 1.6 17.33 2.18 ;
        RECT 16.96 2.02 17.33 2.18 ;
        RECT 17.17 2.02 17.33 2.6 ;
        RECT 17.17 2.44 17.33 2.99 ;
        RECT 17.245 0.34 17.405 0.92 ;
        RECT 17.245 0.76 17.405 1.34 ;
        RECT 17.245 1.18 17.405 1.76 ;
        RECT 17.17 1.6 17.405 1.76 ;
        RECT 11.135 1.155 11.425 1.365 ;
        RECT 13.945 1.6 14.08 1.76 ;
        RECT 13.945 1.6 14.08 1.76 ;
        RECT 12.8 1.6 12.835 1.76 ;
        RECT 12.8 1.6 12.835 1.76 ;
        RECT 12.995 1.6 13.12 1.76 ;
        RECT 12.995 1.6 13.12 1.76 ;
        RECT 12.995 1.6 13.12 1.76 ;
        RECT 16.64 2.02 16.795 2.18 ;
        RECT 16.64 2.02 16.795 2.18 ;
        RECT 16.955 2.02 16.96 2.18 ;
        RECT 16.64 2.02 16.795 2.18 ;
        RECT 16.955 2.02 16.96 2.18 ;
        RECT 17.12 2.02 17.17 2.18 ;
        RECT 16.955 2.02 16.96 2.18 ;
        RECT 17.12 2.02 17.17 2.18 ;
        RECT 17.12 2.02 17.17 2.18 ;
        RECT 17.12 2.02 17.17 2.18 ;
        RECT 12.995 1.6 13.12 1.76 ;
        RECT 16.64 2.02 16.795 2.18 ;
        RECT 16.955 2.02 16.96 2.18 ;
        RECT 17.12 2.02 17.17 2.18 ;
        RECT 17.12 2.02 17.17 2.18 ;
        RECT 11.135 1.155 11.485 1.365 ;
        RECT 15.095 1.18 15.355 1.34 ;
        RECT 12.335 0.34 12.595 0.5 ;
        RECT 12.41 2.83 12.67 2.99 ;
        RECT 12.385 0.34 12.545 0.5 ;
        RECT 12.385 0.76 12.545 0.92 ;
        RECT 12.46 0.76 12.62 0.92 ;
        RECT 12.46 2.44 12.62 2.6 ;
        RECT 12.46 2.83 12.62 2.99 ;
        RECT 12.64 0.76 12.8 0.92 ;
        RECT 12.64 2.44 12.8 2.6 ;
        RECT 12.835 0.76 12.995 0.92 ;
        RECT 12.835 2.44 12.995 2.6 ;
        RECT 13.12 0.76 13.28 0.92 ;
        RECT 13.12 2.44 13.28 2.6 ;
        RECT 13.6 0.76 13.76 0.92 ;
        RECT 13.6 1.18 13.76 1.34 ;
        RECT 13.6 2.44 13.76 2.6 ;
        RECT 13.735 1.18 13.895 1.34 ;
        RECT 14.08 1.18 14.24 1.34 ;
        RECT 14.185 1.18 14.345 1.34 ;
        RECT 14.56 1.18 14.72 1.34 ;
        RECT 14.695 1.18 14.855 1.34 ;
        RECT 15.04 1.18 15.2 1.34 ;
        RECT 15.145 1.18 15.305 1.34 ;
        RECT 12.385 0.34 12.545 0.92 ;
        RECT 12.385 0.76 12.62 0.92 ;
        RECT 12.46 0.76 12.8 0.92 ;
        RECT 12.46 2.44 12.62 2.99 ;
        RECT 12.64 0.76 12.995 0.92 ;
        RECT 12.46 2.44 12.8 2.6 ;
        RECT 12.835 0.76 13.28 0.92 ;
        RECT 12.64 2.44 12.995 2.6 ;
        RECT 13.12 0.76 13.76 0.92 ;
        RECT 12.835 2.44 13.28 2.6 ;
        RECT 13.6 0.76 13.76 1.34 ;
        RECT 13.6 1.18 13.895 1.34 ;
        RECT 13.535 1.155 13.825 1.365 ;
        RECT 13.12 2.44 13.76 2.6 ;
        RECT 13.735 1.18 14.24 1.34 ;
        RECT 14.08 1.18 14.345 1.34 ;
        RECT 14.185 1.18 14.72 1.34 ;
        RECT 14.56 1.18 14.855 1.34 ;
        RECT 14.695 1.18 15.2 1.34 ;
        RECT 15.04 1.18 15.305 1.34 ;
        RECT 13.535 2.415 13.825 2.625 ;
        RECT 12.545 0.76 12.64 0.92 ;
        RECT 12.545 0.76 12.64 0.92 ;
        RECT 12.62 0.76 12.64 0.92 ;
        RECT 12.62 0.76 12.64 0.92 ;
        RECT 12.62 2.44 12.64 2.6 ;
        RECT 12.62 2.44 12.64 2.6 ;
        RECT 12.8 0.76 12.835 0.92 ;
        RECT 12.545 0.76 12.64 0.92 ;
        RECT 12.62 0.76 12.64 0.92 ;
        RECT 12.8 0.76 12.835 0.92 ;
        RECT 12.8 2.44 12.835 2.6 ;
        RECT 12.62 2.44 12.64 2.6 ;
        RECT 12.8 2.44 12.835 2.6 ;
        RECT 12.995 0.76 13.12 0.92 ;
        RECT 12.8 0.76 12.835 0.92 ;
        RECT 12.995 0.76 13.12 0.92 ;
        RECT 12.995 2.44 13.12 2.6 ;
        RECT 12.8 2.44 12.835 2.6 ;
        RECT 12.995 2.44 13.12 2.6 ;
        RECT 12.995 0.76 13.12 0.92 ;
        RECT 12.995 2.44 13.12 2.6 ;
        RECT 12.545 0.76 12.64 0.92 ;
        RECT 12.62 0.76 12.64 0.92 ;
        RECT 12.8 0.76 12.835 0.92 ;
        RECT 12.62 2.44 12.64 2.6 ;
        RECT 12.995 0.76 13.12 0.92 ;
        RECT 12.8 2.44 12.835 2.6 ;
        RECT 12.995 2.44 13.12 2.6 ;
        RECT 16.745 0.76 17.005 0.92 ;
        RECT 14.645 0.34 14.905 0.5 ;
        RECT 15.47 2.83 15.73 2.99 ;
        RECT 14.695 0.34 14.855 0.5 ;
        RECT 14.695 0.76 14.855 0.92 ;
        RECT 15.04 0.76 15.2 0.92 ;
        RECT 15.145 0.76 15.305 0.92 ;
        RECT 15.52 0.76 15.68 0.92 ;
        RECT 15.52 2.44 15.68 2.6 ;
        RECT 15.52 2.83 15.68 2.99 ;
        RECT 15.895 0.76 16.055 0.92 ;
        RECT 16 0.76 16.16 0.92 ;
        RECT 16.48 0.76 16.64 0.92 ;
        RECT 16.795 0.76 16.955 0.92 ;
        RECT 14.695 0.34 14.855 0.92 ;
        RECT 14.695 0.76 15.2 0.92 ;
        RECT 15.04 0.76 15.305 0.92 ;
        RECT 14.975 0.735 15.265 0.945 ;
        RECT 15.145 0.76 15.68 0.92 ;
        RECT 15.52 0.76 16.055 0.92 ;
        RECT 15.52 2.44 15.68 2.99 ;
        RECT 15.895 0.76 16.16 0.92 ;
        RECT 16 0.76 16.64 0.92 ;
        RECT 16.48 0.76 16.955 0.92 ;
        RECT 15.455 2.415 15.745 2.625 ;
        RECT 16.64 0.76 16.745 0.92 ;
        RECT 16.64 0.76 16.745 0.92 ;
        RECT 14.855 0.76 14.975 0.92 ;
        RECT 16.64 0.76 16.795 0.92 ;
        RECT 16.64 0.76 16.795 0.92 ;
        RECT 14.855 0.735 14.975 0.92 ;
        RECT 8.67 0.34 8.93 0.5 ;
        RECT 10.125 0.34 10.385 0.5 ;
        RECT 8.72 0.34 8.88 0.5 ;
        RECT 8.72 0.76 8.88 0.92 ;
        RECT 8.8 0.76 8.96 0.92 ;
        RECT 10.175 0.34 10.335 0.5 ;
        RECT 10.175 0.76 10.335 0.92 ;
        RECT 10.24 0.76 10.4 0.92 ;
        RECT 8.72 0.34 8.88 0.92 ;
        RECT 8.72 0.76 8.96 0.92 ;
        RECT 8.735 0.735 9.025 0.945 ;
        RECT 10.175 0.34 10.335 0.92 ;
        RECT 10.175 0.76 10.4 0.92 ;
        RECT 10.175 0.735 10.465 0.945 ;
      LAYER Metal2 ;
        RECT 2.06 2.42 2.26 2.62 ;
        RECT 2.06 2.84 2.26 3.04 ;
        RECT 2.54 2.84 2.74 3.04 ;
        RECT 3.02 2.84 3.22 3.04 ;
        RECT 3.5 2.84 3.7 3.04 ;
        RECT 3.98 2.42 4.18 2.62 ;
        RECT 3.98 2.84 4.18 3.04 ;
        RECT 2.015 2.42 2.305 2.62 ;
        RECT 2.06 2.42 2.26 3.04 ;
        RECT 2.06 2.84 2.74 3.04 ;
        RECT 2.54 2.84 3.22 3.04 ;
        RECT 3.02 2.84 3.7 3.04 ;
        RECT 3.5 2.84 4.18 3.04 ;
        RECT 3.935 2.42 4.225 2.62 ;
        RECT 3.98 2.42 4.18 3.04 ;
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
        RECT 3.98 1.58 4.18 1.78 ;
        RECT 4.46 1.58 4.66 1.78 ;
        RECT 4.94 1.58 5.14 1.78 ;
        RECT 4.94 2 5.14 2.2 ;
        RECT 4.94 2.42 5.14 2.62 ;
        RECT 5.42 2.42 5.62 2.62 ;
        RECT 5.9 1.16 6.1 1.36 ;
        RECT 5.9 1.58 6.1 1.78 ;
        RECT 5.9 2 6.1 2.2 ;
        RECT 5.9 2.42 6.1 2.62 ;
        RECT 6.38 1.58 6.58 1.78 ;
        RECT 6.86 1.58 7.06 1.78 ;
        RECT 5.855 1.16 6.145 1.36 ;
        RECT 3.935 1.58 4.225 1.78 ;
        RECT 3.98 1.58 4.66 1.78 ;
        RECT 4.46 1.58 5.14 1.78 ;
        RECT 4.94 1.58 5.14 2.2 ;
        RECT 4.94 2 5.14 2.62 ;
        RECT 4.94 2.42 5.62 2.62 ;
        RECT 5.9 1.16 6.1 1.78 ;
        RECT 5.9 1.58 6.1 2.2 ;
        RECT 5.9 1.58 6.58 1.78 ;
        RECT 5.9 2 6.1 2.62 ;
        RECT 5.855 2.42 6.145 2.62 ;
        RECT 5.42 2.42 6.1 2.62 ;
        RECT 6.38 1.58 7.06 1.78 ;
        RECT 6.815 1.58 7.105 1.78 ;
        RECT 3.5 0.74 3.7 0.94 ;
        RECT 3.5 1.16 3.7 1.36 ;
        RECT 3.5 1.58 3.7 1.78 ;
        RECT 3.5 2 3.7 2.2 ;
        RECT 3.98 0.74 4.18 0.94 ;
        RECT 4.46 0.74 4.66 0.94 ;
        RECT 4.46 1.16 4.66 1.36 ;
        RECT 4.94 1.16 5.14 1.36 ;
        RECT 5.42 1.16 5.62 1.36 ;
        RECT 5.42 1.58 5.62 1.78 ;
        RECT 5.42 2 5.62 2.2 ;
        RECT 3.935 0.74 4.225 0.94 ;
        RECT 3.5 0.74 3.7 1.36 ;
        RECT 3.5 1.16 3.7 1.78 ;
        RECT 3.5 1.58 3.7 2.2 ;
        RECT 3.455 2 3.745 2.2 ;
        RECT 3.5 0.74 4.18 0.94 ;
        RECT 3.98 0.74 4.66 0.94 ;
        RECT 4.46 0.74 4.66 1.36 ;
        RECT 4.46 1.16 5.14 1.36 ;
        RECT 4.94 1.16 5.62 1.36 ;
        RECT 5.42 1.16 5.62 1.78 ;
        RECT 5.42 1.58 5.62 2.2 ;
        RECT 5.375 2 5.665 2.2 ;
        RECT 4.46 2 4.66 2.2 ;
        RECT 4.46 2.42 4.66 2.62 ;
        RECT 4.46 2.84 4.66 3.04 ;
        RECT 4.94 2.84 5.14 3.04 ;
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
        RECT 10.7 2.42 10.9 2.62 ;
        RECT 10.7 2.84 10.9 3.04 ;
        RECT 11.18 2.42 11.38 2.62 ;
        RECT 11.66 2.42 11.86 2.62 ;
        RECT 12.14 2.42 12.34 2.62 ;
        RECT 12.62 2.42 12.82 2.62 ;
        RECT 13.1 0.74 13.3 0.94 ;
        RECT 13.1 1.16 13.3 1.36 ;
        RECT 13.1 1.58 13.3 1.78 ;
        RECT 13.1 2 13.3 2.2 ;
        RECT 13.1 2.42 13.3 2.62 ;
        RECT 13.58 0.74 13.78 0.94 ;
        RECT 14.06 0.74 14.26 0.94 ;
        RECT 11.615 2.42 11.905 2.62 ;
        RECT 4.415 2 4.705 2.2 ;
        RECT 4.46 2 4.66 2.62 ;
        RECT 4.46 2.42 4.66 3.04 ;
        RECT 4.46 2.84 5.14 3.04 ;
        RECT 4.94 2.84 5.62 3.04 ;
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
        RECT 10.7 2.42 10.9 3.04 ;
        RECT 10.22 2.84 10.9 3.04 ;
        RECT 10.7 2.42 11.38 2.62 ;
        RECT 11.18 2.42 11.86 2.62 ;
        RECT 11.66 2.42 12.34 2.62 ;
        RECT 12.14 2.42 12.82 2.62 ;
        RECT 12.62 2.42 13.3 2.62 ;
        RECT 13.1 0.74 13.78 0.94 ;
        RECT 13.1 0.74 13.3 1.36 ;
        RECT 13.1 1.16 13.3 1.78 ;
        RECT 13.1 1.58 13.3 2.2 ;
        RECT 13.1 2 13.3 2.62 ;
        RECT 13.58 0.74 14.26 0.94 ;
        RECT 14.015 0.74 14.305 0.94 ;
        RECT 7.34 0.74 7.54 0.94 ;
        RECT 7.34 1.16 7.54 1.36 ;
        RECT 7.34 1.58 7.54 1.78 ;
        RECT 7.34 2 7.54 2.2 ;
        RECT 7.34 2.42 7.54 2.62 ;
        RECT 7.82 0.74 8.02 0.94 ;
        RECT 7.82 2.42 8.02 2.62 ;
        RECT 8.3 2.42 8.5 2.62 ;
        RECT 8.78 2.42 8.98 2.62 ;
        RECT 9.26 2.42 9.46 2.62 ;
        RECT 9.74 2.42 9.94 2.62 ;
        RECT 7.295 2.42 7.585 2.62 ;
        RECT 7.34 0.74 8.02 0.94 ;
        RECT 7.34 0.74 7.54 1.36 ;
        RECT 7.34 1.16 7.54 1.78 ;
        RECT 7.34 1.58 7.54 2.2 ;
        RECT 7.34 2 7.54 2.62 ;
        RECT 7.34 2.42 8.02 2.62 ;
        RECT 7.775 0.74 8.065 0.94 ;
        RECT 7.82 2.42 8.5 2.62 ;
        RECT 8.3 2.42 8.98 2.62 ;
        RECT 8.78 2.42 9.46 2.62 ;
        RECT 9.26 2.42 9.94 2.62 ;
        RECT 9.695 2.42 9.985 2.62 ;
        RECT 8.78 2 8.98 2.2 ;
        RECT 9.26 2 9.46 2.2 ;
        RECT 9.74 2 9.94 2.2 ;
        RECT 10.22 2 10.42 2.2 ;
        RECT 10.7 2 10.9 2.2 ;
        RECT 11.18 2 11.38 2.2 ;
        RECT 11.66 2 11.86 2.2 ;
        RECT 12.14 2 12.34 2.2 ;
        RECT 8.735 2 9.025 2.2 ;
        RECT 8.78 2 9.46 2.2 ;
        RECT 9.26 2 9.94 2.2 ;
        RECT 9.74 2 10.42 2.2 ;
        RECT 10.22 2 10.9 2.2 ;
        RECT 10.7 2 11.38 2.2 ;
        RECT 11.18 2 11.86 2.2 ;
        RECT 11.66 2 12.34 2.2 ;
        RECT 12.095 2 12.385 2.2 ;
        RECT 11.18 1.16 11.38 1.36 ;
        RECT 11.18 1.58 11.38 1.78 ;
        RECT 11.66 1.58 11.86 1.78 ;
        RECT 12.14 1.58 12.34 1.78 ;
        RECT 12.62 1.58 12.82 1.78 ;
        RECT 12.575 1.58 12.865 1.78 ;
        RECT 11.135 1.16 11.425 1.36 ;
        RECT 11.18 1.16 11.38 1.78 ;
        RECT 11.18 1.58 11.86 1.78 ;
        RECT 11.66 1.58 12.34 1.78 ;
        RECT 12.14 1.58 12.82 1.78 ;
        RECT 13.58 1.16 13.78 1.36 ;
        RECT 13.58 1.58 13.78 1.78 ;
        RECT 13.58 2 13.78 2.2 ;
        RECT 13.58 2.42 13.78 2.62 ;
        RECT 13.535 1.16 13.825 1.36 ;
        RECT 13.58 1.16 13.78 1.78 ;
        RECT 13.58 1.58 13.78 2.2 ;
        RECT 13.58 2 13.78 2.62 ;
        RECT 13.535 2.42 13.825 2.62 ;
        RECT 15.02 0.74 15.22 0.94 ;
        RECT 15.02 1.16 15.22 1.36 ;
        RECT 15.02 1.58 15.22 1.78 ;
        RECT 15.02 2 15.22 2.2 ;
        RECT 15.02 2.42 15.22 2.62 ;
        RECT 15.5 2.42 15.7 2.62 ;
        RECT 14.975 0.74 15.265 0.94 ;
        RECT 15.02 0.74 15.22 1.36 ;
        RECT 15.02 1.16 15.22 1.78 ;
        RECT 15.02 1.58 15.22 2.2 ;
        RECT 15.02 2 15.22 2.62 ;
        RECT 15.02 2.42 15.7 2.62 ;
        RECT 15.455 2.42 15.745 2.62 ;
        RECT 8.78 0.74 8.98 0.94 ;
        RECT 9.26 0.74 9.46 0.94 ;
        RECT 9.74 0.74 9.94 0.94 ;
        RECT 10.22 0.74 10.42 0.94 ;
        RECT 8.735 0.74 9.025 0.94 ;
        RECT 8.78 0.74 9.46 0.94 ;
        RECT 9.26 0.74 9.94 0.94 ;
        RECT 9.74 0.74 10.42 0.94 ;
        RECT 10.175 0.74 10.465 0.94 ;
  END
END ELFF_MUX2

END LIBRARY
