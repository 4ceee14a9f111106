# mirror_n_narrow_short_dummies, written by kotprim from tests/cases/mirror_n_narrow_short_dummies.toml
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO mirror_n_narrow_short_dummies
  CLASS BLOCK ;
  FOREIGN mirror_n_narrow_short_dummies 0 0 ;
  ORIGIN 0 0 ;
  SIZE 7.720 BY 5.375 ;
  PIN in
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.045 1.975 6.675 2.265 ;
    END
  END in
  PIN out
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.045 1.405 6.675 1.695 ;
    END
  END out
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.045 0.835 6.675 1.125 ;
    END
  END s
  PIN b
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 7.595 0.435 ;
        RECT 0.125 0.435 0.435 4.940 ;
        RECT 7.285 0.435 7.595 5.250 ;
        RECT 0.125 4.940 7.285 5.250 ;
    END
  END b
  OBS
    LAYER li1 ;
      RECT 0.125 0.125 7.595 0.435 ;
      RECT 0.125 0.435 0.435 4.940 ;
      RECT 7.285 0.435 7.595 5.250 ;
      RECT 1.105 0.895 1.275 3.935 ;
      RECT 1.550 0.895 1.720 3.935 ;
      RECT 1.995 0.895 2.165 3.935 ;
      RECT 2.440 0.895 2.610 3.935 ;
      RECT 3.330 0.895 3.500 3.935 ;
      RECT 4.220 0.895 4.390 3.935 ;
      RECT 5.110 0.895 5.280 3.935 ;
      RECT 5.555 0.895 5.725 3.935 ;
      RECT 6.000 0.895 6.170 3.935 ;
      RECT 6.445 0.895 6.615 3.935 ;
      RECT 2.885 1.465 3.055 3.935 ;
      RECT 4.665 1.465 4.835 3.935 ;
      RECT 3.775 2.035 3.945 4.270 ;
      RECT 2.805 4.270 4.915 4.440 ;
      RECT 0.125 4.940 7.285 5.250 ;
  END
END mirror_n_narrow_short_dummies
END LIBRARY
