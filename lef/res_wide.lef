# res_wide, written by kotprim from tests/cases/res_wide.toml
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO res_wide
  CLASS BLOCK ;
  FOREIGN res_wide 0 0 ;
  ORIGIN 0 0 ;
  SIZE 43.160 BY 7.950 ;
  PIN r_1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 12.775 2.195 30.385 2.485 ;
    END
  END r_1
  PIN r_2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 12.775 5.465 30.385 5.755 ;
    END
  END r_2
  PIN b
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 43.035 0.415 ;
        RECT 0.125 0.415 0.415 7.535 ;
        RECT 42.745 0.415 43.035 7.825 ;
        RECT 0.125 7.535 42.745 7.825 ;
    END
  END b
  OBS
    LAYER li1 ;
      RECT 0.125 0.125 43.035 0.415 ;
      RECT 0.125 0.415 0.415 7.535 ;
      RECT 42.745 0.415 43.035 7.825 ;
      RECT 0.415 0.895 12.565 3.055 ;
      RECT 12.775 0.895 18.505 3.055 ;
      RECT 18.715 0.895 24.445 3.055 ;
      RECT 24.655 0.895 30.385 3.055 ;
      RECT 30.595 0.895 42.745 3.055 ;
      RECT 0.415 4.895 12.565 7.055 ;
      RECT 12.775 4.895 18.505 7.055 ;
      RECT 18.715 4.895 24.445 7.055 ;
      RECT 24.655 4.895 30.385 7.055 ;
      RECT 30.595 4.895 42.745 7.055 ;
      RECT 0.125 7.535 42.745 7.825 ;
    LAYER met1 ;
      RECT 18.715 2.765 30.385 3.055 ;
      RECT 12.775 4.895 24.445 5.185 ;
  END
END res_wide
END LIBRARY
