VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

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

END LIBRARY
