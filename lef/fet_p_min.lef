# fet_p_min, written by kotprim from tests/cases/fet_p_min.toml
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO fet_p_min
  CLASS BLOCK ;
  FOREIGN fet_p_min 0 0 ;
  ORIGIN 0 0 ;
  SIZE 3.550 BY 4.885 ;
  PIN d
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.200 1.560 2.350 1.850 ;
    END
  END d
  PIN g
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.200 3.605 2.350 3.895 ;
    END
  END g
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.200 0.990 2.350 1.280 ;
    END
  END s
  PIN b
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.180 3.370 0.590 ;
        RECT 0.180 0.590 0.590 4.295 ;
        RECT 2.960 0.590 3.370 4.295 ;
        RECT 0.180 4.295 3.370 4.705 ;
    END
  END b
  OBS
    LAYER li1 ;
      RECT 0.180 0.180 3.370 0.590 ;
      RECT 0.180 0.590 0.590 4.295 ;
      RECT 2.960 0.590 3.370 4.295 ;
      RECT 1.260 1.050 1.430 2.755 ;
      RECT 2.120 1.050 2.290 2.755 ;
      RECT 1.690 1.620 1.860 2.755 ;
      RECT 1.610 3.035 1.940 3.205 ;
      RECT 1.690 3.205 1.860 3.835 ;
      RECT 0.180 4.295 3.370 4.705 ;
  END
END fet_p_min
END LIBRARY
