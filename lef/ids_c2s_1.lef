# Written by layout/write_lef.py from the GDS of ids_c2s_1.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ids_c2s_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ids_c2s_1 0 0 ;
  SIZE 7.68 BY 7.98 ;
  SYMMETRY X Y ;
  SITE ids_hv ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 2.7000 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.35 1.87 2.51 4.51 ;
        RECT 2.27 1.87 2.53 4.51 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 2.7000 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.22 1.87 4.38 4.51 ;
        RECT 4.19 1.87 4.45 4.51 ;
    END
  END B
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.9000 LAYER Metal1 ;
    ANTENNADIFFAREA 1.1730 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.28 1.04 3.44 4.51 ;
        RECT 3.28 1.04 5.58 1.2 ;
        RECT 5.42 0.6 5.58 1.2 ;
        RECT 3.23 1.87 3.49 4.51 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 7.74 7.68 8.22 ;
        RECT 2.01 5.395 2.17 7.98 ;
        RECT 4.59 6.1 4.75 7.98 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.24 7.68 0.24 ;
        RECT 2.01 0 2.17 0.86 ;
        RECT 4.56 0 4.72 0.86 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 1.085 1.87 1.245 4.51 ;
        RECT 6.345 1.87 6.505 4.51 ;
        RECT 1.5 0.9 1.66 1.16 ;
        RECT 2.855 0.9 3.015 1.16 ;
        RECT 1.45 1.04 3.065 1.2 ;
        RECT 5.93 0.71 6.09 1.65 ;
        RECT 3.68 1.38 6.14 1.54 ;
        RECT 1.5 5.03 1.66 7.355 ;
        RECT 2.84 5.03 3 7.355 ;
        RECT 1.45 5.03 3.05 5.19 ;
        RECT 3.715 5.76 3.875 7.38 ;
        RECT 5.93 5.76 6.09 7.38 ;
        RECT 3.665 5.76 6.14 5.92 ;
        RECT 0.67 0.75 0.83 7.32 ;
        RECT 6.76 0.71 6.92 7.34 ;
        RECT 5.005 1.87 5.165 4.85 ;
        RECT 0.67 4.69 6.92 4.85 ;
        RECT 3.23 5.03 5.63 5.19 ;
        RECT 5.37 5.03 5.63 5.58 ;
  END
END ids_c2s_1

END LIBRARY
