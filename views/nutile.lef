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
  SIZE 32.64 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2288 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 19.59 0.57 19.77 1.07 ;
        RECT 19.095 0.735 19.59 0.945 ;
        RECT 19.77 0.735 19.785 0.945 ;
        RECT 19.095 0.945 19.305 1.155 ;
        RECT 19.055 1.155 19.345 1.365 ;
        RECT 16.23 1.97 16.41 2.415 ;
        RECT 17.19 1.97 17.37 2.415 ;
        RECT 16.215 2.415 17.425 2.625 ;
      LAYER Via1 ;
        RECT 19.105 1.165 19.295 1.355 ;
        RECT 17.185 2.425 17.375 2.615 ;
      LAYER Metal2 ;
        RECT 19.1 1.105 19.3 2.255 ;
        RECT 17.18 1.945 17.38 2.675 ;
      LAYER Via2 ;
        RECT 17.185 2.005 17.375 2.195 ;
        RECT 19.105 2.005 19.295 2.195 ;
      LAYER Metal3 ;
        RECT 17.125 2 19.355 2.2 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4628 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 26.31 0.62 26.49 0.735 ;
        RECT 32.07 0.62 32.25 1.22 ;
        RECT 26.255 0.735 26.545 0.945 ;
        RECT 31.535 0.735 32.07 0.945 ;
        RECT 32.25 0.735 32.265 0.945 ;
        RECT 26.31 0.945 26.49 1.22 ;
        RECT 21.03 1.155 21.21 1.575 ;
        RECT 21.015 1.575 21.745 1.785 ;
        RECT 21.03 1.785 21.21 1.81 ;
        RECT 14.31 1.97 14.49 2.415 ;
        RECT 30.63 1.97 30.81 2.625 ;
        RECT 30.575 1.995 30.63 2.205 ;
        RECT 30.81 1.995 30.865 2.205 ;
        RECT 14.255 2.415 14.545 2.625 ;
      LAYER Via1 ;
        RECT 26.305 0.745 26.495 0.935 ;
        RECT 31.585 0.745 31.775 0.935 ;
        RECT 21.505 1.585 21.695 1.775 ;
        RECT 30.625 2.005 30.815 2.195 ;
        RECT 14.305 2.425 14.495 2.615 ;
      LAYER Metal2 ;
        RECT 26.3 0.685 26.5 1.415 ;
        RECT 31.58 0.685 31.78 1.415 ;
        RECT 21.5 1.105 21.7 3.095 ;
        RECT 30.62 1.105 30.82 2.255 ;
        RECT 14.3 2.365 14.5 3.095 ;
      LAYER Via2 ;
        RECT 21.505 1.165 21.695 1.355 ;
        RECT 26.305 1.165 26.495 1.355 ;
        RECT 30.625 1.165 30.815 1.355 ;
        RECT 31.585 1.165 31.775 1.355 ;
        RECT 14.305 2.845 14.495 3.035 ;
        RECT 21.505 2.845 21.695 3.035 ;
      LAYER Metal3 ;
        RECT 21.445 1.16 31.835 1.36 ;
        RECT 14.245 2.84 21.755 3.04 ;
    END
  END CLK
  PIN ENABLE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1560 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 15.27 1.13 15.45 1.785 ;
        RECT 28.71 1.13 28.89 1.785 ;
        RECT 15.215 1.155 15.27 1.365 ;
        RECT 15.45 1.155 15.505 1.365 ;
        RECT 28.655 1.155 28.71 1.365 ;
        RECT 28.89 1.155 28.945 1.365 ;
      LAYER Via1 ;
        RECT 15.265 1.165 15.455 1.355 ;
        RECT 28.705 1.165 28.895 1.355 ;
      LAYER Metal2 ;
        RECT 15.26 0.685 15.46 1.415 ;
        RECT 28.7 0.685 28.9 1.415 ;
      LAYER Via2 ;
        RECT 15.265 0.745 15.455 0.935 ;
        RECT 28.705 0.745 28.895 0.935 ;
      LAYER Metal3 ;
        RECT 15.205 0.74 28.955 0.94 ;
    END
  END ENABLE
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.23 0.57 4.41 0.735 ;
        RECT 4.175 0.735 4.465 0.945 ;
        RECT 4.23 0.945 4.41 1.07 ;
        RECT 4.23 2.54 4.41 2.835 ;
        RECT 4.175 2.835 4.465 3.045 ;
        RECT 4.23 3.045 4.41 3.14 ;
      LAYER Via1 ;
        RECT 4.225 0.745 4.415 0.935 ;
        RECT 4.225 2.845 4.415 3.035 ;
      LAYER Metal2 ;
        RECT 4.22 0.685 4.42 3.095 ;
    END
  END Q
  PIN QN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 12.87 0.535 13.05 0.735 ;
        RECT 12.815 0.735 13.105 0.945 ;
        RECT 12.87 0.945 13.05 1.035 ;
        RECT 12.87 2.65 13.05 2.835 ;
        RECT 12.815 2.835 13.105 3.045 ;
        RECT 12.87 3.045 13.05 3.15 ;
      LAYER Via1 ;
        RECT 12.865 0.745 13.055 0.935 ;
        RECT 12.865 2.845 13.055 3.035 ;
      LAYER Metal2 ;
        RECT 12.86 0.685 13.06 3.095 ;
    END
  END QN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 32.64 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 32.64 0.22 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 1.35 0.22 1.53 0.83 ;
        RECT 3.27 0.22 3.45 0.83 ;
        RECT 5.19 0.22 5.37 0.83 ;
        RECT 11.91 0.22 12.09 0.795 ;
        RECT 13.83 0.22 14.01 0.795 ;
        RECT 15.75 0.22 15.93 1.22 ;
        RECT 17.67 0.22 17.85 1.22 ;
        RECT 29.19 0.22 29.37 0.91 ;
        RECT 0.39 0.5 0.57 0.735 ;
        RECT 6.15 0.5 6.33 1 ;
        RECT 7.11 0.5 7.29 0.735 ;
        RECT 10.95 0.5 11.13 0.735 ;
        RECT 14.79 0.5 14.97 0.735 ;
        RECT 28.23 0.5 28.41 1 ;
        RECT 2.31 0.57 2.49 0.735 ;
        RECT 18.63 0.57 18.81 0.735 ;
        RECT 8.07 0.62 8.25 0.735 ;
        RECT 9.03 0.62 9.21 0.735 ;
        RECT 9.99 0.62 10.17 0.735 ;
        RECT 16.71 0.62 16.89 1.22 ;
        RECT 20.55 0.62 20.73 1.22 ;
        RECT 21.51 0.62 21.69 1.22 ;
        RECT 22.47 0.62 22.65 1.22 ;
        RECT 23.43 0.62 23.61 1.22 ;
        RECT 24.39 0.62 24.57 1.22 ;
        RECT 25.35 0.62 25.53 0.735 ;
        RECT 27.27 0.62 27.45 0.735 ;
        RECT 30.15 0.62 30.33 1.22 ;
        RECT 31.11 0.62 31.29 1.22 ;
        RECT 0.375 0.735 1.065 0.945 ;
        RECT 2.255 0.735 2.545 0.945 ;
        RECT 3.75 0.735 3.93 1.39 ;
        RECT 4.71 0.735 4.89 1.155 ;
        RECT 5.615 0.735 6.15 0.945 ;
        RECT 6.33 0.735 6.345 0.945 ;
        RECT 6.575 0.735 6.865 0.945 ;
        RECT 7.055 0.735 7.345 0.945 ;
        RECT 8.015 0.735 8.305 0.945 ;
        RECT 8.975 0.735 9.265 0.945 ;
        RECT 9.935 0.735 10.225 0.945 ;
        RECT 10.895 0.735 11.185 0.945 ;
        RECT 14.735 0.735 15.025 0.945 ;
        RECT 16.175 0.735 16.71 0.945 ;
        RECT 16.89 0.735 16.905 0.945 ;
        RECT 18.575 0.735 18.865 0.945 ;
        RECT 20.015 0.735 20.55 0.945 ;
        RECT 20.73 0.735 20.745 0.945 ;
        RECT 20.975 0.735 21.51 0.945 ;
        RECT 21.69 0.735 21.705 0.945 ;
        RECT 21.975 0.735 22.47 0.945 ;
        RECT 22.65 0.735 22.665 0.945 ;
        RECT 22.935 0.735 23.43 0.945 ;
        RECT 23.61 0.735 23.625 0.945 ;
        RECT 23.895 0.735 24.39 0.945 ;
        RECT 24.57 0.735 24.585 0.945 ;
        RECT 25.295 0.735 26.025 0.945 ;
        RECT 26.775 0.735 28.23 0.945 ;
        RECT 28.41 0.735 28.465 0.945 ;
        RECT 29.615 0.735 30.15 0.945 ;
        RECT 30.33 0.735 30.345 0.945 ;
        RECT 30.615 0.735 31.11 0.945 ;
        RECT 31.29 0.735 31.305 0.945 ;
        RECT 0.39 0.945 0.57 1 ;
        RECT 0.855 0.945 1.065 1.365 ;
        RECT 2.31 0.945 2.49 1.07 ;
        RECT 6.63 0.945 6.81 1.39 ;
        RECT 7.11 0.945 7.29 1 ;
        RECT 8.07 0.945 8.25 1.22 ;
        RECT 9.03 0.945 9.21 1.22 ;
        RECT 9.99 0.945 10.17 1.22 ;
        RECT 10.95 0.945 11.13 1 ;
        RECT 14.79 0.945 14.97 1 ;
        RECT 18.63 0.945 18.81 1.07 ;
        RECT 21.975 0.945 22.185 1.575 ;
        RECT 22.935 0.945 23.145 1.155 ;
        RECT 23.895 0.945 24.105 1.575 ;
        RECT 25.35 0.945 25.53 1.22 ;
        RECT 25.815 0.945 26.025 1.575 ;
        RECT 26.775 0.945 26.985 1.785 ;
        RECT 27.27 0.945 27.45 1.22 ;
        RECT 30.615 0.945 30.825 1.785 ;
        RECT 24.87 1.13 25.05 1.575 ;
        RECT 1.065 1.155 2.065 1.365 ;
        RECT 3.215 1.155 3.75 1.365 ;
        RECT 3.93 1.155 3.945 1.365 ;
        RECT 4.655 1.155 4.945 1.365 ;
        RECT 8.495 1.155 8.785 1.365 ;
        RECT 9.455 1.155 9.745 1.365 ;
        RECT 22.895 1.155 23.185 1.365 ;
        RECT 29.135 1.155 29.865 1.365 ;
        RECT 4.71 1.365 4.89 1.39 ;
        RECT 8.55 1.365 8.73 1.81 ;
        RECT 9.51 1.365 9.69 1.81 ;
        RECT 29.67 1.365 29.85 1.81 ;
        RECT 0.87 1.55 1.05 1.575 ;
        RECT 27.75 1.55 27.93 1.995 ;
        RECT 31.59 1.55 31.77 1.995 ;
        RECT 0.855 1.575 1.585 1.785 ;
        RECT 21.975 1.575 25.335 1.785 ;
        RECT 25.335 1.575 25.545 1.995 ;
        RECT 25.815 1.575 26.775 1.785 ;
        RECT 30.135 1.575 30.615 1.785 ;
        RECT 32.015 1.575 32.305 1.785 ;
        RECT 0.87 1.785 1.05 2.205 ;
        RECT 21.975 1.785 22.185 2.205 ;
        RECT 30.135 1.785 30.345 2.205 ;
        RECT 32.055 1.785 32.265 2.625 ;
        RECT 1.83 1.97 2.01 1.995 ;
        RECT 2.79 1.97 2.97 2.415 ;
        RECT 18.15 1.97 18.33 1.995 ;
        RECT 1.815 1.995 2.79 2.205 ;
        RECT 2.97 1.995 2.985 2.205 ;
        RECT 18.135 1.995 21.975 2.205 ;
        RECT 25.335 1.995 27.945 2.205 ;
        RECT 28.695 1.995 28.905 2.835 ;
        RECT 28.905 1.995 30.135 2.205 ;
        RECT 31.055 1.995 31.785 2.205 ;
        RECT 1.83 2.205 2.01 2.625 ;
        RECT 18.15 2.205 18.33 2.625 ;
        RECT 21.015 2.205 21.225 2.835 ;
        RECT 21.99 2.205 22.17 2.625 ;
        RECT 5.67 2.39 5.85 3.045 ;
        RECT 11.43 2.39 11.61 2.835 ;
        RECT 12.39 2.39 12.57 3.045 ;
        RECT 13.35 2.39 13.53 2.835 ;
        RECT 19.11 2.39 19.29 2.415 ;
        RECT 20.07 2.39 20.25 3.045 ;
        RECT 22.95 2.39 23.13 2.415 ;
        RECT 23.91 2.39 24.09 2.835 ;
        RECT 25.83 2.39 26.01 2.835 ;
        RECT 26.79 2.39 26.97 3.045 ;
        RECT 2.775 2.415 2.985 2.835 ;
        RECT 5.615 2.415 5.67 2.625 ;
        RECT 5.85 2.415 5.905 2.625 ;
        RECT 11.855 2.415 12.39 2.625 ;
        RECT 12.57 2.415 12.585 2.625 ;
        RECT 14.735 2.415 15.025 2.625 ;
        RECT 19.095 2.415 20.07 2.625 ;
        RECT 20.25 2.415 20.305 2.625 ;
        RECT 22.935 2.415 23.91 2.625 ;
        RECT 24.09 2.415 24.105 2.625 ;
        RECT 24.855 2.415 25.065 3.045 ;
        RECT 25.065 2.415 25.585 2.625 ;
        RECT 26.735 2.415 26.79 2.625 ;
        RECT 26.97 2.415 27.025 2.625 ;
        RECT 31.575 2.415 31.785 2.835 ;
        RECT 31.785 2.415 32.055 2.625 ;
        RECT 1.35 2.54 1.53 3.56 ;
        RECT 2.31 2.54 2.49 2.835 ;
        RECT 3.27 2.54 3.45 3.56 ;
        RECT 5.19 2.54 5.37 3.56 ;
        RECT 17.67 2.54 17.85 2.835 ;
        RECT 18.63 2.54 18.81 3.56 ;
        RECT 21.51 2.54 21.69 3.56 ;
        RECT 22.47 2.54 22.65 3.14 ;
        RECT 14.775 2.625 14.985 2.835 ;
        RECT 19.11 2.625 19.29 3.045 ;
        RECT 22.95 2.625 23.13 3.045 ;
        RECT 15.75 2.63 15.93 3.13 ;
        RECT 20.55 2.63 20.73 2.835 ;
        RECT 29.19 2.63 29.37 2.835 ;
        RECT 24.39 2.705 24.57 2.835 ;
        RECT 28.23 2.705 28.41 2.835 ;
        RECT 6.15 2.78 6.33 2.835 ;
        RECT 7.11 2.78 7.29 2.835 ;
        RECT 10.95 2.78 11.13 2.835 ;
        RECT 26.31 2.78 26.49 2.835 ;
        RECT 31.11 2.78 31.29 2.835 ;
        RECT 2.255 2.835 2.545 3.045 ;
        RECT 2.735 2.835 3.025 3.045 ;
        RECT 6.095 2.835 6.385 3.045 ;
        RECT 7.055 2.835 10.705 3.045 ;
        RECT 10.895 2.835 11.185 3.045 ;
        RECT 11.375 2.835 11.665 3.045 ;
        RECT 13.295 2.835 13.585 3.045 ;
        RECT 14.775 2.835 15.75 3.045 ;
        RECT 15.93 2.835 15.945 3.045 ;
        RECT 17.615 2.835 17.905 3.045 ;
        RECT 20.535 2.835 21.225 3.045 ;
        RECT 21.935 2.835 22.47 3.045 ;
        RECT 22.65 2.835 22.665 3.045 ;
        RECT 23.895 2.835 24.855 3.045 ;
        RECT 25.775 2.835 26.065 3.045 ;
        RECT 26.255 2.835 26.545 3.045 ;
        RECT 28.175 2.835 28.905 3.045 ;
        RECT 29.175 2.835 29.905 3.045 ;
        RECT 31.095 2.835 31.785 3.045 ;
        RECT 13.83 2.87 14.01 3.56 ;
        RECT 30.15 2.87 30.33 3.56 ;
        RECT 11.91 2.89 12.09 3.56 ;
        RECT 25.35 2.945 25.53 3.56 ;
        RECT 27.27 2.945 27.45 3.56 ;
        RECT 32.07 3.02 32.25 3.56 ;
        RECT 2.31 3.045 2.49 3.14 ;
        RECT 6.15 3.045 6.33 3.28 ;
        RECT 7.11 3.045 7.29 3.28 ;
        RECT 10.95 3.045 11.13 3.28 ;
        RECT 17.67 3.045 17.85 3.14 ;
        RECT 20.55 3.045 20.73 3.13 ;
        RECT 24.39 3.045 24.57 3.205 ;
        RECT 26.31 3.045 26.49 3.28 ;
        RECT 28.23 3.045 28.41 3.205 ;
        RECT 29.19 3.045 29.37 3.13 ;
        RECT 31.11 3.045 31.29 3.28 ;
      LAYER Via1 ;
        RECT 2.305 0.745 2.495 0.935 ;
        RECT 5.665 0.745 5.855 0.935 ;
        RECT 6.625 0.745 6.815 0.935 ;
        RECT 7.105 0.745 7.295 0.935 ;
        RECT 8.065 0.745 8.255 0.935 ;
        RECT 9.025 0.745 9.215 0.935 ;
        RECT 9.985 0.745 10.175 0.935 ;
        RECT 10.945 0.745 11.135 0.935 ;
        RECT 14.785 0.745 14.975 0.935 ;
        RECT 16.225 0.745 16.415 0.935 ;
        RECT 18.625 0.745 18.815 0.935 ;
        RECT 20.065 0.745 20.255 0.935 ;
        RECT 21.025 0.745 21.215 0.935 ;
        RECT 25.345 0.745 25.535 0.935 ;
        RECT 28.225 0.745 28.415 0.935 ;
        RECT 29.665 0.745 29.855 0.935 ;
        RECT 1.825 1.165 2.015 1.355 ;
        RECT 3.265 1.165 3.455 1.355 ;
        RECT 4.705 1.165 4.895 1.355 ;
        RECT 8.545 1.165 8.735 1.355 ;
        RECT 9.505 1.165 9.695 1.355 ;
        RECT 22.945 1.165 23.135 1.355 ;
        RECT 29.185 1.165 29.375 1.355 ;
        RECT 1.345 1.585 1.535 1.775 ;
        RECT 32.065 1.585 32.255 1.775 ;
        RECT 26.305 2.005 26.495 2.195 ;
        RECT 31.105 2.005 31.295 2.195 ;
        RECT 5.665 2.425 5.855 2.615 ;
        RECT 11.905 2.425 12.095 2.615 ;
        RECT 14.785 2.425 14.975 2.615 ;
        RECT 20.065 2.425 20.255 2.615 ;
        RECT 25.345 2.425 25.535 2.615 ;
        RECT 26.785 2.425 26.975 2.615 ;
        RECT 2.305 2.845 2.495 3.035 ;
        RECT 2.785 2.845 2.975 3.035 ;
        RECT 6.145 2.845 6.335 3.035 ;
        RECT 7.105 2.845 7.295 3.035 ;
        RECT 10.465 2.845 10.655 3.035 ;
        RECT 10.945 2.845 11.135 3.035 ;
        RECT 11.425 2.845 11.615 3.035 ;
        RECT 13.345 2.845 13.535 3.035 ;
        RECT 17.665 2.845 17.855 3.035 ;
        RECT 21.985 2.845 22.175 3.035 ;
        RECT 25.825 2.845 26.015 3.035 ;
        RECT 26.305 2.845 26.495 3.035 ;
        RECT 28.225 2.845 28.415 3.035 ;
        RECT 29.665 2.845 29.855 3.035 ;
      LAYER Metal2 ;
        RECT 2.3 0.685 2.5 3.095 ;
        RECT 3.26 0.685 3.46 1.415 ;
        RECT 4.7 0.685 4.9 1.415 ;
        RECT 5.66 0.685 5.86 1.835 ;
        RECT 6.14 0.685 6.34 3.095 ;
        RECT 6.62 0.685 6.82 1.415 ;
        RECT 7.1 0.685 7.3 3.095 ;
        RECT 8.06 0.685 8.26 1.415 ;
        RECT 8.54 0.685 8.74 1.415 ;
        RECT 9.02 0.685 9.22 1.835 ;
        RECT 9.5 0.685 9.7 1.415 ;
        RECT 9.98 0.685 10.18 1.415 ;
        RECT 10.94 0.685 11.14 3.095 ;
        RECT 14.78 0.685 14.98 2.675 ;
        RECT 16.22 0.685 16.42 1.415 ;
        RECT 18.62 0.685 18.82 1.415 ;
        RECT 20.06 0.685 20.26 1.415 ;
        RECT 21.02 0.685 21.22 2.675 ;
        RECT 25.34 0.685 25.54 2.675 ;
        RECT 28.22 0.685 28.42 3.095 ;
        RECT 29.66 0.685 29.86 3.095 ;
        RECT 32.06 0.685 32.26 1.835 ;
        RECT 1.82 1.105 2.02 1.835 ;
        RECT 22.94 1.105 23.14 1.835 ;
        RECT 29.18 1.105 29.38 3.095 ;
        RECT 1.34 1.525 1.54 2.255 ;
        RECT 25.82 1.525 26.02 3.095 ;
        RECT 26.78 1.525 26.98 2.675 ;
        RECT 31.1 1.525 31.3 2.255 ;
        RECT 11.42 1.945 11.62 3.095 ;
        RECT 11.9 1.945 12.1 2.675 ;
        RECT 20.06 1.945 20.26 2.675 ;
        RECT 26.3 1.945 26.5 3.095 ;
        RECT 2.78 2.365 2.98 3.095 ;
        RECT 5.66 2.365 5.86 3.095 ;
        RECT 10.46 2.365 10.66 3.095 ;
        RECT 13.34 2.365 13.54 3.095 ;
        RECT 17.66 2.365 17.86 3.095 ;
        RECT 21.98 2.365 22.18 3.095 ;
      LAYER Via2 ;
        RECT 2.305 0.745 2.495 0.935 ;
        RECT 3.265 0.745 3.455 0.935 ;
        RECT 4.705 0.745 4.895 0.935 ;
        RECT 6.145 0.745 6.335 0.935 ;
        RECT 8.545 0.745 8.735 0.935 ;
        RECT 9.505 0.745 9.695 0.935 ;
        RECT 32.065 0.745 32.255 0.935 ;
        RECT 6.625 1.165 6.815 1.355 ;
        RECT 8.065 1.165 8.255 1.355 ;
        RECT 9.985 1.165 10.175 1.355 ;
        RECT 16.225 1.165 16.415 1.355 ;
        RECT 18.625 1.165 18.815 1.355 ;
        RECT 20.065 1.165 20.255 1.355 ;
        RECT 1.825 1.585 2.015 1.775 ;
        RECT 5.665 1.585 5.855 1.775 ;
        RECT 9.025 1.585 9.215 1.775 ;
        RECT 22.945 1.585 23.135 1.775 ;
        RECT 25.825 1.585 26.015 1.775 ;
        RECT 26.785 1.585 26.975 1.775 ;
        RECT 29.665 1.585 29.855 1.775 ;
        RECT 31.105 1.585 31.295 1.775 ;
        RECT 1.345 2.005 1.535 2.195 ;
        RECT 11.425 2.005 11.615 2.195 ;
        RECT 14.785 2.005 14.975 2.195 ;
        RECT 20.065 2.005 20.255 2.195 ;
        RECT 2.785 2.425 2.975 2.615 ;
        RECT 7.105 2.425 7.295 2.615 ;
        RECT 10.465 2.425 10.655 2.615 ;
        RECT 11.905 2.425 12.095 2.615 ;
        RECT 13.345 2.425 13.535 2.615 ;
        RECT 17.665 2.425 17.855 2.615 ;
        RECT 21.025 2.425 21.215 2.615 ;
        RECT 21.985 2.425 22.175 2.615 ;
        RECT 5.665 2.845 5.855 3.035 ;
        RECT 10.945 2.845 11.135 3.035 ;
        RECT 29.185 2.845 29.375 3.035 ;
      LAYER Metal3 ;
        RECT 6.085 0.32 32.315 0.52 ;
        RECT 6.14 0.52 6.34 0.74 ;
        RECT 32.06 0.52 32.26 0.74 ;
        RECT 2.245 0.74 5.435 0.94 ;
        RECT 6.085 0.74 6.395 0.94 ;
        RECT 7.045 0.74 9.755 0.94 ;
        RECT 32.005 0.74 32.315 0.94 ;
        RECT 5.18 0.94 5.38 1.16 ;
        RECT 7.1 0.94 7.3 1.16 ;
        RECT 5.125 1.16 7.355 1.36 ;
        RECT 8.005 1.16 16.475 1.36 ;
        RECT 18.565 1.16 20.315 1.36 ;
        RECT 1.765 1.58 5.915 1.78 ;
        RECT 8.965 1.58 23.195 1.78 ;
        RECT 24.325 1.58 31.355 1.78 ;
        RECT 24.38 1.78 24.58 2 ;
        RECT 1.285 2 15.035 2.2 ;
        RECT 20.005 2 24.635 2.2 ;
        RECT 2.725 2.42 7.355 2.62 ;
        RECT 10.405 2.42 22.235 2.62 ;
        RECT 5.605 2.84 13.595 3.04 ;
        RECT 29.125 2.84 29.435 3.04 ;
        RECT 13.34 3.04 13.54 3.26 ;
        RECT 29.18 3.04 29.38 3.26 ;
        RECT 13.285 3.26 29.435 3.46 ;
  END
END nutile_cgcpeff_1

END LIBRARY
