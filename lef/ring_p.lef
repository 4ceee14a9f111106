# ring_p, written by kotprim from tests/cases/ring_p.toml
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ring_p
  CLASS BLOCK ;
  FOREIGN ring_p 0 0 ;
  ORIGIN 0 0 ;
  SIZE 4.820 BY 3.820 ;
  PIN b
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.000 4.820 0.410 ;
        RECT 0.000 0.410 0.410 3.410 ;
        RECT 4.410 0.410 4.820 3.820 ;
        RECT 0.000 3.410 4.410 3.820 ;
    END
  END b
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 4.820 0.410 ;
      RECT 0.000 0.410 0.410 3.410 ;
      RECT 4.410 0.410 4.820 3.820 ;
      RECT 0.000 3.410 4.410 3.820 ;
  END
END ring_p
END LIBRARY
