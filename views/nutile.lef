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
  SIZE 45.12 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2288 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 21.51 0.57 21.69 0.735 ;
        RECT 21.495 0.735 21.975 0.945 ;
        RECT 21.975 0.735 22.185 1.155 ;
        RECT 29.615 0.735 29.905 0.945 ;
        RECT 21.51 0.945 21.69 1.07 ;
        RECT 29.655 0.945 29.865 1.365 ;
        RECT 21.935 1.155 22.225 1.365 ;
        RECT 32.495 1.155 32.785 1.365 ;
        RECT 29.67 1.365 29.85 1.785 ;
        RECT 32.55 1.365 32.73 1.785 ;
      LAYER Via1 ;
        RECT 29.665 0.745 29.855 0.935 ;
        RECT 21.985 1.165 22.175 1.355 ;
        RECT 32.545 1.165 32.735 1.355 ;
        RECT 22.465 2.425 22.655 2.615 ;
        RECT 29.665 2.425 29.855 2.615 ;
        RECT 32.545 2.425 32.735 2.615 ;
        RECT 22.945 2.845 23.135 3.035 ;
      LAYER Metal2 ;
        RECT 29.66 0.685 29.86 2.675 ;
        RECT 21.98 1.105 22.18 3.095 ;
        RECT 22.94 1.105 23.14 3.095 ;
        RECT 32.54 1.105 32.74 2.675 ;
        RECT 22.46 2.365 22.66 3.095 ;
      LAYER Via2 ;
        RECT 22.945 1.165 23.135 1.355 ;
        RECT 29.665 1.165 29.855 1.355 ;
        RECT 21.985 2.845 22.175 3.035 ;
        RECT 22.465 2.845 22.655 3.035 ;
      LAYER Metal3 ;
        RECT 22.885 1.16 29.915 1.36 ;
        RECT 21.925 2.84 22.715 3.04 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4628 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.23 0.62 4.41 0.735 ;
        RECT 6.15 0.62 6.33 0.735 ;
        RECT 1.775 0.735 2.065 0.945 ;
        RECT 4.175 0.735 4.465 0.945 ;
        RECT 6.095 0.735 6.385 0.945 ;
        RECT 7.535 0.735 7.825 0.945 ;
        RECT 1.83 0.945 2.01 1.39 ;
        RECT 4.23 0.945 4.41 1.22 ;
        RECT 6.15 0.945 6.33 1.22 ;
        RECT 7.575 0.945 7.785 1.365 ;
        RECT 24.87 1.155 25.05 1.575 ;
        RECT 7.59 1.365 7.77 1.81 ;
        RECT 23.375 1.575 24.855 1.785 ;
        RECT 24.855 1.575 25.065 2.205 ;
        RECT 24.87 2.205 25.05 2.65 ;
      LAYER Via1 ;
        RECT 1.825 0.745 2.015 0.935 ;
        RECT 4.225 0.745 4.415 0.935 ;
        RECT 6.145 0.745 6.335 0.935 ;
        RECT 7.585 0.745 7.775 0.935 ;
        RECT 23.425 1.585 23.615 1.775 ;
      LAYER Metal2 ;
        RECT 1.82 0.685 2.02 1.415 ;
        RECT 4.22 0.685 4.42 1.415 ;
        RECT 6.14 0.685 6.34 1.415 ;
        RECT 7.58 0.685 7.78 3.095 ;
        RECT 23.42 1.525 23.62 3.095 ;
      LAYER Via2 ;
        RECT 1.825 1.165 2.015 1.355 ;
        RECT 4.225 1.165 4.415 1.355 ;
        RECT 6.145 1.165 6.335 1.355 ;
        RECT 7.585 1.165 7.775 1.355 ;
        RECT 7.585 2.845 7.775 3.035 ;
        RECT 23.425 2.845 23.615 3.035 ;
      LAYER Metal3 ;
        RECT 1.765 1.16 7.835 1.36 ;
        RECT 7.525 2.84 16.475 3.04 ;
        RECT 23.365 2.84 23.675 3.04 ;
        RECT 16.22 3.04 16.42 3.26 ;
        RECT 23.42 3.04 23.62 3.26 ;
        RECT 16.165 3.26 23.675 3.46 ;
    END
  END CLK
  PIN ENABLE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1560 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.87 1.13 1.05 1.575 ;
        RECT 0.855 1.575 2.295 1.785 ;
        RECT 2.295 1.575 2.505 1.995 ;
        RECT 2.79 1.97 2.97 2.625 ;
        RECT 2.295 1.995 2.79 2.205 ;
        RECT 2.97 1.995 2.985 2.205 ;
    END
  END ENABLE
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 35.91 0.57 36.09 0.735 ;
        RECT 35.855 0.735 36.145 0.945 ;
        RECT 35.91 0.945 36.09 1.07 ;
        RECT 35.91 2.54 36.09 2.835 ;
        RECT 35.855 2.835 36.145 3.045 ;
        RECT 35.91 3.045 36.09 3.14 ;
      LAYER Via1 ;
        RECT 35.905 0.745 36.095 0.935 ;
        RECT 35.905 2.845 36.095 3.035 ;
      LAYER Metal2 ;
        RECT 35.9 0.685 36.1 3.095 ;
    END
  END Q
  PIN QN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 41.67 0.535 41.85 0.735 ;
        RECT 41.615 0.735 41.905 0.945 ;
        RECT 41.67 0.945 41.85 1.035 ;
        RECT 41.67 2.65 41.85 2.835 ;
        RECT 41.615 2.835 41.905 3.045 ;
        RECT 41.67 3.045 41.85 3.15 ;
      LAYER Via1 ;
        RECT 41.665 0.745 41.855 0.935 ;
        RECT 41.665 2.845 41.855 3.035 ;
      LAYER Metal2 ;
        RECT 41.66 0.685 41.86 3.095 ;
    END
  END QN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 45.12 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 45.12 0.22 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.39 0.22 0.57 0.76 ;
        RECT 2.31 0.22 2.49 0.76 ;
        RECT 17.67 0.22 17.85 0.91 ;
        RECT 27.27 0.22 27.45 0.76 ;
        RECT 29.19 0.22 29.37 1.22 ;
        RECT 33.03 0.22 33.21 1.22 ;
        RECT 34.95 0.22 35.13 0.83 ;
        RECT 36.87 0.22 37.05 0.83 ;
        RECT 38.79 0.22 38.97 0.885 ;
        RECT 40.71 0.22 40.89 0.885 ;
        RECT 42.63 0.22 42.81 0.795 ;
        RECT 1.35 0.5 1.53 1 ;
        RECT 18.63 0.5 18.81 0.735 ;
        RECT 26.31 0.5 26.49 1 ;
        RECT 20.55 0.57 20.73 0.735 ;
        RECT 22.47 0.57 22.65 0.735 ;
        RECT 3.27 0.62 3.45 1.22 ;
        RECT 5.19 0.62 5.37 0.735 ;
        RECT 7.11 0.62 7.29 1.22 ;
        RECT 8.07 0.62 8.25 0.735 ;
        RECT 10.95 0.62 11.13 0.735 ;
        RECT 11.91 0.62 12.09 0.735 ;
        RECT 12.87 0.62 13.05 1.22 ;
        RECT 13.83 0.62 14.01 0.735 ;
        RECT 24.39 0.62 24.57 1.22 ;
        RECT 25.35 0.62 25.53 1.22 ;
        RECT 30.15 0.62 30.33 0.735 ;
        RECT 31.11 0.62 31.29 0.735 ;
        RECT 32.07 0.62 32.25 1.22 ;
        RECT 39.75 0.625 39.93 0.735 ;
        RECT 16.71 0.65 16.89 1.15 ;
        RECT 28.23 0.65 28.41 1.15 ;
        RECT 20.07 0.71 20.25 1.155 ;
        RECT 0.815 0.735 1.35 0.945 ;
        RECT 1.53 0.735 1.545 0.945 ;
        RECT 2.775 0.735 3.27 0.945 ;
        RECT 3.45 0.735 3.465 0.945 ;
        RECT 4.695 0.735 5.655 0.945 ;
        RECT 5.655 0.735 5.865 1.575 ;
        RECT 6.615 0.735 7.11 0.945 ;
        RECT 7.29 0.735 7.305 0.945 ;
        RECT 8.015 0.735 8.305 0.945 ;
        RECT 10.935 0.735 11.665 0.945 ;
        RECT 11.855 0.735 12.145 0.945 ;
        RECT 12.335 0.735 12.87 0.945 ;
        RECT 13.05 0.735 13.065 0.945 ;
        RECT 13.815 0.735 14.505 0.945 ;
        RECT 16.215 0.735 16.71 0.945 ;
        RECT 16.89 0.735 17.425 0.945 ;
        RECT 18.15 0.735 18.33 1.39 ;
        RECT 18.615 0.735 19.825 0.945 ;
        RECT 20.535 0.735 21.265 0.945 ;
        RECT 22.415 0.735 24.39 0.945 ;
        RECT 24.57 0.735 24.585 0.945 ;
        RECT 24.815 0.735 25.35 0.945 ;
        RECT 25.53 0.735 25.545 0.945 ;
        RECT 25.775 0.735 26.31 0.945 ;
        RECT 26.49 0.735 26.505 0.945 ;
        RECT 27.735 0.735 28.23 0.945 ;
        RECT 28.41 0.735 28.465 0.945 ;
        RECT 30.095 0.735 30.385 0.945 ;
        RECT 31.055 0.735 31.345 0.945 ;
        RECT 31.535 0.735 32.07 0.945 ;
        RECT 32.25 0.735 32.265 0.945 ;
        RECT 39.27 0.735 39.45 1.155 ;
        RECT 39.695 0.735 39.985 0.945 ;
        RECT 41.19 0.735 41.37 1.155 ;
        RECT 42.15 0.735 42.33 1.155 ;
        RECT 2.775 0.945 2.985 1.575 ;
        RECT 4.695 0.945 4.905 1.785 ;
        RECT 5.19 0.945 5.37 1.22 ;
        RECT 6.615 0.945 6.825 1.575 ;
        RECT 8.07 0.945 8.25 1.22 ;
        RECT 10.95 0.945 11.13 1.22 ;
        RECT 11.91 0.945 12.09 1.22 ;
        RECT 13.83 0.945 14.01 1.22 ;
        RECT 14.295 0.945 14.505 1.995 ;
        RECT 16.215 0.945 16.425 1.365 ;
        RECT 18.63 0.945 18.81 1 ;
        RECT 20.55 0.945 20.73 1.07 ;
        RECT 22.47 0.945 22.65 1.07 ;
        RECT 27.735 0.945 27.945 1.365 ;
        RECT 30.15 0.945 30.33 1.22 ;
        RECT 31.11 0.945 31.29 1.22 ;
        RECT 39.75 0.945 39.93 1.125 ;
        RECT 35.43 1.13 35.61 1.575 ;
        RECT 36.39 1.13 36.57 1.155 ;
        RECT 40.23 1.13 40.41 1.575 ;
        RECT 11.43 1.155 11.61 1.575 ;
        RECT 12.39 1.155 12.57 1.575 ;
        RECT 13.35 1.155 13.53 1.575 ;
        RECT 14.735 1.155 16.215 1.365 ;
        RECT 17.19 1.155 17.37 1.575 ;
        RECT 17.615 1.155 18.15 1.365 ;
        RECT 18.33 1.155 18.345 1.365 ;
        RECT 19.055 1.155 20.265 1.365 ;
        RECT 22.935 1.155 23.145 1.785 ;
        RECT 23.145 1.155 24.145 1.365 ;
        RECT 25.83 1.155 26.01 1.575 ;
        RECT 26.735 1.155 27.735 1.365 ;
        RECT 28.655 1.155 28.945 1.365 ;
        RECT 30.63 1.155 30.81 1.575 ;
        RECT 31.59 1.155 31.77 1.575 ;
        RECT 36.375 1.155 38.775 1.365 ;
        RECT 38.775 1.155 38.985 1.785 ;
        RECT 39.215 1.155 39.505 1.365 ;
        RECT 41.175 1.155 41.385 1.575 ;
        RECT 42.135 1.155 42.345 1.785 ;
        RECT 26.79 1.365 26.97 1.785 ;
        RECT 28.71 1.365 28.89 1.575 ;
        RECT 36.39 1.365 36.57 1.575 ;
        RECT 39.27 1.365 39.45 1.39 ;
        RECT 2.775 1.575 4.695 1.785 ;
        RECT 5.655 1.575 7.095 1.785 ;
        RECT 7.095 1.575 7.305 1.995 ;
        RECT 8.055 1.575 8.265 1.995 ;
        RECT 8.265 1.575 13.545 1.785 ;
        RECT 17.175 1.575 22.935 1.785 ;
        RECT 25.815 1.575 26.295 1.785 ;
        RECT 26.295 1.575 26.505 1.995 ;
        RECT 27.695 1.575 28.905 1.785 ;
        RECT 30.615 1.575 30.825 1.995 ;
        RECT 31.575 1.575 31.785 1.995 ;
        RECT 33.015 1.575 33.225 2.205 ;
        RECT 33.225 1.575 36.585 1.785 ;
        RECT 38.985 1.575 39.985 1.785 ;
        RECT 40.215 1.575 40.425 1.995 ;
        RECT 41.175 1.575 42.135 1.785 ;
        RECT 17.19 1.785 17.37 1.81 ;
        RECT 41.19 1.785 41.37 2.23 ;
        RECT 42.15 1.785 42.33 2.23 ;
        RECT 6.63 1.97 6.81 2.625 ;
        RECT 19.11 1.97 19.29 2.625 ;
        RECT 39.27 1.97 39.45 1.995 ;
        RECT 0.815 1.995 1.105 2.205 ;
        RECT 5.655 1.995 6.63 2.205 ;
        RECT 6.81 1.995 6.825 2.205 ;
        RECT 7.095 1.995 8.265 2.205 ;
        RECT 8.535 1.995 9.495 2.205 ;
        RECT 9.495 1.995 9.705 2.415 ;
        RECT 13.335 1.995 14.505 2.205 ;
        RECT 17.175 1.995 19.11 2.205 ;
        RECT 19.29 1.995 19.345 2.205 ;
        RECT 20.495 1.995 22.935 2.205 ;
        RECT 22.935 1.995 23.145 2.625 ;
        RECT 25.815 1.995 33.015 2.205 ;
        RECT 34.455 1.995 41.19 2.205 ;
        RECT 41.37 1.995 41.385 2.205 ;
        RECT 0.855 2.205 1.065 2.835 ;
        RECT 5.655 2.205 5.865 2.625 ;
        RECT 8.535 2.205 8.745 2.625 ;
        RECT 13.335 2.205 13.545 2.625 ;
        RECT 14.31 2.205 14.49 2.415 ;
        RECT 17.175 2.205 17.385 2.625 ;
        RECT 25.83 2.205 26.01 2.65 ;
        RECT 34.455 2.205 34.665 3.045 ;
        RECT 39.27 2.205 39.45 2.625 ;
        RECT 40.23 2.205 40.41 2.625 ;
        RECT 3.75 2.39 3.93 3.045 ;
        RECT 4.71 2.39 4.89 2.835 ;
        RECT 21.03 2.39 21.21 2.835 ;
        RECT 21.99 2.39 22.17 2.835 ;
        RECT 27.75 2.39 27.93 3.045 ;
        RECT 3.695 2.415 3.75 2.625 ;
        RECT 3.93 2.415 3.985 2.625 ;
        RECT 7.575 2.415 8.535 2.625 ;
        RECT 9.495 2.415 13.335 2.625 ;
        RECT 14.295 2.415 17.175 2.625 ;
        RECT 22.415 2.415 22.705 2.625 ;
        RECT 23.145 2.415 24.625 2.625 ;
        RECT 27.695 2.415 27.75 2.625 ;
        RECT 27.93 2.415 27.985 2.625 ;
        RECT 29.615 2.415 32.785 2.625 ;
        RECT 18.63 2.54 18.81 3.56 ;
        RECT 19.59 2.54 19.77 2.835 ;
        RECT 20.55 2.54 20.73 3.56 ;
        RECT 34.95 2.54 35.13 3.56 ;
        RECT 36.87 2.54 37.05 3.56 ;
        RECT 38.79 2.54 38.97 3.56 ;
        RECT 39.75 2.54 39.93 2.835 ;
        RECT 40.71 2.54 40.89 3.56 ;
        RECT 5.67 2.625 5.85 2.835 ;
        RECT 7.575 2.625 7.785 3.045 ;
        RECT 8.55 2.625 8.73 3.045 ;
        RECT 14.31 2.625 14.49 2.65 ;
        RECT 22.455 2.625 22.665 3.045 ;
        RECT 0.39 2.63 0.57 2.835 ;
        RECT 7.11 2.63 7.29 2.835 ;
        RECT 17.67 2.63 17.85 3.13 ;
        RECT 9.03 2.705 9.21 2.835 ;
        RECT 13.83 2.705 14.01 3.205 ;
        RECT 4.23 2.78 4.41 2.835 ;
        RECT 5.19 2.78 5.37 2.835 ;
        RECT 25.35 2.78 25.53 2.835 ;
        RECT 26.31 2.78 26.49 2.835 ;
        RECT 28.23 2.78 28.41 2.835 ;
        RECT 0.375 2.835 1.065 3.045 ;
        RECT 4.175 2.835 4.465 3.045 ;
        RECT 4.655 2.835 4.945 3.045 ;
        RECT 5.135 2.835 5.425 3.045 ;
        RECT 5.615 2.835 5.905 3.045 ;
        RECT 6.575 2.835 7.575 3.045 ;
        RECT 8.975 2.835 13.83 3.045 ;
        RECT 14.01 2.835 14.025 3.045 ;
        RECT 17.135 2.835 17.67 3.045 ;
        RECT 17.85 2.835 17.865 3.045 ;
        RECT 19.575 2.835 20.305 3.045 ;
        RECT 20.975 2.835 22.185 3.045 ;
        RECT 22.665 2.835 23.185 3.045 ;
        RECT 25.295 2.835 25.585 3.045 ;
        RECT 26.255 2.835 26.545 3.045 ;
        RECT 28.175 2.835 28.465 3.045 ;
        RECT 28.655 2.835 34.455 3.045 ;
        RECT 39.695 2.835 39.985 3.045 ;
        RECT 2.31 2.87 2.49 3.56 ;
        RECT 8.07 2.87 8.25 3.56 ;
        RECT 16.71 2.87 16.89 3.56 ;
        RECT 42.63 2.89 42.81 3.56 ;
        RECT 14.79 2.945 14.97 3.56 ;
        RECT 3.27 3.02 3.45 3.56 ;
        RECT 6.15 3.02 6.33 3.56 ;
        RECT 24.39 3.02 24.57 3.56 ;
        RECT 27.27 3.02 27.45 3.56 ;
        RECT 0.39 3.045 0.57 3.13 ;
        RECT 4.23 3.045 4.41 3.28 ;
        RECT 5.19 3.045 5.37 3.28 ;
        RECT 7.11 3.045 7.29 3.13 ;
        RECT 9.03 3.045 9.21 3.205 ;
        RECT 19.59 3.045 19.77 3.14 ;
        RECT 25.35 3.045 25.53 3.28 ;
        RECT 26.31 3.045 26.49 3.28 ;
        RECT 28.23 3.045 28.41 3.28 ;
        RECT 39.75 3.045 39.93 3.14 ;
      LAYER Via1 ;
        RECT 0.865 0.745 1.055 0.935 ;
        RECT 8.065 0.745 8.255 0.935 ;
        RECT 11.425 0.745 11.615 0.935 ;
        RECT 11.905 0.745 12.095 0.935 ;
        RECT 12.385 0.745 12.575 0.935 ;
        RECT 17.185 0.745 17.375 0.935 ;
        RECT 19.585 0.745 19.775 0.935 ;
        RECT 21.025 0.745 21.215 0.935 ;
        RECT 22.465 0.745 22.655 0.935 ;
        RECT 24.865 0.745 25.055 0.935 ;
        RECT 25.825 0.745 26.015 0.935 ;
        RECT 28.225 0.745 28.415 0.935 ;
        RECT 30.145 0.745 30.335 0.935 ;
        RECT 31.105 0.745 31.295 0.935 ;
        RECT 31.585 0.745 31.775 0.935 ;
        RECT 39.745 0.745 39.935 0.935 ;
        RECT 14.785 1.165 14.975 1.355 ;
        RECT 17.665 1.165 17.855 1.355 ;
        RECT 19.105 1.165 19.295 1.355 ;
        RECT 23.905 1.165 24.095 1.355 ;
        RECT 26.785 1.165 26.975 1.355 ;
        RECT 28.705 1.165 28.895 1.355 ;
        RECT 39.265 1.165 39.455 1.355 ;
        RECT 9.025 1.585 9.215 1.775 ;
        RECT 27.745 1.585 27.935 1.775 ;
        RECT 39.745 1.585 39.935 1.775 ;
        RECT 0.865 2.005 1.055 2.195 ;
        RECT 19.105 2.005 19.295 2.195 ;
        RECT 20.545 2.005 20.735 2.195 ;
        RECT 39.265 2.005 39.455 2.195 ;
        RECT 3.745 2.425 3.935 2.615 ;
        RECT 11.905 2.425 12.095 2.615 ;
        RECT 24.385 2.425 24.575 2.615 ;
        RECT 27.745 2.425 27.935 2.615 ;
        RECT 4.225 2.845 4.415 3.035 ;
        RECT 4.705 2.845 4.895 3.035 ;
        RECT 5.185 2.845 5.375 3.035 ;
        RECT 5.665 2.845 5.855 3.035 ;
        RECT 6.625 2.845 6.815 3.035 ;
        RECT 9.025 2.845 9.215 3.035 ;
        RECT 17.185 2.845 17.375 3.035 ;
        RECT 20.065 2.845 20.255 3.035 ;
        RECT 21.025 2.845 21.215 3.035 ;
        RECT 25.345 2.845 25.535 3.035 ;
        RECT 26.305 2.845 26.495 3.035 ;
        RECT 28.225 2.845 28.415 3.035 ;
        RECT 28.705 2.845 28.895 3.035 ;
        RECT 39.745 2.845 39.935 3.035 ;
      LAYER Metal2 ;
        RECT 0.86 0.685 1.06 2.255 ;
        RECT 8.06 0.685 8.26 2.255 ;
        RECT 11.42 0.685 11.62 1.415 ;
        RECT 11.9 0.685 12.1 2.675 ;
        RECT 12.38 0.685 12.58 1.415 ;
        RECT 17.18 0.685 17.38 3.095 ;
        RECT 17.66 0.685 17.86 1.415 ;
        RECT 19.58 0.685 19.78 2.255 ;
        RECT 21.02 0.685 21.22 1.415 ;
        RECT 22.46 0.685 22.66 1.835 ;
        RECT 24.86 0.685 25.06 2.675 ;
        RECT 25.82 0.685 26.02 2.255 ;
        RECT 27.26 0.685 27.46 2.255 ;
        RECT 28.22 0.685 28.42 3.095 ;
        RECT 28.7 0.685 28.9 1.415 ;
        RECT 30.14 0.685 30.34 1.415 ;
        RECT 31.1 0.685 31.3 2.255 ;
        RECT 31.58 0.685 31.78 1.415 ;
        RECT 39.74 0.685 39.94 3.095 ;
        RECT 14.78 1.105 14.98 2.255 ;
        RECT 19.1 1.105 19.3 2.255 ;
        RECT 23.9 1.105 24.1 1.835 ;
        RECT 26.78 1.105 26.98 1.835 ;
        RECT 39.26 1.105 39.46 2.255 ;
        RECT 9.02 1.525 9.22 3.095 ;
        RECT 20.54 1.525 20.74 2.255 ;
        RECT 27.74 1.525 27.94 2.675 ;
        RECT 3.74 1.945 3.94 2.675 ;
        RECT 4.7 1.945 4.9 3.095 ;
        RECT 5.66 1.945 5.86 3.095 ;
        RECT 4.22 2.365 4.42 3.095 ;
        RECT 5.18 2.365 5.38 3.095 ;
        RECT 6.62 2.365 6.82 3.095 ;
        RECT 20.06 2.365 20.26 3.095 ;
        RECT 21.02 2.365 21.22 3.095 ;
        RECT 24.38 2.365 24.58 3.095 ;
        RECT 25.34 2.365 25.54 3.095 ;
        RECT 26.3 2.365 26.5 3.095 ;
        RECT 28.7 2.365 28.9 3.095 ;
      LAYER Via2 ;
        RECT 0.865 0.745 1.055 0.935 ;
        RECT 17.665 0.745 17.855 0.935 ;
        RECT 27.265 0.745 27.455 0.935 ;
        RECT 28.705 0.745 28.895 0.935 ;
        RECT 30.145 0.745 30.335 0.935 ;
        RECT 31.585 0.745 31.775 0.935 ;
        RECT 11.425 1.165 11.615 1.355 ;
        RECT 12.385 1.165 12.575 1.355 ;
        RECT 21.025 1.165 21.215 1.355 ;
        RECT 20.545 1.585 20.735 1.775 ;
        RECT 22.465 1.585 22.655 1.775 ;
        RECT 23.905 1.585 24.095 1.775 ;
        RECT 26.785 1.585 26.975 1.775 ;
        RECT 3.745 2.005 3.935 2.195 ;
        RECT 4.705 2.005 4.895 2.195 ;
        RECT 5.665 2.005 5.855 2.195 ;
        RECT 8.065 2.005 8.255 2.195 ;
        RECT 14.785 2.005 14.975 2.195 ;
        RECT 19.585 2.005 19.775 2.195 ;
        RECT 25.825 2.005 26.015 2.195 ;
        RECT 27.265 2.005 27.455 2.195 ;
        RECT 31.105 2.005 31.295 2.195 ;
        RECT 5.185 2.425 5.375 2.615 ;
        RECT 20.065 2.425 20.255 2.615 ;
        RECT 24.865 2.425 25.055 2.615 ;
        RECT 26.305 2.425 26.495 2.615 ;
        RECT 28.705 2.425 28.895 2.615 ;
        RECT 4.225 2.845 4.415 3.035 ;
        RECT 6.625 2.845 6.815 3.035 ;
        RECT 17.185 2.845 17.375 3.035 ;
        RECT 21.025 2.845 21.215 3.035 ;
        RECT 24.385 2.845 24.575 3.035 ;
        RECT 25.345 2.845 25.535 3.035 ;
      LAYER Metal3 ;
        RECT 19.045 0.32 28.955 0.52 ;
        RECT 19.1 0.52 19.3 0.74 ;
        RECT 28.7 0.52 28.9 0.74 ;
        RECT 0.805 0.74 19.355 0.94 ;
        RECT 20.005 0.74 27.515 0.94 ;
        RECT 28.645 0.74 28.955 0.94 ;
        RECT 30.085 0.74 31.835 0.94 ;
        RECT 20.06 0.94 20.26 1.16 ;
        RECT 11.365 1.16 20.315 1.36 ;
        RECT 20.965 1.16 21.755 1.36 ;
        RECT 21.5 1.36 21.7 1.58 ;
        RECT 18.565 1.58 20.795 1.78 ;
        RECT 21.445 1.58 22.715 1.78 ;
        RECT 23.845 1.58 27.035 1.78 ;
        RECT 18.62 1.78 18.82 2.42 ;
        RECT 3.685 2 15.035 2.2 ;
        RECT 19.525 2 26.075 2.2 ;
        RECT 27.205 2 31.355 2.2 ;
        RECT 5.125 2.42 18.875 2.62 ;
        RECT 20.005 2.42 28.955 2.62 ;
        RECT 4.165 2.84 6.875 3.04 ;
        RECT 17.125 2.84 21.275 3.04 ;
        RECT 24.325 2.84 25.595 3.04 ;
  END
END nutile_cgcpeff_1

END LIBRARY
