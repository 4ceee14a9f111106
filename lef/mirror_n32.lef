# mirror_n32, written by kotprim from tests/cases/mirror_n32.toml
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO mirror_n32
  CLASS BLOCK ;
  FOREIGN mirror_n32 0 0 ;
  ORIGIN 0 0 ;
  SIZE 21.050 BY 5.460 ;
  PIN in
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.020 1.950 20.030 2.240 ;
    END
  END in
  PIN out
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.020 1.380 20.030 1.670 ;
    END
  END out
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.020 0.810 20.030 1.100 ;
    END
  END s
  PIN b
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.000 21.050 0.410 ;
        RECT 0.000 0.410 0.410 5.050 ;
        RECT 20.640 0.410 21.050 5.460 ;
        RECT 0.000 5.050 20.640 5.460 ;
    END
  END b
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 21.050 0.410 ;
      RECT 0.000 0.410 0.410 5.050 ;
      RECT 20.640 0.410 21.050 5.460 ;
      RECT 1.080 0.870 1.250 4.150 ;
      RECT 1.860 0.870 2.030 4.150 ;
      RECT 2.640 0.870 2.810 4.150 ;
      RECT 4.200 0.870 4.370 4.150 ;
      RECT 5.760 0.870 5.930 4.150 ;
      RECT 7.320 0.870 7.490 4.150 ;
      RECT 8.880 0.870 9.050 4.150 ;
      RECT 10.440 0.870 10.610 4.150 ;
      RECT 12.000 0.870 12.170 4.150 ;
      RECT 13.560 0.870 13.730 4.150 ;
      RECT 15.120 0.870 15.290 4.150 ;
      RECT 16.680 0.870 16.850 4.150 ;
      RECT 18.240 0.870 18.410 4.150 ;
      RECT 19.020 0.870 19.190 4.150 ;
      RECT 19.800 0.870 19.970 4.150 ;
      RECT 3.420 1.440 3.590 4.150 ;
      RECT 4.980 1.440 5.150 4.150 ;
      RECT 9.660 1.440 9.830 4.150 ;
      RECT 11.220 1.440 11.390 4.150 ;
      RECT 15.900 1.440 16.070 4.150 ;
      RECT 17.460 1.440 17.630 4.150 ;
      RECT 6.540 2.010 6.710 4.380 ;
      RECT 8.100 2.010 8.270 4.380 ;
      RECT 12.780 2.010 12.950 4.380 ;
      RECT 14.340 2.010 14.510 4.380 ;
      RECT 3.340 4.380 17.710 4.550 ;
      RECT 0.000 5.050 20.640 5.460 ;
  END
END mirror_n32
END LIBRARY
