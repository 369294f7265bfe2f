VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO wsd_and2_1
  CLASS CORE ;
  FOREIGN wsd_and2_1 ;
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
        RECT 0.575 1.155 0.865 1.365 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.241800 ;
    PORT
      LAYER Metal1 ;
        RECT 1.055 1.155 1.345 1.365 ;
    END
  END B
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.781200 ;
    PORT
      LAYER Metal1 ;
        RECT 2.015 1.995 2.305 2.205 ;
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
        RECT 0.105 0.120 2.095 2.960 ;
      LAYER Metal1 ;
        RECT 0.175 2.385 2.025 3.045 ;
        RECT 0.175 1.815 1.835 2.385 ;
        RECT 0.175 1.545 2.025 1.815 ;
        RECT 0.175 0.975 0.395 1.545 ;
        RECT 1.525 0.975 2.025 1.545 ;
        RECT 0.175 0.315 2.025 0.975 ;
  END
END wsd_and2_1
END LIBRARY

