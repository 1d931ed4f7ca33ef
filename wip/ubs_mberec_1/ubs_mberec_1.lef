VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ubs_mberec_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ubs_mberec_1 0 0 ;
  SIZE 13.92 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Y2I1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.629 LAYER Metal1 ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2405 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.575 1.05 5.735 1.42 ;
        RECT 5.575 1.42 5.865 1.47 ;
        RECT 6.255 1.42 6.415 1.68 ;
        RECT 5.575 1.47 6.255 1.63 ;
        RECT 5.575 1.63 5.865 1.68 ;
        RECT 5.575 1.68 5.735 2.32 ;
        RECT 5.575 2.32 5.785 2.61 ;
    END
  END Y2I1
  PIN Y2I
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.703 LAYER Metal1 ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.481 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 6.595 0.5 6.755 1.9 ;
        RECT 5.915 1.9 6.075 1.95 ;
        RECT 6.595 1.9 6.805 1.95 ;
        RECT 7.275 1.9 7.435 2.16 ;
        RECT 5.915 1.95 7.275 2.11 ;
        RECT 5.915 2.11 6.075 2.16 ;
        RECT 6.595 2.11 6.805 2.19 ;
        RECT 6.595 2.19 6.755 3.26 ;
    END
  END Y2I
  PIN Y2IM1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.629 LAYER Metal1 ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2405 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 7.615 1.05 7.775 2.32 ;
        RECT 6.935 1.42 7.095 1.47 ;
        RECT 6.935 1.47 7.615 1.63 ;
        RECT 6.935 1.63 7.095 1.68 ;
        RECT 7.565 2.32 7.775 2.61 ;
    END
  END Y2IM1
  PIN NEG
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6308 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.205 0.5 1.365 3.26 ;
        RECT 1.365 1.95 1.415 2.24 ;
    END
  END NEG
  PIN X1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5567 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 13.065 0.5 13.225 2.965 ;
        RECT 13.225 1.95 13.275 2.24 ;
    END
  END X1
  PIN X2P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6194 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 10.965 0.5 11.125 2.91 ;
        RECT 11.125 1.95 11.175 2.24 ;
    END
  END X2P
  PIN ZP
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.7146 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.225 0.5 2.385 3.14 ;
        RECT 2.175 1.95 2.225 2.24 ;
    END
  END ZP
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 10.455 2.11 10.615 3.56 ;
        RECT 1.715 2.34 1.875 3.56 ;
        RECT 2.735 2.34 2.895 3.56 ;
        RECT 4.835 2.34 4.995 3.56 ;
        RECT 8.355 2.34 8.515 3.56 ;
        RECT 11.475 2.45 11.635 3.56 ;
        RECT 3.815 2.68 3.975 3.56 ;
        RECT 9.375 2.68 9.535 3.56 ;
        RECT 0.695 3.02 0.855 3.56 ;
        RECT 12.555 3.02 12.715 3.56 ;
        RECT 13.575 3.02 13.735 3.56 ;
        RECT 0 3.56 13.92 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 13.92 0.22 ;
        RECT 0.695 0.22 0.855 0.76 ;
        RECT 1.715 0.22 1.875 1.1 ;
        RECT 2.735 0.22 2.895 1.1 ;
        RECT 3.815 0.22 3.975 1.1 ;
        RECT 9.375 0.22 9.535 1.1 ;
        RECT 10.455 0.22 10.615 0.76 ;
        RECT 11.475 0.22 11.635 0.76 ;
        RECT 12.555 0.22 12.715 1.1 ;
        RECT 13.575 0.22 13.735 1.1 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 5.155 0.44 6.085 0.6 ;
      RECT 6.085 0.44 6.245 1.1 ;
      RECT 7.105 0.44 7.265 1.1 ;
      RECT 7.265 0.44 8.195 0.6 ;
      RECT 0.185 0.5 0.345 1.95 ;
      RECT 3.245 0.5 3.405 2.94 ;
      RECT 9.945 0.5 10.105 1.47 ;
      RECT 12.045 0.5 12.205 1.47 ;
      RECT 4.835 0.82 4.995 1.47 ;
      RECT 8.355 0.82 8.515 1.63 ;
      RECT 0.525 1.42 0.875 1.68 ;
      RECT 2.565 1.42 2.725 1.47 ;
      RECT 3.585 1.42 3.745 1.47 ;
      RECT 4.325 1.42 4.485 2.68 ;
      RECT 8.865 1.42 9.025 1.47 ;
      RECT 9.605 1.42 9.765 1.68 ;
      RECT 10.625 1.42 10.785 1.68 ;
      RECT 12.725 1.42 12.885 1.68 ;
      RECT 2.565 1.47 3.245 1.63 ;
      RECT 3.585 1.47 4.325 1.63 ;
      RECT 4.835 1.47 5.365 1.63 ;
      RECT 7.985 1.47 8.355 1.63 ;
      RECT 8.865 1.47 9.605 1.63 ;
      RECT 9.945 1.47 10.625 1.63 ;
      RECT 12.045 1.47 12.725 1.63 ;
      RECT 2.565 1.63 2.725 1.68 ;
      RECT 3.585 1.63 3.745 1.68 ;
      RECT 5.205 1.63 5.365 3.07 ;
      RECT 7.985 1.63 8.145 3.28 ;
      RECT 8.865 1.63 9.025 2.68 ;
      RECT 9.945 1.63 10.105 2.94 ;
      RECT 12.045 1.63 12.205 2.89 ;
      RECT 0.865 1.9 1.025 2.16 ;
      RECT 0.185 1.95 0.865 2.11 ;
      RECT 0.185 2.11 0.345 3.27 ;
      RECT 6.085 2.34 6.245 3.28 ;
      RECT 7.105 2.34 7.265 3.07 ;
      RECT 5.205 3.07 6.085 3.23 ;
      RECT 7.105 3.07 7.985 3.23 ;
      RECT 5.205 3.23 5.365 3.28 ;
      RECT 7.105 3.23 7.265 3.28 ;
    LAYER Via1 ;
      RECT 0.605 1.455 0.795 1.645 ;
      RECT 5.625 1.455 5.815 1.645 ;
    LAYER Metal2 ;
      RECT 0.555 1.405 5.865 1.695 ;
  END
END ubs_mberec_1

END LIBRARY
