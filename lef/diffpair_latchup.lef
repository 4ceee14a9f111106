# diffpair_latchup, written by kotprim from tests/cases/diffpair_latchup.toml
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO diffpair_latchup
  CLASS BLOCK ;
  FOREIGN diffpair_latchup 0 0 ;
  ORIGIN 0 0 ;
  SIZE 43.370 BY 30.380 ;
  PIN d1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.020 1.950 42.350 2.240 ;
    END
  END d1
  PIN d2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.020 1.380 42.350 1.670 ;
    END
  END d2
  PIN g1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.020 28.710 42.350 29.000 ;
    END
  END g1
  PIN g2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.020 29.280 42.350 29.570 ;
    END
  END g2
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.020 0.810 42.350 1.100 ;
    END
  END s
  PIN b
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.000 43.370 0.410 ;
        RECT 0.000 0.410 0.410 29.970 ;
        RECT 42.960 0.410 43.370 30.380 ;
        RECT 0.000 29.970 42.960 30.380 ;
    END
  END b
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 43.370 0.410 ;
      RECT 0.000 0.410 0.410 29.970 ;
      RECT 42.960 0.410 43.370 30.380 ;
      RECT 1.080 0.870 1.250 27.760 ;
      RECT 5.640 0.870 5.810 27.760 ;
      RECT 10.200 0.870 10.370 27.760 ;
      RECT 14.760 0.870 14.930 27.760 ;
      RECT 19.320 0.870 19.490 27.760 ;
      RECT 23.880 0.870 24.050 27.760 ;
      RECT 28.440 0.870 28.610 27.760 ;
      RECT 33.000 0.870 33.170 27.760 ;
      RECT 37.560 0.870 37.730 27.760 ;
      RECT 42.120 0.870 42.290 27.760 ;
      RECT 7.920 1.440 8.090 27.760 ;
      RECT 17.040 1.440 17.210 27.760 ;
      RECT 26.160 1.440 26.330 27.760 ;
      RECT 35.280 1.440 35.450 27.760 ;
      RECT 3.360 2.010 3.530 27.760 ;
      RECT 12.480 2.010 12.650 27.760 ;
      RECT 21.600 2.010 21.770 27.760 ;
      RECT 30.720 2.010 30.890 27.760 ;
      RECT 39.840 2.010 40.010 27.760 ;
      RECT 4.420 28.140 4.750 28.310 ;
      RECT 7.840 28.140 8.170 28.310 ;
      RECT 12.400 28.140 12.730 28.310 ;
      RECT 16.960 28.140 17.290 28.310 ;
      RECT 21.520 28.140 21.850 28.310 ;
      RECT 26.080 28.140 26.410 28.310 ;
      RECT 30.640 28.140 30.970 28.310 ;
      RECT 35.200 28.140 35.530 28.310 ;
      RECT 38.620 28.140 38.950 28.310 ;
      RECT 4.500 28.310 4.670 28.940 ;
      RECT 7.920 28.310 8.090 29.510 ;
      RECT 12.480 28.310 12.650 28.940 ;
      RECT 17.040 28.310 17.210 29.510 ;
      RECT 21.600 28.310 21.770 28.940 ;
      RECT 26.160 28.310 26.330 29.510 ;
      RECT 30.720 28.310 30.890 28.940 ;
      RECT 35.280 28.310 35.450 29.510 ;
      RECT 38.700 28.310 38.870 28.940 ;
      RECT 0.000 29.970 42.960 30.380 ;
  END
END diffpair_latchup
END LIBRARY
