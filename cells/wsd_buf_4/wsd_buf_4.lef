VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO wsd_buf_4
  CLASS CORE ;
  FOREIGN wsd_buf_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.840 BY 3.360 ;
  SYMMETRY X Y ;
  SITE wsd_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.483600 ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 1.155 0.385 1.365 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.413600 ;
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
        RECT 0.000 3.225 3.840 3.495 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.135 3.840 0.135 ;
    END
  END VSS
  OBS
      LAYER GatPoly ;
        RECT 0.090 0.120 3.465 2.960 ;
      LAYER Metal1 ;
        RECT 0.095 2.385 3.395 3.045 ;
        RECT 0.095 1.815 1.355 2.385 ;
        RECT 2.005 1.815 3.395 2.385 ;
        RECT 0.095 1.545 3.395 1.815 ;
        RECT 0.565 0.975 3.395 1.545 ;
        RECT 0.095 0.315 3.395 0.975 ;
  END
END wsd_buf_4
END LIBRARY

