# lowpass, written by kotprim from designs/lowpass/lowpass.spice
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO lowpass
  CLASS BLOCK ;
  FOREIGN lowpass 0 0 ;
  ORIGIN 0 0 ;
  SIZE 232.015 BY 330.080 ;
  PIN inp
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 171.060 0.125 171.460 1.125 ;
    END
  END inp
  PIN inn
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 171.860 0.125 172.260 1.125 ;
    END
  END inn
  PIN outp
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 175.860 0.125 176.260 1.125 ;
    END
  END outp
  PIN outn
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 176.660 0.125 177.060 1.125 ;
    END
  END outn
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 183.060 0.125 183.460 1.125 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met2 ;
        RECT 182.260 0.125 182.660 1.125 ;
    END
  END vss
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 232.015 330.080 ;
    LAYER met1 ;
      RECT 0.000 0.000 232.015 330.080 ;
    LAYER met2 ;
      RECT 0.000 0.000 170.780 1.125 ;
      RECT 172.540 0.000 175.580 1.125 ;
      RECT 177.340 0.000 181.980 1.125 ;
      RECT 183.740 0.000 232.015 330.080 ;
      RECT 0.000 1.125 183.740 330.080 ;
    LAYER met3 ;
      RECT 0.000 0.000 232.015 330.080 ;
    LAYER met4 ;
      RECT 0.000 0.000 232.015 330.080 ;
    LAYER met5 ;
      RECT 0.000 0.000 232.015 330.080 ;
  END
END lowpass
END LIBRARY
