# Written by layout/write_lef.py from the GDS of ids_inv_1.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ids_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ids_inv_1 0 0 ;
  SIZE 2.4 BY 7.98 ;
  SYMMETRY X Y ;
  SITE ids_hv ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 1.5525 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.83 1.87 1.09 4.51 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.1730 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.31 0.61 1.57 7.325 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 7.74 2.4 8.22 ;
        RECT 0.53 5.075 0.79 7.98 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.24 2.4 0.24 ;
        RECT 0.53 0 0.79 1.5 ;
    END
  END VSS
END ids_inv_1

END LIBRARY
