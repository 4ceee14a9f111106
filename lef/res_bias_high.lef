# res_bias_high, written by kotprim from tests/cases/res_bias_high.toml
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO res_bias_high
  CLASS BLOCK ;
  FOREIGN res_bias_high 0 0 ;
  ORIGIN 0 0 ;
  SIZE 11.290 BY 47.940 ;
  PIN a_1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 2.510 2.190 8.780 2.480 ;
    END
  END a_1
  PIN a_2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 2.510 1.620 8.780 1.910 ;
    END
  END a_2
  PIN b
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.000 11.290 0.410 ;
        RECT 0.000 0.410 0.410 47.530 ;
        RECT 10.880 0.410 11.290 47.530 ;
        RECT 0.000 47.530 11.290 47.940 ;
    END
  END b
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 11.290 0.410 ;
      RECT 0.000 0.410 0.410 47.530 ;
      RECT 10.880 0.410 11.290 47.530 ;
      RECT 0.410 0.890 2.300 3.050 ;
      RECT 2.510 0.890 3.920 3.050 ;
      RECT 4.130 0.890 5.540 3.050 ;
      RECT 5.750 0.890 7.160 3.050 ;
      RECT 7.370 0.890 8.780 3.050 ;
      RECT 8.990 0.890 10.880 3.050 ;
      RECT 0.410 44.890 2.300 47.050 ;
      RECT 2.510 44.890 3.920 47.050 ;
      RECT 4.130 44.890 5.540 47.050 ;
      RECT 5.750 44.890 7.160 47.050 ;
      RECT 7.370 44.890 8.780 47.050 ;
      RECT 8.990 44.890 10.880 47.050 ;
      RECT 0.000 47.530 11.290 47.940 ;
    LAYER met1 ;
      RECT 4.130 2.760 7.160 3.050 ;
      RECT 2.510 44.890 5.540 45.180 ;
      RECT 5.750 44.890 8.780 45.180 ;
  END
END res_bias_high
END LIBRARY
