# fet_p_latchup, written by kotprim from tests/cases/fet_p_latchup.toml
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO fet_p_latchup
  CLASS BLOCK ;
  FOREIGN fet_p_latchup 0 0 ;
  ORIGIN 0 0 ;
  SIZE 62.360 BY 30.935 ;
  PIN d
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.395 1.755 60.965 2.045 ;
    END
  END d
  PIN g
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.395 29.460 60.965 29.750 ;
    END
  END g
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.395 1.185 60.965 1.475 ;
    END
  END s
  PIN b
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.180 62.180 0.785 ;
        RECT 0.180 0.785 0.785 30.150 ;
        RECT 61.575 0.785 62.180 30.755 ;
        RECT 0.180 30.150 61.575 30.755 ;
    END
  END b
  OBS
    LAYER li1 ;
      RECT 0.180 0.180 62.180 0.785 ;
      RECT 0.180 0.785 0.785 30.150 ;
      RECT 61.575 0.785 62.180 30.755 ;
      RECT 1.455 1.245 1.625 28.545 ;
      RECT 3.925 1.245 4.095 28.545 ;
      RECT 6.395 1.245 6.565 28.545 ;
      RECT 8.865 1.245 9.035 28.545 ;
      RECT 11.335 1.245 11.505 28.545 ;
      RECT 16.275 1.245 16.445 28.545 ;
      RECT 21.215 1.245 21.385 28.545 ;
      RECT 26.155 1.245 26.325 28.545 ;
      RECT 31.095 1.245 31.265 28.545 ;
      RECT 36.035 1.245 36.205 28.545 ;
      RECT 40.975 1.245 41.145 28.545 ;
      RECT 45.915 1.245 46.085 28.545 ;
      RECT 50.855 1.245 51.025 28.545 ;
      RECT 53.325 1.245 53.495 28.545 ;
      RECT 55.795 1.245 55.965 28.545 ;
      RECT 58.265 1.245 58.435 28.545 ;
      RECT 60.735 1.245 60.905 28.545 ;
      RECT 13.805 1.815 13.975 28.545 ;
      RECT 18.745 1.815 18.915 28.545 ;
      RECT 23.685 1.815 23.855 28.545 ;
      RECT 28.625 1.815 28.795 28.545 ;
      RECT 33.565 1.815 33.735 28.545 ;
      RECT 38.505 1.815 38.675 28.545 ;
      RECT 43.445 1.815 43.615 28.545 ;
      RECT 48.385 1.815 48.555 28.545 ;
      RECT 13.725 28.890 48.635 29.060 ;
      RECT 13.805 29.060 13.975 29.690 ;
      RECT 16.275 29.060 16.445 29.690 ;
      RECT 18.745 29.060 18.915 29.690 ;
      RECT 21.215 29.060 21.385 29.690 ;
      RECT 23.685 29.060 23.855 29.690 ;
      RECT 26.155 29.060 26.325 29.690 ;
      RECT 28.625 29.060 28.795 29.690 ;
      RECT 31.095 29.060 31.265 29.690 ;
      RECT 33.565 29.060 33.735 29.690 ;
      RECT 36.035 29.060 36.205 29.690 ;
      RECT 38.505 29.060 38.675 29.690 ;
      RECT 40.975 29.060 41.145 29.690 ;
      RECT 43.445 29.060 43.615 29.690 ;
      RECT 45.915 29.060 46.085 29.690 ;
      RECT 48.385 29.060 48.555 29.690 ;
      RECT 0.180 30.150 61.575 30.755 ;
  END
END fet_p_latchup
END LIBRARY
