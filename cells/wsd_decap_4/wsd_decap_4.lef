VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO wsd_decap_4
  CLASS CORE SPACER ;
  FOREIGN wsd_decap_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.920 BY 3.360 ;
  SYMMETRY X Y ;
  SITE wsd_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.225 1.920 3.495 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.135 1.920 0.135 ;
    END
  END VSS
  OBS
      LAYER GatPoly ;
        RECT 0.105 0.090 1.815 3.085 ;
      LAYER Metal1 ;
        RECT 0.155 0.315 1.765 3.045 ;
  END
END wsd_decap_4
END LIBRARY

