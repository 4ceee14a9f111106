# mirror_n_short_dummies, written by kotprim from tests/cases/mirror_n_short_dummies.toml
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO mirror_n_short_dummies
  CLASS BLOCK ;
  FOREIGN mirror_n_short_dummies 0 0 ;
  ORIGIN 0 0 ;
  SIZE 13.960 BY 6.980 ;
  PIN in
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.435 2.365 12.525 2.655 ;
    END
  END in
  PIN out
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.435 1.795 12.525 2.085 ;
    END
  END out
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.435 1.225 12.525 1.515 ;
    END
  END s
  PIN b
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 13.835 0.825 ;
        RECT 0.125 0.825 0.825 6.155 ;
        RECT 13.135 0.825 13.835 6.855 ;
        RECT 0.125 6.155 13.135 6.855 ;
    END
  END b
  OBS
    LAYER li1 ;
      RECT 0.125 0.125 13.835 0.825 ;
      RECT 0.125 0.825 0.825 6.155 ;
      RECT 13.135 0.825 13.835 6.855 ;
      RECT 1.495 1.285 1.665 5.250 ;
      RECT 1.945 1.285 2.115 5.250 ;
      RECT 2.395 1.285 2.565 5.250 ;
      RECT 2.845 1.285 3.015 5.250 ;
      RECT 3.745 1.285 3.915 5.250 ;
      RECT 4.645 1.285 4.815 5.250 ;
      RECT 5.545 1.285 5.715 5.250 ;
      RECT 6.445 1.285 6.615 5.250 ;
      RECT 7.345 1.285 7.515 5.250 ;
      RECT 8.245 1.285 8.415 5.250 ;
      RECT 9.145 1.285 9.315 5.250 ;
      RECT 10.045 1.285 10.215 5.250 ;
      RECT 10.945 1.285 11.115 5.250 ;
      RECT 11.395 1.285 11.565 5.250 ;
      RECT 11.845 1.285 12.015 5.250 ;
      RECT 12.295 1.285 12.465 5.250 ;
      RECT 3.295 1.855 3.465 5.250 ;
      RECT 4.195 1.855 4.365 5.250 ;
      RECT 5.095 1.855 5.265 5.250 ;
      RECT 8.695 1.855 8.865 5.250 ;
      RECT 9.595 1.855 9.765 5.250 ;
      RECT 10.495 1.855 10.665 5.250 ;
      RECT 5.995 2.425 6.165 5.485 ;
      RECT 6.895 2.425 7.065 5.485 ;
      RECT 7.795 2.425 7.965 5.485 ;
      RECT 3.215 5.485 10.745 5.655 ;
      RECT 0.125 6.155 13.135 6.855 ;
  END
END mirror_n_short_dummies
END LIBRARY
