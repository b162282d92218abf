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
      LAYER Via1 ;
        RECT 1.345 0.745 1.535 0.935 ;
        RECT 1.345 2.845 1.535 3.035 ;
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
        RECT 0.87 1.155 1.05 1.575 ;
        RECT 1.83 1.155 2.01 1.81 ;
        RECT 0.855 1.575 1.83 1.785 ;
        RECT 2.01 1.575 2.025 1.785 ;
        RECT 0.87 1.785 1.05 1.81 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.39 0.5 0.57 0.735 ;
        RECT 2.31 0.5 2.49 0.735 ;
        RECT 0.335 0.735 0.625 0.945 ;
        RECT 2.255 0.735 2.545 0.945 ;
        RECT 0.39 0.945 0.57 1.1 ;
        RECT 2.31 0.945 2.49 1.1 ;
        RECT 0.335 1.575 0.625 1.785 ;
        RECT 2.255 1.575 2.545 1.785 ;
        RECT 0.375 1.785 0.585 1.995 ;
        RECT 2.295 1.785 2.505 2.205 ;
        RECT 0.375 1.995 2.295 2.205 ;
        RECT 0.855 2.205 1.065 2.835 ;
        RECT 1.815 2.205 2.025 2.835 ;
        RECT 0.39 2.56 0.57 2.835 ;
        RECT 2.31 2.56 2.49 3.16 ;
        RECT 0.375 2.835 1.065 3.045 ;
        RECT 1.815 2.835 2.31 3.045 ;
        RECT 2.49 2.835 2.505 3.045 ;
        RECT 0.39 3.045 0.57 3.16 ;
      LAYER Via1 ;
        RECT 0.385 0.745 0.575 0.935 ;
        RECT 2.305 0.745 2.495 0.935 ;
        RECT 0.385 1.585 0.575 1.775 ;
        RECT 2.305 1.585 2.495 1.775 ;
      LAYER Metal2 ;
        RECT 0.38 0.685 0.58 1.835 ;
        RECT 2.3 0.685 2.5 1.835 ;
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
        RECT 2.775 2.205 2.985 2.835 ;
        RECT 0.39 2.56 0.57 2.835 ;
        RECT 2.31 2.56 2.49 2.835 ;
        RECT 4.23 2.56 4.41 3.16 ;
        RECT 0.375 2.835 1.065 3.045 ;
        RECT 2.295 2.835 2.985 3.045 ;
        RECT 3.735 2.835 4.23 3.045 ;
        RECT 4.41 2.835 4.425 3.045 ;
        RECT 0.39 3.045 0.57 3.16 ;
        RECT 2.31 3.045 2.49 3.16 ;
      LAYER Via1 ;
        RECT 1.345 0.745 1.535 0.935 ;
        RECT 3.265 0.745 3.455 0.935 ;
        RECT 1.345 2.005 1.535 2.195 ;
        RECT 3.265 2.005 3.455 2.195 ;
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
        RECT 0.87 0.735 1.05 1.39 ;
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
      LAYER Via1 ;
        RECT 2.305 0.745 2.495 0.935 ;
        RECT 2.305 2.845 2.495 3.035 ;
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
        RECT 0.335 0.735 0.625 0.945 ;
        RECT 0.39 0.945 0.57 1.06 ;
        RECT 2.79 1.155 2.97 1.81 ;
        RECT 1.83 1.55 2.01 1.575 ;
        RECT 0.335 1.575 2.79 1.785 ;
        RECT 2.97 1.575 2.985 1.785 ;
        RECT 0.855 1.785 1.065 2.835 ;
        RECT 1.83 1.785 2.01 2.205 ;
        RECT 1.35 2.56 1.53 3.56 ;
        RECT 3.27 2.56 3.45 3.56 ;
        RECT 0.39 2.64 0.57 2.835 ;
        RECT 0.375 2.835 1.065 3.045 ;
        RECT 0.39 3.045 0.57 3.14 ;
      LAYER Via1 ;
        RECT 0.385 0.745 0.575 0.935 ;
        RECT 0.385 1.585 0.575 1.775 ;
      LAYER Metal2 ;
        RECT 0.38 0.685 0.58 1.835 ;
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
        RECT 19.11 2.39 19.29 2.835 ;
        RECT 21.99 2.39 22.17 2.835 ;
        RECT 18.575 2.415 19.11 2.625 ;
        RECT 19.29 2.415 19.305 2.625 ;
        RECT 19.095 2.835 22.185 3.045 ;
      LAYER Via1 ;
        RECT 9.505 0.745 9.695 0.935 ;
        RECT 18.625 2.425 18.815 2.615 ;
      LAYER Metal2 ;
        RECT 9.5 0.685 9.7 1.415 ;
        RECT 18.62 1.105 18.82 2.675 ;
      LAYER Via2 ;
        RECT 9.505 1.165 9.695 1.355 ;
        RECT 18.625 1.165 18.815 1.355 ;
      LAYER Metal3 ;
        RECT 9.445 1.16 18.875 1.36 ;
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
        RECT 6.575 0.735 6.865 0.945 ;
        RECT 3.27 0.945 3.45 1.22 ;
        RECT 6.615 0.945 6.825 1.365 ;
        RECT 10.415 1.155 10.705 1.365 ;
        RECT 6.63 1.365 6.81 1.81 ;
        RECT 10.47 1.365 10.65 1.81 ;
        RECT 18.15 1.97 18.33 2.415 ;
        RECT 18.095 2.415 18.385 2.625 ;
      LAYER Via1 ;
        RECT 3.265 0.745 3.455 0.935 ;
        RECT 4.705 0.745 4.895 0.935 ;
        RECT 6.625 0.745 6.815 0.935 ;
        RECT 10.465 1.165 10.655 1.355 ;
        RECT 18.145 2.425 18.335 2.615 ;
      LAYER Metal2 ;
        RECT 3.26 0.685 3.46 1.415 ;
        RECT 4.7 0.685 4.9 1.415 ;
        RECT 6.62 0.685 6.82 1.415 ;
        RECT 10.46 1.105 10.66 3.095 ;
        RECT 18.14 2.365 18.34 3.095 ;
      LAYER Via2 ;
        RECT 3.265 1.165 3.455 1.355 ;
        RECT 4.705 1.165 4.895 1.355 ;
        RECT 6.625 1.165 6.815 1.355 ;
        RECT 10.465 1.585 10.655 1.775 ;
        RECT 10.465 2.845 10.655 3.035 ;
        RECT 18.145 2.845 18.335 3.035 ;
      LAYER Metal3 ;
        RECT 3.205 1.16 8.795 1.36 ;
        RECT 8.54 1.36 8.74 1.58 ;
        RECT 8.485 1.58 10.715 1.78 ;
        RECT 10.405 2.84 10.715 3.04 ;
        RECT 18.085 2.84 18.395 3.04 ;
        RECT 10.46 3.04 10.66 3.26 ;
        RECT 18.14 3.04 18.34 3.26 ;
        RECT 10.405 3.26 18.395 3.46 ;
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
      LAYER Via1 ;
        RECT 23.425 0.745 23.615 0.935 ;
        RECT 23.425 2.845 23.615 3.035 ;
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
      LAYER Via1 ;
        RECT 25.345 0.745 25.535 0.935 ;
        RECT 25.345 2.845 25.535 3.035 ;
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
        RECT 14.79 0.5 14.97 0.735 ;
        RECT 15.75 0.5 15.93 1 ;
        RECT 17.67 0.5 17.85 0.735 ;
        RECT 8.07 0.57 8.25 0.735 ;
        RECT 27.27 0.57 27.45 0.735 ;
        RECT 0.39 0.62 0.57 0.735 ;
        RECT 1.35 0.62 1.53 1.22 ;
        RECT 2.31 0.62 2.49 0.735 ;
        RECT 4.23 0.62 4.41 1.22 ;
        RECT 6.15 0.62 6.33 1.22 ;
        RECT 7.11 0.62 7.29 0.735 ;
        RECT 9.99 0.62 10.17 0.735 ;
        RECT 10.95 0.62 11.13 0.735 ;
        RECT 19.59 0.62 19.77 0.735 ;
        RECT 20.55 0.62 20.73 0.735 ;
        RECT 21.51 0.62 21.69 1.22 ;
        RECT 29.19 0.65 29.37 1.15 ;
        RECT 0.335 0.735 0.625 0.945 ;
        RECT 0.855 0.735 1.35 0.945 ;
        RECT 1.53 0.735 1.545 0.945 ;
        RECT 2.255 0.735 2.545 0.945 ;
        RECT 3.695 0.735 4.23 0.945 ;
        RECT 4.41 0.735 4.425 0.945 ;
        RECT 5.655 0.735 6.15 0.945 ;
        RECT 6.33 0.735 6.345 0.945 ;
        RECT 7.055 0.735 7.345 0.945 ;
        RECT 8.015 0.735 8.305 0.945 ;
        RECT 8.495 0.735 8.785 0.945 ;
        RECT 9.935 0.735 10.225 0.945 ;
        RECT 10.935 0.735 11.415 0.945 ;
        RECT 11.415 0.735 11.625 1.155 ;
        RECT 11.895 0.735 12.585 0.945 ;
        RECT 13.335 0.735 13.83 0.945 ;
        RECT 14.01 0.735 14.545 0.945 ;
        RECT 14.735 0.735 15.025 0.945 ;
        RECT 15.215 0.735 15.75 0.945 ;
        RECT 15.93 0.735 15.945 0.945 ;
        RECT 17.615 0.735 17.905 0.945 ;
        RECT 19.535 0.735 19.825 0.945 ;
        RECT 20.495 0.735 20.785 0.945 ;
        RECT 20.975 0.735 21.51 0.945 ;
        RECT 21.69 0.735 21.705 0.945 ;
        RECT 22.95 0.735 23.13 1.155 ;
        RECT 23.91 0.735 24.09 1.155 ;
        RECT 26.79 0.735 26.97 1.155 ;
        RECT 27.215 0.735 27.505 0.945 ;
        RECT 28.655 0.735 29.19 0.945 ;
        RECT 29.37 0.735 29.385 0.945 ;
        RECT 0.39 0.945 0.57 1.22 ;
        RECT 0.855 0.945 1.065 1.785 ;
        RECT 2.31 0.945 2.49 1.22 ;
        RECT 5.655 0.945 5.865 1.995 ;
        RECT 7.11 0.945 7.29 1.22 ;
        RECT 8.07 0.945 8.25 1.07 ;
        RECT 8.55 0.945 8.73 1.39 ;
        RECT 9.99 0.945 10.17 1.22 ;
        RECT 10.95 0.945 11.13 1.22 ;
        RECT 11.91 0.945 12.09 1 ;
        RECT 12.375 0.945 12.585 1.365 ;
        RECT 13.335 0.945 13.545 1.155 ;
        RECT 14.79 0.945 14.97 1 ;
        RECT 17.67 0.945 17.85 1 ;
        RECT 19.59 0.945 19.77 1.22 ;
        RECT 20.55 0.945 20.73 1.22 ;
        RECT 27.27 0.945 27.45 1.07 ;
        RECT 14.31 1.13 14.49 1.575 ;
        RECT 15.27 1.13 15.45 1.575 ;
        RECT 27.75 1.13 27.93 1.575 ;
        RECT 3.75 1.155 3.93 1.575 ;
        RECT 11.375 1.155 11.665 1.365 ;
        RECT 12.585 1.155 13.105 1.365 ;
        RECT 13.295 1.155 13.585 1.365 ;
        RECT 22.895 1.155 23.185 1.365 ;
        RECT 23.895 1.155 25.105 1.365 ;
        RECT 25.775 1.155 26.775 1.365 ;
        RECT 26.775 1.155 26.985 1.575 ;
        RECT 22.95 1.365 23.13 1.39 ;
        RECT 23.91 1.365 24.09 1.39 ;
        RECT 2.79 1.55 2.97 1.995 ;
        RECT 7.59 1.55 7.77 1.995 ;
        RECT 11.43 1.55 11.61 1.575 ;
        RECT 20.07 1.55 20.25 1.995 ;
        RECT 28.71 1.55 28.89 1.995 ;
        RECT 1.065 1.575 1.335 1.785 ;
        RECT 1.335 1.575 1.545 1.995 ;
        RECT 3.735 1.575 4.465 1.785 ;
        RECT 8.015 1.575 10.225 1.785 ;
        RECT 11.415 1.575 14.505 1.785 ;
        RECT 15.255 1.575 16.945 1.785 ;
        RECT 26.775 1.575 27.945 1.785 ;
        RECT 3.75 1.785 3.93 1.81 ;
        RECT 11.43 1.785 11.61 1.995 ;
        RECT 0.87 1.97 1.05 2.415 ;
        RECT 9.51 1.97 9.69 2.415 ;
        RECT 13.35 1.97 13.53 1.995 ;
        RECT 21.03 1.97 21.21 2.625 ;
        RECT 1.335 1.995 3.025 2.205 ;
        RECT 3.255 1.995 6.615 2.205 ;
        RECT 6.615 1.995 6.825 2.415 ;
        RECT 7.535 1.995 8.535 2.205 ;
        RECT 8.535 1.995 8.745 2.835 ;
        RECT 10.455 1.995 10.665 3.045 ;
        RECT 10.665 1.995 11.625 2.205 ;
        RECT 13.335 1.995 16.215 2.205 ;
        RECT 16.215 1.995 16.425 2.625 ;
        RECT 20.015 1.995 21.03 2.205 ;
        RECT 21.21 1.995 21.745 2.205 ;
        RECT 28.175 1.995 28.905 2.205 ;
        RECT 3.255 2.205 3.465 2.625 ;
        RECT 13.35 2.205 13.53 2.625 ;
        RECT 1.83 2.39 2.01 2.835 ;
        RECT 4.71 2.39 4.89 2.415 ;
        RECT 5.67 2.39 5.85 2.835 ;
        RECT 12.39 2.39 12.57 2.835 ;
        RECT 24.87 2.39 25.05 2.835 ;
        RECT 25.83 2.39 26.01 2.835 ;
        RECT 0.855 2.415 1.83 2.625 ;
        RECT 2.01 2.415 2.025 2.625 ;
        RECT 2.775 2.415 3.255 2.625 ;
        RECT 4.695 2.415 5.67 2.625 ;
        RECT 5.85 2.415 5.865 2.625 ;
        RECT 6.615 2.415 7.575 2.625 ;
        RECT 7.575 2.415 7.785 2.835 ;
        RECT 8.975 2.415 9.705 2.625 ;
        RECT 17.615 2.415 17.905 2.625 ;
        RECT 28.655 2.415 28.945 2.625 ;
        RECT 10.95 2.54 11.13 3.56 ;
        RECT 11.91 2.54 12.09 3.14 ;
        RECT 13.83 2.54 14.01 3.56 ;
        RECT 14.79 2.54 14.97 2.835 ;
        RECT 22.47 2.54 22.65 3.56 ;
        RECT 24.39 2.54 24.57 3.56 ;
        RECT 26.31 2.54 26.49 3.56 ;
        RECT 27.27 2.54 27.45 2.835 ;
        RECT 28.23 2.54 28.41 3.56 ;
        RECT 2.775 2.625 2.985 3.045 ;
        RECT 4.71 2.625 4.89 3.045 ;
        RECT 16.23 2.625 16.41 2.835 ;
        RECT 17.655 2.625 17.865 3.045 ;
        RECT 28.695 2.625 28.905 2.835 ;
        RECT 9.99 2.63 10.17 2.835 ;
        RECT 16.71 2.63 16.89 2.835 ;
        RECT 29.19 2.63 29.37 3.13 ;
        RECT 2.31 2.705 2.49 2.835 ;
        RECT 8.07 2.705 8.25 3.205 ;
        RECT 4.23 2.78 4.41 2.835 ;
        RECT 6.15 2.78 6.33 2.835 ;
        RECT 12.87 2.78 13.05 3.28 ;
        RECT 15.75 2.78 15.93 3.28 ;
        RECT 1.815 2.835 2.775 3.045 ;
        RECT 4.175 2.835 4.465 3.045 ;
        RECT 5.615 2.835 5.905 3.045 ;
        RECT 6.135 2.835 6.865 3.045 ;
        RECT 7.575 2.835 8.07 3.045 ;
        RECT 8.25 2.835 8.265 3.045 ;
        RECT 8.535 2.835 10.455 3.045 ;
        RECT 11.375 2.835 11.91 3.045 ;
        RECT 12.09 2.835 12.145 3.045 ;
        RECT 12.375 2.835 12.87 3.045 ;
        RECT 13.05 2.835 13.585 3.045 ;
        RECT 14.735 2.835 15.025 3.045 ;
        RECT 15.215 2.835 15.75 3.045 ;
        RECT 15.93 2.835 15.945 3.045 ;
        RECT 16.215 2.835 17.655 3.045 ;
        RECT 24.815 2.835 25.105 3.045 ;
        RECT 25.775 2.835 26.065 3.045 ;
        RECT 27.215 2.835 27.505 3.045 ;
        RECT 28.695 2.835 29.19 3.045 ;
        RECT 29.37 2.835 29.385 3.045 ;
        RECT 18.63 2.87 18.81 3.56 ;
        RECT 3.27 2.945 3.45 3.56 ;
        RECT 7.11 2.945 7.29 3.56 ;
        RECT 5.19 3.02 5.37 3.56 ;
        RECT 2.31 3.045 2.49 3.205 ;
        RECT 4.23 3.045 4.41 3.28 ;
        RECT 6.15 3.045 6.33 3.28 ;
        RECT 9.99 3.045 10.17 3.13 ;
        RECT 14.79 3.045 14.97 3.14 ;
        RECT 16.71 3.045 16.89 3.13 ;
        RECT 27.27 3.045 27.45 3.14 ;
      LAYER Via1 ;
        RECT 0.385 0.745 0.575 0.935 ;
        RECT 2.305 0.745 2.495 0.935 ;
        RECT 3.745 0.745 3.935 0.935 ;
        RECT 7.105 0.745 7.295 0.935 ;
        RECT 8.065 0.745 8.255 0.935 ;
        RECT 8.545 0.745 8.735 0.935 ;
        RECT 9.985 0.745 10.175 0.935 ;
        RECT 14.305 0.745 14.495 0.935 ;
        RECT 14.785 0.745 14.975 0.935 ;
        RECT 15.265 0.745 15.455 0.935 ;
        RECT 17.665 0.745 17.855 0.935 ;
        RECT 19.585 0.745 19.775 0.935 ;
        RECT 20.545 0.745 20.735 0.935 ;
        RECT 21.025 0.745 21.215 0.935 ;
        RECT 27.265 0.745 27.455 0.935 ;
        RECT 28.705 0.745 28.895 0.935 ;
        RECT 11.425 1.165 11.615 1.355 ;
        RECT 12.865 1.165 13.055 1.355 ;
        RECT 13.345 1.165 13.535 1.355 ;
        RECT 22.945 1.165 23.135 1.355 ;
        RECT 24.865 1.165 25.055 1.355 ;
        RECT 25.825 1.165 26.015 1.355 ;
        RECT 4.225 1.585 4.415 1.775 ;
        RECT 8.065 1.585 8.255 1.775 ;
        RECT 9.985 1.585 10.175 1.775 ;
        RECT 16.705 1.585 16.895 1.775 ;
        RECT 2.785 2.005 2.975 2.195 ;
        RECT 3.745 2.005 3.935 2.195 ;
        RECT 7.585 2.005 7.775 2.195 ;
        RECT 20.065 2.005 20.255 2.195 ;
        RECT 21.505 2.005 21.695 2.195 ;
        RECT 28.225 2.005 28.415 2.195 ;
        RECT 9.025 2.425 9.215 2.615 ;
        RECT 17.665 2.425 17.855 2.615 ;
        RECT 28.705 2.425 28.895 2.615 ;
        RECT 4.225 2.845 4.415 3.035 ;
        RECT 5.665 2.845 5.855 3.035 ;
        RECT 6.625 2.845 6.815 3.035 ;
        RECT 11.425 2.845 11.615 3.035 ;
        RECT 11.905 2.845 12.095 3.035 ;
        RECT 13.345 2.845 13.535 3.035 ;
        RECT 14.785 2.845 14.975 3.035 ;
        RECT 15.265 2.845 15.455 3.035 ;
        RECT 24.865 2.845 25.055 3.035 ;
        RECT 25.825 2.845 26.015 3.035 ;
        RECT 27.265 2.845 27.455 3.035 ;
      LAYER Metal2 ;
        RECT 0.38 0.685 0.58 1.415 ;
        RECT 2.3 0.685 2.5 1.415 ;
        RECT 3.74 0.685 3.94 2.255 ;
        RECT 7.1 0.685 7.3 1.835 ;
        RECT 8.06 0.685 8.26 1.835 ;
        RECT 8.54 0.685 8.74 2.255 ;
        RECT 9.98 0.685 10.18 1.835 ;
        RECT 14.3 0.685 14.5 1.415 ;
        RECT 14.78 0.685 14.98 3.095 ;
        RECT 15.26 0.685 15.46 1.835 ;
        RECT 17.66 0.685 17.86 2.675 ;
        RECT 19.1 0.685 19.3 3.095 ;
        RECT 19.58 0.685 19.78 1.415 ;
        RECT 20.54 0.685 20.74 1.415 ;
        RECT 21.02 0.685 21.22 1.415 ;
        RECT 21.5 0.685 21.7 2.255 ;
        RECT 22.94 0.685 23.14 1.415 ;
        RECT 24.86 0.685 25.06 1.415 ;
        RECT 27.26 0.685 27.46 3.095 ;
        RECT 28.7 0.685 28.9 2.675 ;
        RECT 4.22 1.105 4.42 1.835 ;
        RECT 11.42 1.105 11.62 3.095 ;
        RECT 12.86 1.105 13.06 1.835 ;
        RECT 13.34 1.105 13.54 3.095 ;
        RECT 16.7 1.105 16.9 1.835 ;
        RECT 25.82 1.105 26.02 3.095 ;
        RECT 5.66 1.525 5.86 3.095 ;
        RECT 20.06 1.525 20.26 2.255 ;
        RECT 2.78 1.945 2.98 2.675 ;
        RECT 7.58 1.945 7.78 3.095 ;
        RECT 9.02 1.945 9.22 2.675 ;
        RECT 28.22 1.945 28.42 3.095 ;
        RECT 4.22 2.365 4.42 3.095 ;
        RECT 6.62 2.365 6.82 3.095 ;
        RECT 11.9 2.365 12.1 3.095 ;
        RECT 15.26 2.365 15.46 3.095 ;
        RECT 24.86 2.365 25.06 3.095 ;
      LAYER Via2 ;
        RECT 14.305 0.745 14.495 0.935 ;
        RECT 19.105 0.745 19.295 0.935 ;
        RECT 20.545 0.745 20.735 0.935 ;
        RECT 21.505 0.745 21.695 0.935 ;
        RECT 22.945 0.745 23.135 0.935 ;
        RECT 24.865 0.745 25.055 0.935 ;
        RECT 27.265 0.745 27.455 0.935 ;
        RECT 0.385 1.165 0.575 1.355 ;
        RECT 2.305 1.165 2.495 1.355 ;
        RECT 19.585 1.165 19.775 1.355 ;
        RECT 21.025 1.165 21.215 1.355 ;
        RECT 4.225 1.585 4.415 1.775 ;
        RECT 5.665 1.585 5.855 1.775 ;
        RECT 7.105 1.585 7.295 1.775 ;
        RECT 12.865 1.585 13.055 1.775 ;
        RECT 15.265 1.585 15.455 1.775 ;
        RECT 16.705 1.585 16.895 1.775 ;
        RECT 20.065 1.585 20.255 1.775 ;
        RECT 8.545 2.005 8.735 2.195 ;
        RECT 9.025 2.005 9.215 2.195 ;
        RECT 28.705 2.005 28.895 2.195 ;
        RECT 2.785 2.425 2.975 2.615 ;
        RECT 4.225 2.425 4.415 2.615 ;
        RECT 6.625 2.425 6.815 2.615 ;
        RECT 15.265 2.425 15.455 2.615 ;
        RECT 24.865 2.425 25.055 2.615 ;
        RECT 25.825 2.425 26.015 2.615 ;
        RECT 7.585 2.845 7.775 3.035 ;
        RECT 11.905 2.845 12.095 3.035 ;
        RECT 14.785 2.845 14.975 3.035 ;
        RECT 19.105 2.845 19.295 3.035 ;
        RECT 28.225 2.845 28.415 3.035 ;
      LAYER Metal3 ;
        RECT 12.325 0.32 20.795 0.52 ;
        RECT 12.38 0.52 12.58 0.74 ;
        RECT 20.54 0.52 20.74 0.74 ;
        RECT 2.245 0.74 12.635 0.94 ;
        RECT 14.245 0.74 19.355 0.94 ;
        RECT 20.485 0.74 20.795 0.94 ;
        RECT 21.445 0.74 27.515 0.94 ;
        RECT 2.3 0.94 2.5 1.16 ;
        RECT 0.325 1.16 2.555 1.36 ;
        RECT 19.525 1.16 21.275 1.36 ;
        RECT 4.165 1.58 7.355 1.78 ;
        RECT 12.805 1.58 15.515 1.78 ;
        RECT 16.645 1.58 20.315 1.78 ;
        RECT 7.1 1.78 7.3 2 ;
        RECT 7.045 2 28.955 2.2 ;
        RECT 2.725 2.42 5.915 2.62 ;
        RECT 6.565 2.42 15.515 2.62 ;
        RECT 16.165 2.42 26.075 2.62 ;
        RECT 5.66 2.62 5.86 2.84 ;
        RECT 16.22 2.62 16.42 2.84 ;
        RECT 5.605 2.84 7.835 3.04 ;
        RECT 11.845 2.84 16.475 3.04 ;
        RECT 19.045 2.84 28.475 3.04 ;
  END
END nutile_cgcpeff_1

END LIBRARY
