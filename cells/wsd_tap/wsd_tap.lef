VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO wsd_tap
  CLASS CORE WELLTAP ;
  FOREIGN wsd_tap ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.960 BY 3.360 ;
  SYMMETRY X Y ;
  SITE wsd_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.225 0.960 3.495 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.135 0.960 0.135 ;
    END
  END VSS
  OBS
      LAYER GatPoly ;
        RECT 0.185 0.185 0.775 3.120 ;
      LAYER Metal1 ;
        RECT 0.400 0.315 0.560 3.045 ;
  END
END wsd_tap
END LIBRARY

