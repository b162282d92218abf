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
        RECT 1.83 1.155 2.01 1.575 ;
        RECT 2.79 1.155 2.97 1.575 ;
        RECT 0.855 1.575 3.945 1.785 ;
        RECT 0.87 1.785 1.05 2.23 ;
        RECT 1.83 1.785 2.01 1.81 ;
        RECT 2.79 1.785 2.97 1.81 ;
        RECT 3.75 1.785 3.93 2.23 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.35 0.5 1.53 0.735 ;
        RECT 3.27 0.5 3.45 1.1 ;
        RECT 1.295 0.735 1.585 0.945 ;
        RECT 2.735 0.735 3.27 0.945 ;
        RECT 3.45 0.735 3.465 0.945 ;
        RECT 1.35 0.945 1.53 1.1 ;
        RECT 1.295 1.995 3.025 2.205 ;
        RECT 1.815 2.205 2.025 2.835 ;
        RECT 2.775 2.205 2.985 2.835 ;
        RECT 1.35 2.56 1.53 2.835 ;
        RECT 3.27 2.56 3.45 3.16 ;
        RECT 1.335 2.835 2.025 3.045 ;
        RECT 2.775 2.835 3.27 3.045 ;
        RECT 3.45 2.835 3.465 3.045 ;
        RECT 1.35 3.045 1.53 3.16 ;
      LAYER Via1 ;
        RECT 1.345 0.745 1.535 0.935 ;
        RECT 2.785 0.745 2.975 0.935 ;
        RECT 1.345 2.005 1.535 2.195 ;
        RECT 2.785 2.005 2.975 2.195 ;
      LAYER Metal2 ;
        RECT 1.34 0.685 1.54 2.255 ;
        RECT 2.78 0.685 2.98 2.255 ;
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
        RECT 0.39 2.56 0.57 3.56 ;
        RECT 2.31 2.56 2.49 3.56 ;
        RECT 4.23 2.56 4.41 3.56 ;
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
        RECT 2.79 0.735 2.97 1.39 ;
    END
  END A
  PIN X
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
        RECT 0.39 0.22 0.57 1.1 ;
        RECT 2.31 0.22 2.49 1.1 ;
        RECT 3.27 0.56 3.45 0.735 ;
        RECT 3.215 0.735 3.505 0.945 ;
        RECT 3.27 0.945 3.45 1.06 ;
        RECT 0.87 1.55 1.05 1.575 ;
        RECT 0.855 1.575 3.505 1.785 ;
        RECT 0.87 1.785 1.05 2.205 ;
        RECT 1.83 1.785 2.01 2.23 ;
        RECT 2.775 1.785 2.985 2.835 ;
        RECT 0.39 2.56 0.57 3.56 ;
        RECT 2.31 2.56 2.49 3.56 ;
        RECT 3.27 2.64 3.45 3.14 ;
        RECT 2.775 2.835 3.27 3.045 ;
        RECT 3.45 2.835 3.465 3.045 ;
      LAYER Via1 ;
        RECT 3.265 0.745 3.455 0.935 ;
        RECT 3.265 1.585 3.455 1.775 ;
      LAYER Metal2 ;
        RECT 3.26 0.685 3.46 1.835 ;
  END
END nutile_clkbuf_2

MACRO nutile_cgcpeff_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN nutile_cgcpeff_1 0 0 ;
  SIZE 33.6 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2288 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 20.55 0.57 20.73 0.735 ;
        RECT 9.455 0.735 9.745 0.945 ;
        RECT 20.495 0.735 20.785 0.945 ;
        RECT 9.495 0.945 9.705 1.365 ;
        RECT 20.55 0.945 20.73 1.07 ;
        RECT 9.51 1.365 9.69 1.81 ;
        RECT 6.63 2.39 6.81 2.835 ;
        RECT 9.455 2.415 9.745 2.625 ;
        RECT 9.495 2.625 9.705 3.045 ;
        RECT 6.615 2.835 9.495 3.045 ;
      LAYER Via1 ;
        RECT 9.505 0.745 9.695 0.935 ;
        RECT 20.545 0.745 20.735 0.935 ;
        RECT 9.505 2.425 9.695 2.615 ;
      LAYER Metal2 ;
        RECT 9.5 0.685 9.7 2.675 ;
        RECT 20.54 0.685 20.74 1.415 ;
      LAYER Via2 ;
        RECT 9.505 1.165 9.695 1.355 ;
        RECT 20.545 1.165 20.735 1.355 ;
      LAYER Metal3 ;
        RECT 9.445 1.16 20.795 1.36 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4628 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 27.27 0.62 27.45 0.735 ;
        RECT 32.07 0.62 32.25 1.22 ;
        RECT 13.35 0.735 13.53 1.155 ;
        RECT 27.215 0.735 27.505 0.945 ;
        RECT 31.535 0.735 32.07 0.945 ;
        RECT 32.25 0.735 32.265 0.945 ;
        RECT 27.27 0.945 27.45 1.22 ;
        RECT 13.335 1.155 14.545 1.365 ;
        RECT 19.055 1.155 19.345 1.365 ;
        RECT 13.35 1.365 13.53 1.39 ;
        RECT 19.11 1.365 19.29 1.81 ;
        RECT 30.63 1.55 30.81 2.205 ;
        RECT 30.575 1.575 30.63 1.785 ;
        RECT 30.81 1.575 30.865 1.785 ;
      LAYER Via1 ;
        RECT 27.265 0.745 27.455 0.935 ;
        RECT 31.585 0.745 31.775 0.935 ;
        RECT 14.305 1.165 14.495 1.355 ;
        RECT 19.105 1.165 19.295 1.355 ;
        RECT 30.625 1.585 30.815 1.775 ;
      LAYER Metal2 ;
        RECT 27.26 0.685 27.46 2.255 ;
        RECT 31.58 0.685 31.78 1.415 ;
        RECT 14.3 1.105 14.5 3.095 ;
        RECT 19.1 1.105 19.3 3.095 ;
        RECT 30.62 1.105 30.82 1.835 ;
      LAYER Via2 ;
        RECT 27.265 1.165 27.455 1.355 ;
        RECT 30.625 1.165 30.815 1.355 ;
        RECT 31.585 1.165 31.775 1.355 ;
        RECT 19.105 2.005 19.295 2.195 ;
        RECT 27.265 2.005 27.455 2.195 ;
        RECT 14.305 2.845 14.495 3.035 ;
        RECT 19.105 2.845 19.295 3.035 ;
      LAYER Metal3 ;
        RECT 27.205 1.16 31.835 1.36 ;
        RECT 19.045 2 27.515 2.2 ;
        RECT 14.245 2.84 19.355 3.04 ;
    END
  END CLK
  PIN ENABLE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1560 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 28.655 0.735 28.945 0.945 ;
        RECT 28.71 0.945 28.89 1.39 ;
        RECT 12.39 1.13 12.57 1.785 ;
        RECT 12.335 1.155 12.39 1.365 ;
        RECT 12.57 1.155 12.625 1.365 ;
      LAYER Via1 ;
        RECT 28.705 0.745 28.895 0.935 ;
        RECT 12.385 1.165 12.575 1.355 ;
      LAYER Metal2 ;
        RECT 28.7 0.685 28.9 1.835 ;
        RECT 12.38 1.105 12.58 1.835 ;
      LAYER Via2 ;
        RECT 12.385 1.585 12.575 1.775 ;
        RECT 28.705 1.585 28.895 1.775 ;
      LAYER Metal3 ;
        RECT 12.325 1.58 28.955 1.78 ;
    END
  END ENABLE
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.19 0.57 5.37 0.735 ;
        RECT 5.135 0.735 5.425 0.945 ;
        RECT 5.19 0.945 5.37 1.07 ;
        RECT 5.19 2.54 5.37 2.835 ;
        RECT 5.135 2.835 5.425 3.045 ;
        RECT 5.19 3.045 5.37 3.14 ;
      LAYER Via1 ;
        RECT 5.185 0.745 5.375 0.935 ;
        RECT 5.185 2.845 5.375 3.035 ;
      LAYER Metal2 ;
        RECT 5.18 0.685 5.38 3.095 ;
    END
  END Q
  PIN QN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.35 0.535 1.53 0.735 ;
        RECT 1.295 0.735 1.585 0.945 ;
        RECT 1.35 0.945 1.53 1.035 ;
        RECT 1.35 2.65 1.53 2.835 ;
        RECT 1.295 2.835 1.585 3.045 ;
        RECT 1.35 3.045 1.53 3.15 ;
      LAYER Via1 ;
        RECT 1.345 0.745 1.535 0.935 ;
        RECT 1.345 2.845 1.535 3.035 ;
      LAYER Metal2 ;
        RECT 1.34 0.685 1.54 3.095 ;
    END
  END QN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 33.6 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 33.6 0.22 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.39 0.22 0.57 0.795 ;
        RECT 2.31 0.22 2.49 0.885 ;
        RECT 4.23 0.22 4.41 0.885 ;
        RECT 6.15 0.22 6.33 1.22 ;
        RECT 9.99 0.22 10.17 1.22 ;
        RECT 11.91 0.22 12.09 0.91 ;
        RECT 13.83 0.22 14.01 0.76 ;
        RECT 16.71 0.22 16.89 0.76 ;
        RECT 29.19 0.22 29.37 0.91 ;
        RECT 12.87 0.5 13.05 0.735 ;
        RECT 14.79 0.5 14.97 0.735 ;
        RECT 15.75 0.5 15.93 0.735 ;
        RECT 17.67 0.5 17.85 0.735 ;
        RECT 21.51 0.57 21.69 0.735 ;
        RECT 7.11 0.62 7.29 0.735 ;
        RECT 8.07 0.62 8.25 0.735 ;
        RECT 9.03 0.62 9.21 0.735 ;
        RECT 18.63 0.62 18.81 1.22 ;
        RECT 19.59 0.62 19.77 0.735 ;
        RECT 22.47 0.62 22.65 1.22 ;
        RECT 23.43 0.62 23.61 1.22 ;
        RECT 24.39 0.62 24.57 1.22 ;
        RECT 25.35 0.62 25.53 1.22 ;
        RECT 26.31 0.62 26.49 1.22 ;
        RECT 28.23 0.62 28.41 0.735 ;
        RECT 30.15 0.62 30.33 1.22 ;
        RECT 31.11 0.62 31.29 0.735 ;
        RECT 33.03 0.62 33.21 1.22 ;
        RECT 3.27 0.625 3.45 0.735 ;
        RECT 10.95 0.65 11.13 0.735 ;
        RECT 3.255 0.735 3.735 0.945 ;
        RECT 3.735 0.735 3.945 1.155 ;
        RECT 4.71 0.735 4.89 1.39 ;
        RECT 7.095 0.735 7.575 0.945 ;
        RECT 7.575 0.735 7.785 1.155 ;
        RECT 8.015 0.735 8.305 0.945 ;
        RECT 8.975 0.735 9.265 0.945 ;
        RECT 10.895 0.735 11.625 0.945 ;
        RECT 12.815 0.735 13.105 0.945 ;
        RECT 14.775 0.735 15.505 0.945 ;
        RECT 15.695 0.735 15.985 0.945 ;
        RECT 17.19 0.735 17.37 1.39 ;
        RECT 17.615 0.735 17.905 0.945 ;
        RECT 18.095 0.735 18.63 0.945 ;
        RECT 18.81 0.735 18.825 0.945 ;
        RECT 19.535 0.735 19.825 0.945 ;
        RECT 20.975 0.735 21.265 0.945 ;
        RECT 21.455 0.735 21.745 0.945 ;
        RECT 21.975 0.735 22.47 0.945 ;
        RECT 22.65 0.735 22.665 0.945 ;
        RECT 22.935 0.735 23.43 0.945 ;
        RECT 23.61 0.735 23.625 0.945 ;
        RECT 23.895 0.735 24.39 0.945 ;
        RECT 24.57 0.735 24.585 0.945 ;
        RECT 24.855 0.735 25.35 0.945 ;
        RECT 25.53 0.735 25.545 0.945 ;
        RECT 25.775 0.735 26.31 0.945 ;
        RECT 26.49 0.735 26.505 0.945 ;
        RECT 28.175 0.735 28.465 0.945 ;
        RECT 29.615 0.735 30.15 0.945 ;
        RECT 30.33 0.735 30.345 0.945 ;
        RECT 31.055 0.735 31.345 0.945 ;
        RECT 32.535 0.735 33.03 0.945 ;
        RECT 33.21 0.735 33.225 0.945 ;
        RECT 3.27 0.945 3.45 1.125 ;
        RECT 7.11 0.945 7.29 1.22 ;
        RECT 8.07 0.945 8.25 1.22 ;
        RECT 9.03 0.945 9.21 1.22 ;
        RECT 10.95 0.945 11.13 1.15 ;
        RECT 11.415 0.945 11.625 1.365 ;
        RECT 12.87 0.945 13.05 1 ;
        RECT 14.79 0.945 14.97 1 ;
        RECT 15.75 0.945 15.93 1 ;
        RECT 17.67 0.945 17.85 1 ;
        RECT 19.59 0.945 19.77 1.22 ;
        RECT 21.03 0.945 21.21 1.39 ;
        RECT 21.51 0.945 21.69 1.07 ;
        RECT 21.975 0.945 22.185 1.575 ;
        RECT 22.935 0.945 23.145 1.155 ;
        RECT 23.895 0.945 24.105 1.575 ;
        RECT 24.855 0.945 25.065 1.155 ;
        RECT 28.23 0.945 28.41 1.22 ;
        RECT 31.11 0.945 31.29 1.22 ;
        RECT 32.535 0.945 32.745 1.785 ;
        RECT 10.47 1.13 10.65 1.575 ;
        RECT 15.27 1.13 15.45 1.575 ;
        RECT 25.83 1.13 26.01 1.575 ;
        RECT 3.695 1.155 4.71 1.365 ;
        RECT 4.89 1.155 4.905 1.365 ;
        RECT 7.535 1.155 7.825 1.365 ;
        RECT 11.625 1.155 12.145 1.365 ;
        RECT 16.175 1.155 17.19 1.365 ;
        RECT 17.37 1.155 17.385 1.365 ;
        RECT 22.895 1.155 23.185 1.365 ;
        RECT 24.815 1.155 25.105 1.365 ;
        RECT 29.175 1.155 29.865 1.365 ;
        RECT 4.215 1.365 4.425 1.995 ;
        RECT 29.175 1.365 29.385 1.575 ;
        RECT 29.67 1.365 29.85 1.81 ;
        RECT 0.87 1.55 1.05 1.995 ;
        RECT 2.79 1.55 2.97 1.575 ;
        RECT 3.75 1.55 3.93 2.205 ;
        RECT 5.67 1.55 5.85 1.995 ;
        RECT 26.79 1.55 26.97 1.995 ;
        RECT 2.775 1.575 3.75 1.785 ;
        RECT 3.93 1.575 3.945 1.785 ;
        RECT 10.455 1.575 11.665 1.785 ;
        RECT 13.775 1.575 15.465 1.785 ;
        RECT 15.735 1.575 15.945 1.995 ;
        RECT 15.945 1.575 18.865 1.785 ;
        RECT 21.975 1.575 26.295 1.785 ;
        RECT 26.295 1.575 26.505 2.415 ;
        RECT 29.135 1.575 29.425 1.785 ;
        RECT 31.055 1.575 32.535 1.785 ;
        RECT 2.79 1.785 2.97 1.995 ;
        RECT 21.975 1.785 22.185 2.205 ;
        RECT 1.83 1.97 2.01 1.995 ;
        RECT 7.59 1.97 7.77 1.995 ;
        RECT 8.55 1.97 8.73 1.995 ;
        RECT 14.31 1.97 14.49 2.625 ;
        RECT 16.23 1.97 16.41 1.995 ;
        RECT 18.15 1.97 18.33 1.995 ;
        RECT 32.55 1.97 32.73 2.415 ;
        RECT 0.855 1.995 3.505 2.205 ;
        RECT 4.215 1.995 9.975 2.205 ;
        RECT 9.975 1.995 10.185 2.415 ;
        RECT 11.855 1.995 14.31 2.205 ;
        RECT 14.49 1.995 14.505 2.205 ;
        RECT 15.255 1.995 15.465 2.835 ;
        RECT 15.465 1.995 15.945 2.205 ;
        RECT 16.215 1.995 21.975 2.205 ;
        RECT 26.735 1.995 27.945 2.205 ;
        RECT 1.83 2.205 2.01 2.625 ;
        RECT 7.59 2.205 7.77 2.625 ;
        RECT 8.55 2.205 8.73 2.625 ;
        RECT 16.23 2.205 16.41 2.625 ;
        RECT 18.15 2.205 18.33 2.625 ;
        RECT 19.095 2.205 19.305 2.835 ;
        RECT 21.99 2.205 22.17 2.625 ;
        RECT 27.735 2.205 27.945 2.625 ;
        RECT 11.43 2.39 11.61 2.415 ;
        RECT 20.07 2.39 20.25 2.835 ;
        RECT 22.95 2.39 23.13 2.415 ;
        RECT 23.91 2.39 24.09 2.415 ;
        RECT 24.87 2.39 25.05 2.835 ;
        RECT 31.59 2.39 31.77 2.415 ;
        RECT 9.935 2.415 10.225 2.625 ;
        RECT 11.375 2.415 11.665 2.625 ;
        RECT 12.335 2.415 14.065 2.625 ;
        RECT 22.935 2.415 24.87 2.625 ;
        RECT 25.05 2.415 25.065 2.625 ;
        RECT 26.295 2.415 26.775 2.625 ;
        RECT 26.775 2.415 26.985 2.835 ;
        RECT 27.945 2.415 28.695 2.625 ;
        RECT 28.695 2.415 28.905 2.835 ;
        RECT 31.535 2.415 32.745 2.625 ;
        RECT 2.31 2.54 2.49 3.56 ;
        RECT 3.27 2.54 3.45 2.835 ;
        RECT 4.23 2.54 4.41 3.56 ;
        RECT 6.15 2.54 6.33 3.56 ;
        RECT 15.75 2.54 15.93 2.835 ;
        RECT 16.71 2.54 16.89 3.56 ;
        RECT 17.67 2.54 17.85 2.835 ;
        RECT 18.63 2.54 18.81 3.56 ;
        RECT 11.43 2.625 11.61 2.835 ;
        RECT 22.95 2.625 23.13 2.835 ;
        RECT 23.91 2.625 24.09 3.045 ;
        RECT 27.75 2.625 27.93 3.045 ;
        RECT 31.59 2.625 31.77 3.045 ;
        RECT 11.91 2.63 12.09 3.13 ;
        RECT 19.59 2.63 19.77 3.13 ;
        RECT 29.19 2.63 29.37 3.13 ;
        RECT 22.47 2.705 22.65 2.835 ;
        RECT 25.35 2.705 25.53 3.205 ;
        RECT 10.95 2.78 11.13 2.835 ;
        RECT 14.79 2.78 14.97 2.835 ;
        RECT 27.27 2.78 27.45 3.28 ;
        RECT 31.11 2.78 31.29 2.835 ;
        RECT 3.255 2.835 3.985 3.045 ;
        RECT 10.895 2.835 11.185 3.045 ;
        RECT 11.415 2.835 11.91 3.045 ;
        RECT 12.09 2.835 13.105 3.045 ;
        RECT 14.775 2.835 15.465 3.045 ;
        RECT 15.695 2.835 15.985 3.045 ;
        RECT 17.615 2.835 18.385 3.045 ;
        RECT 19.095 2.835 19.59 3.045 ;
        RECT 19.77 2.835 19.785 3.045 ;
        RECT 20.055 2.835 21.265 3.045 ;
        RECT 22.455 2.835 23.145 3.045 ;
        RECT 24.855 2.835 25.35 3.045 ;
        RECT 25.53 2.835 26.065 3.045 ;
        RECT 26.775 2.835 27.27 3.045 ;
        RECT 27.45 2.835 27.465 3.045 ;
        RECT 28.695 2.835 29.19 3.045 ;
        RECT 29.37 2.835 29.905 3.045 ;
        RECT 31.055 2.835 31.345 3.045 ;
        RECT 13.83 2.87 14.01 3.56 ;
        RECT 30.15 2.87 30.33 3.56 ;
        RECT 0.39 2.89 0.57 3.56 ;
        RECT 21.51 2.945 21.69 3.56 ;
        RECT 26.31 2.945 26.49 3.56 ;
        RECT 9.99 3.02 10.17 3.56 ;
        RECT 28.23 3.02 28.41 3.56 ;
        RECT 32.07 3.02 32.25 3.56 ;
        RECT 3.27 3.045 3.45 3.14 ;
        RECT 10.95 3.045 11.13 3.28 ;
        RECT 14.79 3.045 14.97 3.28 ;
        RECT 15.75 3.045 15.93 3.14 ;
        RECT 17.67 3.045 17.85 3.14 ;
        RECT 22.47 3.045 22.65 3.205 ;
        RECT 31.11 3.045 31.29 3.28 ;
      LAYER Via1 ;
        RECT 8.065 0.745 8.255 0.935 ;
        RECT 9.025 0.745 9.215 0.935 ;
        RECT 10.945 0.745 11.135 0.935 ;
        RECT 12.865 0.745 13.055 0.935 ;
        RECT 15.265 0.745 15.455 0.935 ;
        RECT 15.745 0.745 15.935 0.935 ;
        RECT 17.665 0.745 17.855 0.935 ;
        RECT 18.145 0.745 18.335 0.935 ;
        RECT 19.585 0.745 19.775 0.935 ;
        RECT 21.025 0.745 21.215 0.935 ;
        RECT 21.505 0.745 21.695 0.935 ;
        RECT 25.825 0.745 26.015 0.935 ;
        RECT 28.225 0.745 28.415 0.935 ;
        RECT 29.665 0.745 29.855 0.935 ;
        RECT 31.105 0.745 31.295 0.935 ;
        RECT 3.745 1.165 3.935 1.355 ;
        RECT 7.585 1.165 7.775 1.355 ;
        RECT 11.905 1.165 12.095 1.355 ;
        RECT 16.225 1.165 16.415 1.355 ;
        RECT 22.945 1.165 23.135 1.355 ;
        RECT 24.865 1.165 25.055 1.355 ;
        RECT 11.425 1.585 11.615 1.775 ;
        RECT 13.825 1.585 14.015 1.775 ;
        RECT 18.625 1.585 18.815 1.775 ;
        RECT 29.185 1.585 29.375 1.775 ;
        RECT 31.105 1.585 31.295 1.775 ;
        RECT 3.265 2.005 3.455 2.195 ;
        RECT 11.905 2.005 12.095 2.195 ;
        RECT 13.345 2.005 13.535 2.195 ;
        RECT 26.785 2.005 26.975 2.195 ;
        RECT 9.985 2.425 10.175 2.615 ;
        RECT 11.425 2.425 11.615 2.615 ;
        RECT 12.385 2.425 12.575 2.615 ;
        RECT 13.825 2.425 14.015 2.615 ;
        RECT 31.585 2.425 31.775 2.615 ;
        RECT 3.745 2.845 3.935 3.035 ;
        RECT 10.945 2.845 11.135 3.035 ;
        RECT 12.865 2.845 13.055 3.035 ;
        RECT 15.745 2.845 15.935 3.035 ;
        RECT 17.665 2.845 17.855 3.035 ;
        RECT 18.145 2.845 18.335 3.035 ;
        RECT 21.025 2.845 21.215 3.035 ;
        RECT 25.825 2.845 26.015 3.035 ;
        RECT 29.665 2.845 29.855 3.035 ;
        RECT 31.105 2.845 31.295 3.035 ;
      LAYER Metal2 ;
        RECT 8.06 0.685 8.26 1.415 ;
        RECT 9.02 0.685 9.22 1.835 ;
        RECT 10.94 0.685 11.14 3.095 ;
        RECT 12.86 0.685 13.06 3.095 ;
        RECT 15.26 0.685 15.46 1.415 ;
        RECT 15.74 0.685 15.94 3.095 ;
        RECT 17.66 0.685 17.86 1.415 ;
        RECT 18.14 0.685 18.34 3.095 ;
        RECT 19.58 0.685 19.78 1.415 ;
        RECT 21.02 0.685 21.22 3.095 ;
        RECT 21.5 0.685 21.7 1.415 ;
        RECT 22.94 0.685 23.14 1.415 ;
        RECT 24.86 0.685 25.06 1.415 ;
        RECT 25.82 0.685 26.02 3.095 ;
        RECT 28.22 0.685 28.42 1.415 ;
        RECT 29.66 0.685 29.86 3.095 ;
        RECT 31.1 0.685 31.3 1.835 ;
        RECT 3.74 1.105 3.94 3.095 ;
        RECT 7.58 1.105 7.78 1.835 ;
        RECT 11.9 1.105 12.1 2.255 ;
        RECT 16.22 1.105 16.42 2.255 ;
        RECT 11.42 1.525 11.62 2.675 ;
        RECT 13.82 1.525 14.02 2.675 ;
        RECT 18.62 1.525 18.82 2.675 ;
        RECT 29.18 1.525 29.38 3.095 ;
        RECT 3.26 1.945 3.46 2.675 ;
        RECT 13.34 1.945 13.54 3.095 ;
        RECT 26.78 1.945 26.98 2.675 ;
        RECT 31.58 1.945 31.78 2.675 ;
        RECT 9.98 2.365 10.18 3.095 ;
        RECT 12.38 2.365 12.58 3.095 ;
        RECT 17.66 2.365 17.86 3.095 ;
        RECT 31.1 2.365 31.3 3.095 ;
      LAYER Via2 ;
        RECT 8.065 0.745 8.255 0.935 ;
        RECT 15.265 0.745 15.455 0.935 ;
        RECT 17.665 0.745 17.855 0.935 ;
        RECT 19.585 0.745 19.775 0.935 ;
        RECT 21.505 0.745 21.695 0.935 ;
        RECT 22.945 0.745 23.135 0.935 ;
        RECT 24.865 0.745 25.055 0.935 ;
        RECT 25.825 0.745 26.015 0.935 ;
        RECT 28.225 0.745 28.415 0.935 ;
        RECT 31.105 0.745 31.295 0.935 ;
        RECT 7.585 1.585 7.775 1.775 ;
        RECT 9.025 1.585 9.215 1.775 ;
        RECT 12.865 2.005 13.055 2.195 ;
        RECT 16.225 2.005 16.415 2.195 ;
        RECT 29.665 2.005 29.855 2.195 ;
        RECT 31.585 2.005 31.775 2.195 ;
        RECT 3.265 2.425 3.455 2.615 ;
        RECT 15.745 2.425 15.935 2.615 ;
        RECT 17.665 2.425 17.855 2.615 ;
        RECT 18.625 2.425 18.815 2.615 ;
        RECT 21.025 2.425 21.215 2.615 ;
        RECT 26.785 2.425 26.975 2.615 ;
        RECT 31.105 2.425 31.295 2.615 ;
        RECT 9.985 2.845 10.175 3.035 ;
        RECT 12.385 2.845 12.575 3.035 ;
        RECT 13.345 2.845 13.535 3.035 ;
        RECT 29.185 2.845 29.375 3.035 ;
      LAYER Metal3 ;
        RECT 13.765 0.32 23.195 0.52 ;
        RECT 13.82 0.52 14.02 0.74 ;
        RECT 22.94 0.52 23.14 0.74 ;
        RECT 8.005 0.74 14.075 0.94 ;
        RECT 15.205 0.74 17.915 0.94 ;
        RECT 19.525 0.74 21.755 0.94 ;
        RECT 22.885 0.74 25.115 0.94 ;
        RECT 25.765 0.74 31.355 0.94 ;
        RECT 7.525 1.58 9.275 1.78 ;
        RECT 12.805 2 16.475 2.2 ;
        RECT 29.605 2 31.835 2.2 ;
        RECT 3.205 2.42 17.915 2.62 ;
        RECT 18.565 2.42 20.315 2.62 ;
        RECT 20.965 2.42 27.035 2.62 ;
        RECT 28.165 2.42 31.355 2.62 ;
        RECT 20.06 2.62 20.26 2.84 ;
        RECT 28.22 2.62 28.42 2.84 ;
        RECT 9.925 2.84 12.635 3.04 ;
        RECT 13.285 2.84 13.595 3.04 ;
        RECT 20.005 2.84 28.475 3.04 ;
        RECT 29.125 2.84 29.435 3.04 ;
        RECT 13.34 3.04 13.54 3.26 ;
        RECT 29.18 3.04 29.38 3.26 ;
        RECT 13.285 3.26 29.435 3.46 ;
  END
END nutile_cgcpeff_1

END LIBRARY
