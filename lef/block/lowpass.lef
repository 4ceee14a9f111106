# lowpass, written by kotprim from designs/lowpass/lowpass.spice
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO lowpass
  CLASS BLOCK ;
  FOREIGN lowpass 0 0 ;
  ORIGIN 0 0 ;
  SIZE 347.660 BY 199.330 ;
  PIN inp
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 73.685 0.125 74.085 1.125 ;
    END
  END inp
  PIN inn
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 74.485 0.125 74.885 1.125 ;
    END
  END inn
  PIN outp
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 78.485 0.125 78.885 1.125 ;
    END
  END outp
  PIN outn
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 79.285 0.125 79.685 1.125 ;
    END
  END outn
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 84.085 0.125 84.485 1.125 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met2 ;
        RECT 83.285 0.125 83.685 1.125 ;
    END
  END vss
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 347.660 199.330 ;
    LAYER met1 ;
      RECT 0.000 0.000 347.660 199.330 ;
    LAYER met2 ;
      RECT 0.000 0.000 73.405 1.125 ;
      RECT 75.165 0.000 78.205 1.125 ;
      RECT 79.965 0.000 83.005 1.125 ;
      RECT 84.765 0.000 347.660 199.330 ;
      RECT 0.000 1.125 84.765 199.330 ;
    LAYER met3 ;
      RECT 0.000 0.000 347.660 199.330 ;
    LAYER met4 ;
      RECT 0.000 0.000 347.660 199.330 ;
    LAYER met5 ;
      RECT 0.000 0.000 347.660 199.330 ;
  END
END lowpass
END LIBRARY
