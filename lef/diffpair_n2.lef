# diffpair_n2, written by kotprim from tests/cases/diffpair_n2.toml
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO diffpair_n2
  CLASS BLOCK ;
  FOREIGN diffpair_n2 0 0 ;
  ORIGIN 0 0 ;
  SIZE 7.010 BY 7.620 ;
  PIN d1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.020 1.950 5.990 2.240 ;
    END
  END d1
  PIN d2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.020 1.380 5.990 1.670 ;
    END
  END d2
  PIN g1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.020 5.950 5.990 6.240 ;
    END
  END g1
  PIN g2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.020 6.520 5.990 6.810 ;
    END
  END g2
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.020 0.810 5.990 1.100 ;
    END
  END s
  PIN b
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.000 7.010 0.410 ;
        RECT 0.000 0.410 0.410 7.210 ;
        RECT 6.600 0.410 7.010 7.210 ;
        RECT 0.000 7.210 7.010 7.620 ;
    END
  END b
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 7.010 0.410 ;
      RECT 0.000 0.410 0.410 7.210 ;
      RECT 6.600 0.410 7.010 7.210 ;
      RECT 1.080 0.870 1.250 5.160 ;
      RECT 2.640 0.870 2.810 5.160 ;
      RECT 4.200 0.870 4.370 5.160 ;
      RECT 5.760 0.870 5.930 5.160 ;
      RECT 3.420 1.440 3.590 5.160 ;
      RECT 1.860 2.010 2.030 5.160 ;
      RECT 4.980 2.010 5.150 5.160 ;
      RECT 2.170 5.380 2.500 5.550 ;
      RECT 3.340 5.380 3.670 5.550 ;
      RECT 4.510 5.380 4.840 5.550 ;
      RECT 2.250 5.550 2.420 6.180 ;
      RECT 3.420 5.550 3.590 6.750 ;
      RECT 4.590 5.550 4.760 6.180 ;
      RECT 0.000 7.210 7.010 7.620 ;
  END
END diffpair_n2
END LIBRARY
