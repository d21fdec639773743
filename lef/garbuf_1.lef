VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO garbuf_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN garbuf_1 0 0 ;
  SIZE 2.4 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2574 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.295 1.535 0.61 1.825 ;
    END
  END A
  PIN E
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2093 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.335 1.115 1.655 1.405 ;
    END
  END E
  PIN Z
    DIRECTION OUTPUT TRISTATE ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6732 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.855 1.535 1.16 1.825 ;
        RECT 0.995 0.48 1.155 1.825 ;
        RECT 1 1.535 1.16 3.3 ;
    END
  END Z
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 2.4 4 ;
        RECT 0.18 2.06 0.34 4 ;
        RECT 1.51 2.88 1.67 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.4 0.22 ;
        RECT 0.175 -0.22 0.335 1.22 ;
        RECT 1.51 -0.22 1.67 0.93 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.34 1.71 1.5 1.97 ;
      RECT 1.34 1.76 2.18 1.92 ;
      RECT 2.02 0.48 2.18 3.3 ;
  END
END garbuf_1

END LIBRARY
