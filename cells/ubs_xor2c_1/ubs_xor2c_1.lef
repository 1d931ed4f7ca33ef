VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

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
