VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO wsd_buf_2
  CLASS CORE ;
  FOREIGN wsd_buf_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.400 BY 3.360 ;
  SYMMETRY X Y ;
  SITE wsd_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.241800 ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 2.835 0.385 3.045 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.706800 ;
    PORT
      LAYER Metal1 ;
        RECT 1.535 1.995 1.825 2.205 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.225 2.400 3.495 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.135 2.400 0.135 ;
    END
  END VSS
  OBS
      LAYER GatPoly ;
        RECT 0.090 0.120 2.260 2.960 ;
      LAYER Metal1 ;
        RECT 0.565 2.655 2.190 3.045 ;
        RECT 0.160 2.385 2.190 2.655 ;
        RECT 0.160 1.815 1.355 2.385 ;
        RECT 2.005 1.815 2.190 2.385 ;
        RECT 0.160 0.315 2.190 1.815 ;
  END
END wsd_buf_2
END LIBRARY

