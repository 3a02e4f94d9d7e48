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
        RECT 0.16 1.13 0.32 1.39 ;
        RECT 0.135 0.76 0.345 2.6 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.035 0.37 1.195 0.97 ;
        RECT 1.035 1.99 1.195 2.93 ;
        RECT 1.035 0.37 1.305 2.93 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.21 1.44 3.51 ;
        RECT 0.525 1.99 0.685 2.93 ;
        RECT 0.525 1.99 0.685 3.36 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.15 1.44 0.15 ;
        RECT 0.525 0.37 0.685 0.97 ;
        RECT 0.525 0 0.685 0.97 ;
    END
  END VSS
END INV_1

END LIBRARY
