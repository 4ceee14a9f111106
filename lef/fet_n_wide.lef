# fet_n_wide, written by kotprim from tests/cases/fet_n_wide.toml
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO fet_n_wide
  CLASS BLOCK ;
  FOREIGN fet_n_wide 0 0 ;
  ORIGIN 0 0 ;
  SIZE 10.130 BY 9.480 ;
  PIN d
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.020 1.380 9.110 1.670 ;
    END
  END d
  PIN g
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.020 8.380 9.110 8.670 ;
    END
  END g
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.020 0.810 9.110 1.100 ;
    END
  END s
  PIN b
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.000 10.130 0.410 ;
        RECT 0.000 0.410 0.410 9.070 ;
        RECT 9.720 0.410 10.130 9.480 ;
        RECT 0.000 9.070 9.720 9.480 ;
    END
  END b
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 10.130 0.410 ;
      RECT 0.000 0.410 0.410 9.070 ;
      RECT 9.720 0.410 10.130 9.480 ;
      RECT 1.080 0.870 1.250 7.450 ;
      RECT 1.860 0.870 2.030 7.450 ;
      RECT 2.640 0.870 2.810 7.450 ;
      RECT 4.200 0.870 4.370 7.450 ;
      RECT 5.760 0.870 5.930 7.450 ;
      RECT 7.320 0.870 7.490 7.450 ;
      RECT 8.100 0.870 8.270 7.450 ;
      RECT 8.880 0.870 9.050 7.450 ;
      RECT 3.420 1.440 3.590 7.450 ;
      RECT 4.980 1.440 5.150 7.450 ;
      RECT 6.540 1.440 6.710 7.450 ;
      RECT 3.340 7.810 6.790 7.980 ;
      RECT 3.420 7.980 3.590 8.610 ;
      RECT 4.200 7.980 4.370 8.610 ;
      RECT 4.980 7.980 5.150 8.610 ;
      RECT 5.760 7.980 5.930 8.610 ;
      RECT 6.540 7.980 6.710 8.610 ;
      RECT 0.000 9.070 9.720 9.480 ;
  END
END fet_n_wide
END LIBRARY
