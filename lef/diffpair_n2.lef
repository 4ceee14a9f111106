# diffpair_n2, written by kotprim from tests/cases/diffpair_n2.toml
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO diffpair_n2
  CLASS BLOCK ;
  FOREIGN diffpair_n2 0 0 ;
  ORIGIN 0 0 ;
  SIZE 7.260 BY 7.870 ;
  PIN d1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.145 2.075 6.115 2.365 ;
    END
  END d1
  PIN d2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.145 1.505 6.115 1.795 ;
    END
  END d2
  PIN g1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.145 6.075 6.115 6.365 ;
    END
  END g1
  PIN g2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.145 6.645 6.115 6.935 ;
    END
  END g2
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.145 0.935 6.115 1.225 ;
    END
  END s
  PIN b
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 7.135 0.535 ;
        RECT 0.125 0.535 0.535 7.335 ;
        RECT 6.725 0.535 7.135 7.335 ;
        RECT 0.125 7.335 7.135 7.745 ;
    END
  END b
  OBS
    LAYER li1 ;
      RECT 0.125 0.125 7.135 0.535 ;
      RECT 0.125 0.535 0.535 7.335 ;
      RECT 6.725 0.535 7.135 7.335 ;
      RECT 1.205 0.995 1.375 5.285 ;
      RECT 2.765 0.995 2.935 5.285 ;
      RECT 4.325 0.995 4.495 5.285 ;
      RECT 5.885 0.995 6.055 5.285 ;
      RECT 3.545 1.565 3.715 5.285 ;
      RECT 1.985 2.135 2.155 5.285 ;
      RECT 5.105 2.135 5.275 5.285 ;
      RECT 2.295 5.505 2.625 5.675 ;
      RECT 3.465 5.505 3.795 5.675 ;
      RECT 4.635 5.505 4.965 5.675 ;
      RECT 2.375 5.675 2.545 6.305 ;
      RECT 3.545 5.675 3.715 6.875 ;
      RECT 4.715 5.675 4.885 6.305 ;
      RECT 0.125 7.335 7.135 7.745 ;
  END
END diffpair_n2
END LIBRARY
