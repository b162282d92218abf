VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO nutile_cml2cmos_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN nutile_cml2cmos_1 0 0 ;
  SIZE 26.88 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN INP
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.5200 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.87 1.155 1.05 1.575 ;
        RECT 1.83 1.155 2.01 1.575 ;
        RECT 2.79 1.155 2.97 1.575 ;
        RECT 3.75 1.155 3.93 1.575 ;
        RECT 4.71 1.155 4.89 1.81 ;
        RECT 0.855 1.575 4.71 1.785 ;
        RECT 4.89 1.575 4.905 1.785 ;
        RECT 0.87 1.785 1.05 1.81 ;
        RECT 1.83 1.785 2.01 1.81 ;
        RECT 2.79 1.785 2.97 1.81 ;
        RECT 3.75 1.785 3.93 1.81 ;
    END
  END INP
  PIN INN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.5200 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 17.19 1.155 17.37 1.575 ;
        RECT 18.15 1.155 18.33 1.575 ;
        RECT 19.11 1.155 19.29 1.575 ;
        RECT 20.07 1.155 20.25 1.575 ;
        RECT 21.03 1.155 21.21 1.81 ;
        RECT 17.175 1.575 21.03 1.785 ;
        RECT 21.21 1.575 21.225 1.785 ;
        RECT 17.19 1.785 17.37 1.81 ;
        RECT 18.15 1.785 18.33 1.81 ;
        RECT 19.11 1.785 19.29 1.81 ;
        RECT 20.07 1.785 20.25 1.81 ;
    END
  END INN
  PIN BIAS
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 2.7000 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 6.63 1.155 6.81 1.81 ;
        RECT 5.67 1.55 5.85 1.575 ;
        RECT 5.655 1.575 6.63 1.785 ;
        RECT 6.81 1.575 6.825 1.785 ;
        RECT 5.67 1.785 5.85 1.995 ;
        RECT 5.655 1.995 5.865 2.415 ;
        RECT 7.59 2.39 7.77 2.415 ;
        RECT 8.55 2.39 8.73 2.415 ;
        RECT 9.51 2.39 9.69 2.415 ;
        RECT 10.47 2.39 10.65 2.415 ;
        RECT 11.43 2.39 11.61 2.415 ;
        RECT 12.39 2.39 12.57 2.415 ;
        RECT 13.35 2.39 13.53 2.415 ;
        RECT 14.31 2.39 14.49 2.415 ;
        RECT 15.27 2.39 15.45 2.415 ;
        RECT 16.23 2.39 16.41 3.045 ;
        RECT 5.655 2.415 16.23 2.625 ;
        RECT 16.41 2.415 16.425 2.625 ;
        RECT 7.59 2.625 7.77 3.045 ;
        RECT 8.55 2.625 8.73 3.045 ;
        RECT 9.51 2.625 9.69 3.045 ;
        RECT 10.47 2.625 10.65 3.045 ;
        RECT 11.43 2.625 11.61 3.045 ;
        RECT 12.39 2.625 12.57 3.045 ;
        RECT 13.35 2.625 13.53 3.045 ;
        RECT 14.31 2.625 14.49 3.045 ;
        RECT 15.27 2.625 15.45 3.045 ;
    END
  END BIAS
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 24.39 0.515 24.57 0.735 ;
        RECT 26.31 0.52 26.49 1.02 ;
        RECT 24.375 0.735 24.855 0.945 ;
        RECT 24.855 0.735 25.065 1.155 ;
        RECT 25.815 0.735 26.31 0.945 ;
        RECT 26.49 0.735 26.505 0.945 ;
        RECT 24.39 0.945 24.57 1.015 ;
        RECT 25.815 0.945 26.025 1.575 ;
        RECT 24.855 1.155 25.815 1.365 ;
        RECT 24.855 1.365 25.065 1.785 ;
        RECT 24.335 1.575 24.855 1.785 ;
        RECT 25.815 1.575 26.505 1.785 ;
        RECT 26.295 1.785 26.505 1.995 ;
        RECT 26.255 1.995 26.545 2.205 ;
        RECT 26.31 2.66 26.49 2.835 ;
        RECT 24.39 2.67 24.57 2.835 ;
        RECT 24.335 2.835 24.625 3.045 ;
        RECT 26.255 2.835 26.545 3.045 ;
        RECT 24.39 3.045 24.57 3.27 ;
        RECT 26.31 3.045 26.49 3.26 ;
      LAYER Metal2 ;
        RECT 24.38 1.525 24.58 3.095 ;
        RECT 26.3 1.945 26.5 3.095 ;
    END
  END OUT
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 26.88 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 26.88 0.22 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 6.15 0.22 6.33 1.155 ;
        RECT 8.07 0.22 8.25 1.155 ;
        RECT 9.99 0.22 10.17 1.155 ;
        RECT 11.91 0.22 12.09 1.155 ;
        RECT 13.83 0.22 14.01 1.155 ;
        RECT 15.75 0.22 15.93 1.155 ;
        RECT 23.43 0.22 23.61 0.86 ;
        RECT 25.35 0.22 25.53 0.78 ;
        RECT 7.11 0.555 7.29 0.735 ;
        RECT 9.03 0.555 9.21 1.155 ;
        RECT 10.95 0.555 11.13 1.155 ;
        RECT 12.87 0.555 13.05 1.155 ;
        RECT 14.79 0.555 14.97 1.155 ;
        RECT 0.39 0.58 0.57 0.735 ;
        RECT 1.35 0.58 1.53 0.735 ;
        RECT 2.31 0.58 2.49 0.735 ;
        RECT 3.27 0.58 3.45 1.18 ;
        RECT 4.23 0.58 4.41 0.735 ;
        RECT 5.19 0.58 5.37 1.18 ;
        RECT 16.71 0.58 16.89 1.18 ;
        RECT 17.67 0.58 17.85 1.18 ;
        RECT 18.63 0.58 18.81 1.18 ;
        RECT 19.59 0.58 19.77 1.18 ;
        RECT 20.55 0.58 20.73 1.18 ;
        RECT 21.51 0.58 21.69 0.735 ;
        RECT 22.47 0.6 22.65 0.735 ;
        RECT 21.99 0.71 22.17 1.155 ;
        RECT 0.335 0.735 0.625 0.945 ;
        RECT 1.335 0.735 2.065 0.945 ;
        RECT 2.255 0.735 2.545 0.945 ;
        RECT 2.735 0.735 3.27 0.945 ;
        RECT 3.45 0.735 3.465 0.945 ;
        RECT 4.175 0.735 4.465 0.945 ;
        RECT 4.655 0.735 5.19 0.945 ;
        RECT 5.37 0.735 5.385 0.945 ;
        RECT 6.575 0.735 7.575 0.945 ;
        RECT 7.575 0.735 7.785 1.575 ;
        RECT 8.535 0.735 9.03 0.945 ;
        RECT 9.21 0.735 9.225 0.945 ;
        RECT 10.455 0.735 10.95 0.945 ;
        RECT 11.13 0.735 11.145 0.945 ;
        RECT 12.375 0.735 12.87 0.945 ;
        RECT 13.05 0.735 13.065 0.945 ;
        RECT 14.295 0.735 14.79 0.945 ;
        RECT 14.97 0.735 14.985 0.945 ;
        RECT 16.215 0.735 16.71 0.945 ;
        RECT 16.89 0.735 16.945 0.945 ;
        RECT 17.135 0.735 17.67 0.945 ;
        RECT 17.85 0.735 17.865 0.945 ;
        RECT 18.095 0.735 18.63 0.945 ;
        RECT 18.81 0.735 18.825 0.945 ;
        RECT 19.055 0.735 19.59 0.945 ;
        RECT 19.77 0.735 19.785 0.945 ;
        RECT 20.015 0.735 20.55 0.945 ;
        RECT 20.73 0.735 20.745 0.945 ;
        RECT 20.975 0.735 21.99 0.945 ;
        RECT 22.17 0.735 22.185 0.945 ;
        RECT 22.455 0.735 22.935 0.945 ;
        RECT 22.935 0.735 23.145 1.155 ;
        RECT 23.91 0.735 24.09 1.155 ;
        RECT 0.39 0.945 0.57 1.18 ;
        RECT 1.35 0.945 1.53 1.18 ;
        RECT 2.31 0.945 2.49 1.18 ;
        RECT 4.23 0.945 4.41 1.18 ;
        RECT 7.11 0.945 7.29 1.155 ;
        RECT 8.535 0.945 8.745 1.575 ;
        RECT 10.455 0.945 10.665 1.575 ;
        RECT 12.375 0.945 12.585 1.575 ;
        RECT 14.295 0.945 14.505 1.575 ;
        RECT 16.215 0.945 16.425 1.785 ;
        RECT 21.51 0.945 21.69 1.18 ;
        RECT 22.47 0.945 22.65 1.1 ;
        RECT 21.975 1.155 22.185 1.575 ;
        RECT 22.895 1.155 23.895 1.365 ;
        RECT 23.895 1.155 24.105 1.995 ;
        RECT 22.95 1.55 23.13 2.205 ;
        RECT 0.335 1.575 0.625 1.785 ;
        RECT 7.575 1.575 16.215 1.785 ;
        RECT 21.975 1.575 22.95 1.785 ;
        RECT 23.13 1.575 23.145 1.785 ;
        RECT 0.375 1.785 0.585 2.205 ;
        RECT 24.87 1.97 25.05 1.995 ;
        RECT 25.83 1.97 26.01 2.625 ;
        RECT 0.585 1.995 4.905 2.205 ;
        RECT 6.095 1.995 21.225 2.205 ;
        RECT 23.895 1.995 25.83 2.205 ;
        RECT 26.01 1.995 26.025 2.205 ;
        RECT 0.87 2.205 1.05 2.415 ;
        RECT 1.83 2.205 2.01 2.415 ;
        RECT 2.79 2.205 2.97 2.625 ;
        RECT 3.75 2.205 3.93 2.415 ;
        RECT 4.71 2.205 4.89 2.625 ;
        RECT 17.19 2.205 17.37 2.625 ;
        RECT 18.15 2.205 18.33 2.625 ;
        RECT 19.11 2.205 19.29 2.625 ;
        RECT 20.07 2.205 20.25 2.625 ;
        RECT 21.03 2.205 21.21 2.625 ;
        RECT 24.87 2.205 25.05 2.625 ;
        RECT 0.855 2.415 1.065 3.045 ;
        RECT 1.815 2.415 2.025 2.835 ;
        RECT 3.735 2.415 3.945 2.835 ;
        RECT 22.895 2.415 23.185 2.625 ;
        RECT 0.39 2.6 0.57 2.835 ;
        RECT 1.35 2.6 1.53 3.56 ;
        RECT 2.31 2.6 2.49 3.2 ;
        RECT 3.27 2.6 3.45 3.56 ;
        RECT 4.23 2.6 4.41 3.2 ;
        RECT 5.19 2.6 5.37 3.56 ;
        RECT 16.71 2.6 16.89 2.835 ;
        RECT 17.67 2.6 17.85 3.56 ;
        RECT 18.63 2.6 18.81 3.2 ;
        RECT 19.59 2.6 19.77 3.56 ;
        RECT 20.55 2.6 20.73 3.2 ;
        RECT 21.51 2.6 21.69 3.56 ;
        RECT 22.47 2.625 22.65 2.835 ;
        RECT 22.935 2.625 23.145 3.045 ;
        RECT 23.43 2.625 23.61 3.56 ;
        RECT 25.35 2.66 25.53 3.56 ;
        RECT 0.375 2.835 0.855 3.045 ;
        RECT 1.815 2.835 2.31 3.045 ;
        RECT 2.49 2.835 2.505 3.045 ;
        RECT 3.735 2.835 4.23 3.045 ;
        RECT 4.41 2.835 4.425 3.045 ;
        RECT 16.695 2.835 17.425 3.045 ;
        RECT 18.095 2.835 18.63 3.045 ;
        RECT 18.81 2.835 19.345 3.045 ;
        RECT 20.015 2.835 20.55 3.045 ;
        RECT 20.73 2.835 21.265 3.045 ;
        RECT 22.455 2.835 22.935 3.045 ;
        RECT 0.39 3.045 0.57 3.2 ;
        RECT 16.71 3.045 16.89 3.2 ;
        RECT 22.47 3.045 22.65 3.225 ;
      LAYER Metal2 ;
        RECT 1.82 0.265 2.02 0.995 ;
        RECT 2.78 0.265 2.98 0.995 ;
        RECT 4.7 0.265 4.9 0.995 ;
        RECT 6.62 0.265 6.82 0.995 ;
        RECT 16.7 0.265 16.9 0.995 ;
        RECT 18.14 0.265 18.34 0.995 ;
        RECT 20.06 0.265 20.26 0.995 ;
        RECT 0.38 0.685 0.58 1.835 ;
        RECT 2.3 0.685 2.5 2.255 ;
        RECT 4.22 0.685 4.42 2.255 ;
        RECT 17.18 0.685 17.38 3.095 ;
        RECT 19.1 0.685 19.3 3.095 ;
        RECT 21.02 0.685 21.22 3.095 ;
        RECT 22.94 1.105 23.14 2.675 ;
        RECT 6.14 1.525 6.34 2.255 ;
        RECT 18.14 2.365 18.34 3.095 ;
        RECT 20.06 2.365 20.26 3.095 ;
      LAYER Metal3 ;
        RECT 1.765 0.32 6.875 0.52 ;
        RECT 16.645 0.32 20.315 0.52 ;
        RECT 4.165 1.58 6.395 1.78 ;
        RECT 17.125 2.42 18.395 2.62 ;
        RECT 19.045 2.42 20.315 2.62 ;
  END
END nutile_cml2cmos_1

MACRO nutile_cml_clkentry
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN nutile_cml_clkentry 0 0 ;
  SIZE 42.24 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CKP
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.7800 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 35.43 1.55 35.61 1.995 ;
        RECT 36.39 1.97 36.57 1.995 ;
        RECT 37.35 1.97 37.53 1.995 ;
        RECT 38.31 1.97 38.49 1.995 ;
        RECT 39.27 1.97 39.45 1.995 ;
        RECT 40.23 1.97 40.41 1.995 ;
        RECT 41.19 1.97 41.37 2.625 ;
        RECT 35.415 1.995 41.19 2.205 ;
        RECT 41.37 1.995 41.385 2.205 ;
        RECT 36.39 2.205 36.57 2.625 ;
        RECT 37.35 2.205 37.53 2.625 ;
        RECT 38.31 2.205 38.49 2.625 ;
        RECT 39.27 2.205 39.45 2.625 ;
        RECT 40.23 2.205 40.41 2.625 ;
    END
  END CKP
  PIN CKN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.7800 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 11.43 1.155 11.61 1.575 ;
        RECT 12.39 1.155 12.57 1.575 ;
        RECT 13.35 1.155 13.53 1.575 ;
        RECT 14.31 1.155 14.49 1.575 ;
        RECT 15.27 1.155 15.45 1.575 ;
        RECT 16.23 1.155 16.41 1.575 ;
        RECT 17.19 1.155 17.37 1.81 ;
        RECT 11.415 1.575 17.19 1.785 ;
        RECT 17.37 1.575 17.385 1.785 ;
        RECT 11.43 1.785 11.61 1.81 ;
        RECT 12.39 1.785 12.57 1.81 ;
        RECT 13.35 1.785 13.53 1.81 ;
        RECT 14.31 1.785 14.49 1.81 ;
        RECT 15.27 1.785 15.45 1.81 ;
        RECT 16.23 1.785 16.41 1.81 ;
    END
  END CKN
  PIN BIAS
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 4.0500 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 23.91 1.155 24.09 1.575 ;
        RECT 24.87 1.155 25.05 1.575 ;
        RECT 25.83 1.155 26.01 1.575 ;
        RECT 26.79 1.155 26.97 1.575 ;
        RECT 27.75 1.155 27.93 1.575 ;
        RECT 28.71 1.155 28.89 1.575 ;
        RECT 29.67 1.155 29.85 1.575 ;
        RECT 30.63 1.155 30.81 1.575 ;
        RECT 23.375 1.575 31.095 1.785 ;
        RECT 31.095 1.575 31.305 1.995 ;
        RECT 23.91 1.785 24.09 1.81 ;
        RECT 24.87 1.785 25.05 1.81 ;
        RECT 25.83 1.785 26.01 1.81 ;
        RECT 26.79 1.785 26.97 1.81 ;
        RECT 27.75 1.785 27.93 1.81 ;
        RECT 28.71 1.785 28.89 1.81 ;
        RECT 29.67 1.785 29.85 1.81 ;
        RECT 30.63 1.785 30.81 1.81 ;
        RECT 22.95 1.97 23.13 2.415 ;
        RECT 31.59 1.97 31.77 1.995 ;
        RECT 32.55 1.97 32.73 1.995 ;
        RECT 33.51 1.97 33.69 1.995 ;
        RECT 34.47 1.97 34.65 2.625 ;
        RECT 31.095 1.995 34.47 2.205 ;
        RECT 34.65 1.995 34.665 2.205 ;
        RECT 31.59 2.205 31.77 2.625 ;
        RECT 32.55 2.205 32.73 2.625 ;
        RECT 33.51 2.205 33.69 2.625 ;
        RECT 18.15 2.39 18.33 2.415 ;
        RECT 19.11 2.39 19.29 2.415 ;
        RECT 20.07 2.39 20.25 2.415 ;
        RECT 21.03 2.39 21.21 2.415 ;
        RECT 21.99 2.39 22.17 2.415 ;
        RECT 18.135 2.415 23.185 2.625 ;
        RECT 18.15 2.625 18.33 3.045 ;
        RECT 19.11 2.625 19.29 3.045 ;
        RECT 20.07 2.625 20.25 3.045 ;
        RECT 21.03 2.625 21.21 3.045 ;
        RECT 21.99 2.625 22.17 3.045 ;
      LAYER Metal2 ;
        RECT 23.42 1.525 23.62 2.255 ;
        RECT 22.94 1.945 23.14 2.675 ;
      LAYER Metal3 ;
        RECT 22.885 2 23.675 2.2 ;
    END
  END BIAS
  PIN CLK
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.39 0.635 0.57 0.735 ;
        RECT 2.31 0.635 2.49 0.735 ;
        RECT 4.23 0.635 4.41 0.735 ;
        RECT 6.15 0.64 6.33 1.14 ;
        RECT 0.375 0.735 0.855 0.945 ;
        RECT 0.855 0.735 1.065 1.155 ;
        RECT 1.815 0.735 2.775 0.945 ;
        RECT 2.775 0.735 2.985 1.155 ;
        RECT 3.735 0.735 4.695 0.945 ;
        RECT 4.695 0.735 4.905 1.155 ;
        RECT 5.655 0.735 6.15 0.945 ;
        RECT 6.33 0.735 6.345 0.945 ;
        RECT 0.39 0.945 0.57 1.135 ;
        RECT 1.815 0.945 2.025 1.155 ;
        RECT 2.31 0.945 2.49 1.135 ;
        RECT 3.735 0.945 3.945 1.365 ;
        RECT 4.23 0.945 4.41 1.135 ;
        RECT 5.655 0.945 5.865 1.155 ;
        RECT 0.815 1.155 2.065 1.365 ;
        RECT 2.775 1.155 3.735 1.365 ;
        RECT 4.655 1.155 5.905 1.365 ;
        RECT 0.815 2.415 1.105 2.625 ;
        RECT 1.775 2.415 2.065 2.625 ;
        RECT 4.655 2.415 4.945 2.625 ;
        RECT 5.615 2.415 5.905 2.625 ;
        RECT 6.15 2.55 6.33 3.15 ;
        RECT 0.39 2.575 0.57 2.835 ;
        RECT 2.31 2.575 2.49 3.175 ;
        RECT 4.23 2.575 4.41 2.835 ;
        RECT 0.855 2.625 1.065 3.045 ;
        RECT 1.815 2.625 2.025 2.835 ;
        RECT 4.695 2.625 4.905 3.045 ;
        RECT 5.655 2.625 5.865 2.835 ;
        RECT 0.375 2.835 0.855 3.045 ;
        RECT 1.815 2.835 2.31 3.045 ;
        RECT 2.49 2.835 2.505 3.045 ;
        RECT 4.215 2.835 4.695 3.045 ;
        RECT 5.655 2.835 6.15 3.045 ;
        RECT 6.33 2.835 6.345 3.045 ;
        RECT 0.39 3.045 0.57 3.175 ;
        RECT 4.23 3.045 4.41 3.175 ;
      LAYER Metal2 ;
        RECT 0.86 1.105 1.06 2.675 ;
        RECT 1.82 1.105 2.02 2.675 ;
        RECT 4.7 1.105 4.9 2.675 ;
        RECT 5.66 1.105 5.86 2.675 ;
    END
  END CLK
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 42.24 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 42.24 0.22 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 1.35 0.22 1.53 0.895 ;
        RECT 3.27 0.22 3.45 0.895 ;
        RECT 5.19 0.22 5.37 0.895 ;
        RECT 7.11 0.22 7.29 0.9 ;
        RECT 9.03 0.22 9.21 0.78 ;
        RECT 18.63 0.22 18.81 1.155 ;
        RECT 20.55 0.22 20.73 1.155 ;
        RECT 22.47 0.22 22.65 1.155 ;
        RECT 24.39 0.22 24.57 1.155 ;
        RECT 26.31 0.22 26.49 1.155 ;
        RECT 28.23 0.22 28.41 1.155 ;
        RECT 30.15 0.22 30.33 1.155 ;
        RECT 32.07 0.22 32.25 1.155 ;
        RECT 33.99 0.22 34.17 1.155 ;
        RECT 8.07 0.515 8.25 0.735 ;
        RECT 9.99 0.52 10.17 1.02 ;
        RECT 19.59 0.555 19.77 1.155 ;
        RECT 21.51 0.555 21.69 1.155 ;
        RECT 23.43 0.555 23.61 1.155 ;
        RECT 25.35 0.555 25.53 1.155 ;
        RECT 27.27 0.555 27.45 1.155 ;
        RECT 29.19 0.555 29.37 1.155 ;
        RECT 31.11 0.555 31.29 0.735 ;
        RECT 33.03 0.555 33.21 1.155 ;
        RECT 16.71 0.605 16.89 1.205 ;
        RECT 17.67 0.605 17.85 0.735 ;
        RECT 40.71 0.605 40.89 1.205 ;
        RECT 41.67 0.605 41.85 1.205 ;
        RECT 10.95 0.61 11.13 1.21 ;
        RECT 11.91 0.61 12.09 0.735 ;
        RECT 12.87 0.61 13.05 1.21 ;
        RECT 13.83 0.61 14.01 1.21 ;
        RECT 14.79 0.61 14.97 1.21 ;
        RECT 15.75 0.61 15.93 1.21 ;
        RECT 34.95 0.61 35.13 1.21 ;
        RECT 35.91 0.61 36.09 1.21 ;
        RECT 36.87 0.61 37.05 1.21 ;
        RECT 37.83 0.61 38.01 1.21 ;
        RECT 38.79 0.61 38.97 1.21 ;
        RECT 39.75 0.61 39.93 1.21 ;
        RECT 7.575 0.735 8.535 0.945 ;
        RECT 8.535 0.735 8.745 1.155 ;
        RECT 9.495 0.735 9.99 0.945 ;
        RECT 10.17 0.735 10.185 0.945 ;
        RECT 10.455 0.735 10.95 0.945 ;
        RECT 11.13 0.735 11.145 0.945 ;
        RECT 11.855 0.735 12.145 0.945 ;
        RECT 12.335 0.735 12.87 0.945 ;
        RECT 13.05 0.735 13.065 0.945 ;
        RECT 13.295 0.735 13.83 0.945 ;
        RECT 14.01 0.735 14.025 0.945 ;
        RECT 14.255 0.735 14.79 0.945 ;
        RECT 14.97 0.735 14.985 0.945 ;
        RECT 15.215 0.735 15.75 0.945 ;
        RECT 15.93 0.735 15.945 0.945 ;
        RECT 16.175 0.735 16.71 0.945 ;
        RECT 16.89 0.735 16.905 0.945 ;
        RECT 17.135 0.735 18.135 0.945 ;
        RECT 18.135 0.735 18.345 1.575 ;
        RECT 19.095 0.735 19.59 0.945 ;
        RECT 19.77 0.735 19.785 0.945 ;
        RECT 21.015 0.735 21.51 0.945 ;
        RECT 21.69 0.735 21.705 0.945 ;
        RECT 22.935 0.735 23.43 0.945 ;
        RECT 23.61 0.735 24.145 0.945 ;
        RECT 24.815 0.735 25.35 0.945 ;
        RECT 25.53 0.735 25.545 0.945 ;
        RECT 26.735 0.735 27.27 0.945 ;
        RECT 27.45 0.735 27.465 0.945 ;
        RECT 28.655 0.735 29.19 0.945 ;
        RECT 29.37 0.735 29.385 0.945 ;
        RECT 30.575 0.735 31.575 0.945 ;
        RECT 31.575 0.735 31.785 1.575 ;
        RECT 32.535 0.735 33.03 0.945 ;
        RECT 33.21 0.735 33.225 0.945 ;
        RECT 34.455 0.735 34.95 0.945 ;
        RECT 35.13 0.735 35.185 0.945 ;
        RECT 35.415 0.735 35.91 0.945 ;
        RECT 36.09 0.735 36.105 0.945 ;
        RECT 36.335 0.735 36.87 0.945 ;
        RECT 37.05 0.735 37.065 0.945 ;
        RECT 37.295 0.735 37.83 0.945 ;
        RECT 38.01 0.735 38.025 0.945 ;
        RECT 38.255 0.735 38.79 0.945 ;
        RECT 38.97 0.735 38.985 0.945 ;
        RECT 39.255 0.735 39.75 0.945 ;
        RECT 39.93 0.735 39.945 0.945 ;
        RECT 40.175 0.735 40.71 0.945 ;
        RECT 40.89 0.735 40.905 0.945 ;
        RECT 41.175 0.735 41.67 0.945 ;
        RECT 41.85 0.735 41.865 0.945 ;
        RECT 7.575 0.945 7.785 1.155 ;
        RECT 8.07 0.945 8.25 1.015 ;
        RECT 9.495 0.945 9.705 1.155 ;
        RECT 10.455 0.945 10.665 2.835 ;
        RECT 11.91 0.945 12.09 1.21 ;
        RECT 17.67 0.945 17.85 1.205 ;
        RECT 19.095 0.945 19.305 1.575 ;
        RECT 21.015 0.945 21.225 1.575 ;
        RECT 22.935 0.945 23.145 1.785 ;
        RECT 31.11 0.945 31.29 1.155 ;
        RECT 32.535 0.945 32.745 1.575 ;
        RECT 34.455 0.945 34.665 1.785 ;
        RECT 35.415 0.945 35.625 1.155 ;
        RECT 37.335 0.945 37.545 1.575 ;
        RECT 39.255 0.945 39.465 1.575 ;
        RECT 41.175 0.945 41.385 1.785 ;
        RECT 6.615 1.155 7.825 1.365 ;
        RECT 8.535 1.155 9.745 1.365 ;
        RECT 35.375 1.155 35.665 1.365 ;
        RECT 6.63 1.365 6.81 1.81 ;
        RECT 0.87 1.55 1.05 1.575 ;
        RECT 1.83 1.55 2.01 1.575 ;
        RECT 2.79 1.55 2.97 1.995 ;
        RECT 4.71 1.55 4.89 1.575 ;
        RECT 5.67 1.55 5.85 1.575 ;
        RECT 7.59 1.55 7.77 1.575 ;
        RECT 8.55 1.55 8.73 1.575 ;
        RECT 9.51 1.55 9.69 1.575 ;
        RECT 0.855 1.575 2.79 1.785 ;
        RECT 2.97 1.575 2.985 1.785 ;
        RECT 4.695 1.575 6.63 1.785 ;
        RECT 6.81 1.575 6.825 1.785 ;
        RECT 7.575 1.575 10.455 1.785 ;
        RECT 18.135 1.575 22.935 1.785 ;
        RECT 31.575 1.575 34.455 1.785 ;
        RECT 37.335 1.575 41.175 1.785 ;
        RECT 0.87 1.785 1.05 2.205 ;
        RECT 1.83 1.785 2.01 2.205 ;
        RECT 4.71 1.785 4.89 1.995 ;
        RECT 5.67 1.785 5.85 2.205 ;
        RECT 7.59 1.785 7.77 2.205 ;
        RECT 8.55 1.785 8.73 2.205 ;
        RECT 9.51 1.785 9.69 2.205 ;
        RECT 3.75 1.97 3.93 1.995 ;
        RECT 2.775 1.995 4.905 2.205 ;
        RECT 11.415 1.995 22.705 2.205 ;
        RECT 23.415 1.995 30.825 2.205 ;
        RECT 3.75 2.205 3.93 2.625 ;
        RECT 11.43 2.205 11.61 2.625 ;
        RECT 12.39 2.205 12.57 2.625 ;
        RECT 13.35 2.205 13.53 2.625 ;
        RECT 14.31 2.205 14.49 2.625 ;
        RECT 15.27 2.205 15.45 2.625 ;
        RECT 16.23 2.205 16.41 2.625 ;
        RECT 17.19 2.205 17.37 2.625 ;
        RECT 23.415 2.205 23.625 3.045 ;
        RECT 24.87 2.205 25.05 2.415 ;
        RECT 25.83 2.205 26.01 2.625 ;
        RECT 26.79 2.205 26.97 2.415 ;
        RECT 27.75 2.205 27.93 2.625 ;
        RECT 28.71 2.205 28.89 2.415 ;
        RECT 29.67 2.205 29.85 2.625 ;
        RECT 30.63 2.205 30.81 2.415 ;
        RECT 7.535 2.415 7.825 2.625 ;
        RECT 24.855 2.415 25.065 2.835 ;
        RECT 26.775 2.415 26.985 2.835 ;
        RECT 28.695 2.415 28.905 2.835 ;
        RECT 30.615 2.415 30.825 2.835 ;
        RECT 35.375 2.415 35.665 2.625 ;
        RECT 7.11 2.55 7.29 3.56 ;
        RECT 16.71 2.55 16.89 3.15 ;
        RECT 17.67 2.55 17.85 3.56 ;
        RECT 30.15 2.55 30.33 3.56 ;
        RECT 31.11 2.55 31.29 2.835 ;
        RECT 1.35 2.575 1.53 3.56 ;
        RECT 3.27 2.575 3.45 3.56 ;
        RECT 5.19 2.575 5.37 3.56 ;
        RECT 10.95 2.575 11.13 3.175 ;
        RECT 11.91 2.575 12.09 3.56 ;
        RECT 12.87 2.575 13.05 3.175 ;
        RECT 13.83 2.575 14.01 3.56 ;
        RECT 14.79 2.575 14.97 3.175 ;
        RECT 15.75 2.575 15.93 3.56 ;
        RECT 24.39 2.575 24.57 3.56 ;
        RECT 25.35 2.575 25.53 3.175 ;
        RECT 26.31 2.575 26.49 3.56 ;
        RECT 27.27 2.575 27.45 3.175 ;
        RECT 28.23 2.575 28.41 3.56 ;
        RECT 29.19 2.575 29.37 3.175 ;
        RECT 7.575 2.625 7.785 2.835 ;
        RECT 35.415 2.625 35.625 3.045 ;
        RECT 9.03 2.66 9.21 3.56 ;
        RECT 9.99 2.66 10.17 3.26 ;
        RECT 8.07 2.67 8.25 3.27 ;
        RECT 7.575 2.835 8.07 3.045 ;
        RECT 8.25 2.835 8.265 3.045 ;
        RECT 9.455 2.835 9.99 3.045 ;
        RECT 10.17 2.835 10.185 3.045 ;
        RECT 10.455 2.835 10.95 3.045 ;
        RECT 11.13 2.835 11.665 3.045 ;
        RECT 12.335 2.835 12.87 3.045 ;
        RECT 13.05 2.835 13.065 3.045 ;
        RECT 14.255 2.835 14.79 3.045 ;
        RECT 14.97 2.835 14.985 3.045 ;
        RECT 16.175 2.835 16.71 3.045 ;
        RECT 16.89 2.835 16.905 3.045 ;
        RECT 22.415 2.835 23.415 3.045 ;
        RECT 24.855 2.835 25.35 3.045 ;
        RECT 25.53 2.835 25.545 3.045 ;
        RECT 26.775 2.835 27.27 3.045 ;
        RECT 27.45 2.835 27.465 3.045 ;
        RECT 28.695 2.835 29.19 3.045 ;
        RECT 29.37 2.835 29.385 3.045 ;
        RECT 30.615 2.835 35.415 3.045 ;
        RECT 31.11 3.045 31.29 3.15 ;
      LAYER Metal2 ;
        RECT 11.9 0.265 12.1 0.995 ;
        RECT 13.34 0.265 13.54 0.995 ;
        RECT 15.26 0.265 15.46 0.995 ;
        RECT 17.18 0.265 17.38 0.995 ;
        RECT 23.9 0.265 24.1 0.995 ;
        RECT 24.86 0.265 25.06 0.995 ;
        RECT 26.78 0.265 26.98 0.995 ;
        RECT 28.7 0.265 28.9 0.995 ;
        RECT 30.62 0.265 30.82 0.995 ;
        RECT 34.94 0.265 35.14 0.995 ;
        RECT 36.38 0.265 36.58 0.995 ;
        RECT 38.3 0.265 38.5 0.995 ;
        RECT 40.22 0.265 40.42 0.995 ;
        RECT 12.38 0.685 12.58 3.095 ;
        RECT 14.3 0.685 14.5 3.095 ;
        RECT 16.22 0.685 16.42 3.095 ;
        RECT 37.34 0.685 37.54 1.415 ;
        RECT 7.58 1.105 7.78 2.675 ;
        RECT 9.5 1.105 9.7 3.095 ;
        RECT 35.42 1.105 35.62 2.675 ;
        RECT 22.46 1.945 22.66 3.095 ;
        RECT 11.42 2.365 11.62 3.095 ;
      LAYER Metal3 ;
        RECT 11.845 0.32 17.435 0.52 ;
        RECT 23.845 0.32 30.875 0.52 ;
        RECT 34.885 0.32 40.475 0.52 ;
        RECT 35.365 1.16 37.595 1.36 ;
        RECT 11.365 2.42 16.475 2.62 ;
  END
END nutile_cml_clkentry

MACRO nutile_cmos2cml_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN nutile_cmos2cml_1 0 0 ;
  SIZE 27.84 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.5200 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 22.95 1.55 23.13 1.995 ;
        RECT 23.91 1.55 24.09 1.995 ;
        RECT 24.87 1.55 25.05 1.995 ;
        RECT 25.83 1.55 26.01 1.995 ;
        RECT 26.79 1.55 26.97 1.995 ;
        RECT 22.935 1.995 26.985 2.205 ;
    END
  END A
  PIN AN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.5200 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.87 1.55 1.05 1.575 ;
        RECT 1.83 1.55 2.01 1.995 ;
        RECT 2.79 1.55 2.97 1.995 ;
        RECT 3.75 1.55 3.93 1.995 ;
        RECT 4.71 1.55 4.89 1.995 ;
        RECT 0.855 1.575 1.83 1.785 ;
        RECT 2.01 1.575 2.025 1.785 ;
        RECT 0.87 1.785 1.05 2.205 ;
        RECT 1.815 1.995 4.905 2.205 ;
    END
  END AN
  PIN BIAS
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 4.0500 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.67 1.155 5.85 1.575 ;
        RECT 10.47 1.155 10.65 1.575 ;
        RECT 6.63 1.55 6.81 1.995 ;
        RECT 7.59 1.55 7.77 1.995 ;
        RECT 8.55 1.55 8.73 1.995 ;
        RECT 9.51 1.55 9.69 1.575 ;
        RECT 11.43 1.55 11.61 1.995 ;
        RECT 12.39 1.55 12.57 1.995 ;
        RECT 13.35 1.55 13.53 1.995 ;
        RECT 14.31 1.55 14.49 1.995 ;
        RECT 15.27 1.55 15.45 1.995 ;
        RECT 16.23 1.55 16.41 1.995 ;
        RECT 17.19 1.55 17.37 1.995 ;
        RECT 18.15 1.55 18.33 1.995 ;
        RECT 19.11 1.55 19.29 1.995 ;
        RECT 20.07 1.55 20.25 1.995 ;
        RECT 21.03 1.55 21.21 1.995 ;
        RECT 21.99 1.55 22.17 1.995 ;
        RECT 5.655 1.575 6.63 1.785 ;
        RECT 6.81 1.575 6.825 1.785 ;
        RECT 9.495 1.575 11.43 1.785 ;
        RECT 11.61 1.575 11.625 1.785 ;
        RECT 5.67 1.785 5.85 1.81 ;
        RECT 9.51 1.785 9.69 1.995 ;
        RECT 10.47 1.785 10.65 1.81 ;
        RECT 6.615 1.995 9.705 2.205 ;
        RECT 11.415 1.995 22.185 2.205 ;
    END
  END BIAS
  PIN OUTP
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.39 0.58 0.57 0.735 ;
        RECT 2.31 0.58 2.49 1.18 ;
        RECT 4.23 0.58 4.41 1.18 ;
        RECT 0.375 0.735 1.105 0.945 ;
        RECT 1.775 0.735 2.31 0.945 ;
        RECT 2.49 0.735 2.505 0.945 ;
        RECT 3.695 0.735 4.23 0.945 ;
        RECT 4.41 0.735 4.425 0.945 ;
        RECT 0.39 0.945 0.57 1.18 ;
      LAYER Metal2 ;
        RECT 0.86 0.685 1.06 1.415 ;
        RECT 1.82 0.685 2.02 1.415 ;
        RECT 3.74 0.685 3.94 1.415 ;
        RECT 5.66 1.105 5.86 2.675 ;
      LAYER Metal3 ;
        RECT 0.805 1.16 5.915 1.36 ;
    END
  END OUTP
  PIN OUTN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 23.43 0.58 23.61 0.735 ;
        RECT 25.35 0.58 25.53 1.18 ;
        RECT 27.27 0.58 27.45 1.18 ;
        RECT 23.375 0.735 23.665 0.945 ;
        RECT 24.815 0.735 25.35 0.945 ;
        RECT 25.53 0.735 25.545 0.945 ;
        RECT 26.735 0.735 27.27 0.945 ;
        RECT 27.45 0.735 27.465 0.945 ;
        RECT 23.43 0.945 23.61 1.18 ;
      LAYER Metal2 ;
        RECT 23.42 0.265 23.62 2.675 ;
        RECT 24.86 0.265 25.06 0.995 ;
        RECT 26.78 0.265 26.98 0.995 ;
      LAYER Metal3 ;
        RECT 23.365 0.32 27.035 0.52 ;
    END
  END OUTN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 27.84 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 27.84 0.22 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 6.15 0.22 6.33 1.155 ;
        RECT 8.07 0.22 8.25 1.155 ;
        RECT 9.99 0.22 10.17 1.155 ;
        RECT 11.91 0.22 12.09 1.155 ;
        RECT 13.83 0.22 14.01 1.155 ;
        RECT 15.75 0.22 15.93 1.155 ;
        RECT 17.67 0.22 17.85 1.155 ;
        RECT 19.59 0.22 19.77 1.155 ;
        RECT 21.51 0.22 21.69 1.155 ;
        RECT 7.11 0.555 7.29 1.155 ;
        RECT 9.03 0.555 9.21 1.155 ;
        RECT 10.95 0.555 11.13 1.155 ;
        RECT 12.87 0.555 13.05 1.155 ;
        RECT 14.79 0.555 14.97 1.155 ;
        RECT 16.71 0.555 16.89 1.155 ;
        RECT 18.63 0.555 18.81 1.155 ;
        RECT 20.55 0.555 20.73 1.155 ;
        RECT 1.35 0.58 1.53 0.735 ;
        RECT 3.27 0.58 3.45 1.18 ;
        RECT 5.19 0.58 5.37 1.18 ;
        RECT 22.47 0.58 22.65 1.18 ;
        RECT 24.39 0.58 24.57 1.18 ;
        RECT 26.31 0.58 26.49 1.18 ;
        RECT 1.295 0.735 1.585 0.945 ;
        RECT 2.735 0.735 3.27 0.945 ;
        RECT 3.45 0.735 3.465 0.945 ;
        RECT 4.655 0.735 5.19 0.945 ;
        RECT 5.37 0.735 5.385 0.945 ;
        RECT 6.575 0.735 7.11 0.945 ;
        RECT 7.29 0.735 7.305 0.945 ;
        RECT 8.495 0.735 9.03 0.945 ;
        RECT 9.21 0.735 9.225 0.945 ;
        RECT 10.415 0.735 10.95 0.945 ;
        RECT 11.13 0.735 11.145 0.945 ;
        RECT 12.335 0.735 12.87 0.945 ;
        RECT 13.05 0.735 13.065 0.945 ;
        RECT 14.255 0.735 14.79 0.945 ;
        RECT 14.97 0.735 14.985 0.945 ;
        RECT 16.175 0.735 16.71 0.945 ;
        RECT 16.89 0.735 16.905 0.945 ;
        RECT 18.095 0.735 18.63 0.945 ;
        RECT 18.81 0.735 18.825 0.945 ;
        RECT 20.015 0.735 20.55 0.945 ;
        RECT 20.73 0.735 20.745 0.945 ;
        RECT 21.935 0.735 22.47 0.945 ;
        RECT 22.65 0.735 23.185 0.945 ;
        RECT 23.855 0.735 24.39 0.945 ;
        RECT 24.57 0.735 24.585 0.945 ;
        RECT 25.775 0.735 26.31 0.945 ;
        RECT 26.49 0.735 26.505 0.945 ;
        RECT 1.35 0.945 1.53 1.18 ;
        RECT 1.29 2.25 1.59 3.21 ;
        RECT 5.45 2.25 5.85 3.21 ;
        RECT 6.09 2.25 6.39 3.21 ;
        RECT 10.25 2.25 10.65 3.21 ;
        RECT 5.85 2.415 5.905 2.625 ;
        RECT 10.65 2.415 23.665 2.625 ;
        RECT 1.35 3.21 1.53 3.56 ;
        RECT 6.15 3.21 6.33 3.56 ;
      LAYER Metal2 ;
        RECT 1.34 0.265 1.54 0.995 ;
        RECT 2.78 0.265 2.98 0.995 ;
        RECT 4.7 0.265 4.9 0.995 ;
        RECT 6.62 0.265 6.82 0.995 ;
        RECT 8.54 0.265 8.74 0.995 ;
        RECT 10.46 0.265 10.66 0.995 ;
        RECT 12.38 0.265 12.58 0.995 ;
        RECT 14.3 0.265 14.5 0.995 ;
        RECT 16.22 0.265 16.42 0.995 ;
        RECT 18.14 0.265 18.34 0.995 ;
        RECT 20.06 0.265 20.26 0.995 ;
        RECT 21.98 0.265 22.18 0.995 ;
        RECT 22.94 0.685 23.14 1.415 ;
        RECT 23.9 0.685 24.1 1.415 ;
        RECT 25.82 0.685 26.02 1.415 ;
      LAYER Metal3 ;
        RECT 1.285 0.32 22.235 0.52 ;
        RECT 22.885 1.16 26.075 1.36 ;
  END
END nutile_cmos2cml_1

MACRO nutile_cml_bias
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN nutile_cml_bias 0 0 ;
  SIZE 13.44 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN IREF
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.6750 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.39 0.555 0.57 0.735 ;
        RECT 2.31 0.555 2.49 1.155 ;
        RECT 0.375 0.735 0.855 0.945 ;
        RECT 0.855 0.735 1.065 1.365 ;
        RECT 1.815 0.735 2.31 0.945 ;
        RECT 2.49 0.735 2.505 0.945 ;
        RECT 0.39 0.945 0.57 1.155 ;
        RECT 1.815 0.945 2.025 1.575 ;
        RECT 0.87 1.365 1.05 1.575 ;
        RECT 2.79 1.55 2.97 2.205 ;
        RECT 0.855 1.575 2.79 1.785 ;
        RECT 2.97 1.575 2.985 1.785 ;
        RECT 0.87 1.785 1.05 1.81 ;
        RECT 1.83 1.785 2.01 1.995 ;
        RECT 1.815 1.995 2.025 2.415 ;
        RECT 1.29 2.25 1.59 2.415 ;
        RECT 1.29 2.415 1.59 2.71 ;
        RECT 1.59 2.415 2.025 2.625 ;
    END
  END IREF
  PIN BIAS
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.75 1.55 3.93 1.575 ;
        RECT 4.71 1.55 4.89 1.575 ;
        RECT 5.67 1.55 5.85 1.575 ;
        RECT 6.63 1.55 6.81 1.575 ;
        RECT 7.59 1.55 7.77 1.575 ;
        RECT 8.55 1.55 8.73 1.575 ;
        RECT 9.51 1.55 9.69 1.575 ;
        RECT 10.47 1.55 10.65 1.575 ;
        RECT 11.43 1.55 11.61 1.575 ;
        RECT 12.39 1.55 12.57 2.205 ;
        RECT 3.735 1.575 12.39 1.785 ;
        RECT 12.57 1.575 12.585 1.785 ;
        RECT 3.75 1.785 3.93 2.205 ;
        RECT 4.71 1.785 4.89 2.205 ;
        RECT 5.67 1.785 5.85 2.205 ;
        RECT 6.63 1.785 6.81 2.205 ;
        RECT 7.59 1.785 7.77 2.205 ;
        RECT 8.55 1.785 8.73 2.205 ;
        RECT 9.51 1.785 9.69 2.205 ;
        RECT 10.47 1.785 10.65 2.205 ;
        RECT 11.43 1.785 11.61 1.995 ;
        RECT 11.415 1.995 11.625 2.415 ;
        RECT 11.85 2.25 12.15 2.71 ;
        RECT 11.415 2.415 11.85 2.625 ;
    END
  END BIAS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 13.44 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 13.44 0.22 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 1.35 0.22 1.53 1.155 ;
        RECT 3.27 0.22 3.45 1.18 ;
        RECT 4.23 0.22 4.41 1.18 ;
        RECT 5.19 0.22 5.37 1.18 ;
        RECT 6.15 0.22 6.33 1.18 ;
        RECT 7.11 0.22 7.29 1.18 ;
        RECT 8.07 0.22 8.25 1.18 ;
        RECT 9.03 0.22 9.21 1.18 ;
        RECT 9.99 0.22 10.17 1.18 ;
        RECT 10.95 0.22 11.13 1.18 ;
        RECT 11.91 0.22 12.09 1.18 ;
        RECT 12.87 0.22 13.05 1.18 ;
  END
END nutile_cml_bias

MACRO nutile_endcap
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN nutile_endcap 0 0 ;
  SIZE 42.24 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 42.24 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 42.24 0.22 ;
    END
  END VSS
END nutile_endcap

END LIBRARY
