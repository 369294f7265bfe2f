VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO wsd_scl_latch
  CLASS BLOCK ;
  FOREIGN wsd_scl_latch ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.930 BY 17.710 ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.520000 ;
    PORT
      LAYER Metal1 ;
        RECT 4.080 8.650 4.380 8.950 ;
    END
  END D
  PIN DN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.520000 ;
    PORT
      LAYER Metal1 ;
        RECT 5.100 8.650 5.400 8.950 ;
    END
  END DN
  PIN CK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.780000 ;
    PORT
      LAYER Metal1 ;
        RECT 3.570 0.850 3.870 1.150 ;
    END
  END CK
  PIN CKN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.780000 ;
    PORT
      LAYER Metal1 ;
        RECT 4.080 1.450 4.380 1.750 ;
    END
  END CKN
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.780000 ;
    ANTENNADIFFAREA 2.800000 ;
    PORT
      LAYER Metal2 ;
        RECT 5.100 7.500 7.480 7.800 ;
    END
  END Q
  PIN QN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.780000 ;
    ANTENNADIFFAREA 2.800000 ;
    PORT
      LAYER Metal2 ;
        RECT 4.080 6.800 7.285 7.100 ;
    END
  END QN
  PIN VBIAS
    DIRECTION INPUT ;
    USE ANALOG ;
    ANTENNAGATEAREA 8.000000 ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 0.850 7.930 1.150 ;
    END
  END VBIAS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 17.210 7.930 17.710 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 7.930 0.500 ;
    END
  END VSS
  OBS
      LAYER GatPoly ;
        RECT 0.300 0.080 7.630 16.760 ;
      LAYER Metal1 ;
        RECT 0.420 9.130 7.480 17.030 ;
        RECT 0.420 8.470 3.900 9.130 ;
        RECT 4.560 8.470 4.920 9.130 ;
        RECT 5.580 8.470 7.480 9.130 ;
        RECT 0.420 1.930 7.480 8.470 ;
        RECT 0.420 1.330 3.900 1.930 ;
        RECT 0.420 0.680 3.390 1.330 ;
        RECT 4.560 1.270 7.480 1.930 ;
        RECT 4.050 0.680 7.480 1.270 ;
      LAYER Metal2 ;
        RECT 1.240 8.010 7.325 13.940 ;
        RECT 1.240 7.310 4.890 8.010 ;
        RECT 1.240 6.590 3.870 7.310 ;
        RECT 1.240 0.810 7.325 6.590 ;
      LAYER Metal3 ;
        RECT 4.755 6.800 7.285 13.900 ;
  END
END wsd_scl_latch
END LIBRARY

