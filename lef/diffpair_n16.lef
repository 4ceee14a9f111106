# diffpair_n16, written by kotprim from tests/cases/diffpair_n16.toml
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO diffpair_n16
  CLASS BLOCK ;
  FOREIGN diffpair_n16 0 0 ;
  ORIGIN 0 0 ;
  SIZE 15.130 BY 9.620 ;
  PIN d1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.020 1.950 14.110 2.240 ;
    END
  END d1
  PIN d2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.020 1.380 14.110 1.670 ;
    END
  END d2
  PIN g1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.020 7.950 14.110 8.240 ;
    END
  END g1
  PIN g2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.020 8.520 14.110 8.810 ;
    END
  END g2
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
        RECT 0.000 0.410 0.410 9.210 ;
        RECT 14.720 0.410 15.130 9.620 ;
        RECT 0.000 9.210 14.720 9.620 ;
    END
  END b
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 15.130 0.410 ;
      RECT 0.000 0.410 0.410 9.210 ;
      RECT 14.720 0.410 15.130 9.620 ;
      RECT 1.080 0.870 1.250 7.010 ;
      RECT 3.640 0.870 3.810 7.010 ;
      RECT 6.200 0.870 6.370 7.010 ;
      RECT 8.760 0.870 8.930 7.010 ;
      RECT 11.320 0.870 11.490 7.010 ;
      RECT 13.880 0.870 14.050 7.010 ;
      RECT 4.920 1.440 5.090 7.010 ;
      RECT 10.040 1.440 10.210 7.010 ;
      RECT 2.360 2.010 2.530 7.010 ;
      RECT 7.480 2.010 7.650 7.010 ;
      RECT 12.600 2.010 12.770 7.010 ;
      RECT 2.920 7.380 3.250 7.550 ;
      RECT 4.840 7.380 5.170 7.550 ;
      RECT 7.400 7.380 7.730 7.550 ;
      RECT 9.960 7.380 10.290 7.550 ;
      RECT 11.880 7.380 12.210 7.550 ;
      RECT 3.000 7.550 3.170 8.180 ;
      RECT 4.920 7.550 5.090 8.750 ;
      RECT 7.480 7.550 7.650 8.180 ;
      RECT 10.040 7.550 10.210 8.750 ;
      RECT 11.960 7.550 12.130 8.180 ;
      RECT 0.000 9.210 14.720 9.620 ;
  END
END diffpair_n16
END LIBRARY
