# diffpair_latchup, written by kotprim from tests/cases/diffpair_latchup.toml
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO diffpair_latchup
  CLASS BLOCK ;
  FOREIGN diffpair_latchup 0 0 ;
  ORIGIN 0 0 ;
  SIZE 43.620 BY 30.630 ;
  PIN d1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.145 2.075 42.475 2.365 ;
    END
  END d1
  PIN d2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.145 1.505 42.475 1.795 ;
    END
  END d2
  PIN g1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.145 28.835 42.475 29.125 ;
    END
  END g1
  PIN g2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.145 29.405 42.475 29.695 ;
    END
  END g2
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.145 0.935 42.475 1.225 ;
    END
  END s
  PIN b
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 43.495 0.535 ;
        RECT 0.125 0.535 0.535 30.095 ;
        RECT 43.085 0.535 43.495 30.505 ;
        RECT 0.125 30.095 43.085 30.505 ;
    END
  END b
  OBS
    LAYER li1 ;
      RECT 0.125 0.125 43.495 0.535 ;
      RECT 0.125 0.535 0.535 30.095 ;
      RECT 43.085 0.535 43.495 30.505 ;
      RECT 1.205 0.995 1.375 27.885 ;
      RECT 5.765 0.995 5.935 27.885 ;
      RECT 10.325 0.995 10.495 27.885 ;
      RECT 14.885 0.995 15.055 27.885 ;
      RECT 19.445 0.995 19.615 27.885 ;
      RECT 24.005 0.995 24.175 27.885 ;
      RECT 28.565 0.995 28.735 27.885 ;
      RECT 33.125 0.995 33.295 27.885 ;
      RECT 37.685 0.995 37.855 27.885 ;
      RECT 42.245 0.995 42.415 27.885 ;
      RECT 8.045 1.565 8.215 27.885 ;
      RECT 17.165 1.565 17.335 27.885 ;
      RECT 26.285 1.565 26.455 27.885 ;
      RECT 35.405 1.565 35.575 27.885 ;
      RECT 3.485 2.135 3.655 27.885 ;
      RECT 12.605 2.135 12.775 27.885 ;
      RECT 21.725 2.135 21.895 27.885 ;
      RECT 30.845 2.135 31.015 27.885 ;
      RECT 39.965 2.135 40.135 27.885 ;
      RECT 4.545 28.265 4.875 28.435 ;
      RECT 7.965 28.265 8.295 28.435 ;
      RECT 12.525 28.265 12.855 28.435 ;
      RECT 17.085 28.265 17.415 28.435 ;
      RECT 21.645 28.265 21.975 28.435 ;
      RECT 26.205 28.265 26.535 28.435 ;
      RECT 30.765 28.265 31.095 28.435 ;
      RECT 35.325 28.265 35.655 28.435 ;
      RECT 38.745 28.265 39.075 28.435 ;
      RECT 4.625 28.435 4.795 29.065 ;
      RECT 8.045 28.435 8.215 29.635 ;
      RECT 12.605 28.435 12.775 29.065 ;
      RECT 17.165 28.435 17.335 29.635 ;
      RECT 21.725 28.435 21.895 29.065 ;
      RECT 26.285 28.435 26.455 29.635 ;
      RECT 30.845 28.435 31.015 29.065 ;
      RECT 35.405 28.435 35.575 29.635 ;
      RECT 38.825 28.435 38.995 29.065 ;
      RECT 0.125 30.095 43.085 30.505 ;
  END
END diffpair_latchup
END LIBRARY
