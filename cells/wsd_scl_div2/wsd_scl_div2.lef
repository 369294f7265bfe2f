VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO wsd_scl_div2
  CLASS BLOCK ;
  FOREIGN wsd_scl_div2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 10.560 BY 43.680 ;
  PIN CK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 6.500000 ;
    PORT
      LAYER Metal4 ;
        RECT 1.980 17.830 9.600 18.130 ;
    END
  END CK
  PIN CKN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 6.500000 ;
    PORT
      LAYER Metal4 ;
        RECT 0.960 18.340 8.580 18.640 ;
    END
  END CKN
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 3.250000 ;
    ANTENNADIFFAREA 4.750000 ;
    PORT
      LAYER Metal4 ;
        RECT 3.660 39.080 7.560 39.380 ;
    END
  END Q
  PIN QN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 3.250000 ;
    ANTENNADIFFAREA 4.750000 ;
    PORT
      LAYER Metal4 ;
        RECT 1.320 40.780 8.580 41.080 ;
    END
  END QN
  PIN VBIAS
    DIRECTION INPUT ;
    USE ANALOG ;
    ANTENNAGATEAREA 60.000000 ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 0.850 10.560 1.150 ;
    END
  END VBIAS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 43.180 10.560 43.680 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 10.560 0.500 ;
    END
  END VSS
  OBS
      LAYER GatPoly ;
        RECT 0.300 0.080 10.260 42.550 ;
      LAYER Metal1 ;
        RECT 0.450 0.680 10.110 43.000 ;
      LAYER Metal2 ;
        RECT 0.000 0.000 10.560 41.250 ;
      LAYER Metal3 ;
        RECT 0.960 17.740 9.600 41.170 ;
      LAYER Metal4 ;
        RECT 1.980 39.590 9.240 40.230 ;
        RECT 1.980 38.870 3.450 39.590 ;
        RECT 7.770 38.870 9.240 39.590 ;
        RECT 1.980 38.230 9.240 38.870 ;
  END
END wsd_scl_div2
END LIBRARY

