VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO garbuf_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN garbuf_2 0 0 ;
  SIZE 4.32 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.5148 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.03 1.575 2.545 1.785 ;
    END
  END A
  PIN E
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.468 LAYER Metal1 ;
      ANTENNAGATEAREA 0.468 LAYER Metal2 ;
    PORT
      LAYER Metal1 ;
        RECT 0.76 1.115 1.08 1.405 ;
        RECT 3.24 1.115 3.56 1.405 ;
      LAYER Via1 ;
        RECT 0.865 1.165 1.055 1.355 ;
        RECT 3.265 1.165 3.455 1.355 ;
      LAYER Metal2 ;
        RECT 0.815 1.16 3.505 1.36 ;
    END
  END E
  PIN Z
    DIRECTION OUTPUT TRISTATE ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.3464 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.26 0.48 1.42 3.3 ;
        RECT 1.26 1.18 3.06 1.34 ;
        RECT 1.26 1.535 1.545 1.825 ;
        RECT 2.9 0.48 3.06 3.3 ;
    END
  END Z
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.32 4 ;
        RECT 0.745 2.66 0.905 4 ;
        RECT 2.08 2.06 2.24 4 ;
        RECT 3.415 2.66 3.575 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.32 0.22 ;
        RECT 0.745 -0.22 0.905 0.9 ;
        RECT 2.08 -0.22 2.24 0.76 ;
        RECT 3.415 -0.22 3.575 0.9 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.235 0.48 0.395 3.3 ;
      RECT 0.235 1.76 1.075 1.92 ;
      RECT 0.915 1.71 1.075 1.97 ;
      RECT 3.245 1.71 3.405 1.97 ;
      RECT 3.245 1.76 4.085 1.92 ;
      RECT 3.925 0.48 4.085 3.3 ;
  END
END garbuf_2

END LIBRARY
