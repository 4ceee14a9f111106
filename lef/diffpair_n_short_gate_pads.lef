# diffpair_n_short_gate_pads, written by kotprim from tests/cases/diffpair_n_short_gate_pads.toml
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO diffpair_n_short_gate_pads
  CLASS BLOCK ;
  FOREIGN diffpair_n_short_gate_pads 0 0 ;
  ORIGIN 0 0 ;
  SIZE 6.570 BY 8.955 ;
  PIN d1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.340 2.270 5.230 2.560 ;
    END
  END d1
  PIN d2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.340 1.700 5.230 1.990 ;
    END
  END d2
  PIN g1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.340 6.965 5.230 7.255 ;
    END
  END g1
  PIN g2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.340 7.535 5.230 7.825 ;
    END
  END g2
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.340 1.130 5.230 1.420 ;
    END
  END s
  PIN b
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 6.445 0.730 ;
        RECT 0.125 0.730 0.730 8.225 ;
        RECT 5.840 0.730 6.445 8.225 ;
        RECT 0.125 8.225 6.445 8.830 ;
    END
  END b
  OBS
    LAYER li1 ;
      RECT 0.125 0.125 6.445 0.730 ;
      RECT 0.125 0.730 0.730 8.225 ;
      RECT 5.840 0.730 6.445 8.225 ;
      RECT 1.400 1.190 1.570 6.165 ;
      RECT 1.850 1.190 2.020 6.165 ;
      RECT 2.750 1.190 2.920 6.165 ;
      RECT 3.650 1.190 3.820 6.165 ;
      RECT 4.550 1.190 4.720 6.165 ;
      RECT 5.000 1.190 5.170 6.165 ;
      RECT 3.200 1.760 3.370 6.165 ;
      RECT 2.300 2.330 2.470 6.165 ;
      RECT 4.100 2.330 4.270 6.165 ;
      RECT 2.445 6.395 2.775 6.565 ;
      RECT 3.120 6.395 3.450 6.565 ;
      RECT 3.795 6.395 4.125 6.565 ;
      RECT 2.525 6.565 2.695 7.195 ;
      RECT 3.200 6.565 3.370 7.765 ;
      RECT 3.875 6.565 4.045 7.195 ;
      RECT 0.125 8.225 6.445 8.830 ;
  END
END diffpair_n_short_gate_pads
END LIBRARY
