# diffpair_n_short_gate_pads, written by kotprim from tests/cases/diffpair_n_short_gate_pads.toml
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO diffpair_n_short_gate_pads
  CLASS BLOCK ;
  FOREIGN diffpair_n_short_gate_pads 0 0 ;
  ORIGIN 0 0 ;
  SIZE 6.320 BY 8.705 ;
  PIN d1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.215 2.145 5.105 2.435 ;
    END
  END d1
  PIN d2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.215 1.575 5.105 1.865 ;
    END
  END d2
  PIN g1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.215 6.840 5.105 7.130 ;
    END
  END g1
  PIN g2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.215 7.410 5.105 7.700 ;
    END
  END g2
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.215 1.005 5.105 1.295 ;
    END
  END s
  PIN b
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.000 6.320 0.605 ;
        RECT 0.000 0.605 0.605 8.100 ;
        RECT 5.715 0.605 6.320 8.100 ;
        RECT 0.000 8.100 6.320 8.705 ;
    END
  END b
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 6.320 0.605 ;
      RECT 0.000 0.605 0.605 8.100 ;
      RECT 5.715 0.605 6.320 8.100 ;
      RECT 1.275 1.065 1.445 6.040 ;
      RECT 1.725 1.065 1.895 6.040 ;
      RECT 2.625 1.065 2.795 6.040 ;
      RECT 3.525 1.065 3.695 6.040 ;
      RECT 4.425 1.065 4.595 6.040 ;
      RECT 4.875 1.065 5.045 6.040 ;
      RECT 3.075 1.635 3.245 6.040 ;
      RECT 2.175 2.205 2.345 6.040 ;
      RECT 3.975 2.205 4.145 6.040 ;
      RECT 2.320 6.270 2.650 6.440 ;
      RECT 2.995 6.270 3.325 6.440 ;
      RECT 3.670 6.270 4.000 6.440 ;
      RECT 2.400 6.440 2.570 7.070 ;
      RECT 3.075 6.440 3.245 7.640 ;
      RECT 3.750 6.440 3.920 7.070 ;
      RECT 0.000 8.100 6.320 8.705 ;
  END
END diffpair_n_short_gate_pads
END LIBRARY
