# fet_n_startup, written by kotprim from tests/cases/fet_n_startup.toml
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO fet_n_startup
  CLASS BLOCK ;
  FOREIGN fet_n_startup 0 0 ;
  ORIGIN 0 0 ;
  SIZE 6.610 BY 5.105 ;
  PIN d
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.020 1.380 5.590 1.670 ;
    END
  END d
  PIN g
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.020 4.005 5.590 4.295 ;
    END
  END g
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.020 0.810 5.590 1.100 ;
    END
  END s
  PIN b
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.000 6.610 0.410 ;
        RECT 0.000 0.410 0.410 4.695 ;
        RECT 6.200 0.410 6.610 5.105 ;
        RECT 0.000 4.695 6.200 5.105 ;
    END
  END b
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 6.610 0.410 ;
      RECT 0.000 0.410 0.410 4.695 ;
      RECT 6.200 0.410 6.610 5.105 ;
      RECT 1.080 0.870 1.250 3.205 ;
      RECT 5.360 1.440 5.530 3.205 ;
      RECT 3.140 3.435 3.470 3.605 ;
      RECT 3.220 3.605 3.390 4.235 ;
      RECT 0.000 4.695 6.200 5.105 ;
  END
END fet_n_startup
END LIBRARY
