# fet_n_wide, written by kotprim from tests/cases/fet_n_wide.toml
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO fet_n_wide
  CLASS BLOCK ;
  FOREIGN fet_n_wide 0 0 ;
  ORIGIN 0 0 ;
  SIZE 10.380 BY 9.730 ;
  PIN d
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.145 1.505 9.235 1.795 ;
    END
  END d
  PIN g
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.145 8.505 9.235 8.795 ;
    END
  END g
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.145 0.935 9.235 1.225 ;
    END
  END s
  PIN b
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 10.255 0.535 ;
        RECT 0.125 0.535 0.535 9.195 ;
        RECT 9.845 0.535 10.255 9.605 ;
        RECT 0.125 9.195 9.845 9.605 ;
    END
  END b
  OBS
    LAYER li1 ;
      RECT 0.125 0.125 10.255 0.535 ;
      RECT 0.125 0.535 0.535 9.195 ;
      RECT 9.845 0.535 10.255 9.605 ;
      RECT 1.205 0.995 1.375 7.575 ;
      RECT 1.985 0.995 2.155 7.575 ;
      RECT 2.765 0.995 2.935 7.575 ;
      RECT 4.325 0.995 4.495 7.575 ;
      RECT 5.885 0.995 6.055 7.575 ;
      RECT 7.445 0.995 7.615 7.575 ;
      RECT 8.225 0.995 8.395 7.575 ;
      RECT 9.005 0.995 9.175 7.575 ;
      RECT 3.545 1.565 3.715 7.575 ;
      RECT 5.105 1.565 5.275 7.575 ;
      RECT 6.665 1.565 6.835 7.575 ;
      RECT 3.465 7.935 6.915 8.105 ;
      RECT 3.545 8.105 3.715 8.735 ;
      RECT 4.325 8.105 4.495 8.735 ;
      RECT 5.105 8.105 5.275 8.735 ;
      RECT 5.885 8.105 6.055 8.735 ;
      RECT 6.665 8.105 6.835 8.735 ;
      RECT 0.125 9.195 9.845 9.605 ;
  END
END fet_n_wide
END LIBRARY
