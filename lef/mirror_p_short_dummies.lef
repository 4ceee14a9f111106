# mirror_p_short_dummies, written by kotprim from tests/cases/mirror_p_short_dummies.toml
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO mirror_p_short_dummies
  CLASS BLOCK ;
  FOREIGN mirror_p_short_dummies 0 0 ;
  ORIGIN 0 0 ;
  SIZE 14.060 BY 8.505 ;
  PIN in
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.295 2.225 12.765 2.515 ;
    END
  END in
  PIN out
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.295 1.655 12.765 1.945 ;
    END
  END out
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.295 1.085 12.765 1.375 ;
    END
  END s
  PIN b
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.180 13.880 0.685 ;
        RECT 0.180 0.685 0.685 7.820 ;
        RECT 13.375 0.685 13.880 8.325 ;
        RECT 0.180 7.820 13.375 8.325 ;
    END
  END b
  OBS
    LAYER li1 ;
      RECT 0.180 0.180 13.880 0.685 ;
      RECT 0.180 0.685 0.685 7.820 ;
      RECT 13.375 0.685 13.880 8.325 ;
      RECT 1.355 1.145 1.525 6.860 ;
      RECT 1.785 1.145 1.955 6.860 ;
      RECT 2.215 1.145 2.385 6.860 ;
      RECT 2.645 1.145 2.815 6.860 ;
      RECT 3.505 1.145 3.675 6.860 ;
      RECT 4.365 1.145 4.535 6.860 ;
      RECT 5.225 1.145 5.395 6.860 ;
      RECT 6.085 1.145 6.255 6.860 ;
      RECT 6.945 1.145 7.115 6.860 ;
      RECT 7.805 1.145 7.975 6.860 ;
      RECT 8.665 1.145 8.835 6.860 ;
      RECT 9.525 1.145 9.695 6.860 ;
      RECT 10.385 1.145 10.555 6.860 ;
      RECT 11.245 1.145 11.415 6.860 ;
      RECT 11.675 1.145 11.845 6.860 ;
      RECT 12.105 1.145 12.275 6.860 ;
      RECT 12.535 1.145 12.705 6.860 ;
      RECT 6.515 1.715 6.685 6.860 ;
      RECT 7.375 1.715 7.545 6.860 ;
      RECT 3.075 2.285 3.245 7.150 ;
      RECT 3.935 2.285 4.105 7.150 ;
      RECT 4.795 2.285 4.965 7.150 ;
      RECT 5.655 2.285 5.825 7.150 ;
      RECT 8.235 2.285 8.405 7.150 ;
      RECT 9.095 2.285 9.265 7.150 ;
      RECT 9.955 2.285 10.125 7.150 ;
      RECT 10.815 2.285 10.985 7.150 ;
      RECT 2.995 7.150 11.065 7.320 ;
      RECT 0.180 7.820 13.375 8.325 ;
  END
END mirror_p_short_dummies
END LIBRARY
