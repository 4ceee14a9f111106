# mirror_p2, written by kotprim from tests/cases/mirror_p2.toml
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO mirror_p2
  CLASS BLOCK ;
  FOREIGN mirror_p2 0 0 ;
  ORIGIN 0 0 ;
  SIZE 20.930 BY 6.820 ;
  PIN in
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.200 2.130 19.730 2.420 ;
    END
  END in
  PIN out
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.200 1.560 19.730 1.850 ;
    END
  END out
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.200 0.990 19.730 1.280 ;
    END
  END s
  PIN b
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.180 20.750 0.590 ;
        RECT 0.180 0.590 0.590 6.230 ;
        RECT 20.340 0.590 20.750 6.640 ;
        RECT 0.180 6.230 20.340 6.640 ;
    END
  END b
  OBS
    LAYER li1 ;
      RECT 0.180 0.180 20.750 0.590 ;
      RECT 0.180 0.590 0.590 6.230 ;
      RECT 20.340 0.590 20.750 6.640 ;
      RECT 1.260 1.050 1.430 5.340 ;
      RECT 3.540 1.050 3.710 5.340 ;
      RECT 8.100 1.050 8.270 5.340 ;
      RECT 12.660 1.050 12.830 5.340 ;
      RECT 17.220 1.050 17.390 5.340 ;
      RECT 19.500 1.050 19.670 5.340 ;
      RECT 5.820 1.620 5.990 5.340 ;
      RECT 14.940 1.620 15.110 5.340 ;
      RECT 10.380 2.190 10.550 5.560 ;
      RECT 5.740 5.560 15.190 5.730 ;
      RECT 0.180 6.230 20.340 6.640 ;
  END
END mirror_p2
END LIBRARY
