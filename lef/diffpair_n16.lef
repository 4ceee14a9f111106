# diffpair_n16, written by kotprim from tests/cases/diffpair_n16.toml
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO diffpair_n16
  CLASS BLOCK ;
  FOREIGN diffpair_n16 0 0 ;
  ORIGIN 0 0 ;
  SIZE 15.380 BY 9.870 ;
  PIN d1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.145 2.075 14.235 2.365 ;
    END
  END d1
  PIN d2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.145 1.505 14.235 1.795 ;
    END
  END d2
  PIN g1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.145 8.075 14.235 8.365 ;
    END
  END g1
  PIN g2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.145 8.645 14.235 8.935 ;
    END
  END g2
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
        RECT 0.125 0.535 0.535 9.335 ;
        RECT 14.845 0.535 15.255 9.745 ;
        RECT 0.125 9.335 14.845 9.745 ;
    END
  END b
  OBS
    LAYER li1 ;
      RECT 0.125 0.125 15.255 0.535 ;
      RECT 0.125 0.535 0.535 9.335 ;
      RECT 14.845 0.535 15.255 9.745 ;
      RECT 1.205 0.995 1.375 7.135 ;
      RECT 3.765 0.995 3.935 7.135 ;
      RECT 6.325 0.995 6.495 7.135 ;
      RECT 8.885 0.995 9.055 7.135 ;
      RECT 11.445 0.995 11.615 7.135 ;
      RECT 14.005 0.995 14.175 7.135 ;
      RECT 5.045 1.565 5.215 7.135 ;
      RECT 10.165 1.565 10.335 7.135 ;
      RECT 2.485 2.135 2.655 7.135 ;
      RECT 7.605 2.135 7.775 7.135 ;
      RECT 12.725 2.135 12.895 7.135 ;
      RECT 3.045 7.505 3.375 7.675 ;
      RECT 4.965 7.505 5.295 7.675 ;
      RECT 7.525 7.505 7.855 7.675 ;
      RECT 10.085 7.505 10.415 7.675 ;
      RECT 12.005 7.505 12.335 7.675 ;
      RECT 3.125 7.675 3.295 8.305 ;
      RECT 5.045 7.675 5.215 8.875 ;
      RECT 7.605 7.675 7.775 8.305 ;
      RECT 10.165 7.675 10.335 8.875 ;
      RECT 12.085 7.675 12.255 8.305 ;
      RECT 0.125 9.335 14.845 9.745 ;
  END
END diffpair_n16
END LIBRARY
