# lowpass, written by kotprim from designs/lowpass/lowpass.spice
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO lowpass
  CLASS BLOCK ;
  FOREIGN lowpass 0 0 ;
  ORIGIN 0 0 ;
  SIZE 358.170 BY 167.835 ;
  PIN inp
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 73.595 0.125 73.995 1.125 ;
    END
  END inp
  PIN inn
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 74.395 0.125 74.795 1.125 ;
    END
  END inn
  PIN outp
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 78.395 0.125 78.795 1.125 ;
    END
  END outp
  PIN outn
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 79.195 0.125 79.595 1.125 ;
    END
  END outn
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 85.595 0.125 85.995 1.125 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met2 ;
        RECT 83.195 0.125 83.595 1.125 ;
    END
  END vss
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 358.170 167.835 ;
    LAYER met1 ;
      RECT 0.000 0.000 358.170 167.835 ;
    LAYER met2 ;
      RECT 0.000 0.000 73.315 1.125 ;
      RECT 75.075 0.000 78.115 1.125 ;
      RECT 79.875 0.000 82.915 1.125 ;
      RECT 83.875 0.000 85.315 1.125 ;
      RECT 86.275 0.000 358.170 167.835 ;
      RECT 0.000 1.125 86.275 167.835 ;
    LAYER met3 ;
      RECT 0.000 0.000 358.170 167.835 ;
    LAYER met4 ;
      RECT 0.000 0.000 358.170 167.835 ;
    LAYER met5 ;
      RECT 0.000 0.000 358.170 167.835 ;
  END
END lowpass
END LIBRARY
