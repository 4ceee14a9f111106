# diffpair_p2, written by kotprim from tests/cases/diffpair_p2.toml
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO diffpair_p2
  CLASS BLOCK ;
  FOREIGN diffpair_p2 0 0 ;
  ORIGIN 0 0 ;
  SIZE 7.370 BY 7.980 ;
  PIN d1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.200 2.130 6.170 2.420 ;
    END
  END d1
  PIN d2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.200 1.560 6.170 1.850 ;
    END
  END d2
  PIN g1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.200 6.130 6.170 6.420 ;
    END
  END g1
  PIN g2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.200 6.700 6.170 6.990 ;
    END
  END g2
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.200 0.990 6.170 1.280 ;
    END
  END s
  PIN b
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.180 7.190 0.590 ;
        RECT 0.180 0.590 0.590 7.390 ;
        RECT 6.780 0.590 7.190 7.390 ;
        RECT 0.180 7.390 7.190 7.800 ;
    END
  END b
  OBS
    LAYER li1 ;
      RECT 0.180 0.180 7.190 0.590 ;
      RECT 0.180 0.590 0.590 7.390 ;
      RECT 6.780 0.590 7.190 7.390 ;
      RECT 1.260 1.050 1.430 5.340 ;
      RECT 2.820 1.050 2.990 5.340 ;
      RECT 4.380 1.050 4.550 5.340 ;
      RECT 5.940 1.050 6.110 5.340 ;
      RECT 3.600 1.620 3.770 5.340 ;
      RECT 2.040 2.190 2.210 5.340 ;
      RECT 5.160 2.190 5.330 5.340 ;
      RECT 2.350 5.560 2.680 5.730 ;
      RECT 3.520 5.560 3.850 5.730 ;
      RECT 4.690 5.560 5.020 5.730 ;
      RECT 2.430 5.730 2.600 6.360 ;
      RECT 3.600 5.730 3.770 6.930 ;
      RECT 4.770 5.730 4.940 6.360 ;
      RECT 0.180 7.390 7.190 7.800 ;
  END
END diffpair_p2
END LIBRARY
