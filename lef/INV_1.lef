# INV_1.lef  written by muster.views.lef from the generated layout
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO INV_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN INV_1 0 0 ;
  SIZE 1.44 BY 3.36 ;
  SYMMETRY X Y ;
  SITE MusterSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.38 1.6 0.64 1.76 ;
        RECT 0.095 1.575 0.865 1.785 ;
        RECT 0.095 1.575 0.385 1.785 ;
      LAYER Metal2 ;
        RECT 0.14 1.115 0.34 2.245 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.575 2.415 1.345 2.625 ;
        RECT 0.635 0.34 0.895 0.5 ;
        RECT 0.685 0.34 0.845 0.92 ;
        RECT 0.62 0.735 0.91 0.945 ;
        RECT 0.62 2.415 0.91 2.625 ;
        RECT 0.635 2.83 0.895 2.99 ;
        RECT 0.685 2.44 0.845 2.99 ;
      LAYER Metal2 ;
        RECT 0.665 0.695 0.865 2.665 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.125 2.83 0.385 2.99 ;
        RECT 0.125 2.83 0.385 3.36 ;
        RECT 0 3.21 1.44 3.51 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.125 0.34 0.385 0.5 ;
        RECT 0.125 0 0.385 0.5 ;
        RECT 0 -0.15 1.44 0.15 ;
    END
  END VSS
END INV_1

END LIBRARY
