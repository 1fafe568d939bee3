# Written by layout/write_lef.py from the GDS of ids_fac_1.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ids_fac_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ids_fac_1 0 0 ;
  SIZE 19.68 BY 7.98 ;
  SYMMETRY X Y ;
  SITE ids_hv ;
  PIN A_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 2.9700 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 17.68 1.87 17.84 4.51 ;
        RECT 17.63 2.31 17.89 4.07 ;
    END
  END A_F
  PIN A_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 2.9700 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.84 1.87 2 4.51 ;
        RECT 1.79 2.31 2.05 4.07 ;
    END
  END A_T
  PIN B_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 2.9700 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 16.72 1.87 16.88 4.51 ;
        RECT 16.67 2.31 16.93 4.07 ;
    END
  END B_F
  PIN B_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 2.9700 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.8 1.87 2.96 4.51 ;
        RECT 2.75 2.31 3.01 4.07 ;
    END
  END B_T
  PIN CI_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 2.7000 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 11.44 1.87 11.6 4.51 ;
        RECT 11.39 2.31 11.65 4.07 ;
    END
  END CI_F
  PIN CI_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 2.7000 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 8.08 1.87 8.24 4.51 ;
        RECT 8.03 2.31 8.29 4.07 ;
    END
  END CI_T
  PIN CO_F
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 1.8000 LAYER Metal1 ;
    ANTENNADIFFAREA 1.1730 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 18.94 0.61 19.1 7.325 ;
        RECT 19.07 2.31 19.33 4.07 ;
        RECT 18.94 2.31 19.2 4.07 ;
    END
  END CO_F
  PIN CO_T
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 1.8000 LAYER Metal1 ;
    ANTENNADIFFAREA 1.1730 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.58 0.61 0.74 7.325 ;
        RECT 0.35 2.31 0.61 4.07 ;
        RECT 0.48 2.31 0.74 4.07 ;
    END
  END CO_T
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 7.74 19.68 8.22 ;
        RECT 1.41 5.025 1.57 7.98 ;
        RECT 3.13 6.96 3.29 7.98 ;
        RECT 18.11 5.025 18.27 7.98 ;
        RECT 16.39 6.96 16.55 7.98 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.24 19.68 0.24 ;
        RECT 1.44 0 1.6 1.2 ;
        RECT 3.115 0 3.275 0.86 ;
        RECT 6.03 0 6.19 0.86 ;
        RECT 18.08 0 18.24 1.2 ;
        RECT 16.405 0 16.565 0.86 ;
        RECT 13.49 0 13.65 0.86 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.995 1.87 1.155 4.51 ;
        RECT 4.245 1.87 4.405 4.51 ;
        RECT 5.775 1.87 5.935 4.51 ;
        RECT 0.995 1.38 1.155 1.87 ;
        RECT 4.66 1.38 4.82 1.7 ;
        RECT 7.59 1.38 7.75 1.7 ;
        RECT 0.995 1.38 7.75 1.54 ;
        RECT 7.59 1.44 7.75 6.6 ;
        RECT 5.52 4.69 5.68 6.28 ;
        RECT 5.52 4.69 7.75 4.85 ;
        RECT 2.27 0.6 2.43 1.2 ;
        RECT 5.52 0.9 5.68 1.2 ;
        RECT 8.42 0.71 8.58 1.65 ;
        RECT 2.22 1.04 8.63 1.2 ;
        RECT 2.27 6.06 2.43 7.34 ;
        RECT 2.22 6.46 6.24 6.62 ;
        RECT 4.66 6.8 4.82 7.22 ;
        RECT 8.42 4.68 8.58 7.32 ;
        RECT 4.61 6.8 8.63 6.96 ;
        RECT 18.525 1.87 18.685 4.51 ;
        RECT 15.275 1.87 15.435 4.51 ;
        RECT 13.745 1.87 13.905 4.51 ;
        RECT 18.525 1.38 18.685 1.87 ;
        RECT 14.86 1.38 15.02 1.7 ;
        RECT 11.93 1.38 12.09 1.7 ;
        RECT 11.93 1.38 18.685 1.54 ;
        RECT 11.93 1.44 12.09 6.6 ;
        RECT 14 4.69 14.16 6.28 ;
        RECT 11.93 4.69 14.16 4.85 ;
        RECT 17.25 0.6 17.41 1.2 ;
        RECT 14 0.9 14.16 1.2 ;
        RECT 11.1 0.71 11.26 1.65 ;
        RECT 11.05 1.04 17.46 1.2 ;
        RECT 17.25 6.06 17.41 7.34 ;
        RECT 13.44 6.46 17.46 6.62 ;
        RECT 14.86 6.8 15.02 7.22 ;
        RECT 11.1 4.68 11.26 7.32 ;
        RECT 11.05 6.8 15.07 6.96 ;
  END
END ids_fac_1

END LIBRARY
