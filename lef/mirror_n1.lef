# mirror_n1, written by kotprim from tests/cases/mirror_n1.toml
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO mirror_n1
  CLASS BLOCK ;
  FOREIGN mirror_n1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 15.380 BY 6.710 ;
  PIN in
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.145 2.075 14.235 2.365 ;
    END
  END in
  PIN out
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.145 1.505 14.235 1.795 ;
    END
  END out
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.145 0.935 14.235 1.225 ;
    END
  END s
  PIN b
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 15.255 0.535 ;
        RECT 0.125 0.535 0.535 6.175 ;
        RECT 14.845 0.535 15.255 6.585 ;
        RECT 0.125 6.175 14.845 6.585 ;
    END
  END b
  OBS
    LAYER li1 ;
      RECT 0.125 0.125 15.255 0.535 ;
      RECT 0.125 0.535 0.535 6.175 ;
      RECT 14.845 0.535 15.255 6.585 ;
      RECT 1.205 0.995 1.375 5.285 ;
      RECT 2.485 0.995 2.655 5.285 ;
      RECT 5.045 0.995 5.215 5.285 ;
      RECT 7.605 0.995 7.775 5.285 ;
      RECT 10.165 0.995 10.335 5.285 ;
      RECT 12.725 0.995 12.895 5.285 ;
      RECT 14.005 0.995 14.175 5.285 ;
      RECT 3.765 1.565 3.935 5.285 ;
      RECT 11.445 1.565 11.615 5.285 ;
      RECT 6.325 2.135 6.495 5.505 ;
      RECT 8.885 2.135 9.055 5.505 ;
      RECT 3.685 5.505 11.695 5.675 ;
      RECT 0.125 6.175 14.845 6.585 ;
  END
END mirror_n1
END LIBRARY
