# Written by layout/write_lef.py from the GDS of ids_cd2_1.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ids_cd2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ids_cd2_1 0 0 ;
  SIZE 14.88 BY 7.98 ;
  SYMMETRY X Y ;
  SITE ids_hv ;
  PIN A_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 1.5300 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.68 1.87 5.84 4.51 ;
        RECT 5.63 2.31 5.89 4.07 ;
    END
  END A_F
  PIN A_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 1.5300 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.72 1.87 4.88 4.51 ;
        RECT 4.67 2.31 4.93 4.07 ;
    END
  END A_T
  PIN B_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 1.5300 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.32 1.87 2.48 4.51 ;
        RECT 2.27 2.31 2.53 4.07 ;
    END
  END B_F
  PIN B_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 1.5300 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.36 1.87 1.52 4.51 ;
        RECT 1.31 2.31 1.57 4.07 ;
    END
  END B_T
  PIN CD
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.9000 LAYER Metal1 ;
    ANTENNADIFFAREA 1.1730 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 12.88 0.88 13.04 5.86 ;
        RECT 11.095 1.04 13.04 1.2 ;
        RECT 11.095 1.04 11.255 1.53 ;
        RECT 11.045 5.7 13.09 5.86 ;
        RECT 12.83 2.31 13.09 4.07 ;
    END
  END CD
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 7.74 14.88 8.22 ;
        RECT 2.735 4.68 2.895 7.98 ;
        RECT 6.095 4.68 6.255 7.98 ;
        RECT 13.71 5.025 13.87 7.98 ;
        RECT 8.45 5.395 8.61 7.98 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.24 14.88 0.24 ;
        RECT 0.945 0 1.105 0.86 ;
        RECT 2.765 0 2.925 0.86 ;
        RECT 4.305 0 4.465 0.86 ;
        RECT 6.125 0 6.285 0.86 ;
        RECT 13.71 0 13.87 0.86 ;
        RECT 8.48 0 8.64 0.86 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 3.18 1.87 3.34 4.51 ;
        RECT 0.945 1.04 1.105 7.32 ;
        RECT 1.84 0.75 2 1.2 ;
        RECT 0.945 1.04 3.34 1.2 ;
        RECT 3.18 1.04 3.34 2 ;
        RECT 3.595 0.61 3.755 1.55 ;
        RECT 3.595 0.61 3.755 7.325 ;
        RECT 3.595 5.025 3.755 7.325 ;
        RECT 6.54 1.87 6.7 4.51 ;
        RECT 4.305 1.04 4.465 7.32 ;
        RECT 5.2 0.75 5.36 1.2 ;
        RECT 4.305 1.04 6.7 1.2 ;
        RECT 6.54 1.04 6.7 2 ;
        RECT 6.955 0.61 7.115 1.55 ;
        RECT 6.955 0.61 7.115 7.325 ;
        RECT 6.955 5.025 7.115 7.325 ;
        RECT 13.295 1.87 13.455 4.51 ;
        RECT 11.955 1.87 12.115 4.51 ;
        RECT 8.895 1.87 9.055 4.51 ;
        RECT 8.035 1.87 8.195 4.51 ;
        RECT 13.295 0.46 13.455 2 ;
        RECT 9.82 0.46 13.455 0.62 ;
        RECT 12.37 0.46 12.53 0.86 ;
        RECT 9.82 0.46 9.98 0.86 ;
        RECT 13.295 4.38 13.455 6.57 ;
        RECT 9.77 6.41 13.455 6.57 ;
        RECT 10.665 0.9 10.825 1.2 ;
        RECT 7.62 0.9 7.78 1.2 ;
        RECT 7.62 1.04 10.825 1.2 ;
        RECT 11.54 1.38 11.7 2.08 ;
        RECT 9.31 1.38 9.47 2.08 ;
        RECT 9.31 1.92 11.7 2.08 ;
        RECT 10.6 5.03 10.86 5.53 ;
        RECT 7.57 5.08 7.83 7.33 ;
        RECT 7.57 5.03 10.86 5.19 ;
        RECT 9.26 6.07 11.735 6.23 ;
        RECT 11.955 4.38 12.115 4.85 ;
        RECT 8.035 4.38 8.195 4.85 ;
        RECT 8.035 4.69 12.115 4.85 ;
        RECT 6.955 3.11 8.195 3.27 ;
  END
END ids_cd2_1

END LIBRARY
