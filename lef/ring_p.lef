# ring_p, written by kotprim from tests/cases/ring_p.toml
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ring_p
  CLASS BLOCK ;
  FOREIGN ring_p 0 0 ;
  ORIGIN 0 0 ;
  SIZE 5.070 BY 4.070 ;
  PIN b
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 4.945 0.535 ;
        RECT 0.125 0.535 0.535 3.535 ;
        RECT 4.535 0.535 4.945 3.945 ;
        RECT 0.125 3.535 4.535 3.945 ;
    END
  END b
  OBS
    LAYER li1 ;
      RECT 0.125 0.125 4.945 0.535 ;
      RECT 0.125 0.535 0.535 3.535 ;
      RECT 4.535 0.535 4.945 3.945 ;
      RECT 0.125 3.535 4.535 3.945 ;
  END
END ring_p
END LIBRARY
