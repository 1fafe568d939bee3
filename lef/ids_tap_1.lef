# Written by layout/write_lef.py from the GDS of ids_tap_1.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ids_tap_1
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  FOREIGN ids_tap_1 0 0 ;
  SIZE 0.96 BY 7.98 ;
  SYMMETRY X Y ;
  SITE ids_hv ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 7.74 0.96 8.22 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.24 0.96 0.24 ;
    END
  END VSS
END ids_tap_1

END LIBRARY
