# mirror_n4, written by kotprim from tests/cases/mirror_n4.toml
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO mirror_n4
  CLASS BLOCK ;
  FOREIGN mirror_n4 0 0 ;
  ORIGIN 0 0 ;
  SIZE 17.940 BY 6.710 ;
  PIN in
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.145 2.075 16.795 2.365 ;
    END
  END in
  PIN out
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.145 1.505 16.795 1.795 ;
    END
  END out
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.145 0.935 16.795 1.225 ;
    END
  END s
  PIN b
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 17.815 0.535 ;
        RECT 0.125 0.535 0.535 6.175 ;
        RECT 17.405 0.535 17.815 6.585 ;
        RECT 0.125 6.175 17.405 6.585 ;
    END
  END b
  OBS
    LAYER li1 ;
      RECT 0.125 0.125 17.815 0.535 ;
      RECT 0.125 0.535 0.535 6.175 ;
      RECT 17.405 0.535 17.815 6.585 ;
      RECT 1.205 0.995 1.375 5.285 ;
      RECT 2.485 0.995 2.655 5.285 ;
      RECT 5.045 0.995 5.215 5.285 ;
      RECT 7.605 0.995 7.775 5.285 ;
      RECT 10.165 0.995 10.335 5.285 ;
      RECT 12.725 0.995 12.895 5.285 ;
      RECT 15.285 0.995 15.455 5.285 ;
      RECT 16.565 0.995 16.735 5.285 ;
      RECT 3.765 1.565 3.935 5.285 ;
      RECT 6.325 1.565 6.495 5.285 ;
      RECT 11.445 1.565 11.615 5.285 ;
      RECT 14.005 1.565 14.175 5.285 ;
      RECT 8.885 2.135 9.055 5.505 ;
      RECT 3.685 5.505 14.255 5.675 ;
      RECT 0.125 6.175 17.405 6.585 ;
  END
END mirror_n4
END LIBRARY
