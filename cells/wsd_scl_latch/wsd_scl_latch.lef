VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO wsd_scl_latch
  CLASS BLOCK ;
  FOREIGN wsd_scl_latch ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.280 BY 43.680 ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.300000 ;
    PORT
      LAYER Metal1 ;
        RECT 1.320 39.930 1.620 40.230 ;
    END
  END D
  PIN DN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.300000 ;
    PORT
      LAYER Metal1 ;
        RECT 3.660 39.930 3.960 40.230 ;
    END
  END DN
  PIN CK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 3.250000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.960 17.230 1.260 17.530 ;
    END
  END CK
  PIN CKN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 3.250000 ;
    PORT
      LAYER Metal1 ;
        RECT 1.980 17.830 2.280 18.130 ;
    END
  END CKN
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.950000 ;
    ANTENNADIFFAREA 4.750000 ;
    PORT
      LAYER Metal2 ;
        RECT 3.000 29.730 3.300 39.280 ;
    END
  END Q
  PIN QN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.950000 ;
    ANTENNADIFFAREA 4.750000 ;
    PORT
      LAYER Metal2 ;
        RECT 1.980 29.730 2.280 39.280 ;
    END
  END QN
  PIN VBIAS
    DIRECTION INPUT ;
    USE ANALOG ;
    ANTENNAGATEAREA 30.000000 ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 0.850 5.280 1.150 ;
    END
  END VBIAS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 43.180 5.280 43.680 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 5.280 0.500 ;
    END
  END VSS
  OBS
      LAYER GatPoly ;
        RECT 0.300 0.080 4.980 42.550 ;
      LAYER Metal1 ;
        RECT 0.450 40.410 4.830 43.000 ;
        RECT 0.450 39.750 1.140 40.410 ;
        RECT 1.800 39.750 3.480 40.410 ;
        RECT 4.140 39.750 4.830 40.410 ;
        RECT 0.450 18.310 4.830 39.750 ;
        RECT 0.450 17.710 1.800 18.310 ;
        RECT 0.450 17.050 0.780 17.710 ;
        RECT 1.440 17.650 1.800 17.710 ;
        RECT 2.460 17.650 4.830 18.310 ;
        RECT 1.440 17.050 4.830 17.650 ;
        RECT 0.450 0.680 4.830 17.050 ;
      LAYER Metal2 ;
        RECT 0.000 39.490 5.280 41.250 ;
        RECT 0.000 29.520 1.770 39.490 ;
        RECT 2.490 29.520 2.790 39.490 ;
        RECT 3.510 29.520 5.280 39.490 ;
        RECT 0.000 0.000 5.280 29.520 ;
      LAYER Metal3 ;
        RECT 1.470 24.780 3.810 35.180 ;
  END
END wsd_scl_latch
END LIBRARY

