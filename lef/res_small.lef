# res_small, written by kotprim from tests/cases/res_small.toml
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO res_small
  CLASS BLOCK ;
  FOREIGN res_small 0 0 ;
  ORIGIN 0 0 ;
  SIZE 5.630 BY 6.450 ;
  PIN a_1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.590 2.760 4.040 3.050 ;
    END
  END a_1
  PIN a_2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.590 3.970 4.040 4.260 ;
    END
  END a_2
  PIN b_1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.590 2.190 4.040 2.480 ;
    END
  END b_1
  PIN b_2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.590 3.400 4.040 3.690 ;
    END
  END b_2
  PIN b
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.000 5.630 0.410 ;
        RECT 0.000 0.410 0.410 6.040 ;
        RECT 5.220 0.410 5.630 6.040 ;
        RECT 0.000 6.040 5.630 6.450 ;
    END
  END b
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 5.630 0.410 ;
      RECT 0.000 0.410 0.410 6.040 ;
      RECT 5.220 0.410 5.630 6.040 ;
      RECT 0.410 0.890 1.240 3.050 ;
      RECT 1.590 0.890 1.940 3.050 ;
      RECT 2.290 0.890 2.640 3.050 ;
      RECT 2.990 0.890 3.340 3.050 ;
      RECT 3.690 0.890 4.040 3.050 ;
      RECT 4.390 0.890 5.220 3.050 ;
      RECT 0.410 3.400 1.240 5.560 ;
      RECT 1.590 3.400 1.940 5.560 ;
      RECT 2.290 3.400 2.640 5.560 ;
      RECT 2.990 3.400 3.340 5.560 ;
      RECT 3.690 3.400 4.040 5.560 ;
      RECT 4.390 3.400 5.220 5.560 ;
      RECT 0.000 6.040 5.630 6.450 ;
  END
END res_small
END LIBRARY
