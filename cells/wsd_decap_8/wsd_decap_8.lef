VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO wsd_decap_8
  CLASS CORE SPACER ;
  FOREIGN wsd_decap_8 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.360 BY 3.360 ;
  SYMMETRY X Y ;
  SITE wsd_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.225 3.360 3.495 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.135 3.360 0.135 ;
    END
  END VSS
  OBS
      LAYER GatPoly ;
        RECT 0.110 0.090 3.250 3.085 ;
      LAYER Metal1 ;
        RECT 0.160 0.315 3.200 3.045 ;
  END
END wsd_decap_8
END LIBRARY

