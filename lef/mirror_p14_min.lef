# mirror_p14_min, written by kotprim from tests/cases/mirror_p14_min.toml
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO mirror_p14_min
  CLASS BLOCK ;
  FOREIGN mirror_p14_min 0 0 ;
  ORIGIN 0 0 ;
  SIZE 7.610 BY 5.000 ;
  PIN in
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.080 2.010 6.530 2.300 ;
    END
  END in
  PIN out
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.080 1.440 6.530 1.730 ;
    END
  END out
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.080 0.870 6.530 1.160 ;
    END
  END s
  PIN b
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.180 7.430 0.470 ;
        RECT 0.180 0.470 0.470 4.530 ;
        RECT 7.140 0.470 7.430 4.820 ;
        RECT 0.180 4.530 7.140 4.820 ;
    END
  END b
  OBS
    LAYER li1 ;
      RECT 0.180 0.180 7.430 0.470 ;
      RECT 0.180 0.470 0.470 4.530 ;
      RECT 7.140 0.470 7.430 4.820 ;
      RECT 1.140 0.930 1.310 3.580 ;
      RECT 1.570 0.930 1.740 3.580 ;
      RECT 2.430 0.930 2.600 3.580 ;
      RECT 3.290 0.930 3.460 3.580 ;
      RECT 4.150 0.930 4.320 3.580 ;
      RECT 5.010 0.930 5.180 3.580 ;
      RECT 5.870 0.930 6.040 3.580 ;
      RECT 6.300 0.930 6.470 3.580 ;
      RECT 3.720 1.500 3.890 3.580 ;
      RECT 2.000 2.070 2.170 3.860 ;
      RECT 2.860 2.070 3.030 3.860 ;
      RECT 4.580 2.070 4.750 3.860 ;
      RECT 5.440 2.070 5.610 3.860 ;
      RECT 1.920 3.860 5.690 4.030 ;
      RECT 0.180 4.530 7.140 4.820 ;
  END
END mirror_p14_min
END LIBRARY
