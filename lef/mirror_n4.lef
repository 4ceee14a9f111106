# mirror_n4, written by kotprim from tests/cases/mirror_n4.toml
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO mirror_n4
  CLASS BLOCK ;
  FOREIGN mirror_n4 0 0 ;
  ORIGIN 0 0 ;
  SIZE 17.690 BY 6.460 ;
  PIN in
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.020 1.950 16.670 2.240 ;
    END
  END in
  PIN out
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.020 1.380 16.670 1.670 ;
    END
  END out
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.020 0.810 16.670 1.100 ;
    END
  END s
  PIN b
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.000 17.690 0.410 ;
        RECT 0.000 0.410 0.410 6.050 ;
        RECT 17.280 0.410 17.690 6.460 ;
        RECT 0.000 6.050 17.280 6.460 ;
    END
  END b
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 17.690 0.410 ;
      RECT 0.000 0.410 0.410 6.050 ;
      RECT 17.280 0.410 17.690 6.460 ;
      RECT 1.080 0.870 1.250 5.160 ;
      RECT 2.360 0.870 2.530 5.160 ;
      RECT 4.920 0.870 5.090 5.160 ;
      RECT 7.480 0.870 7.650 5.160 ;
      RECT 10.040 0.870 10.210 5.160 ;
      RECT 12.600 0.870 12.770 5.160 ;
      RECT 15.160 0.870 15.330 5.160 ;
      RECT 16.440 0.870 16.610 5.160 ;
      RECT 3.640 1.440 3.810 5.160 ;
      RECT 6.200 1.440 6.370 5.160 ;
      RECT 11.320 1.440 11.490 5.160 ;
      RECT 13.880 1.440 14.050 5.160 ;
      RECT 8.760 2.010 8.930 5.380 ;
      RECT 3.560 5.380 14.130 5.550 ;
      RECT 0.000 6.050 17.280 6.460 ;
  END
END mirror_n4
END LIBRARY
