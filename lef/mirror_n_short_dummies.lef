# mirror_n_short_dummies, written by kotprim from tests/cases/mirror_n_short_dummies.toml
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO mirror_n_short_dummies
  CLASS BLOCK ;
  FOREIGN mirror_n_short_dummies 0 0 ;
  ORIGIN 0 0 ;
  SIZE 13.710 BY 6.730 ;
  PIN in
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.310 2.240 12.400 2.530 ;
    END
  END in
  PIN out
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.310 1.670 12.400 1.960 ;
    END
  END out
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.310 1.100 12.400 1.390 ;
    END
  END s
  PIN b
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.000 13.710 0.700 ;
        RECT 0.000 0.700 0.700 6.030 ;
        RECT 13.010 0.700 13.710 6.730 ;
        RECT 0.000 6.030 13.010 6.730 ;
    END
  END b
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 13.710 0.700 ;
      RECT 0.000 0.700 0.700 6.030 ;
      RECT 13.010 0.700 13.710 6.730 ;
      RECT 1.370 1.160 1.540 5.125 ;
      RECT 1.820 1.160 1.990 5.125 ;
      RECT 2.270 1.160 2.440 5.125 ;
      RECT 2.720 1.160 2.890 5.125 ;
      RECT 3.620 1.160 3.790 5.125 ;
      RECT 4.520 1.160 4.690 5.125 ;
      RECT 5.420 1.160 5.590 5.125 ;
      RECT 6.320 1.160 6.490 5.125 ;
      RECT 7.220 1.160 7.390 5.125 ;
      RECT 8.120 1.160 8.290 5.125 ;
      RECT 9.020 1.160 9.190 5.125 ;
      RECT 9.920 1.160 10.090 5.125 ;
      RECT 10.820 1.160 10.990 5.125 ;
      RECT 11.270 1.160 11.440 5.125 ;
      RECT 11.720 1.160 11.890 5.125 ;
      RECT 12.170 1.160 12.340 5.125 ;
      RECT 3.170 1.730 3.340 5.125 ;
      RECT 4.070 1.730 4.240 5.125 ;
      RECT 4.970 1.730 5.140 5.125 ;
      RECT 8.570 1.730 8.740 5.125 ;
      RECT 9.470 1.730 9.640 5.125 ;
      RECT 10.370 1.730 10.540 5.125 ;
      RECT 5.870 2.300 6.040 5.360 ;
      RECT 6.770 2.300 6.940 5.360 ;
      RECT 7.670 2.300 7.840 5.360 ;
      RECT 3.090 5.360 10.620 5.530 ;
      RECT 0.000 6.030 13.010 6.730 ;
  END
END mirror_n_short_dummies
END LIBRARY
