# diffpair_p6_min, written by kotprim from tests/cases/diffpair_p6_min.toml
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO diffpair_p6_min
  CLASS BLOCK ;
  FOREIGN diffpair_p6_min 0 0 ;
  ORIGIN 0 0 ;
  SIZE 9.330 BY 6.160 ;
  PIN d1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.080 2.010 8.250 2.300 ;
    END
  END d1
  PIN d2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.080 1.440 8.250 1.730 ;
    END
  END d2
  PIN g1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.080 4.430 8.250 4.720 ;
    END
  END g1
  PIN g2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.080 5.000 8.250 5.290 ;
    END
  END g2
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.080 0.870 8.250 1.160 ;
    END
  END s
  PIN b
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.180 9.150 0.470 ;
        RECT 0.180 0.470 0.470 5.690 ;
        RECT 8.860 0.470 9.150 5.980 ;
        RECT 0.180 5.690 8.860 5.980 ;
    END
  END b
  OBS
    LAYER li1 ;
      RECT 0.180 0.180 9.150 0.470 ;
      RECT 0.180 0.470 0.470 5.690 ;
      RECT 8.860 0.470 9.150 5.980 ;
      RECT 1.140 0.930 1.310 3.580 ;
      RECT 1.570 0.930 1.740 3.580 ;
      RECT 2.430 0.930 2.600 3.580 ;
      RECT 3.290 0.930 3.460 3.580 ;
      RECT 4.150 0.930 4.320 3.580 ;
      RECT 5.010 0.930 5.180 3.580 ;
      RECT 5.870 0.930 6.040 3.580 ;
      RECT 6.730 0.930 6.900 3.580 ;
      RECT 7.590 0.930 7.760 3.580 ;
      RECT 8.020 0.930 8.190 3.580 ;
      RECT 2.860 1.500 3.030 3.580 ;
      RECT 4.580 1.500 4.750 3.580 ;
      RECT 6.300 1.500 6.470 3.580 ;
      RECT 2.000 2.070 2.170 3.580 ;
      RECT 3.720 2.070 3.890 3.580 ;
      RECT 5.440 2.070 5.610 3.580 ;
      RECT 7.160 2.070 7.330 3.580 ;
      RECT 2.135 3.860 2.465 4.030 ;
      RECT 2.780 3.860 3.110 4.030 ;
      RECT 3.640 3.860 3.970 4.030 ;
      RECT 4.500 3.860 4.830 4.030 ;
      RECT 5.360 3.860 5.690 4.030 ;
      RECT 6.220 3.860 6.550 4.030 ;
      RECT 6.865 3.860 7.195 4.030 ;
      RECT 2.215 4.030 2.385 4.660 ;
      RECT 2.860 4.030 3.030 5.230 ;
      RECT 3.720 4.030 3.890 4.660 ;
      RECT 4.580 4.030 4.750 5.230 ;
      RECT 5.440 4.030 5.610 4.660 ;
      RECT 6.300 4.030 6.470 5.230 ;
      RECT 6.945 4.030 7.115 4.660 ;
      RECT 0.180 5.690 8.860 5.980 ;
  END
END diffpair_p6_min
END LIBRARY
