# mirror_n32, written by kotprim from tests/cases/mirror_n32.toml
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO mirror_n32
  CLASS BLOCK ;
  FOREIGN mirror_n32 0 0 ;
  ORIGIN 0 0 ;
  SIZE 21.300 BY 5.710 ;
  PIN in
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.145 2.075 20.155 2.365 ;
    END
  END in
  PIN out
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.145 1.505 20.155 1.795 ;
    END
  END out
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.145 0.935 20.155 1.225 ;
    END
  END s
  PIN b
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 21.175 0.535 ;
        RECT 0.125 0.535 0.535 5.175 ;
        RECT 20.765 0.535 21.175 5.585 ;
        RECT 0.125 5.175 20.765 5.585 ;
    END
  END b
  OBS
    LAYER li1 ;
      RECT 0.125 0.125 21.175 0.535 ;
      RECT 0.125 0.535 0.535 5.175 ;
      RECT 20.765 0.535 21.175 5.585 ;
      RECT 1.205 0.995 1.375 4.275 ;
      RECT 1.985 0.995 2.155 4.275 ;
      RECT 2.765 0.995 2.935 4.275 ;
      RECT 4.325 0.995 4.495 4.275 ;
      RECT 5.885 0.995 6.055 4.275 ;
      RECT 7.445 0.995 7.615 4.275 ;
      RECT 9.005 0.995 9.175 4.275 ;
      RECT 10.565 0.995 10.735 4.275 ;
      RECT 12.125 0.995 12.295 4.275 ;
      RECT 13.685 0.995 13.855 4.275 ;
      RECT 15.245 0.995 15.415 4.275 ;
      RECT 16.805 0.995 16.975 4.275 ;
      RECT 18.365 0.995 18.535 4.275 ;
      RECT 19.145 0.995 19.315 4.275 ;
      RECT 19.925 0.995 20.095 4.275 ;
      RECT 3.545 1.565 3.715 4.275 ;
      RECT 5.105 1.565 5.275 4.275 ;
      RECT 9.785 1.565 9.955 4.275 ;
      RECT 11.345 1.565 11.515 4.275 ;
      RECT 16.025 1.565 16.195 4.275 ;
      RECT 17.585 1.565 17.755 4.275 ;
      RECT 6.665 2.135 6.835 4.505 ;
      RECT 8.225 2.135 8.395 4.505 ;
      RECT 12.905 2.135 13.075 4.505 ;
      RECT 14.465 2.135 14.635 4.505 ;
      RECT 3.465 4.505 17.835 4.675 ;
      RECT 0.125 5.175 20.765 5.585 ;
  END
END mirror_n32
END LIBRARY
