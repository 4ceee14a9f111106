# mirror_latchup, written by kotprim from tests/cases/mirror_latchup.toml
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO mirror_latchup
  CLASS BLOCK ;
  FOREIGN mirror_latchup 0 0 ;
  ORIGIN 0 0 ;
  SIZE 52.740 BY 30.630 ;
  PIN in
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.145 2.075 51.595 2.365 ;
    END
  END in
  PIN out
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.145 1.505 51.595 1.795 ;
    END
  END out
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.145 0.935 51.595 1.225 ;
    END
  END s
  PIN b
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 52.615 0.535 ;
        RECT 0.125 0.535 0.535 30.095 ;
        RECT 52.205 0.535 52.615 30.505 ;
        RECT 0.125 30.095 52.205 30.505 ;
    END
  END b
  OBS
    LAYER li1 ;
      RECT 0.125 0.125 52.615 0.535 ;
      RECT 0.125 0.535 0.535 30.095 ;
      RECT 52.205 0.535 52.615 30.505 ;
      RECT 1.205 0.995 1.375 29.145 ;
      RECT 3.485 0.995 3.655 29.145 ;
      RECT 8.045 0.995 8.215 29.145 ;
      RECT 12.605 0.995 12.775 29.145 ;
      RECT 17.165 0.995 17.335 29.145 ;
      RECT 21.725 0.995 21.895 29.145 ;
      RECT 26.285 0.995 26.455 29.145 ;
      RECT 30.845 0.995 31.015 29.145 ;
      RECT 35.405 0.995 35.575 29.145 ;
      RECT 39.965 0.995 40.135 29.145 ;
      RECT 44.525 0.995 44.695 29.145 ;
      RECT 49.085 0.995 49.255 29.145 ;
      RECT 51.365 0.995 51.535 29.145 ;
      RECT 5.765 1.565 5.935 29.145 ;
      RECT 10.325 1.565 10.495 29.145 ;
      RECT 14.885 1.565 15.055 29.145 ;
      RECT 19.445 1.565 19.615 29.145 ;
      RECT 33.125 1.565 33.295 29.145 ;
      RECT 37.685 1.565 37.855 29.145 ;
      RECT 42.245 1.565 42.415 29.145 ;
      RECT 46.805 1.565 46.975 29.145 ;
      RECT 24.005 2.135 24.175 29.425 ;
      RECT 28.565 2.135 28.735 29.425 ;
      RECT 5.685 29.425 47.055 29.595 ;
      RECT 0.125 30.095 52.205 30.505 ;
  END
END mirror_latchup
END LIBRARY
