# mirror_latchup, written by kotprim from tests/cases/mirror_latchup.toml
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO mirror_latchup
  CLASS BLOCK ;
  FOREIGN mirror_latchup 0 0 ;
  ORIGIN 0 0 ;
  SIZE 52.490 BY 30.380 ;
  PIN in
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.020 1.950 51.470 2.240 ;
    END
  END in
  PIN out
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.020 1.380 51.470 1.670 ;
    END
  END out
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.020 0.810 51.470 1.100 ;
    END
  END s
  PIN b
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.000 52.490 0.410 ;
        RECT 0.000 0.410 0.410 29.970 ;
        RECT 52.080 0.410 52.490 30.380 ;
        RECT 0.000 29.970 52.080 30.380 ;
    END
  END b
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 52.490 0.410 ;
      RECT 0.000 0.410 0.410 29.970 ;
      RECT 52.080 0.410 52.490 30.380 ;
      RECT 1.080 0.870 1.250 29.020 ;
      RECT 3.360 0.870 3.530 29.020 ;
      RECT 7.920 0.870 8.090 29.020 ;
      RECT 12.480 0.870 12.650 29.020 ;
      RECT 17.040 0.870 17.210 29.020 ;
      RECT 21.600 0.870 21.770 29.020 ;
      RECT 26.160 0.870 26.330 29.020 ;
      RECT 30.720 0.870 30.890 29.020 ;
      RECT 35.280 0.870 35.450 29.020 ;
      RECT 39.840 0.870 40.010 29.020 ;
      RECT 44.400 0.870 44.570 29.020 ;
      RECT 48.960 0.870 49.130 29.020 ;
      RECT 51.240 0.870 51.410 29.020 ;
      RECT 5.640 1.440 5.810 29.020 ;
      RECT 10.200 1.440 10.370 29.020 ;
      RECT 14.760 1.440 14.930 29.020 ;
      RECT 19.320 1.440 19.490 29.020 ;
      RECT 33.000 1.440 33.170 29.020 ;
      RECT 37.560 1.440 37.730 29.020 ;
      RECT 42.120 1.440 42.290 29.020 ;
      RECT 46.680 1.440 46.850 29.020 ;
      RECT 23.880 2.010 24.050 29.300 ;
      RECT 28.440 2.010 28.610 29.300 ;
      RECT 5.560 29.300 46.930 29.470 ;
      RECT 0.000 29.970 52.080 30.380 ;
  END
END mirror_latchup
END LIBRARY
