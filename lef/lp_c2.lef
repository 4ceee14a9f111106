# lp_c2, written by kotprim from tests/cases/lp_c2.toml
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO lp_c2
  CLASS BLOCK ;
  FOREIGN lp_c2 0 0 ;
  ORIGIN 0 0 ;
  SIZE 68.060 BY 78.885 ;
  PIN c2_p
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 64.260 0.000 64.860 75.085 ;
        RECT 15.280 11.710 15.650 13.195 ;
        RECT 36.700 11.710 37.070 13.195 ;
        RECT 10.710 13.195 20.220 22.705 ;
        RECT 32.130 13.195 41.640 22.705 ;
        RECT 15.280 24.505 15.650 25.990 ;
        RECT 36.700 24.505 37.070 25.990 ;
        RECT 10.710 25.990 20.220 35.500 ;
        RECT 32.130 25.990 41.640 35.500 ;
        RECT 25.990 37.300 26.360 38.785 ;
        RECT 47.410 37.300 47.780 38.785 ;
        RECT 21.420 38.785 30.930 48.295 ;
        RECT 42.840 38.785 52.350 48.295 ;
        RECT 25.990 50.095 26.360 51.580 ;
        RECT 47.410 50.095 47.780 51.580 ;
        RECT 21.420 51.580 30.930 61.090 ;
        RECT 42.840 51.580 52.350 61.090 ;
        RECT 0.000 75.085 64.860 75.685 ;
    END
  END c2_p
  PIN c2_n
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 65.860 0.000 66.460 76.685 ;
        RECT 25.990 12.310 26.360 13.195 ;
        RECT 47.410 12.310 47.780 13.195 ;
        RECT 21.420 13.195 30.930 22.705 ;
        RECT 42.840 13.195 52.350 22.705 ;
        RECT 25.990 25.105 26.360 25.990 ;
        RECT 47.410 25.105 47.780 25.990 ;
        RECT 21.420 25.990 30.930 35.500 ;
        RECT 42.840 25.990 52.350 35.500 ;
        RECT 15.280 37.900 15.650 38.785 ;
        RECT 36.700 37.900 37.070 38.785 ;
        RECT 10.710 38.785 20.220 48.295 ;
        RECT 32.130 38.785 41.640 48.295 ;
        RECT 15.280 50.695 15.650 51.580 ;
        RECT 36.700 50.695 37.070 51.580 ;
        RECT 10.710 51.580 20.220 61.090 ;
        RECT 32.130 51.580 41.640 61.090 ;
        RECT 0.000 76.685 66.460 77.285 ;
    END
  END c2_n
  PIN dummy
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 67.460 0.000 68.060 78.285 ;
        RECT 4.570 0.115 4.940 0.400 ;
        RECT 15.280 0.115 15.650 0.400 ;
        RECT 25.990 0.115 26.360 0.400 ;
        RECT 36.700 0.115 37.070 0.400 ;
        RECT 47.410 0.115 47.780 0.400 ;
        RECT 58.120 0.115 58.490 0.400 ;
        RECT 0.000 0.400 9.510 9.910 ;
        RECT 10.710 0.400 20.220 9.910 ;
        RECT 21.420 0.400 30.930 9.910 ;
        RECT 32.130 0.400 41.640 9.910 ;
        RECT 42.840 0.400 52.350 9.910 ;
        RECT 53.550 0.400 63.060 9.910 ;
        RECT 4.570 12.910 4.940 13.195 ;
        RECT 58.120 12.910 58.490 13.195 ;
        RECT 0.000 13.195 9.510 22.705 ;
        RECT 53.550 13.195 63.060 22.705 ;
        RECT 4.570 25.705 4.940 25.990 ;
        RECT 58.120 25.705 58.490 25.990 ;
        RECT 0.000 25.990 9.510 35.500 ;
        RECT 53.550 25.990 63.060 35.500 ;
        RECT 4.570 38.500 4.940 38.785 ;
        RECT 58.120 38.500 58.490 38.785 ;
        RECT 0.000 38.785 9.510 48.295 ;
        RECT 53.550 38.785 63.060 48.295 ;
        RECT 4.570 51.295 4.940 51.580 ;
        RECT 58.120 51.295 58.490 51.580 ;
        RECT 0.000 51.580 9.510 61.090 ;
        RECT 53.550 51.580 63.060 61.090 ;
        RECT 4.570 64.090 4.940 64.375 ;
        RECT 15.280 64.090 15.650 64.375 ;
        RECT 25.990 64.090 26.360 64.375 ;
        RECT 36.700 64.090 37.070 64.375 ;
        RECT 47.410 64.090 47.780 64.375 ;
        RECT 58.120 64.090 58.490 64.375 ;
        RECT 0.000 64.375 9.510 73.885 ;
        RECT 10.710 64.375 20.220 73.885 ;
        RECT 21.420 64.375 30.930 73.885 ;
        RECT 32.130 64.375 41.640 73.885 ;
        RECT 42.840 64.375 52.350 73.885 ;
        RECT 53.550 64.375 63.060 73.885 ;
        RECT 0.000 78.285 68.060 78.885 ;
    END
  END dummy
  OBS
    LAYER met2 ;
      RECT 0.000 0.115 67.945 0.485 ;
      RECT 0.000 11.110 67.945 11.480 ;
      RECT 0.000 11.710 64.745 12.080 ;
      RECT 0.000 12.310 66.345 12.680 ;
      RECT 0.000 12.910 67.945 13.280 ;
      RECT 0.000 23.905 67.945 24.275 ;
      RECT 0.000 24.505 64.745 24.875 ;
      RECT 0.000 25.105 66.345 25.475 ;
      RECT 0.000 25.705 67.945 26.075 ;
      RECT 0.000 36.700 67.945 37.070 ;
      RECT 0.000 37.300 64.745 37.670 ;
      RECT 0.000 37.900 66.345 38.270 ;
      RECT 0.000 38.500 67.945 38.870 ;
      RECT 0.000 49.495 67.945 49.865 ;
      RECT 0.000 50.095 64.745 50.465 ;
      RECT 0.000 50.695 66.345 51.065 ;
      RECT 0.000 51.295 67.945 51.665 ;
      RECT 0.000 64.090 67.945 64.460 ;
    LAYER met4 ;
      RECT 4.555 0.540 4.955 78.885 ;
      RECT 10.890 0.540 11.290 78.885 ;
      RECT 13.805 0.540 14.205 77.285 ;
      RECT 16.720 0.540 17.120 75.685 ;
      RECT 19.635 0.540 20.035 78.885 ;
      RECT 21.600 0.540 22.000 78.885 ;
      RECT 24.515 0.540 24.915 77.285 ;
      RECT 27.430 0.540 27.830 75.685 ;
      RECT 30.345 0.540 30.745 78.885 ;
      RECT 32.310 0.540 32.710 78.885 ;
      RECT 35.225 0.540 35.625 77.285 ;
      RECT 38.140 0.540 38.540 75.685 ;
      RECT 41.055 0.540 41.455 78.885 ;
      RECT 43.020 0.540 43.420 78.885 ;
      RECT 45.935 0.540 46.335 77.285 ;
      RECT 48.850 0.540 49.250 75.685 ;
      RECT 51.765 0.540 52.165 78.885 ;
      RECT 58.105 0.540 58.505 78.885 ;
  END
END lp_c2
END LIBRARY
