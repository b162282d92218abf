VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO nutile_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN nutile_inv_1 0 0 ;
  SIZE 1.92 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1976 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.87 1.155 1.05 1.81 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.35 0.5 1.53 0.735 ;
        RECT 1.295 0.735 1.585 0.945 ;
        RECT 1.35 0.945 1.53 1.1 ;
        RECT 1.35 2.56 1.53 2.835 ;
        RECT 1.295 2.835 1.585 3.045 ;
        RECT 1.35 3.045 1.53 3.16 ;
      LAYER Metal2 ;
        RECT 1.34 0.685 1.54 3.095 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 1.92 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.92 0.22 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.39 0.22 0.57 1.1 ;
        RECT 0.39 2.56 0.57 3.56 ;
  END
END nutile_inv_1

MACRO nutile_inv_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN nutile_inv_2 0 0 ;
  SIZE 2.88 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3952 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.87 1.97 1.05 1.995 ;
        RECT 1.83 1.97 2.01 2.625 ;
        RECT 0.855 1.995 1.83 2.205 ;
        RECT 2.01 1.995 2.025 2.205 ;
        RECT 0.87 2.205 1.05 2.625 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.39 0.5 0.57 0.735 ;
        RECT 2.31 0.5 2.49 1.1 ;
        RECT 0.375 0.735 0.855 0.945 ;
        RECT 0.855 0.735 1.065 1.575 ;
        RECT 1.815 0.735 2.31 0.945 ;
        RECT 2.49 0.735 2.505 0.945 ;
        RECT 0.39 0.945 0.57 1.1 ;
        RECT 1.815 0.945 2.025 1.575 ;
        RECT 0.375 1.575 2.295 1.785 ;
        RECT 2.295 1.575 2.505 1.995 ;
        RECT 0.375 1.785 0.585 1.995 ;
        RECT 0.335 1.995 0.625 2.205 ;
        RECT 2.255 1.995 2.545 2.205 ;
        RECT 0.39 2.56 0.57 2.835 ;
        RECT 2.31 2.56 2.49 2.835 ;
        RECT 0.335 2.835 0.625 3.045 ;
        RECT 2.255 2.835 2.545 3.045 ;
        RECT 0.39 3.045 0.57 3.16 ;
        RECT 2.31 3.045 2.49 3.16 ;
      LAYER Metal2 ;
        RECT 0.38 1.945 0.58 3.095 ;
        RECT 2.3 1.945 2.5 3.095 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 2.88 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.88 0.22 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 1.35 0.22 1.53 1.1 ;
        RECT 1.35 2.56 1.53 3.56 ;
  END
END nutile_inv_2

MACRO nutile_inv_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN nutile_inv_4 0 0 ;
  SIZE 4.8 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.7904 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.87 1.155 1.05 1.575 ;
        RECT 1.83 1.155 2.01 1.575 ;
        RECT 2.79 1.155 2.97 1.575 ;
        RECT 3.75 1.155 3.93 1.81 ;
        RECT 0.855 1.575 3.75 1.785 ;
        RECT 3.93 1.575 3.945 1.785 ;
        RECT 0.87 1.785 1.05 1.81 ;
        RECT 1.83 1.785 2.01 1.81 ;
        RECT 2.79 1.785 2.97 1.81 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.35 0.5 1.53 0.735 ;
        RECT 3.27 0.5 3.45 0.735 ;
        RECT 1.295 0.735 1.585 0.945 ;
        RECT 3.215 0.735 3.505 0.945 ;
        RECT 1.35 0.945 1.53 1.1 ;
        RECT 3.27 0.945 3.45 1.1 ;
        RECT 0.855 1.995 3.735 2.205 ;
        RECT 3.735 1.995 3.945 2.835 ;
        RECT 0.855 2.205 1.065 2.835 ;
        RECT 1.815 2.205 2.025 2.835 ;
        RECT 0.39 2.56 0.57 2.835 ;
        RECT 2.31 2.56 2.49 3.16 ;
        RECT 4.23 2.56 4.41 3.16 ;
        RECT 0.375 2.835 1.065 3.045 ;
        RECT 1.815 2.835 2.31 3.045 ;
        RECT 2.49 2.835 2.505 3.045 ;
        RECT 3.735 2.835 4.23 3.045 ;
        RECT 4.41 2.835 4.425 3.045 ;
        RECT 0.39 3.045 0.57 3.16 ;
      LAYER Metal2 ;
        RECT 1.34 0.685 1.54 2.255 ;
        RECT 3.26 0.685 3.46 2.255 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.8 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.8 0.22 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.39 0.22 0.57 1.1 ;
        RECT 2.31 0.22 2.49 1.1 ;
        RECT 4.23 0.22 4.41 1.1 ;
        RECT 1.35 2.56 1.53 3.56 ;
        RECT 3.27 2.56 3.45 3.56 ;
  END
END nutile_inv_4

MACRO nutile_nand2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN nutile_nand2_1 0 0 ;
  SIZE 2.88 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2236 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.83 1.155 2.01 1.81 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2236 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.87 1.155 1.05 1.81 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.31 0.6 2.49 1.2 ;
        RECT 1.335 0.735 2.31 0.945 ;
        RECT 2.49 0.735 2.505 0.945 ;
        RECT 1.335 0.945 1.545 1.995 ;
        RECT 0.855 1.995 1.815 2.205 ;
        RECT 1.815 1.995 2.025 2.835 ;
        RECT 0.855 2.205 1.065 2.835 ;
        RECT 0.39 2.56 0.57 2.835 ;
        RECT 2.31 2.56 2.49 3.16 ;
        RECT 0.375 2.835 1.065 3.045 ;
        RECT 1.815 2.835 2.31 3.045 ;
        RECT 2.49 2.835 2.505 3.045 ;
        RECT 0.39 3.045 0.57 3.16 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 2.88 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.88 0.22 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.39 0.22 0.57 1.2 ;
        RECT 1.35 2.56 1.53 3.56 ;
  END
END nutile_nand2_1

MACRO nutile_nor2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN nutile_nor2_1 0 0 ;
  SIZE 2.88 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1976 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.83 1.97 2.01 2.625 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1976 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.87 1.97 1.05 2.625 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.39 0.5 0.57 0.735 ;
        RECT 2.31 0.5 2.49 1.1 ;
        RECT 0.375 0.735 0.855 0.945 ;
        RECT 0.855 0.735 1.065 1.575 ;
        RECT 1.815 0.735 2.31 0.945 ;
        RECT 2.49 0.735 2.505 0.945 ;
        RECT 0.39 0.945 0.57 1.1 ;
        RECT 1.815 0.945 2.025 1.785 ;
        RECT 0.855 1.575 1.815 1.785 ;
        RECT 1.335 1.785 1.545 2.835 ;
        RECT 2.31 2.56 2.49 3.16 ;
        RECT 1.335 2.835 2.31 3.045 ;
        RECT 2.49 2.835 2.505 3.045 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 2.88 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.88 0.22 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 1.35 0.22 1.53 1.1 ;
        RECT 0.39 2.56 0.57 3.56 ;
  END
END nutile_nor2_1

MACRO nutile_clkbuf_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN nutile_clkbuf_2 0 0 ;
  SIZE 3.84 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1300 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.87 1.97 1.05 2.625 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.31 0.5 2.49 0.735 ;
        RECT 2.255 0.735 2.545 0.945 ;
        RECT 2.31 0.945 2.49 1.1 ;
        RECT 2.31 2.56 2.49 2.835 ;
        RECT 2.255 2.835 2.545 3.045 ;
        RECT 2.31 3.045 2.49 3.16 ;
      LAYER Metal2 ;
        RECT 2.3 0.685 2.5 3.095 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.84 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.84 0.22 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 1.35 0.22 1.53 1.1 ;
        RECT 3.27 0.22 3.45 1.1 ;
        RECT 0.39 0.56 0.57 0.735 ;
        RECT 0.375 0.735 0.855 0.945 ;
        RECT 0.855 0.735 1.065 1.575 ;
        RECT 0.39 0.945 0.57 1.06 ;
        RECT 2.79 1.155 2.97 1.81 ;
        RECT 1.83 1.55 2.01 1.575 ;
        RECT 0.375 1.575 2.79 1.785 ;
        RECT 2.97 1.575 2.985 1.785 ;
        RECT 0.375 1.785 0.585 1.995 ;
        RECT 1.83 1.785 2.01 2.205 ;
        RECT 0.335 1.995 0.625 2.205 ;
        RECT 1.35 2.56 1.53 3.56 ;
        RECT 3.27 2.56 3.45 3.56 ;
        RECT 0.39 2.64 0.57 2.835 ;
        RECT 0.335 2.835 0.625 3.045 ;
        RECT 0.39 3.045 0.57 3.14 ;
      LAYER Metal2 ;
        RECT 0.38 1.945 0.58 3.095 ;
  END
END nutile_clkbuf_2

MACRO nutile_cgcpeff_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN nutile_cgcpeff_1 0 0 ;
  SIZE 29.76 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2288 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 9.03 0.57 9.21 0.735 ;
        RECT 9.015 0.735 9.745 0.945 ;
        RECT 9.03 0.945 9.21 1.07 ;
        RECT 19.055 1.155 19.345 1.365 ;
        RECT 19.11 1.365 19.29 1.575 ;
        RECT 19.095 1.575 19.305 2.415 ;
        RECT 21.99 2.39 22.17 3.045 ;
        RECT 19.095 2.415 21.99 2.625 ;
        RECT 22.17 2.415 22.185 2.625 ;
      LAYER Metal2 ;
        RECT 9.5 0.265 9.7 0.995 ;
        RECT 19.1 0.685 19.3 1.415 ;
      LAYER Metal3 ;
        RECT 9.445 0.74 19.355 0.94 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4628 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.27 0.62 3.45 0.735 ;
        RECT 5.19 0.62 5.37 1.22 ;
        RECT 3.215 0.735 3.505 0.945 ;
        RECT 4.655 0.735 5.19 0.945 ;
        RECT 5.37 0.735 5.385 0.945 ;
        RECT 18.095 0.735 18.385 0.945 ;
        RECT 3.27 0.945 3.45 1.22 ;
        RECT 18.15 0.945 18.33 1.39 ;
        RECT 6.63 1.155 6.81 1.81 ;
        RECT 10.47 1.155 10.65 1.575 ;
        RECT 6.095 1.575 6.63 1.785 ;
        RECT 6.81 1.575 6.825 1.785 ;
        RECT 10.415 1.575 16.945 1.785 ;
        RECT 10.47 1.785 10.65 1.81 ;
      LAYER Metal2 ;
        RECT 3.26 0.265 3.46 0.995 ;
        RECT 4.7 0.265 4.9 0.995 ;
        RECT 6.14 0.265 6.34 1.835 ;
        RECT 18.14 0.685 18.34 1.415 ;
        RECT 10.46 1.105 10.66 1.835 ;
        RECT 16.7 1.105 16.9 1.835 ;
      LAYER Metal3 ;
        RECT 3.205 0.32 6.395 0.52 ;
        RECT 6.085 1.16 10.715 1.36 ;
        RECT 16.645 1.16 18.395 1.36 ;
    END
  END CLK
  PIN ENABLE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1170 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 17.19 1.13 17.37 1.785 ;
    END
  END ENABLE
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 23.43 0.57 23.61 0.735 ;
        RECT 23.375 0.735 23.665 0.945 ;
        RECT 23.43 0.945 23.61 1.07 ;
        RECT 23.43 2.54 23.61 2.835 ;
        RECT 23.375 2.835 23.665 3.045 ;
        RECT 23.43 3.045 23.61 3.14 ;
      LAYER Metal2 ;
        RECT 23.42 0.685 23.62 3.095 ;
    END
  END Q
  PIN QN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 25.35 0.535 25.53 0.735 ;
        RECT 25.295 0.735 25.585 0.945 ;
        RECT 25.35 0.945 25.53 1.035 ;
        RECT 25.35 2.65 25.53 2.835 ;
        RECT 25.295 2.835 25.585 3.045 ;
        RECT 25.35 3.045 25.53 3.15 ;
      LAYER Metal2 ;
        RECT 25.34 0.685 25.54 3.095 ;
    END
  END QN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 29.76 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 29.76 0.22 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 12.87 0.22 13.05 0.76 ;
        RECT 16.71 0.22 16.89 0.76 ;
        RECT 18.63 0.22 18.81 1.22 ;
        RECT 22.47 0.22 22.65 1.22 ;
        RECT 24.39 0.22 24.57 0.83 ;
        RECT 26.31 0.22 26.49 0.83 ;
        RECT 28.23 0.22 28.41 0.91 ;
        RECT 11.91 0.5 12.09 0.735 ;
        RECT 13.83 0.5 14.01 1 ;
        RECT 14.79 0.5 14.97 1 ;
        RECT 15.75 0.5 15.93 1 ;
        RECT 17.67 0.5 17.85 0.735 ;
        RECT 8.07 0.57 8.25 0.735 ;
        RECT 27.27 0.57 27.45 1.07 ;
        RECT 0.39 0.62 0.57 0.735 ;
        RECT 1.35 0.62 1.53 0.735 ;
        RECT 2.31 0.62 2.49 0.735 ;
        RECT 4.23 0.62 4.41 1.22 ;
        RECT 6.15 0.62 6.33 1.22 ;
        RECT 7.11 0.62 7.29 0.735 ;
        RECT 9.99 0.62 10.17 0.735 ;
        RECT 10.95 0.62 11.13 0.735 ;
        RECT 19.59 0.62 19.77 0.735 ;
        RECT 20.55 0.62 20.73 1.22 ;
        RECT 21.51 0.62 21.69 1.22 ;
        RECT 29.19 0.65 29.37 1.15 ;
        RECT 0.375 0.735 1.065 0.945 ;
        RECT 1.335 0.735 2.025 0.945 ;
        RECT 2.255 0.735 2.545 0.945 ;
        RECT 3.735 0.735 4.23 0.945 ;
        RECT 4.41 0.735 4.425 0.945 ;
        RECT 5.655 0.735 6.15 0.945 ;
        RECT 6.33 0.735 6.865 0.945 ;
        RECT 7.055 0.735 7.345 0.945 ;
        RECT 8.055 0.735 8.785 0.945 ;
        RECT 9.935 0.735 10.225 0.945 ;
        RECT 10.935 0.735 11.415 0.945 ;
        RECT 11.415 0.735 11.625 1.155 ;
        RECT 11.895 0.735 12.625 0.945 ;
        RECT 13.335 0.735 13.83 0.945 ;
        RECT 14.01 0.735 14.065 0.945 ;
        RECT 14.295 0.735 14.79 0.945 ;
        RECT 14.97 0.735 14.985 0.945 ;
        RECT 15.215 0.735 15.75 0.945 ;
        RECT 15.93 0.735 15.945 0.945 ;
        RECT 17.615 0.735 17.905 0.945 ;
        RECT 19.535 0.735 19.825 0.945 ;
        RECT 20.015 0.735 20.55 0.945 ;
        RECT 20.73 0.735 20.745 0.945 ;
        RECT 20.975 0.735 21.51 0.945 ;
        RECT 21.69 0.735 21.705 0.945 ;
        RECT 26.775 0.735 27.27 0.945 ;
        RECT 27.45 0.735 27.465 0.945 ;
        RECT 27.695 0.735 27.985 0.945 ;
        RECT 28.655 0.735 29.19 0.945 ;
        RECT 29.37 0.735 29.385 0.945 ;
        RECT 0.39 0.945 0.57 1.22 ;
        RECT 0.855 0.945 1.065 1.785 ;
        RECT 1.35 0.945 1.53 1.22 ;
        RECT 1.815 0.945 2.025 1.575 ;
        RECT 2.31 0.945 2.49 1.22 ;
        RECT 3.735 0.945 3.945 1.575 ;
        RECT 5.655 0.945 5.865 1.785 ;
        RECT 7.11 0.945 7.29 1.22 ;
        RECT 8.07 0.945 8.25 1.07 ;
        RECT 9.99 0.945 10.17 1.22 ;
        RECT 10.95 0.945 11.13 1.22 ;
        RECT 11.91 0.945 12.09 1 ;
        RECT 13.335 0.945 13.545 1.365 ;
        RECT 14.295 0.945 14.505 1.155 ;
        RECT 17.67 0.945 17.85 1 ;
        RECT 19.59 0.945 19.77 1.22 ;
        RECT 26.775 0.945 26.985 1.155 ;
        RECT 27.735 0.945 27.945 1.365 ;
        RECT 2.79 1.13 2.97 1.575 ;
        RECT 8.55 1.13 8.73 1.575 ;
        RECT 9.51 1.13 9.69 1.575 ;
        RECT 22.95 1.13 23.13 1.575 ;
        RECT 23.91 1.13 24.09 1.575 ;
        RECT 11.375 1.155 11.665 1.365 ;
        RECT 12.815 1.155 13.335 1.365 ;
        RECT 14.255 1.155 14.545 1.365 ;
        RECT 20.07 1.155 20.25 1.575 ;
        RECT 21.03 1.155 21.21 1.575 ;
        RECT 25.815 1.155 27.025 1.365 ;
        RECT 27.945 1.155 28.905 1.365 ;
        RECT 25.815 1.365 26.025 1.785 ;
        RECT 28.71 1.365 28.89 1.81 ;
        RECT 7.59 1.55 7.77 1.995 ;
        RECT 27.75 1.55 27.93 1.995 ;
        RECT 1.065 1.575 1.335 1.785 ;
        RECT 1.335 1.575 1.545 1.995 ;
        RECT 1.815 1.575 3.025 1.785 ;
        RECT 3.255 1.575 3.465 2.625 ;
        RECT 3.465 1.575 5.655 1.785 ;
        RECT 8.015 1.575 9.705 1.785 ;
        RECT 20.055 1.575 25.815 1.785 ;
        RECT 20.07 1.785 20.25 1.81 ;
        RECT 21.03 1.785 21.21 1.81 ;
        RECT 0.87 1.97 1.05 2.415 ;
        RECT 3.75 1.97 3.93 1.995 ;
        RECT 5.67 1.97 5.85 1.995 ;
        RECT 11.43 1.97 11.61 1.995 ;
        RECT 14.31 1.97 14.49 2.625 ;
        RECT 15.27 1.97 15.45 1.995 ;
        RECT 24.87 1.97 25.05 1.995 ;
        RECT 25.83 1.97 26.01 1.995 ;
        RECT 26.79 1.97 26.97 1.995 ;
        RECT 1.335 1.995 2.545 2.205 ;
        RECT 3.735 1.995 4.695 2.205 ;
        RECT 4.695 1.995 4.905 2.415 ;
        RECT 5.655 1.995 7.345 2.205 ;
        RECT 7.535 1.995 14.31 2.205 ;
        RECT 14.49 1.995 14.505 2.205 ;
        RECT 15.255 1.995 18.135 2.205 ;
        RECT 18.135 1.995 18.345 2.625 ;
        RECT 19.535 1.995 27.945 2.205 ;
        RECT 3.75 2.205 3.93 2.625 ;
        RECT 5.67 2.205 5.85 2.415 ;
        RECT 9.495 2.205 9.705 2.835 ;
        RECT 11.43 2.205 11.61 2.625 ;
        RECT 15.27 2.205 15.45 2.625 ;
        RECT 24.87 2.205 25.05 2.625 ;
        RECT 25.83 2.205 26.01 2.625 ;
        RECT 26.79 2.205 26.97 2.625 ;
        RECT 1.83 2.39 2.01 2.835 ;
        RECT 12.39 2.39 12.57 2.835 ;
        RECT 13.35 2.39 13.53 3.045 ;
        RECT 16.23 2.39 16.41 2.415 ;
        RECT 0.855 2.415 1.83 2.625 ;
        RECT 2.01 2.415 2.025 2.625 ;
        RECT 2.775 2.415 3.255 2.625 ;
        RECT 4.695 2.415 5.865 2.625 ;
        RECT 6.575 2.415 7.575 2.625 ;
        RECT 7.575 2.415 7.785 2.835 ;
        RECT 13.295 2.415 13.35 2.625 ;
        RECT 13.53 2.415 13.585 2.625 ;
        RECT 16.175 2.415 16.465 2.625 ;
        RECT 17.615 2.415 17.905 2.625 ;
        RECT 18.345 2.415 18.865 2.625 ;
        RECT 28.655 2.415 28.945 2.625 ;
        RECT 10.95 2.54 11.13 3.56 ;
        RECT 11.91 2.54 12.09 3.14 ;
        RECT 13.83 2.54 14.01 3.56 ;
        RECT 14.79 2.54 14.97 3.14 ;
        RECT 22.47 2.54 22.65 3.56 ;
        RECT 24.39 2.54 24.57 3.56 ;
        RECT 26.31 2.54 26.49 3.56 ;
        RECT 27.27 2.54 27.45 3.14 ;
        RECT 28.23 2.54 28.41 3.56 ;
        RECT 2.775 2.625 2.985 3.045 ;
        RECT 4.71 2.625 4.89 3.045 ;
        RECT 16.23 2.625 16.41 2.835 ;
        RECT 17.655 2.625 17.865 3.045 ;
        RECT 28.695 2.625 28.905 2.835 ;
        RECT 9.99 2.63 10.17 3.13 ;
        RECT 16.71 2.63 16.89 2.835 ;
        RECT 29.19 2.63 29.37 3.13 ;
        RECT 2.31 2.705 2.49 2.835 ;
        RECT 8.07 2.705 8.25 3.205 ;
        RECT 4.23 2.78 4.41 3.28 ;
        RECT 6.15 2.78 6.33 2.835 ;
        RECT 12.87 2.78 13.05 3.28 ;
        RECT 15.75 2.78 15.93 3.28 ;
        RECT 1.815 2.835 2.775 3.045 ;
        RECT 3.695 2.835 4.23 3.045 ;
        RECT 4.41 2.835 4.425 3.045 ;
        RECT 6.095 2.835 6.385 3.045 ;
        RECT 7.575 2.835 8.07 3.045 ;
        RECT 8.25 2.835 8.265 3.045 ;
        RECT 9.495 2.835 9.99 3.045 ;
        RECT 10.17 2.835 10.185 3.045 ;
        RECT 11.375 2.835 11.91 3.045 ;
        RECT 12.09 2.835 12.105 3.045 ;
        RECT 12.375 2.835 12.87 3.045 ;
        RECT 13.05 2.835 13.105 3.045 ;
        RECT 14.255 2.835 14.79 3.045 ;
        RECT 14.97 2.835 14.985 3.045 ;
        RECT 15.215 2.835 15.75 3.045 ;
        RECT 15.93 2.835 15.945 3.045 ;
        RECT 16.215 2.835 17.655 3.045 ;
        RECT 26.735 2.835 27.27 3.045 ;
        RECT 27.45 2.835 27.465 3.045 ;
        RECT 28.695 2.835 29.19 3.045 ;
        RECT 29.37 2.835 29.385 3.045 ;
        RECT 18.63 2.87 18.81 3.56 ;
        RECT 3.27 2.945 3.45 3.56 ;
        RECT 7.11 2.945 7.29 3.56 ;
        RECT 5.19 3.02 5.37 3.56 ;
        RECT 2.31 3.045 2.49 3.205 ;
        RECT 6.15 3.045 6.33 3.28 ;
        RECT 16.71 3.045 16.89 3.13 ;
      LAYER Metal2 ;
        RECT 8.54 0.265 8.74 0.995 ;
        RECT 9.98 0.265 10.18 0.995 ;
        RECT 13.82 0.265 14.02 0.995 ;
        RECT 27.74 0.265 27.94 0.995 ;
        RECT 2.3 0.685 2.5 2.255 ;
        RECT 6.62 0.685 6.82 2.675 ;
        RECT 7.1 0.685 7.3 2.255 ;
        RECT 12.38 0.685 12.58 1.415 ;
        RECT 15.26 0.685 15.46 1.415 ;
        RECT 17.66 0.685 17.86 2.675 ;
        RECT 19.58 0.685 19.78 1.415 ;
        RECT 20.06 0.685 20.26 1.835 ;
        RECT 21.02 0.685 21.22 1.415 ;
        RECT 28.7 0.685 28.9 2.675 ;
        RECT 11.42 1.105 11.62 3.095 ;
        RECT 12.86 1.105 13.06 3.095 ;
        RECT 14.3 1.105 14.5 3.095 ;
        RECT 26.78 1.105 26.98 3.095 ;
        RECT 2.78 1.525 2.98 2.255 ;
        RECT 8.06 1.525 8.26 2.255 ;
        RECT 20.54 1.525 20.74 3.095 ;
        RECT 3.74 1.945 3.94 3.095 ;
        RECT 7.58 1.945 7.78 2.675 ;
        RECT 19.58 1.945 19.78 2.675 ;
        RECT 13.34 2.365 13.54 3.095 ;
        RECT 16.22 2.365 16.42 3.095 ;
        RECT 18.62 2.365 18.82 3.095 ;
        RECT 6.14 2.785 6.34 3.515 ;
        RECT 15.26 2.785 15.46 3.515 ;
      LAYER Metal3 ;
        RECT 8.485 0.32 10.235 0.52 ;
        RECT 13.765 0.32 27.995 0.52 ;
        RECT 12.325 1.16 15.515 1.36 ;
        RECT 19.525 1.16 21.275 1.36 ;
        RECT 2.245 1.58 20.315 1.78 ;
        RECT 2.725 2 3.995 2.2 ;
        RECT 7.045 2 28.955 2.2 ;
        RECT 3.685 2.42 7.835 2.62 ;
        RECT 11.365 2.42 19.835 2.62 ;
        RECT 13.285 2.84 16.475 3.04 ;
        RECT 18.565 2.84 20.795 3.04 ;
        RECT 6.085 3.26 15.515 3.46 ;
  END
END nutile_cgcpeff_1

END LIBRARY
