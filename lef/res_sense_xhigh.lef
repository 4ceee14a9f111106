# res_sense_xhigh, written by kotprim from tests/cases/res_sense_xhigh.toml
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO res_sense_xhigh
  CLASS BLOCK ;
  FOREIGN res_sense_xhigh 0 0 ;
  ORIGIN 0 0 ;
  SIZE 14.420 BY 62.090 ;
  PIN p_1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.915 2.645 12.505 2.935 ;
    END
  END p_1
  PIN p_2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.915 0.935 12.505 1.225 ;
    END
  END p_2
  PIN n_1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.915 2.075 12.505 2.365 ;
    END
  END n_1
  PIN n_2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.915 1.505 12.505 1.795 ;
    END
  END n_2
  PIN b
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 14.295 0.535 ;
        RECT 0.125 0.535 0.535 61.555 ;
        RECT 13.885 0.535 14.295 61.555 ;
        RECT 0.125 61.555 14.295 61.965 ;
    END
  END b
  OBS
    LAYER li1 ;
      RECT 0.125 0.125 14.295 0.535 ;
      RECT 0.125 0.535 0.535 61.555 ;
      RECT 13.885 0.535 14.295 61.555 ;
      RECT 11.815 0.935 12.505 4.075 ;
      RECT 10.915 1.505 11.605 4.075 ;
      RECT 0.535 1.915 1.705 4.075 ;
      RECT 1.915 1.915 2.605 4.075 ;
      RECT 2.815 1.915 3.505 4.075 ;
      RECT 3.715 1.915 4.405 4.075 ;
      RECT 4.615 1.915 5.305 4.075 ;
      RECT 5.515 1.915 6.205 4.075 ;
      RECT 6.415 1.915 7.105 4.075 ;
      RECT 7.315 1.915 8.005 4.075 ;
      RECT 8.215 1.915 8.905 4.075 ;
      RECT 9.115 1.915 9.805 4.075 ;
      RECT 10.015 1.915 10.705 4.075 ;
      RECT 12.715 1.915 13.885 4.075 ;
      RECT 0.535 58.915 1.705 61.075 ;
      RECT 1.915 58.915 2.605 61.075 ;
      RECT 2.815 58.915 3.505 61.075 ;
      RECT 3.715 58.915 4.405 61.075 ;
      RECT 4.615 58.915 5.305 61.075 ;
      RECT 5.515 58.915 6.205 61.075 ;
      RECT 6.415 58.915 7.105 61.075 ;
      RECT 7.315 58.915 8.005 61.075 ;
      RECT 8.215 58.915 8.905 61.075 ;
      RECT 9.115 58.915 9.805 61.075 ;
      RECT 10.015 58.915 10.705 61.075 ;
      RECT 10.915 58.915 11.605 61.075 ;
      RECT 11.815 58.915 12.505 61.075 ;
      RECT 12.715 58.915 13.885 61.075 ;
      RECT 0.125 61.555 14.295 61.965 ;
    LAYER met1 ;
      RECT 4.615 3.215 6.205 3.505 ;
      RECT 8.215 3.215 9.805 3.505 ;
      RECT 3.715 3.785 7.105 4.075 ;
      RECT 7.315 3.785 10.705 4.075 ;
      RECT 1.915 58.915 5.305 59.205 ;
      RECT 5.515 58.915 8.905 59.205 ;
      RECT 9.115 58.915 12.505 59.205 ;
      RECT 2.815 59.485 4.405 59.775 ;
      RECT 6.415 59.485 8.005 59.775 ;
      RECT 10.015 59.485 11.605 59.775 ;
  END
END res_sense_xhigh
END LIBRARY
