# res_wide, written by kotprim from tests/cases/res_wide.toml
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO res_wide
  CLASS BLOCK ;
  FOREIGN res_wide 0 0 ;
  ORIGIN 0 0 ;
  SIZE 42.910 BY 7.700 ;
  PIN r_1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 12.650 2.070 30.260 2.360 ;
    END
  END r_1
  PIN r_2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 12.650 5.340 30.260 5.630 ;
    END
  END r_2
  PIN b
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.000 42.910 0.290 ;
        RECT 0.000 0.290 0.290 7.410 ;
        RECT 42.620 0.290 42.910 7.700 ;
        RECT 0.000 7.410 42.620 7.700 ;
    END
  END b
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 42.910 0.290 ;
      RECT 0.000 0.290 0.290 7.410 ;
      RECT 42.620 0.290 42.910 7.700 ;
      RECT 0.290 0.770 12.440 2.930 ;
      RECT 12.650 0.770 18.380 2.930 ;
      RECT 18.590 0.770 24.320 2.930 ;
      RECT 24.530 0.770 30.260 2.930 ;
      RECT 30.470 0.770 42.620 2.930 ;
      RECT 0.290 4.770 12.440 6.930 ;
      RECT 12.650 4.770 18.380 6.930 ;
      RECT 18.590 4.770 24.320 6.930 ;
      RECT 24.530 4.770 30.260 6.930 ;
      RECT 30.470 4.770 42.620 6.930 ;
      RECT 0.000 7.410 42.620 7.700 ;
    LAYER met1 ;
      RECT 18.590 2.640 30.260 2.930 ;
      RECT 12.650 4.770 24.320 5.060 ;
  END
END res_wide
END LIBRARY
