VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO wsd_scl_div2
  CLASS BLOCK ;
  FOREIGN wsd_scl_div2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 15.860 BY 17.710 ;
  PIN CK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.560000 ;
    PORT
      LAYER Metal4 ;
        RECT 4.080 1.450 12.290 1.750 ;
    END
  END CK
  PIN CKN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.560000 ;
    PORT
      LAYER Metal4 ;
        RECT 3.570 1.960 11.780 2.260 ;
    END
  END CKN
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.300000 ;
    ANTENNADIFFAREA 2.800000 ;
    PORT
      LAYER Metal4 ;
        RECT 5.475 7.800 9.505 8.100 ;
    END
  END Q
  PIN QN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.300000 ;
    ANTENNADIFFAREA 2.800000 ;
    PORT
      LAYER Metal4 ;
        RECT 4.035 9.500 8.875 9.800 ;
    END
  END QN
  PIN VBIAS
    DIRECTION INPUT ;
    USE ANALOG ;
    ANTENNAGATEAREA 16.000000 ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 0.850 15.860 1.150 ;
    END
  END VBIAS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 17.210 15.860 17.710 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 15.860 0.500 ;
    END
  END VSS
  OBS
      LAYER GatPoly ;
        RECT 0.300 0.080 15.560 16.760 ;
      LAYER Metal1 ;
        RECT 0.420 0.680 15.440 17.030 ;
      LAYER Metal2 ;
        RECT 1.240 0.810 14.620 13.940 ;
      LAYER Metal3 ;
        RECT 3.570 1.360 12.290 13.900 ;
      LAYER Metal4 ;
        RECT 6.355 8.310 11.825 8.950 ;
        RECT 9.715 7.590 11.825 8.310 ;
        RECT 6.355 6.950 11.825 7.590 ;
  END
END wsd_scl_div2
END LIBRARY

