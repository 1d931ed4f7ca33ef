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

END LIBRARY
