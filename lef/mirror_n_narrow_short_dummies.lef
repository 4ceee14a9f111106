# mirror_n_narrow_short_dummies, written by kotprim from tests/cases/mirror_n_narrow_short_dummies.toml
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO mirror_n_narrow_short_dummies
  CLASS BLOCK ;
  FOREIGN mirror_n_narrow_short_dummies 0 0 ;
  ORIGIN 0 0 ;
  SIZE 7.470 BY 5.125 ;
  PIN in
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.920 1.850 6.550 2.140 ;
    END
  END in
  PIN out
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.920 1.280 6.550 1.570 ;
    END
  END out
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.920 0.710 6.550 1.000 ;
    END
  END s
  PIN b
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.000 7.470 0.310 ;
        RECT 0.000 0.310 0.310 4.815 ;
        RECT 7.160 0.310 7.470 5.125 ;
        RECT 0.000 4.815 7.160 5.125 ;
    END
  END b
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 7.470 0.310 ;
      RECT 0.000 0.310 0.310 4.815 ;
      RECT 7.160 0.310 7.470 5.125 ;
      RECT 0.980 0.770 1.150 3.810 ;
      RECT 1.425 0.770 1.595 3.810 ;
      RECT 1.870 0.770 2.040 3.810 ;
      RECT 2.315 0.770 2.485 3.810 ;
      RECT 3.205 0.770 3.375 3.810 ;
      RECT 4.095 0.770 4.265 3.810 ;
      RECT 4.985 0.770 5.155 3.810 ;
      RECT 5.430 0.770 5.600 3.810 ;
      RECT 5.875 0.770 6.045 3.810 ;
      RECT 6.320 0.770 6.490 3.810 ;
      RECT 2.760 1.340 2.930 3.810 ;
      RECT 4.540 1.340 4.710 3.810 ;
      RECT 3.650 1.910 3.820 4.145 ;
      RECT 2.680 4.145 4.790 4.315 ;
      RECT 0.000 4.815 7.160 5.125 ;
  END
END mirror_n_narrow_short_dummies
END LIBRARY
