# cap_small, written by kotprim from tests/cases/cap_small.toml
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO cap_small
  CLASS BLOCK ;
  FOREIGN cap_small 0 0 ;
  ORIGIN 0 0 ;
  SIZE 29.720 BY 38.175 ;
  PIN a_top
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 34.375 24.720 34.975 ;
    END
  END a_top
  PIN a_bot
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 25.920 0.000 26.520 18.330 ;
        RECT 15.415 8.680 15.785 9.565 ;
        RECT 12.960 9.565 18.240 14.845 ;
        RECT 8.935 17.845 9.305 18.730 ;
        RECT 6.480 18.730 11.760 24.010 ;
    END
  END a_bot
  PIN b_top
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 35.975 24.720 36.575 ;
    END
  END b_top
  PIN b_bot
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 27.520 0.000 28.120 17.130 ;
        RECT 8.935 7.480 9.305 9.565 ;
        RECT 6.480 9.565 11.760 14.845 ;
        RECT 15.415 16.645 15.785 18.730 ;
        RECT 12.960 18.730 18.240 24.010 ;
    END
  END b_bot
  PIN dummy
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 29.120 0.000 29.720 37.575 ;
        RECT 2.455 0.115 2.825 0.400 ;
        RECT 8.935 0.115 9.305 0.400 ;
        RECT 15.415 0.115 15.785 0.400 ;
        RECT 21.895 0.115 22.265 0.400 ;
        RECT 0.000 0.400 5.280 5.680 ;
        RECT 6.480 0.400 11.760 5.680 ;
        RECT 12.960 0.400 18.240 5.680 ;
        RECT 19.440 0.400 24.720 5.680 ;
        RECT 2.455 9.280 2.825 9.565 ;
        RECT 21.895 9.280 22.265 9.565 ;
        RECT 0.000 9.565 5.280 14.845 ;
        RECT 19.440 9.565 24.720 14.845 ;
        RECT 2.455 18.445 2.825 18.730 ;
        RECT 21.895 18.445 22.265 18.730 ;
        RECT 0.000 18.730 5.280 24.010 ;
        RECT 19.440 18.730 24.720 24.010 ;
        RECT 2.455 27.610 2.825 27.895 ;
        RECT 8.935 27.610 9.305 27.895 ;
        RECT 15.415 27.610 15.785 27.895 ;
        RECT 21.895 27.610 22.265 27.895 ;
        RECT 0.000 27.895 5.280 33.175 ;
        RECT 6.480 27.895 11.760 33.175 ;
        RECT 12.960 27.895 18.240 33.175 ;
        RECT 19.440 27.895 24.720 33.175 ;
        RECT 0.000 37.575 29.720 38.175 ;
    END
  END dummy
  OBS
    LAYER met2 ;
      RECT 0.000 0.115 29.605 0.485 ;
      RECT 0.000 6.880 29.605 7.250 ;
      RECT 0.000 7.480 28.005 7.850 ;
      RECT 0.000 8.080 29.605 8.450 ;
      RECT 0.000 8.680 26.405 9.050 ;
      RECT 0.000 9.280 29.605 9.650 ;
      RECT 0.000 16.045 29.605 16.415 ;
      RECT 0.000 16.645 28.005 17.015 ;
      RECT 0.000 17.245 29.605 17.615 ;
      RECT 0.000 17.845 26.405 18.215 ;
      RECT 0.000 18.445 29.605 18.815 ;
      RECT 0.000 27.610 29.605 27.980 ;
    LAYER met4 ;
      RECT 2.440 0.540 2.840 38.175 ;
      RECT 6.660 0.540 7.060 38.175 ;
      RECT 7.790 0.540 8.190 34.975 ;
      RECT 8.920 0.540 9.320 38.175 ;
      RECT 10.050 0.540 10.450 36.575 ;
      RECT 11.180 0.540 11.580 38.175 ;
      RECT 13.140 0.540 13.540 38.175 ;
      RECT 14.270 0.540 14.670 34.975 ;
      RECT 15.400 0.540 15.800 38.175 ;
      RECT 16.530 0.540 16.930 36.575 ;
      RECT 17.660 0.540 18.060 38.175 ;
      RECT 21.880 0.540 22.280 38.175 ;
  END
END cap_small
END LIBRARY
