# res_bias_high, written by kotprim from tests/cases/res_bias_high.toml
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO res_bias_high
  CLASS BLOCK ;
  FOREIGN res_bias_high 0 0 ;
  ORIGIN 0 0 ;
  SIZE 11.540 BY 48.190 ;
  PIN a_1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 2.635 2.315 8.905 2.605 ;
    END
  END a_1
  PIN a_2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 2.635 1.745 8.905 2.035 ;
    END
  END a_2
  PIN b
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 11.415 0.535 ;
        RECT 0.125 0.535 0.535 47.655 ;
        RECT 11.005 0.535 11.415 47.655 ;
        RECT 0.125 47.655 11.415 48.065 ;
    END
  END b
  OBS
    LAYER li1 ;
      RECT 0.125 0.125 11.415 0.535 ;
      RECT 0.125 0.535 0.535 47.655 ;
      RECT 11.005 0.535 11.415 47.655 ;
      RECT 0.535 1.015 2.425 3.175 ;
      RECT 2.635 1.015 4.045 3.175 ;
      RECT 4.255 1.015 5.665 3.175 ;
      RECT 5.875 1.015 7.285 3.175 ;
      RECT 7.495 1.015 8.905 3.175 ;
      RECT 9.115 1.015 11.005 3.175 ;
      RECT 0.535 45.015 2.425 47.175 ;
      RECT 2.635 45.015 4.045 47.175 ;
      RECT 4.255 45.015 5.665 47.175 ;
      RECT 5.875 45.015 7.285 47.175 ;
      RECT 7.495 45.015 8.905 47.175 ;
      RECT 9.115 45.015 11.005 47.175 ;
      RECT 0.125 47.655 11.415 48.065 ;
    LAYER met1 ;
      RECT 4.255 2.885 7.285 3.175 ;
      RECT 2.635 45.015 5.665 45.305 ;
      RECT 5.875 45.015 8.905 45.305 ;
  END
END res_bias_high
END LIBRARY
