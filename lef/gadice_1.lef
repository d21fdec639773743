VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO gadice_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN gadice_1 0 0 ;
  SIZE 8.16 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3128 LAYER Metal1 ;
    ANTENNADIFFAREA 0.3128 LAYER Metal2 ;
    PORT
      LAYER Metal1 ;
        RECT 0.8 0.71 0.96 1.17 ;
        RECT 0.8 0.735 1.105 0.945 ;
        RECT 3.795 0.735 4.085 0.945 ;
        RECT 3.86 0.71 4.02 1.17 ;
      LAYER Via1 ;
        RECT 0.865 0.745 1.055 0.935 ;
        RECT 3.845 0.745 4.035 0.935 ;
      LAYER Metal2 ;
        RECT 0.815 0.74 4.085 0.94 ;
    END
  END D
  PIN DN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3128 LAYER Metal1 ;
    ANTENNADIFFAREA 0.3128 LAYER Metal2 ;
    PORT
      LAYER Metal1 ;
        RECT 3.255 2.795 3.51 3.085 ;
        RECT 3.325 3.055 3.535 3.345 ;
        RECT 3.35 0.71 3.51 3.345 ;
        RECT 6.385 3.055 6.595 3.345 ;
        RECT 6.41 0.71 6.57 3.345 ;
      LAYER Via1 ;
        RECT 3.335 3.105 3.525 3.295 ;
        RECT 6.395 3.105 6.585 3.295 ;
      LAYER Metal2 ;
        RECT 3.285 3.1 6.635 3.3 ;
    END
  END DN
  PIN G
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2392 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.265 1.575 0.695 1.785 ;
    END
  END G
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.442 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 6.92 1.575 7.08 3.3 ;
        RECT 6.92 1.575 7.9 1.785 ;
        RECT 7.74 0.48 7.9 1.785 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 8.16 4 ;
        RECT 1.82 3 1.98 4 ;
        RECT 2.33 3 2.49 4 ;
        RECT 4.88 3 5.04 4 ;
        RECT 5.39 3 5.55 4 ;
        RECT 7.74 2.5 7.9 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 8.16 0.22 ;
        RECT 1.82 -0.22 1.98 1.17 ;
        RECT 2.33 -0.22 2.49 1.17 ;
        RECT 4.88 -0.22 5.04 1.17 ;
        RECT 5.39 -0.22 5.55 1.17 ;
        RECT 6.92 -0.22 7.08 0.98 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.285 1.73 1.495 2.255 ;
      RECT 1.31 0.71 1.47 3.3 ;
      RECT 1.31 2.175 2.54 2.335 ;
      RECT 1.685 2.61 2.115 2.82 ;
      RECT 1.77 1.795 3 1.955 ;
      RECT 2.195 1.35 2.625 1.56 ;
      RECT 2.815 2.15 3.025 2.44 ;
      RECT 2.84 0.71 3 3.3 ;
      RECT 4.345 1.31 4.555 1.6 ;
      RECT 4.37 0.71 4.53 3.3 ;
      RECT 4.37 2.635 5.6 2.795 ;
      RECT 4.745 2.19 5.175 2.4 ;
      RECT 4.83 1.375 6.06 1.535 ;
      RECT 5.255 1.77 5.685 1.98 ;
      RECT 5.875 1.125 6.085 1.415 ;
      RECT 5.875 2.57 6.085 2.86 ;
      RECT 5.9 0.71 6.06 3.3 ;
      RECT 6.785 1.165 7.215 1.375 ;
      RECT 7.52 2.075 7.95 2.285 ;
    LAYER Via1 ;
      RECT 1.295 1.78 1.485 1.97 ;
      RECT 1.805 2.62 1.995 2.81 ;
      RECT 2.315 1.36 2.505 1.55 ;
      RECT 2.825 2.2 3.015 2.39 ;
      RECT 4.355 1.36 4.545 1.55 ;
      RECT 4.865 2.2 5.055 2.39 ;
      RECT 5.375 1.78 5.565 1.97 ;
      RECT 5.885 1.175 6.075 1.365 ;
      RECT 5.885 2.62 6.075 2.81 ;
      RECT 6.905 1.175 7.095 1.365 ;
      RECT 7.64 2.085 7.83 2.275 ;
    LAYER Metal2 ;
      RECT 1.245 1.775 5.615 1.975 ;
      RECT 1.755 2.615 6.125 2.815 ;
      RECT 2.265 1.355 4.595 1.555 ;
      RECT 2.775 2.195 7.88 2.395 ;
      RECT 5.835 1.17 7.145 1.37 ;
      RECT 7.635 2.035 7.835 2.395 ;
  END
END gadice_1

END LIBRARY
