VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO wsd_tiehi
  CLASS CORE TIEHIGH ;
  FOREIGN wsd_tiehi ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 3.360 ;
  SYMMETRY X Y ;
  SITE wsd_site ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.423300 ;
    PORT
      LAYER Metal1 ;
        RECT 0.575 1.995 0.865 2.205 ;
    END
  END HI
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
        RECT 0.105 0.440 0.915 3.085 ;
      LAYER Metal1 ;
        RECT 0.175 2.385 0.845 3.045 ;
        RECT 0.175 1.815 0.395 2.385 ;
        RECT 0.175 0.315 0.845 1.815 ;
  END
END wsd_tiehi
END LIBRARY

