# lp_c3, written by kotprim from tests/cases/lp_c3.toml
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO lp_c3
  CLASS BLOCK ;
  FOREIGN lp_c3 0 0 ;
  ORIGIN 0 0 ;
  SIZE 111.050 BY 78.975 ;
  PIN c3_p
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 107.250 0.000 107.850 75.775 ;
        RECT 15.300 11.725 15.670 13.210 ;
        RECT 36.750 11.725 37.120 13.210 ;
        RECT 58.200 11.725 58.570 13.210 ;
        RECT 79.650 11.725 80.020 13.210 ;
        RECT 10.725 13.210 20.250 22.735 ;
        RECT 32.175 13.210 41.700 22.735 ;
        RECT 53.625 13.210 63.150 22.735 ;
        RECT 75.075 13.210 84.600 22.735 ;
        RECT 15.300 24.535 15.670 26.020 ;
        RECT 36.750 24.535 37.120 26.020 ;
        RECT 58.200 24.535 58.570 26.020 ;
        RECT 79.650 24.535 80.020 26.020 ;
        RECT 10.725 26.020 20.250 35.545 ;
        RECT 32.175 26.020 41.700 35.545 ;
        RECT 53.625 26.020 63.150 35.545 ;
        RECT 75.075 26.020 84.600 35.545 ;
        RECT 26.025 37.345 26.395 38.830 ;
        RECT 47.475 37.345 47.845 38.830 ;
        RECT 68.925 37.345 69.295 38.830 ;
        RECT 90.375 37.345 90.745 38.830 ;
        RECT 21.450 38.830 30.975 48.355 ;
        RECT 42.900 38.830 52.425 48.355 ;
        RECT 64.350 38.830 73.875 48.355 ;
        RECT 85.800 38.830 95.325 48.355 ;
        RECT 26.025 50.155 26.395 51.640 ;
        RECT 47.475 50.155 47.845 51.640 ;
        RECT 68.925 50.155 69.295 51.640 ;
        RECT 90.375 50.155 90.745 51.640 ;
        RECT 21.450 51.640 30.975 61.165 ;
        RECT 42.900 51.640 52.425 61.165 ;
        RECT 64.350 51.640 73.875 61.165 ;
        RECT 85.800 51.640 95.325 61.165 ;
        RECT 0.000 75.175 107.250 75.775 ;
    END
  END c3_p
  PIN c3_n
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 108.850 0.000 109.450 77.375 ;
        RECT 26.025 12.325 26.395 13.210 ;
        RECT 47.475 12.325 47.845 13.210 ;
        RECT 68.925 12.325 69.295 13.210 ;
        RECT 90.375 12.325 90.745 13.210 ;
        RECT 21.450 13.210 30.975 22.735 ;
        RECT 42.900 13.210 52.425 22.735 ;
        RECT 64.350 13.210 73.875 22.735 ;
        RECT 85.800 13.210 95.325 22.735 ;
        RECT 26.025 25.135 26.395 26.020 ;
        RECT 47.475 25.135 47.845 26.020 ;
        RECT 68.925 25.135 69.295 26.020 ;
        RECT 90.375 25.135 90.745 26.020 ;
        RECT 21.450 26.020 30.975 35.545 ;
        RECT 42.900 26.020 52.425 35.545 ;
        RECT 64.350 26.020 73.875 35.545 ;
        RECT 85.800 26.020 95.325 35.545 ;
        RECT 15.300 37.945 15.670 38.830 ;
        RECT 36.750 37.945 37.120 38.830 ;
        RECT 58.200 37.945 58.570 38.830 ;
        RECT 79.650 37.945 80.020 38.830 ;
        RECT 10.725 38.830 20.250 48.355 ;
        RECT 32.175 38.830 41.700 48.355 ;
        RECT 53.625 38.830 63.150 48.355 ;
        RECT 75.075 38.830 84.600 48.355 ;
        RECT 15.300 50.755 15.670 51.640 ;
        RECT 36.750 50.755 37.120 51.640 ;
        RECT 58.200 50.755 58.570 51.640 ;
        RECT 79.650 50.755 80.020 51.640 ;
        RECT 10.725 51.640 20.250 61.165 ;
        RECT 32.175 51.640 41.700 61.165 ;
        RECT 53.625 51.640 63.150 61.165 ;
        RECT 75.075 51.640 84.600 61.165 ;
        RECT 0.000 76.775 108.850 77.375 ;
    END
  END c3_n
  PIN dummy
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 110.450 0.000 111.050 78.975 ;
        RECT 4.575 0.115 4.945 0.400 ;
        RECT 15.300 0.115 15.670 0.400 ;
        RECT 26.025 0.115 26.395 0.400 ;
        RECT 36.750 0.115 37.120 0.400 ;
        RECT 47.475 0.115 47.845 0.400 ;
        RECT 58.200 0.115 58.570 0.400 ;
        RECT 68.925 0.115 69.295 0.400 ;
        RECT 79.650 0.115 80.020 0.400 ;
        RECT 90.375 0.115 90.745 0.400 ;
        RECT 101.100 0.115 101.470 0.400 ;
        RECT 0.000 0.400 9.525 9.925 ;
        RECT 10.725 0.400 20.250 9.925 ;
        RECT 21.450 0.400 30.975 9.925 ;
        RECT 32.175 0.400 41.700 9.925 ;
        RECT 42.900 0.400 52.425 9.925 ;
        RECT 53.625 0.400 63.150 9.925 ;
        RECT 64.350 0.400 73.875 9.925 ;
        RECT 75.075 0.400 84.600 9.925 ;
        RECT 85.800 0.400 95.325 9.925 ;
        RECT 96.525 0.400 106.050 9.925 ;
        RECT 4.575 12.925 4.945 13.210 ;
        RECT 101.100 12.925 101.470 13.210 ;
        RECT 0.000 13.210 9.525 22.735 ;
        RECT 96.525 13.210 106.050 22.735 ;
        RECT 4.575 25.735 4.945 26.020 ;
        RECT 101.100 25.735 101.470 26.020 ;
        RECT 0.000 26.020 9.525 35.545 ;
        RECT 96.525 26.020 106.050 35.545 ;
        RECT 4.575 38.545 4.945 38.830 ;
        RECT 101.100 38.545 101.470 38.830 ;
        RECT 0.000 38.830 9.525 48.355 ;
        RECT 96.525 38.830 106.050 48.355 ;
        RECT 4.575 51.355 4.945 51.640 ;
        RECT 101.100 51.355 101.470 51.640 ;
        RECT 0.000 51.640 9.525 61.165 ;
        RECT 96.525 51.640 106.050 61.165 ;
        RECT 4.575 64.165 4.945 64.450 ;
        RECT 15.300 64.165 15.670 64.450 ;
        RECT 26.025 64.165 26.395 64.450 ;
        RECT 36.750 64.165 37.120 64.450 ;
        RECT 47.475 64.165 47.845 64.450 ;
        RECT 58.200 64.165 58.570 64.450 ;
        RECT 68.925 64.165 69.295 64.450 ;
        RECT 79.650 64.165 80.020 64.450 ;
        RECT 90.375 64.165 90.745 64.450 ;
        RECT 101.100 64.165 101.470 64.450 ;
        RECT 0.000 64.450 9.525 73.975 ;
        RECT 10.725 64.450 20.250 73.975 ;
        RECT 21.450 64.450 30.975 73.975 ;
        RECT 32.175 64.450 41.700 73.975 ;
        RECT 42.900 64.450 52.425 73.975 ;
        RECT 53.625 64.450 63.150 73.975 ;
        RECT 64.350 64.450 73.875 73.975 ;
        RECT 75.075 64.450 84.600 73.975 ;
        RECT 85.800 64.450 95.325 73.975 ;
        RECT 96.525 64.450 106.050 73.975 ;
        RECT 0.000 78.375 110.450 78.975 ;
    END
  END dummy
  OBS
    LAYER met2 ;
      RECT 0.000 0.115 110.935 0.485 ;
      RECT 0.000 11.125 110.935 11.495 ;
      RECT 0.000 11.725 107.735 12.095 ;
      RECT 0.000 12.325 109.335 12.695 ;
      RECT 0.000 12.925 110.935 13.295 ;
      RECT 0.000 23.935 110.935 24.305 ;
      RECT 0.000 24.535 107.735 24.905 ;
      RECT 0.000 25.135 109.335 25.505 ;
      RECT 0.000 25.735 110.935 26.105 ;
      RECT 0.000 36.745 110.935 37.115 ;
      RECT 0.000 37.345 107.735 37.715 ;
      RECT 0.000 37.945 109.335 38.315 ;
      RECT 0.000 38.545 110.935 38.915 ;
      RECT 0.000 49.555 110.935 49.925 ;
      RECT 0.000 50.155 107.735 50.525 ;
      RECT 0.000 50.755 109.335 51.125 ;
      RECT 0.000 51.355 110.935 51.725 ;
      RECT 0.000 64.165 110.935 64.535 ;
    LAYER met4 ;
      RECT 4.560 0.540 4.960 78.975 ;
      RECT 10.905 0.540 11.305 78.975 ;
      RECT 13.825 0.540 14.225 77.375 ;
      RECT 16.745 0.540 17.145 75.775 ;
      RECT 19.665 0.540 20.065 78.975 ;
      RECT 21.630 0.540 22.030 78.975 ;
      RECT 24.550 0.540 24.950 77.375 ;
      RECT 27.470 0.540 27.870 75.775 ;
      RECT 30.390 0.540 30.790 78.975 ;
      RECT 32.355 0.540 32.755 78.975 ;
      RECT 35.275 0.540 35.675 77.375 ;
      RECT 38.195 0.540 38.595 75.775 ;
      RECT 41.115 0.540 41.515 78.975 ;
      RECT 43.080 0.540 43.480 78.975 ;
      RECT 46.000 0.540 46.400 77.375 ;
      RECT 48.920 0.540 49.320 75.775 ;
      RECT 51.840 0.540 52.240 78.975 ;
      RECT 53.805 0.540 54.205 78.975 ;
      RECT 56.725 0.540 57.125 77.375 ;
      RECT 59.645 0.540 60.045 75.775 ;
      RECT 62.565 0.540 62.965 78.975 ;
      RECT 64.530 0.540 64.930 78.975 ;
      RECT 67.450 0.540 67.850 77.375 ;
      RECT 70.370 0.540 70.770 75.775 ;
      RECT 73.290 0.540 73.690 78.975 ;
      RECT 75.255 0.540 75.655 78.975 ;
      RECT 78.175 0.540 78.575 77.375 ;
      RECT 81.095 0.540 81.495 75.775 ;
      RECT 84.015 0.540 84.415 78.975 ;
      RECT 85.980 0.540 86.380 78.975 ;
      RECT 88.900 0.540 89.300 77.375 ;
      RECT 91.820 0.540 92.220 75.775 ;
      RECT 94.740 0.540 95.140 78.975 ;
      RECT 101.085 0.540 101.485 78.975 ;
  END
END lp_c3
END LIBRARY
