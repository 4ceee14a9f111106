# lp_c3, written by kotprim from tests/cases/lp_c3.toml
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO lp_c3
  CLASS BLOCK ;
  FOREIGN lp_c3 0 0 ;
  ORIGIN 0 0 ;
  SIZE 110.900 BY 78.885 ;
  PIN c3_p
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 107.100 0.000 107.700 75.685 ;
        RECT 15.280 11.710 15.650 13.195 ;
        RECT 36.700 11.710 37.070 13.195 ;
        RECT 58.120 11.710 58.490 13.195 ;
        RECT 79.540 11.710 79.910 13.195 ;
        RECT 10.710 13.195 20.220 22.705 ;
        RECT 32.130 13.195 41.640 22.705 ;
        RECT 53.550 13.195 63.060 22.705 ;
        RECT 74.970 13.195 84.480 22.705 ;
        RECT 15.280 24.505 15.650 25.990 ;
        RECT 36.700 24.505 37.070 25.990 ;
        RECT 58.120 24.505 58.490 25.990 ;
        RECT 79.540 24.505 79.910 25.990 ;
        RECT 10.710 25.990 20.220 35.500 ;
        RECT 32.130 25.990 41.640 35.500 ;
        RECT 53.550 25.990 63.060 35.500 ;
        RECT 74.970 25.990 84.480 35.500 ;
        RECT 25.990 37.300 26.360 38.785 ;
        RECT 47.410 37.300 47.780 38.785 ;
        RECT 68.830 37.300 69.200 38.785 ;
        RECT 90.250 37.300 90.620 38.785 ;
        RECT 21.420 38.785 30.930 48.295 ;
        RECT 42.840 38.785 52.350 48.295 ;
        RECT 64.260 38.785 73.770 48.295 ;
        RECT 85.680 38.785 95.190 48.295 ;
        RECT 25.990 50.095 26.360 51.580 ;
        RECT 47.410 50.095 47.780 51.580 ;
        RECT 68.830 50.095 69.200 51.580 ;
        RECT 90.250 50.095 90.620 51.580 ;
        RECT 21.420 51.580 30.930 61.090 ;
        RECT 42.840 51.580 52.350 61.090 ;
        RECT 64.260 51.580 73.770 61.090 ;
        RECT 85.680 51.580 95.190 61.090 ;
        RECT 0.000 75.085 107.100 75.685 ;
    END
  END c3_p
  PIN c3_n
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 108.700 0.000 109.300 77.285 ;
        RECT 25.990 12.310 26.360 13.195 ;
        RECT 47.410 12.310 47.780 13.195 ;
        RECT 68.830 12.310 69.200 13.195 ;
        RECT 90.250 12.310 90.620 13.195 ;
        RECT 21.420 13.195 30.930 22.705 ;
        RECT 42.840 13.195 52.350 22.705 ;
        RECT 64.260 13.195 73.770 22.705 ;
        RECT 85.680 13.195 95.190 22.705 ;
        RECT 25.990 25.105 26.360 25.990 ;
        RECT 47.410 25.105 47.780 25.990 ;
        RECT 68.830 25.105 69.200 25.990 ;
        RECT 90.250 25.105 90.620 25.990 ;
        RECT 21.420 25.990 30.930 35.500 ;
        RECT 42.840 25.990 52.350 35.500 ;
        RECT 64.260 25.990 73.770 35.500 ;
        RECT 85.680 25.990 95.190 35.500 ;
        RECT 15.280 37.900 15.650 38.785 ;
        RECT 36.700 37.900 37.070 38.785 ;
        RECT 58.120 37.900 58.490 38.785 ;
        RECT 79.540 37.900 79.910 38.785 ;
        RECT 10.710 38.785 20.220 48.295 ;
        RECT 32.130 38.785 41.640 48.295 ;
        RECT 53.550 38.785 63.060 48.295 ;
        RECT 74.970 38.785 84.480 48.295 ;
        RECT 15.280 50.695 15.650 51.580 ;
        RECT 36.700 50.695 37.070 51.580 ;
        RECT 58.120 50.695 58.490 51.580 ;
        RECT 79.540 50.695 79.910 51.580 ;
        RECT 10.710 51.580 20.220 61.090 ;
        RECT 32.130 51.580 41.640 61.090 ;
        RECT 53.550 51.580 63.060 61.090 ;
        RECT 74.970 51.580 84.480 61.090 ;
        RECT 0.000 76.685 108.700 77.285 ;
    END
  END c3_n
  PIN dummy
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 110.300 0.000 110.900 78.885 ;
        RECT 4.570 0.115 4.940 0.400 ;
        RECT 15.280 0.115 15.650 0.400 ;
        RECT 25.990 0.115 26.360 0.400 ;
        RECT 36.700 0.115 37.070 0.400 ;
        RECT 47.410 0.115 47.780 0.400 ;
        RECT 58.120 0.115 58.490 0.400 ;
        RECT 68.830 0.115 69.200 0.400 ;
        RECT 79.540 0.115 79.910 0.400 ;
        RECT 90.250 0.115 90.620 0.400 ;
        RECT 100.960 0.115 101.330 0.400 ;
        RECT 0.000 0.400 9.510 9.910 ;
        RECT 10.710 0.400 20.220 9.910 ;
        RECT 21.420 0.400 30.930 9.910 ;
        RECT 32.130 0.400 41.640 9.910 ;
        RECT 42.840 0.400 52.350 9.910 ;
        RECT 53.550 0.400 63.060 9.910 ;
        RECT 64.260 0.400 73.770 9.910 ;
        RECT 74.970 0.400 84.480 9.910 ;
        RECT 85.680 0.400 95.190 9.910 ;
        RECT 96.390 0.400 105.900 9.910 ;
        RECT 4.570 12.910 4.940 13.195 ;
        RECT 100.960 12.910 101.330 13.195 ;
        RECT 0.000 13.195 9.510 22.705 ;
        RECT 96.390 13.195 105.900 22.705 ;
        RECT 4.570 25.705 4.940 25.990 ;
        RECT 100.960 25.705 101.330 25.990 ;
        RECT 0.000 25.990 9.510 35.500 ;
        RECT 96.390 25.990 105.900 35.500 ;
        RECT 4.570 38.500 4.940 38.785 ;
        RECT 100.960 38.500 101.330 38.785 ;
        RECT 0.000 38.785 9.510 48.295 ;
        RECT 96.390 38.785 105.900 48.295 ;
        RECT 4.570 51.295 4.940 51.580 ;
        RECT 100.960 51.295 101.330 51.580 ;
        RECT 0.000 51.580 9.510 61.090 ;
        RECT 96.390 51.580 105.900 61.090 ;
        RECT 4.570 64.090 4.940 64.375 ;
        RECT 15.280 64.090 15.650 64.375 ;
        RECT 25.990 64.090 26.360 64.375 ;
        RECT 36.700 64.090 37.070 64.375 ;
        RECT 47.410 64.090 47.780 64.375 ;
        RECT 58.120 64.090 58.490 64.375 ;
        RECT 68.830 64.090 69.200 64.375 ;
        RECT 79.540 64.090 79.910 64.375 ;
        RECT 90.250 64.090 90.620 64.375 ;
        RECT 100.960 64.090 101.330 64.375 ;
        RECT 0.000 64.375 9.510 73.885 ;
        RECT 10.710 64.375 20.220 73.885 ;
        RECT 21.420 64.375 30.930 73.885 ;
        RECT 32.130 64.375 41.640 73.885 ;
        RECT 42.840 64.375 52.350 73.885 ;
        RECT 53.550 64.375 63.060 73.885 ;
        RECT 64.260 64.375 73.770 73.885 ;
        RECT 74.970 64.375 84.480 73.885 ;
        RECT 85.680 64.375 95.190 73.885 ;
        RECT 96.390 64.375 105.900 73.885 ;
        RECT 0.000 78.285 110.300 78.885 ;
    END
  END dummy
  OBS
    LAYER met2 ;
      RECT 0.000 0.115 110.785 0.485 ;
      RECT 0.000 11.110 110.785 11.480 ;
      RECT 0.000 11.710 107.585 12.080 ;
      RECT 0.000 12.310 109.185 12.680 ;
      RECT 0.000 12.910 110.785 13.280 ;
      RECT 0.000 23.905 110.785 24.275 ;
      RECT 0.000 24.505 107.585 24.875 ;
      RECT 0.000 25.105 109.185 25.475 ;
      RECT 0.000 25.705 110.785 26.075 ;
      RECT 0.000 36.700 110.785 37.070 ;
      RECT 0.000 37.300 107.585 37.670 ;
      RECT 0.000 37.900 109.185 38.270 ;
      RECT 0.000 38.500 110.785 38.870 ;
      RECT 0.000 49.495 110.785 49.865 ;
      RECT 0.000 50.095 107.585 50.465 ;
      RECT 0.000 50.695 109.185 51.065 ;
      RECT 0.000 51.295 110.785 51.665 ;
      RECT 0.000 64.090 110.785 64.460 ;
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
      RECT 53.730 0.540 54.130 78.885 ;
      RECT 56.645 0.540 57.045 77.285 ;
      RECT 59.560 0.540 59.960 75.685 ;
      RECT 62.475 0.540 62.875 78.885 ;
      RECT 64.440 0.540 64.840 78.885 ;
      RECT 67.355 0.540 67.755 77.285 ;
      RECT 70.270 0.540 70.670 75.685 ;
      RECT 73.185 0.540 73.585 78.885 ;
      RECT 75.150 0.540 75.550 78.885 ;
      RECT 78.065 0.540 78.465 77.285 ;
      RECT 80.980 0.540 81.380 75.685 ;
      RECT 83.895 0.540 84.295 78.885 ;
      RECT 85.860 0.540 86.260 78.885 ;
      RECT 88.775 0.540 89.175 77.285 ;
      RECT 91.690 0.540 92.090 75.685 ;
      RECT 94.605 0.540 95.005 78.885 ;
      RECT 100.945 0.540 101.345 78.885 ;
  END
END lp_c3
END LIBRARY
