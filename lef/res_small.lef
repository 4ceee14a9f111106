# res_small, written by kotprim from tests/cases/res_small.toml
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO res_small
  CLASS BLOCK ;
  FOREIGN res_small 0 0 ;
  ORIGIN 0 0 ;
  SIZE 5.880 BY 6.700 ;
  PIN a_1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.715 2.885 4.165 3.175 ;
    END
  END a_1
  PIN a_2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.715 4.095 4.165 4.385 ;
    END
  END a_2
  PIN b_1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.715 2.315 4.165 2.605 ;
    END
  END b_1
  PIN b_2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.715 3.525 4.165 3.815 ;
    END
  END b_2
  PIN b
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 5.755 0.535 ;
        RECT 0.125 0.535 0.535 6.165 ;
        RECT 5.345 0.535 5.755 6.165 ;
        RECT 0.125 6.165 5.755 6.575 ;
    END
  END b
  OBS
    LAYER li1 ;
      RECT 0.125 0.125 5.755 0.535 ;
      RECT 0.125 0.535 0.535 6.165 ;
      RECT 5.345 0.535 5.755 6.165 ;
      RECT 0.535 1.015 1.365 3.175 ;
      RECT 1.715 1.015 2.065 3.175 ;
      RECT 2.415 1.015 2.765 3.175 ;
      RECT 3.115 1.015 3.465 3.175 ;
      RECT 3.815 1.015 4.165 3.175 ;
      RECT 4.515 1.015 5.345 3.175 ;
      RECT 0.535 3.525 1.365 5.685 ;
      RECT 1.715 3.525 2.065 5.685 ;
      RECT 2.415 3.525 2.765 5.685 ;
      RECT 3.115 3.525 3.465 5.685 ;
      RECT 3.815 3.525 4.165 5.685 ;
      RECT 4.515 3.525 5.345 5.685 ;
      RECT 0.125 6.165 5.755 6.575 ;
  END
END res_small
END LIBRARY
