# ubs_stdcell: every cell of urboothslice, merged by ubs.views.library from cells/ubs_mbedec_1/ubs_mbedec_1.lef, cells/ubs_xor2c_1/ubs_xor2c_1.lef.
# Read after the kit's sg13g2_tech.lef and sg13g2_stdcell.lef (which define CoreSite).
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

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
