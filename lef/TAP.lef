# TAP.lef  written by muster.views.lef from the generated layout
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO TAP
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  FOREIGN TAP 0 0 ;
  SIZE 0.96 BY 3.36 ;
  SYMMETRY X Y ;
  SITE MusterSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.4 2.25 0.56 2.85 ;
        RECT 0.4 2.25 0.56 3.36 ;
        RECT 0 3.21 0.96 3.51 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.4 0.205 0.56 0.805 ;
        RECT 0.4 0 0.56 0.805 ;
        RECT 0 -0.15 0.96 0.15 ;
    END
  END VSS
END TAP

END LIBRARY
