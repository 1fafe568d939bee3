# Written by layout/write_lef.py from the GDS of ids_xor2_1.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ids_xor2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ids_xor2_1 0 0 ;
  SIZE 33.6 BY 7.98 ;
  SYMMETRY X Y ;
  SITE ids_hv ;
  PIN A_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 5.4000 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 11.435 1.87 11.595 4.51 ;
        RECT 11.39 1.87 11.65 4.51 ;
    END
  END A_F
  PIN A_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 5.4000 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.325 1.87 2.485 4.51 ;
        RECT 2.27 1.775 2.53 4.51 ;
    END
  END A_T
  PIN B_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 5.4000 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 30.165 1.87 30.325 4.51 ;
        RECT 30.11 1.87 30.37 4.51 ;
    END
  END B_F
  PIN B_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 5.4000 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 21.52 1.87 21.68 4.51 ;
        RECT 21.47 1.87 21.73 4.51 ;
    END
  END B_T
  PIN Y_F
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.3390 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 25.425 3.11 25.585 7.325 ;
        RECT 25.31 4.64 25.57 7.325 ;
        RECT 24.595 0.71 24.755 3.27 ;
        RECT 24.595 3.11 25.585 3.27 ;
    END
  END Y_F
  PIN Y_T
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.3390 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 8.075 3.11 8.235 7.325 ;
        RECT 8.03 4.64 8.29 7.325 ;
        RECT 7.245 0.71 7.405 3.27 ;
        RECT 7.245 3.11 8.235 3.27 ;
    END
  END Y_T
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 7.74 33.6 8.22 ;
        RECT 19.335 5.395 19.495 7.98 ;
        RECT 21.915 6.1 22.075 7.98 ;
        RECT 28.105 5.395 28.265 7.98 ;
        RECT 24.595 5.025 24.755 7.98 ;
        RECT 26.255 5.025 26.415 7.98 ;
        RECT 30.685 6.1 30.845 7.98 ;
        RECT 13.525 6.1 13.685 7.98 ;
        RECT 7.245 5.025 7.405 7.98 ;
        RECT 8.905 5.025 9.065 7.98 ;
        RECT 1.985 5.395 2.145 7.98 ;
        RECT 4.565 6.1 4.725 7.98 ;
        RECT 10.945 5.395 11.105 7.98 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.24 33.6 0.24 ;
        RECT 8.905 0 9.065 0.86 ;
        RECT 10.945 0 11.105 0.86 ;
        RECT 13.495 0 13.655 0.86 ;
        RECT 1.985 0 2.145 0.86 ;
        RECT 4.535 0 4.695 0.86 ;
        RECT 21.885 0 22.045 0.86 ;
        RECT 26.255 0 26.415 0.86 ;
        RECT 28.105 0 28.265 0.86 ;
        RECT 30.655 0 30.815 0.86 ;
        RECT 19.335 0 19.495 0.86 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 1.06 1.87 1.22 4.51 ;
        RECT 6.32 1.87 6.48 4.51 ;
        RECT 4.12 1.87 4.28 4.51 ;
        RECT 0.645 0.75 0.805 7.32 ;
        RECT 6.735 0.71 6.895 7.34 ;
        RECT 4.98 1.87 5.14 4.85 ;
        RECT 3.26 1.04 3.42 4.51 ;
        RECT 10.02 1.87 10.18 4.51 ;
        RECT 15.28 1.87 15.44 4.51 ;
        RECT 13.08 1.87 13.24 4.51 ;
        RECT 9.605 0.75 9.765 7.32 ;
        RECT 15.695 0.71 15.855 7.34 ;
        RECT 13.94 1.87 14.1 4.85 ;
        RECT 12.22 1.04 12.38 4.51 ;
        RECT 18.41 1.87 18.57 4.51 ;
        RECT 23.67 1.87 23.83 4.51 ;
        RECT 19.75 1.87 19.91 4.51 ;
        RECT 17.995 0.75 18.155 7.32 ;
        RECT 24.085 0.71 24.245 7.34 ;
        RECT 22.33 1.87 22.49 4.85 ;
        RECT 20.61 1.04 20.77 4.51 ;
        RECT 27.18 1.87 27.34 4.51 ;
        RECT 32.44 1.87 32.6 4.51 ;
        RECT 28.52 1.87 28.68 4.51 ;
        RECT 26.765 0.75 26.925 7.32 ;
        RECT 32.855 0.71 33.015 7.34 ;
        RECT 31.1 1.87 31.26 4.85 ;
        RECT 29.38 1.04 29.54 4.51 ;
        RECT 20.165 5.03 20.325 7.355 ;
        RECT 18.775 5.03 20.375 5.19 ;
        RECT 21.04 5.76 21.2 7.38 ;
        RECT 27.595 5.03 27.755 7.355 ;
        RECT 28.935 5.03 29.095 7.355 ;
        RECT 27.545 5.03 29.145 5.19 ;
        RECT 29.81 5.76 29.97 7.38 ;
        RECT 32.025 5.76 32.185 7.38 ;
        RECT 29.76 5.76 32.235 5.92 ;
        RECT 23.255 5.76 23.415 7.38 ;
        RECT 20.99 5.76 23.465 5.92 ;
        RECT 26.765 4.69 33.015 4.85 ;
        RECT 29.33 5.03 31.725 5.19 ;
        RECT 31.465 5.03 31.725 5.58 ;
        RECT 24.085 4.3 25.22 4.46 ;
        RECT 25.79 4.3 26.925 4.46 ;
        RECT 17.995 4.69 24.245 4.85 ;
        RECT 20.56 5.03 22.955 5.19 ;
        RECT 22.695 5.03 22.955 5.58 ;
        RECT 18.825 5.03 18.985 7.355 ;
        RECT 0.645 4.69 6.895 4.85 ;
        RECT 3.21 5.03 5.605 5.19 ;
        RECT 5.345 5.03 5.605 5.58 ;
        RECT 1.475 5.03 1.635 7.355 ;
        RECT 2.815 5.03 2.975 7.355 ;
        RECT 1.425 5.03 3.025 5.19 ;
        RECT 3.69 5.76 3.85 7.38 ;
        RECT 10.435 5.03 10.595 7.355 ;
        RECT 11.775 5.03 11.935 7.355 ;
        RECT 10.385 5.03 11.985 5.19 ;
        RECT 6.735 4.3 7.87 4.46 ;
        RECT 8.44 4.3 9.765 4.46 ;
        RECT 12.65 5.76 12.81 7.38 ;
        RECT 14.865 5.76 15.025 7.38 ;
        RECT 12.6 5.76 15.075 5.92 ;
        RECT 5.905 5.76 6.065 7.38 ;
        RECT 3.64 5.76 6.115 5.92 ;
        RECT 9.605 4.69 15.855 4.85 ;
        RECT 12.17 5.03 14.565 5.19 ;
        RECT 14.305 5.03 14.565 5.58 ;
        RECT 12.22 1.04 14.515 1.2 ;
        RECT 14.355 0.6 14.515 1.2 ;
        RECT 10.435 0.9 10.595 1.16 ;
        RECT 11.79 0.9 11.95 1.16 ;
        RECT 6.735 1.87 7.035 2.13 ;
        RECT 8.44 1.92 9.765 2.08 ;
        RECT 10.385 1.04 12 1.2 ;
        RECT 14.865 0.71 15.025 1.65 ;
        RECT 12.615 1.38 15.075 1.54 ;
        RECT 3.655 1.38 6.115 1.54 ;
        RECT 3.26 1.04 5.555 1.2 ;
        RECT 5.395 0.6 5.555 1.2 ;
        RECT 1.475 0.9 1.635 1.16 ;
        RECT 6.295 1.775 6.505 2.065 ;
        RECT 2.83 0.9 2.99 1.16 ;
        RECT 15.255 2.255 15.465 2.545 ;
        RECT 9.995 2.735 10.205 3.025 ;
        RECT 13.055 2.735 13.265 3.025 ;
        RECT 1.425 1.04 3.04 1.2 ;
        RECT 1.035 3.215 1.245 3.505 ;
        RECT 4.095 3.215 4.305 3.505 ;
        RECT 5.905 0.71 6.065 1.65 ;
        RECT 18.825 0.9 18.985 1.16 ;
        RECT 20.18 0.9 20.34 1.16 ;
        RECT 18.775 1.04 20.39 1.2 ;
        RECT 24.085 1.87 24.385 2.13 ;
        RECT 25.79 1.92 26.925 2.08 ;
        RECT 23.255 0.71 23.415 1.65 ;
        RECT 29.38 1.04 31.675 1.2 ;
        RECT 31.515 0.6 31.675 1.2 ;
        RECT 27.595 0.9 27.755 1.16 ;
        RECT 28.95 0.9 29.11 1.16 ;
        RECT 27.545 1.04 29.16 1.2 ;
        RECT 19.725 1.775 19.935 2.065 ;
        RECT 23.645 1.775 23.855 2.065 ;
        RECT 32.025 0.71 32.185 1.65 ;
        RECT 29.775 1.38 32.235 1.54 ;
        RECT 28.495 2.255 28.705 2.545 ;
        RECT 32.415 2.255 32.625 2.545 ;
        RECT 21.005 1.38 23.465 1.54 ;
        RECT 18.385 2.735 18.595 3.025 ;
        RECT 20.61 1.04 22.905 1.2 ;
        RECT 22.745 0.6 22.905 1.2 ;
        RECT 27.155 3.215 27.365 3.505 ;
      LAYER Metal2 ;
        RECT 2.255 1.82 23.895 2.02 ;
        RECT 11.375 2.3 32.665 2.5 ;
        RECT 9.955 2.78 21.745 2.98 ;
        RECT 0.995 3.26 30.385 3.46 ;
  END
END ids_xor2_1

END LIBRARY
