VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO wsd_tspc_div2
  CLASS CORE ;
  FOREIGN wsd_tspc_div2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.240 BY 3.360 ;
  SYMMETRY X Y ;
  SITE wsd_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.213200 ;
    PORT
      LAYER Metal1 ;
        RECT 0.575 1.155 0.865 1.365 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.557600 ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 1.155 0.385 1.365 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.225 6.240 3.495 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.135 6.240 0.135 ;
    END
  END VSS
  OBS
      LAYER GatPoly ;
        RECT 0.105 0.160 6.100 3.080 ;
      LAYER Metal1 ;
        RECT 0.175 1.545 6.030 3.045 ;
        RECT 1.045 0.975 6.030 1.545 ;
        RECT 0.175 0.315 6.030 0.975 ;
      LAYER Metal2 ;
        RECT 2.590 1.060 5.280 1.260 ;
  END
END wsd_tspc_div2
END LIBRARY

