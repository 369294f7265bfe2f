VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO wsd_tielo
  CLASS CORE TIELOW ;
  FOREIGN wsd_tielo ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 3.360 ;
  SYMMETRY X Y ;
  SITE wsd_site ;
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.261800 ;
    PORT
      LAYER Metal1 ;
        RECT 0.575 0.735 0.865 0.945 ;
    END
  END LO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.225 1.440 3.495 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.135 1.440 0.135 ;
    END
  END VSS
  OBS
      LAYER GatPoly ;
        RECT 0.105 0.090 0.915 2.260 ;
      LAYER Metal1 ;
        RECT 0.175 1.125 0.845 3.045 ;
        RECT 0.175 0.555 0.395 1.125 ;
        RECT 0.175 0.315 0.845 0.555 ;
  END
END wsd_tielo
END LIBRARY

