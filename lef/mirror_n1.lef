# mirror_n1, written by kotprim from tests/cases/mirror_n1.toml
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO mirror_n1
  CLASS BLOCK ;
  FOREIGN mirror_n1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 15.130 BY 6.460 ;
  PIN in
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.020 1.950 14.110 2.240 ;
    END
  END in
  PIN out
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.020 1.380 14.110 1.670 ;
    END
  END out
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.020 0.810 14.110 1.100 ;
    END
  END s
  PIN b
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.000 15.130 0.410 ;
        RECT 0.000 0.410 0.410 6.050 ;
        RECT 14.720 0.410 15.130 6.460 ;
        RECT 0.000 6.050 14.720 6.460 ;
    END
  END b
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 15.130 0.410 ;
      RECT 0.000 0.410 0.410 6.050 ;
      RECT 14.720 0.410 15.130 6.460 ;
      RECT 1.080 0.870 1.250 5.160 ;
      RECT 2.360 0.870 2.530 5.160 ;
      RECT 4.920 0.870 5.090 5.160 ;
      RECT 7.480 0.870 7.650 5.160 ;
      RECT 10.040 0.870 10.210 5.160 ;
      RECT 12.600 0.870 12.770 5.160 ;
      RECT 13.880 0.870 14.050 5.160 ;
      RECT 3.640 1.440 3.810 5.160 ;
      RECT 11.320 1.440 11.490 5.160 ;
      RECT 6.200 2.010 6.370 5.380 ;
      RECT 8.760 2.010 8.930 5.380 ;
      RECT 3.560 5.380 11.570 5.550 ;
      RECT 0.000 6.050 14.720 6.460 ;
  END
END mirror_n1
END LIBRARY
