# Written by layout/write_lef.py from the GDS of ids_c2_1.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ids_c2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ids_c2_1 0 0 ;
  SIZE 6.24 BY 7.98 ;
  SYMMETRY X Y ;
  SITE ids_hv ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 1.8000 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.79 1.87 2.05 4.51 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 1.8000 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.31 1.87 1.57 4.51 ;
    END
  END B
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.5400 LAYER Metal1 ;
    ANTENNADIFFAREA 1.1730 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.475 1.38 5.66 1.54 ;
        RECT 2.775 4.69 5.66 4.85 ;
        RECT 5.5 0.61 5.66 7.325 ;
        RECT 5.63 0.61 5.89 7.325 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 7.74 6.24 8.22 ;
        RECT 0.85 4.68 1.01 7.98 ;
        RECT 4.67 5.055 4.83 7.98 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.24 6.24 0.24 ;
        RECT 0.85 0 1.01 1.65 ;
        RECT 4.67 0 4.83 1.2 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 2.38 0.71 2.54 7.32 ;
        RECT 5.01 1.87 5.17 4.51 ;
        RECT 2.38 3.11 5.17 3.27 ;
  END
END ids_c2_1

END LIBRARY
