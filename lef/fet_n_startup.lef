# fet_n_startup, written by kotprim from tests/cases/fet_n_startup.toml
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO fet_n_startup
  CLASS BLOCK ;
  FOREIGN fet_n_startup 0 0 ;
  ORIGIN 0 0 ;
  SIZE 6.860 BY 5.355 ;
  PIN d
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.145 1.505 5.715 1.795 ;
    END
  END d
  PIN g
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.145 4.130 5.715 4.420 ;
    END
  END g
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.145 0.935 5.715 1.225 ;
    END
  END s
  PIN b
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 6.735 0.535 ;
        RECT 0.125 0.535 0.535 4.820 ;
        RECT 6.325 0.535 6.735 5.230 ;
        RECT 0.125 4.820 6.325 5.230 ;
    END
  END b
  OBS
    LAYER li1 ;
      RECT 0.125 0.125 6.735 0.535 ;
      RECT 0.125 0.535 0.535 4.820 ;
      RECT 6.325 0.535 6.735 5.230 ;
      RECT 1.205 0.995 1.375 3.330 ;
      RECT 5.485 1.565 5.655 3.330 ;
      RECT 3.265 3.560 3.595 3.730 ;
      RECT 3.345 3.730 3.515 4.360 ;
      RECT 0.125 4.820 6.325 5.230 ;
  END
END fet_n_startup
END LIBRARY
