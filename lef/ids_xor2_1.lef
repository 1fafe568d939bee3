# Written by layout/write_lef.py from the GDS of ids_xor2_1.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ids_xor2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ids_xor2_1 0 0 ;
  SIZE 32.64 BY 7.98 ;
  SYMMETRY X Y ;
  SITE ids_hv ;
  PIN A_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 5.4000 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.915 1.87 5.075 4.51 ;
        RECT 0.995 1.87 1.155 4.51 ;
        RECT 0.83 2.31 1.09 4.07 ;
        RECT 4.915 4.38 5.075 4.85 ;
        RECT 0.995 4.38 1.155 4.85 ;
        RECT 0.995 4.69 5.075 4.85 ;
    END
  END A_F
  PIN A_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 5.4000 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 10.75 1.87 10.91 4.51 ;
        RECT 14.67 1.87 14.83 4.51 ;
        RECT 21.72 1.87 21.88 4.51 ;
        RECT 17.8 1.87 17.96 4.51 ;
        RECT 14.67 3.05 17.96 3.21 ;
        RECT 14.75 2.31 15.01 4.07 ;
        RECT 21.72 4.38 21.88 4.85 ;
        RECT 17.8 4.38 17.96 4.85 ;
        RECT 17.8 4.69 21.88 4.85 ;
        RECT 10.75 4.38 10.91 4.85 ;
        RECT 14.67 4.38 14.83 4.85 ;
        RECT 10.75 4.69 14.83 4.85 ;
    END
  END A_T
  PIN B_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 5.4000 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 13.81 1.87 13.97 4.51 ;
        RECT 13.79 2.31 14.05 4.07 ;
        RECT 13.81 1.38 13.97 2 ;
        RECT 13.81 1.38 15.445 1.54 ;
    END
  END B_F
  PIN B_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 5.4000 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.855 1.87 2.015 4.51 ;
        RECT 1.79 2.31 2.05 4.07 ;
    END
  END B_T
  PIN Y_F
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.3390 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 24.815 1.04 24.975 7.325 ;
        RECT 24.83 2.31 25.09 4.07 ;
        RECT 23.985 0.71 24.145 1.65 ;
        RECT 23.985 1.04 24.975 1.2 ;
    END
  END Y_F
  PIN Y_T
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.3390 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 7.53 1.04 7.69 7.325 ;
        RECT 7.55 2.31 7.81 4.07 ;
        RECT 7.53 1.04 8.52 1.2 ;
        RECT 8.36 0.71 8.52 1.65 ;
    END
  END Y_T
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 7.74 32.64 8.22 ;
        RECT 25.66 5.025 25.82 7.98 ;
        RECT 30.935 5.395 31.095 7.98 ;
        RECT 23.475 5.025 23.635 7.98 ;
        RECT 23.985 5.025 24.145 7.98 ;
        RECT 18.215 5.395 18.375 7.98 ;
        RECT 8.995 5.025 9.155 7.98 ;
        RECT 14.255 5.395 14.415 7.98 ;
        RECT 1.41 5.395 1.57 7.98 ;
        RECT 8.36 5.025 8.52 7.98 ;
        RECT 6.685 5.025 6.845 7.98 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.24 32.64 0.24 ;
        RECT 6.7 0 6.86 0.86 ;
        RECT 1.44 0 1.6 0.86 ;
        RECT 8.995 0 9.155 0.86 ;
        RECT 14.225 0 14.385 0.86 ;
        RECT 25.645 0 25.805 0.86 ;
        RECT 30.905 0 31.065 0.86 ;
        RECT 23.475 0 23.635 0.86 ;
        RECT 18.245 0 18.405 0.86 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 8.02 1.87 8.18 4.51 ;
        RECT 7.04 1.87 7.2 4.51 ;
        RECT 6.255 1.87 6.415 4.51 ;
        RECT 5.84 0.88 6 5.86 ;
        RECT 9.41 1.87 9.57 4.51 ;
        RECT 9.825 0.88 9.985 5.86 ;
        RECT 23.06 1.87 23.22 4.51 ;
        RECT 18.66 1.87 18.82 4.51 ;
        RECT 22.645 0.88 22.805 5.86 ;
        RECT 24.325 1.87 24.485 4.51 ;
        RECT 25.305 1.87 25.465 4.51 ;
        RECT 26.09 1.87 26.25 4.51 ;
        RECT 27.43 1.87 27.59 4.51 ;
        RECT 30.49 1.87 30.65 4.51 ;
        RECT 31.35 1.87 31.51 4.51 ;
        RECT 26.505 0.88 26.665 5.86 ;
        RECT 15.625 1.04 16.655 1.2 ;
        RECT 20.81 5.7 22.855 5.86 ;
        RECT 20.365 5.03 20.625 5.53 ;
        RECT 17.335 5.08 17.595 7.33 ;
        RECT 26.09 4.38 26.25 6.57 ;
        RECT 26.09 6.41 29.775 6.57 ;
        RECT 17.335 5.03 20.625 5.19 ;
        RECT 26.455 5.7 28.5 5.86 ;
        RECT 28.685 5.03 28.945 5.53 ;
        RECT 31.715 5.08 31.975 7.33 ;
        RECT 28.685 5.03 31.975 5.19 ;
        RECT 27.81 6.07 30.285 6.23 ;
        RECT 27.43 4.38 27.59 4.85 ;
        RECT 31.35 4.38 31.51 4.85 ;
        RECT 27.43 4.69 31.51 4.85 ;
        RECT 19.025 6.07 21.5 6.23 ;
        RECT 23.06 4.38 23.22 6.57 ;
        RECT 19.535 6.41 23.22 6.57 ;
        RECT 11.13 6.07 13.605 6.23 ;
        RECT 4.005 5.7 6.05 5.86 ;
        RECT 3.56 5.03 3.82 5.53 ;
        RECT 0.53 5.08 0.79 7.33 ;
        RECT 0.53 5.03 3.82 5.19 ;
        RECT 2.22 6.07 4.695 6.23 ;
        RECT 6.255 4.38 6.415 6.57 ;
        RECT 2.73 6.41 6.415 6.57 ;
        RECT 9.41 4.38 9.57 6.57 ;
        RECT 9.41 6.41 13.095 6.57 ;
        RECT 9.775 5.7 11.82 5.86 ;
        RECT 12.005 5.03 12.265 5.53 ;
        RECT 15.035 5.08 15.295 7.33 ;
        RECT 12.005 5.03 15.295 5.19 ;
        RECT 9.825 1.04 11.77 1.2 ;
        RECT 11.61 1.04 11.77 1.53 ;
        RECT 6.255 0.46 6.415 2 ;
        RECT 12.04 0.9 12.2 1.2 ;
        RECT 15.085 0.9 15.245 1.2 ;
        RECT 12.04 1.04 15.245 1.2 ;
        RECT 11.165 1.38 11.325 2.08 ;
        RECT 13.395 1.38 13.555 2.08 ;
        RECT 11.165 1.92 13.555 2.08 ;
        RECT 2.78 0.46 6.415 0.62 ;
        RECT 5.33 0.46 5.49 0.86 ;
        RECT 2.78 0.46 2.94 0.86 ;
        RECT 6.255 3.11 7.2 3.27 ;
        RECT 4.055 1.04 6 1.2 ;
        RECT 4.055 1.04 4.215 1.53 ;
        RECT 3.625 0.9 3.785 1.2 ;
        RECT 0.58 0.9 0.74 1.2 ;
        RECT 8.02 3.11 9.57 3.27 ;
        RECT 0.58 1.04 3.785 1.2 ;
        RECT 16.055 1.38 16.315 1.54 ;
        RECT 16.105 1.38 16.265 2.87 ;
        RECT 15.625 1.04 15.785 2.87 ;
        RECT 9.41 0.46 9.57 2 ;
        RECT 9.41 0.46 13.045 0.62 ;
        RECT 10.335 0.46 10.495 0.86 ;
        RECT 12.885 0.46 13.045 0.86 ;
        RECT 4.5 1.38 4.66 2.08 ;
        RECT 2.27 1.38 2.43 2.08 ;
        RECT 2.27 1.92 4.66 2.08 ;
        RECT 26.505 1.04 28.45 1.2 ;
        RECT 28.29 1.04 28.45 1.53 ;
        RECT 20.86 1.04 21.02 1.53 ;
        RECT 28.72 0.9 28.88 1.2 ;
        RECT 31.765 0.9 31.925 1.2 ;
        RECT 28.72 1.04 31.925 1.2 ;
        RECT 27.845 1.38 28.005 2.08 ;
        RECT 30.075 1.38 30.235 2.08 ;
        RECT 27.845 1.92 30.235 2.08 ;
        RECT 19.585 0.46 23.22 0.62 ;
        RECT 20.43 0.9 20.59 1.2 ;
        RECT 17.385 0.9 17.545 1.2 ;
        RECT 17.385 1.04 20.59 1.2 ;
        RECT 25.305 3.11 26.25 3.27 ;
        RECT 23.06 3.11 24.485 3.27 ;
        RECT 21.305 1.38 21.465 2.08 ;
        RECT 19.075 1.38 19.235 2.08 ;
        RECT 19.075 1.92 21.465 2.08 ;
        RECT 22.135 0.46 22.295 0.86 ;
        RECT 19.585 0.46 19.745 0.86 ;
        RECT 26.09 0.46 26.25 2 ;
        RECT 16.495 1.04 16.655 1.54 ;
        RECT 16.495 1.38 18.82 1.54 ;
        RECT 18.66 1.38 18.82 2 ;
        RECT 26.09 0.46 29.725 0.62 ;
        RECT 27.015 0.46 27.175 0.86 ;
        RECT 29.565 0.46 29.725 0.86 ;
        RECT 23.06 0.46 23.22 2 ;
        RECT 20.86 1.04 22.805 1.2 ;
  END
END ids_xor2_1

END LIBRARY
