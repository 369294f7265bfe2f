VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO wsd_inv_4
  CLASS CORE ;
  FOREIGN wsd_inv_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.880 BY 3.360 ;
  SYMMETRY X Y ;
  SITE wsd_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.967200 ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 1.155 0.385 1.365 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.413600 ;
    PORT
      LAYER Metal1 ;
        RECT 0.575 1.995 0.865 2.205 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.225 2.880 3.495 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.135 2.880 0.135 ;
    END
  END VSS
  OBS
      LAYER GatPoly ;
        RECT 0.090 0.120 2.445 2.960 ;
      LAYER Metal1 ;
        RECT 0.095 2.385 2.375 3.045 ;
        RECT 0.095 1.815 0.395 2.385 ;
        RECT 1.045 1.815 2.375 2.385 ;
        RECT 0.095 1.545 2.375 1.815 ;
        RECT 0.565 0.975 2.375 1.545 ;
        RECT 0.095 0.315 2.375 0.975 ;
  END
END wsd_inv_4
END LIBRARY

