# ubs_stdcell: every cell of urboothslice, merged by ubs.views.library from cells/ubs_fa_1/ubs_fa_1.lef, cells/ubs_fa_2/ubs_fa_2.lef, cells/ubs_mbedec_1/ubs_mbedec_1.lef, cells/ubs_xor2c_1/ubs_xor2c_1.lef.
# Read after the kit's sg13g2_tech.lef and sg13g2_stdcell.lef (which define CoreSite).
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ubs_fa_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ubs_fa_1 0 0 ;
  SIZE 5.28 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6964 LAYER Metal1 ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2262 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.195 0.94 1.405 2.58 ;
        RECT 0.515 1.79 0.675 1.84 ;
        RECT 0.515 1.84 1.195 2 ;
        RECT 0.515 2 0.675 2.05 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5916 LAYER Metal1 ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2262 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.175 0.5 0.385 1.36 ;
        RECT 0.855 1.31 1.015 1.57 ;
        RECT 0.175 1.36 0.855 1.52 ;
        RECT 0.175 1.52 0.335 3.26 ;
    END
  END B
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.8712 LAYER Metal1 ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2262 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.385 0.94 2.545 1.52 ;
        RECT 2.545 1.36 3.245 1.52 ;
        RECT 2.385 1.52 2.595 2.92 ;
    END
  END CI
  PIN S
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.7164 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.845 0.99 3.585 1.15 ;
        RECT 3.425 1.15 3.585 1.7 ;
        RECT 2.895 1.7 3.105 2.32 ;
        RECT 3.105 1.7 3.585 1.86 ;
        RECT 2.895 2.32 3.055 2.92 ;
    END
  END S
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.9042 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.705 0.94 1.865 2.92 ;
        RECT 1.655 1.38 1.705 2.92 ;
    END
  END CO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 4.105 2.34 4.265 3.56 ;
        RECT 0 3.56 5.28 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 5.28 0.22 ;
        RECT 4.615 0.22 4.775 1.02 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.405 0.4 1.665 0.44 ;
      RECT 0.685 0.44 4.435 0.6 ;
      RECT 0.685 0.6 0.845 1.1 ;
      RECT 3.405 0.6 3.565 0.76 ;
      RECT 4.105 1.06 4.265 2 ;
      RECT 2.045 1.31 2.205 3.18 ;
      RECT 4.615 1.43 4.865 3.26 ;
      RECT 3.765 2 4.435 2.16 ;
      RECT 3.405 2.11 3.565 3.18 ;
      RECT 3.765 2.16 3.925 3.34 ;
      RECT 0.685 2.34 0.845 3.18 ;
      RECT 0.685 3.18 3.765 3.34 ;
  END
END ubs_fa_1

MACRO ubs_fa_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ubs_fa_2 0 0 ;
  SIZE 8.16 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6964 LAYER Metal1 ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2262 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.195 0.94 1.405 2.58 ;
        RECT 0.515 1.79 0.675 1.84 ;
        RECT 0.515 1.84 1.195 2 ;
        RECT 0.515 2 0.675 2.05 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5916 LAYER Metal1 ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2262 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.175 0.5 0.385 1.36 ;
        RECT 0.855 1.31 1.015 1.57 ;
        RECT 0.175 1.36 0.855 1.52 ;
        RECT 0.175 1.52 0.335 3.26 ;
    END
  END B
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.8712 LAYER Metal1 ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2262 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.385 0.94 2.545 1.52 ;
        RECT 2.545 1.36 3.245 1.52 ;
        RECT 2.385 1.52 2.595 2.92 ;
    END
  END CI
  PIN S
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6324 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 6.145 0.5 6.355 3.28 ;
    END
  END S
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6324 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 7.675 0.5 7.885 3.28 ;
    END
  END CO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 4.105 2.34 4.265 3.56 ;
        RECT 5.635 2.68 5.795 3.56 ;
        RECT 7.165 2.68 7.325 3.56 ;
        RECT 0 3.56 8.16 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 8.16 0.22 ;
        RECT 4.615 0.22 4.775 1.02 ;
        RECT 5.635 0.22 5.795 0.76 ;
        RECT 7.165 0.22 7.325 0.76 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.405 0.4 1.665 0.44 ;
      RECT 0.685 0.44 4.435 0.6 ;
      RECT 5.125 0.5 5.285 1.36 ;
      RECT 6.655 0.5 6.815 1.36 ;
      RECT 0.685 0.6 0.845 1.1 ;
      RECT 3.405 0.6 3.565 0.76 ;
      RECT 1.705 0.94 1.865 2.92 ;
      RECT 2.845 0.99 3.585 1.15 ;
      RECT 4.105 1.06 4.265 2 ;
      RECT 3.425 1.15 3.585 1.7 ;
      RECT 2.045 1.31 2.205 3.18 ;
      RECT 5.805 1.31 5.965 1.57 ;
      RECT 7.335 1.31 7.495 1.57 ;
      RECT 5.125 1.36 5.805 1.52 ;
      RECT 6.655 1.36 7.335 1.52 ;
      RECT 4.615 1.43 4.865 3.26 ;
      RECT 5.125 1.52 5.285 3.28 ;
      RECT 6.655 1.52 6.815 3.28 ;
      RECT 2.895 1.7 3.105 2.065 ;
      RECT 3.105 1.7 3.585 1.86 ;
      RECT 5.465 1.79 5.815 2.05 ;
      RECT 6.995 1.79 7.345 2.05 ;
      RECT 3.765 2 4.435 2.16 ;
      RECT 2.895 2.065 3.055 2.92 ;
      RECT 3.405 2.11 3.565 3.18 ;
      RECT 3.765 2.16 3.925 3.34 ;
      RECT 1.655 2.185 1.705 2.475 ;
      RECT 0.685 2.34 0.845 3.18 ;
      RECT 0.685 3.18 3.765 3.34 ;
    LAYER Via1 ;
      RECT 2.905 1.825 3.095 2.015 ;
      RECT 5.545 1.825 5.735 2.015 ;
      RECT 7.075 1.825 7.265 2.015 ;
      RECT 1.665 2.235 1.855 2.425 ;
    LAYER Metal2 ;
      RECT 7.07 1.775 7.27 2.43 ;
      RECT 2.855 1.82 5.785 2.02 ;
      RECT 1.615 2.23 7.07 2.43 ;
  END
END ubs_fa_2

MACRO ubs_mbedec_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ubs_mbedec_1 0 0 ;
  SIZE 5.76 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2002 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.805 1.17 1.015 1.72 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2002 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.595 1.51 4.805 2.01 ;
    END
  END B
  PIN X1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2002 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.315 3.09 1.63 3.38 ;
    END
  END X1
  PIN X2P
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2002 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.76 3.09 4.075 3.38 ;
    END
  END X2P
  PIN ZP
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2002 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.78 3.09 5.095 3.38 ;
    END
  END ZP
  PIN PP
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5236 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.175 0.73 0.385 2.77 ;
    END
  END PP
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.685 2.41 0.845 3.56 ;
        RECT 2.215 2.41 2.375 3.56 ;
        RECT 3.235 2.41 3.395 3.56 ;
        RECT 5.275 2.41 5.435 3.56 ;
        RECT 0 3.56 5.76 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 5.76 0.22 ;
        RECT 0.685 0.22 0.845 0.99 ;
        RECT 3.235 0.22 3.395 0.99 ;
        RECT 4.765 0.22 4.925 0.99 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.025 0.41 2.375 0.57 ;
      RECT 2.215 0.57 2.375 1.51 ;
      RECT 1.705 0.73 1.865 1.85 ;
      RECT 3.745 0.73 3.905 1.51 ;
      RECT 4.255 0.73 4.415 1.17 ;
      RECT 5.275 0.73 5.435 1.33 ;
      RECT 4.255 1.17 5.275 1.33 ;
      RECT 2.215 1.51 2.725 1.67 ;
      RECT 2.725 1.51 2.885 2.77 ;
      RECT 3.065 1.51 4.255 1.67 ;
      RECT 4.255 1.51 4.415 2.77 ;
      RECT 1.195 1.85 1.355 2.77 ;
      RECT 1.355 1.85 2.545 2.01 ;
  END
END ubs_mbedec_1

MACRO ubs_xor2c_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ubs_xor2c_1 0 0 ;
  SIZE 2.88 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.629 LAYER Metal1 ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2405 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.195 1.05 1.405 1.82 ;
        RECT 1.195 1.82 1.355 2.58 ;
        RECT 0.515 1.9 0.675 1.95 ;
        RECT 0.515 1.95 1.195 2.11 ;
        RECT 0.515 2.11 0.675 2.16 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.629 LAYER Metal1 ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2405 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.175 0.5 0.385 1.47 ;
        RECT 0.855 1.42 1.015 1.68 ;
        RECT 0.175 1.47 0.855 1.63 ;
        RECT 0.175 1.63 0.335 3.26 ;
    END
  END B
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5908 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.875 1.08 2.035 2 ;
        RECT 1.535 2 2.205 2.16 ;
        RECT 1.535 2.16 1.695 3.07 ;
        RECT 0.685 2.34 0.895 3.07 ;
        RECT 0.685 3.07 0.895 3.28 ;
        RECT 0.895 3.07 1.695 3.23 ;
    END
  END X
  PIN XN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.34 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.385 1.45 2.635 3.26 ;
    END
  END XN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.875 2.34 2.035 3.56 ;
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
        RECT 2.385 0.22 2.545 1.02 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.685 0.44 0.845 1.1 ;
      RECT 0.845 0.44 2.205 0.6 ;
  END
END ubs_xor2c_1

END LIBRARY
