# cap_lowpass, written by kotprim from tests/cases/cap_lowpass.toml
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO cap_lowpass
  CLASS BLOCK ;
  FOREIGN cap_lowpass 0 0 ;
  ORIGIN 0 0 ;
  SIZE 119.800 BY 124.835 ;
  PIN c2_p
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 112.800 0.000 113.400 117.835 ;
        RECT 61.255 14.080 61.625 15.565 ;
        RECT 56.400 15.565 66.480 25.645 ;
        RECT 16.135 29.245 16.505 30.730 ;
        RECT 83.815 29.245 84.185 30.730 ;
        RECT 11.280 30.730 21.360 40.810 ;
        RECT 78.960 30.730 89.040 40.810 ;
        RECT 38.695 44.410 39.065 45.895 ;
        RECT 33.840 45.895 43.920 55.975 ;
        RECT 72.535 59.575 72.905 61.060 ;
        RECT 67.680 61.060 77.760 71.140 ;
        RECT 27.415 74.740 27.785 76.225 ;
        RECT 95.095 74.740 95.465 76.225 ;
        RECT 22.560 76.225 32.640 86.305 ;
        RECT 90.240 76.225 100.320 86.305 ;
        RECT 49.975 89.905 50.345 91.390 ;
        RECT 45.120 91.390 55.200 101.470 ;
        RECT 0.000 117.835 113.400 118.435 ;
    END
  END c2_p
  PIN c2_n
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 114.400 0.000 115.000 119.435 ;
        RECT 72.535 14.680 72.905 15.565 ;
        RECT 67.680 15.565 77.760 25.645 ;
        RECT 27.415 29.845 27.785 30.730 ;
        RECT 95.095 29.845 95.465 30.730 ;
        RECT 22.560 30.730 32.640 40.810 ;
        RECT 90.240 30.730 100.320 40.810 ;
        RECT 49.975 45.010 50.345 45.895 ;
        RECT 45.120 45.895 55.200 55.975 ;
        RECT 61.255 60.175 61.625 61.060 ;
        RECT 56.400 61.060 66.480 71.140 ;
        RECT 16.135 75.340 16.505 76.225 ;
        RECT 83.815 75.340 84.185 76.225 ;
        RECT 11.280 76.225 21.360 86.305 ;
        RECT 78.960 76.225 89.040 86.305 ;
        RECT 38.695 90.505 39.065 91.390 ;
        RECT 33.840 91.390 43.920 101.470 ;
        RECT 0.000 119.435 115.000 120.035 ;
    END
  END c2_n
  PIN c3_p
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 116.000 0.000 116.600 121.035 ;
        RECT 16.135 12.280 16.505 15.565 ;
        RECT 38.695 12.280 39.065 15.565 ;
        RECT 83.815 12.280 84.185 15.565 ;
        RECT 11.280 15.565 21.360 25.645 ;
        RECT 33.840 15.565 43.920 25.645 ;
        RECT 78.960 15.565 89.040 25.645 ;
        RECT 38.695 27.445 39.065 30.730 ;
        RECT 61.255 27.445 61.625 30.730 ;
        RECT 33.840 30.730 43.920 40.810 ;
        RECT 56.400 30.730 66.480 40.810 ;
        RECT 16.135 42.610 16.505 45.895 ;
        RECT 61.255 42.610 61.625 45.895 ;
        RECT 83.815 42.610 84.185 45.895 ;
        RECT 11.280 45.895 21.360 55.975 ;
        RECT 56.400 45.895 66.480 55.975 ;
        RECT 78.960 45.895 89.040 55.975 ;
        RECT 27.415 57.775 27.785 61.060 ;
        RECT 49.975 57.775 50.345 61.060 ;
        RECT 95.095 57.775 95.465 61.060 ;
        RECT 22.560 61.060 32.640 71.140 ;
        RECT 45.120 61.060 55.200 71.140 ;
        RECT 90.240 61.060 100.320 71.140 ;
        RECT 49.975 72.940 50.345 76.225 ;
        RECT 72.535 72.940 72.905 76.225 ;
        RECT 45.120 76.225 55.200 86.305 ;
        RECT 67.680 76.225 77.760 86.305 ;
        RECT 27.415 88.105 27.785 91.390 ;
        RECT 72.535 88.105 72.905 91.390 ;
        RECT 95.095 88.105 95.465 91.390 ;
        RECT 22.560 91.390 32.640 101.470 ;
        RECT 67.680 91.390 77.760 101.470 ;
        RECT 90.240 91.390 100.320 101.470 ;
        RECT 0.000 121.035 116.600 121.635 ;
    END
  END c3_p
  PIN c3_n
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 117.600 0.000 118.200 122.635 ;
        RECT 27.415 12.880 27.785 15.565 ;
        RECT 49.975 12.880 50.345 15.565 ;
        RECT 95.095 12.880 95.465 15.565 ;
        RECT 22.560 15.565 32.640 25.645 ;
        RECT 45.120 15.565 55.200 25.645 ;
        RECT 90.240 15.565 100.320 25.645 ;
        RECT 49.975 28.045 50.345 30.730 ;
        RECT 72.535 28.045 72.905 30.730 ;
        RECT 45.120 30.730 55.200 40.810 ;
        RECT 67.680 30.730 77.760 40.810 ;
        RECT 27.415 43.210 27.785 45.895 ;
        RECT 72.535 43.210 72.905 45.895 ;
        RECT 95.095 43.210 95.465 45.895 ;
        RECT 22.560 45.895 32.640 55.975 ;
        RECT 67.680 45.895 77.760 55.975 ;
        RECT 90.240 45.895 100.320 55.975 ;
        RECT 16.135 58.375 16.505 61.060 ;
        RECT 38.695 58.375 39.065 61.060 ;
        RECT 83.815 58.375 84.185 61.060 ;
        RECT 11.280 61.060 21.360 71.140 ;
        RECT 33.840 61.060 43.920 71.140 ;
        RECT 78.960 61.060 89.040 71.140 ;
        RECT 38.695 73.540 39.065 76.225 ;
        RECT 61.255 73.540 61.625 76.225 ;
        RECT 33.840 76.225 43.920 86.305 ;
        RECT 56.400 76.225 66.480 86.305 ;
        RECT 16.135 88.705 16.505 91.390 ;
        RECT 61.255 88.705 61.625 91.390 ;
        RECT 83.815 88.705 84.185 91.390 ;
        RECT 11.280 91.390 21.360 101.470 ;
        RECT 56.400 91.390 66.480 101.470 ;
        RECT 78.960 91.390 89.040 101.470 ;
        RECT 0.000 122.635 118.200 123.235 ;
    END
  END c3_n
  PIN dummy
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 119.200 0.000 119.800 124.235 ;
        RECT 4.855 0.115 5.225 0.400 ;
        RECT 16.135 0.115 16.505 0.400 ;
        RECT 27.415 0.115 27.785 0.400 ;
        RECT 38.695 0.115 39.065 0.400 ;
        RECT 49.975 0.115 50.345 0.400 ;
        RECT 61.255 0.115 61.625 0.400 ;
        RECT 72.535 0.115 72.905 0.400 ;
        RECT 83.815 0.115 84.185 0.400 ;
        RECT 95.095 0.115 95.465 0.400 ;
        RECT 106.375 0.115 106.745 0.400 ;
        RECT 0.000 0.400 10.080 10.480 ;
        RECT 11.280 0.400 21.360 10.480 ;
        RECT 22.560 0.400 32.640 10.480 ;
        RECT 33.840 0.400 43.920 10.480 ;
        RECT 45.120 0.400 55.200 10.480 ;
        RECT 56.400 0.400 66.480 10.480 ;
        RECT 67.680 0.400 77.760 10.480 ;
        RECT 78.960 0.400 89.040 10.480 ;
        RECT 90.240 0.400 100.320 10.480 ;
        RECT 101.520 0.400 111.600 10.480 ;
        RECT 4.855 15.280 5.225 15.565 ;
        RECT 106.375 15.280 106.745 15.565 ;
        RECT 0.000 15.565 10.080 25.645 ;
        RECT 101.520 15.565 111.600 25.645 ;
        RECT 4.855 30.445 5.225 30.730 ;
        RECT 106.375 30.445 106.745 30.730 ;
        RECT 0.000 30.730 10.080 40.810 ;
        RECT 101.520 30.730 111.600 40.810 ;
        RECT 4.855 45.610 5.225 45.895 ;
        RECT 106.375 45.610 106.745 45.895 ;
        RECT 0.000 45.895 10.080 55.975 ;
        RECT 101.520 45.895 111.600 55.975 ;
        RECT 4.855 60.775 5.225 61.060 ;
        RECT 106.375 60.775 106.745 61.060 ;
        RECT 0.000 61.060 10.080 71.140 ;
        RECT 101.520 61.060 111.600 71.140 ;
        RECT 4.855 75.940 5.225 76.225 ;
        RECT 106.375 75.940 106.745 76.225 ;
        RECT 0.000 76.225 10.080 86.305 ;
        RECT 101.520 76.225 111.600 86.305 ;
        RECT 4.855 91.105 5.225 91.390 ;
        RECT 106.375 91.105 106.745 91.390 ;
        RECT 0.000 91.390 10.080 101.470 ;
        RECT 101.520 91.390 111.600 101.470 ;
        RECT 4.855 106.270 5.225 106.555 ;
        RECT 16.135 106.270 16.505 106.555 ;
        RECT 27.415 106.270 27.785 106.555 ;
        RECT 38.695 106.270 39.065 106.555 ;
        RECT 49.975 106.270 50.345 106.555 ;
        RECT 61.255 106.270 61.625 106.555 ;
        RECT 72.535 106.270 72.905 106.555 ;
        RECT 83.815 106.270 84.185 106.555 ;
        RECT 95.095 106.270 95.465 106.555 ;
        RECT 106.375 106.270 106.745 106.555 ;
        RECT 0.000 106.555 10.080 116.635 ;
        RECT 11.280 106.555 21.360 116.635 ;
        RECT 22.560 106.555 32.640 116.635 ;
        RECT 33.840 106.555 43.920 116.635 ;
        RECT 45.120 106.555 55.200 116.635 ;
        RECT 56.400 106.555 66.480 116.635 ;
        RECT 67.680 106.555 77.760 116.635 ;
        RECT 78.960 106.555 89.040 116.635 ;
        RECT 90.240 106.555 100.320 116.635 ;
        RECT 101.520 106.555 111.600 116.635 ;
        RECT 0.000 124.235 119.800 124.835 ;
    END
  END dummy
  OBS
    LAYER met2 ;
      RECT 0.000 0.115 119.685 0.485 ;
      RECT 0.000 11.680 119.685 12.050 ;
      RECT 0.000 12.280 116.485 12.650 ;
      RECT 0.000 12.880 118.085 13.250 ;
      RECT 0.000 13.480 119.685 13.850 ;
      RECT 0.000 14.080 113.285 14.450 ;
      RECT 0.000 14.680 114.885 15.050 ;
      RECT 0.000 15.280 119.685 15.650 ;
      RECT 0.000 26.845 119.685 27.215 ;
      RECT 0.000 27.445 116.485 27.815 ;
      RECT 0.000 28.045 118.085 28.415 ;
      RECT 0.000 28.645 119.685 29.015 ;
      RECT 0.000 29.245 113.285 29.615 ;
      RECT 0.000 29.845 114.885 30.215 ;
      RECT 0.000 30.445 119.685 30.815 ;
      RECT 0.000 42.010 119.685 42.380 ;
      RECT 0.000 42.610 116.485 42.980 ;
      RECT 0.000 43.210 118.085 43.580 ;
      RECT 0.000 43.810 119.685 44.180 ;
      RECT 0.000 44.410 113.285 44.780 ;
      RECT 0.000 45.010 114.885 45.380 ;
      RECT 0.000 45.610 119.685 45.980 ;
      RECT 0.000 57.175 119.685 57.545 ;
      RECT 0.000 57.775 116.485 58.145 ;
      RECT 0.000 58.375 118.085 58.745 ;
      RECT 0.000 58.975 119.685 59.345 ;
      RECT 0.000 59.575 113.285 59.945 ;
      RECT 0.000 60.175 114.885 60.545 ;
      RECT 0.000 60.775 119.685 61.145 ;
      RECT 0.000 72.340 119.685 72.710 ;
      RECT 0.000 72.940 116.485 73.310 ;
      RECT 0.000 73.540 118.085 73.910 ;
      RECT 0.000 74.140 119.685 74.510 ;
      RECT 0.000 74.740 113.285 75.110 ;
      RECT 0.000 75.340 114.885 75.710 ;
      RECT 0.000 75.940 119.685 76.310 ;
      RECT 0.000 87.505 119.685 87.875 ;
      RECT 0.000 88.105 116.485 88.475 ;
      RECT 0.000 88.705 118.085 89.075 ;
      RECT 0.000 89.305 119.685 89.675 ;
      RECT 0.000 89.905 113.285 90.275 ;
      RECT 0.000 90.505 114.885 90.875 ;
      RECT 0.000 91.105 119.685 91.475 ;
      RECT 0.000 106.270 119.685 106.640 ;
    LAYER met4 ;
      RECT 4.840 0.540 5.240 124.835 ;
      RECT 11.470 0.540 11.870 124.835 ;
      RECT 13.020 0.540 13.420 120.035 ;
      RECT 14.570 0.540 14.970 118.435 ;
      RECT 16.120 0.540 16.520 124.835 ;
      RECT 17.670 0.540 18.070 123.235 ;
      RECT 19.220 0.540 19.620 121.635 ;
      RECT 20.770 0.540 21.170 124.835 ;
      RECT 22.750 0.540 23.150 124.835 ;
      RECT 24.300 0.540 24.700 120.035 ;
      RECT 25.850 0.540 26.250 118.435 ;
      RECT 27.400 0.540 27.800 124.835 ;
      RECT 28.950 0.540 29.350 123.235 ;
      RECT 30.500 0.540 30.900 121.635 ;
      RECT 32.050 0.540 32.450 124.835 ;
      RECT 34.030 0.540 34.430 124.835 ;
      RECT 35.580 0.540 35.980 120.035 ;
      RECT 37.130 0.540 37.530 118.435 ;
      RECT 38.680 0.540 39.080 124.835 ;
      RECT 40.230 0.540 40.630 123.235 ;
      RECT 41.780 0.540 42.180 121.635 ;
      RECT 43.330 0.540 43.730 124.835 ;
      RECT 45.310 0.540 45.710 124.835 ;
      RECT 46.860 0.540 47.260 120.035 ;
      RECT 48.410 0.540 48.810 118.435 ;
      RECT 49.960 0.540 50.360 124.835 ;
      RECT 51.510 0.540 51.910 123.235 ;
      RECT 53.060 0.540 53.460 121.635 ;
      RECT 54.610 0.540 55.010 124.835 ;
      RECT 56.590 0.540 56.990 124.835 ;
      RECT 58.140 0.540 58.540 120.035 ;
      RECT 59.690 0.540 60.090 118.435 ;
      RECT 61.240 0.540 61.640 124.835 ;
      RECT 62.790 0.540 63.190 123.235 ;
      RECT 64.340 0.540 64.740 121.635 ;
      RECT 65.890 0.540 66.290 124.835 ;
      RECT 67.870 0.540 68.270 124.835 ;
      RECT 69.420 0.540 69.820 120.035 ;
      RECT 70.970 0.540 71.370 118.435 ;
      RECT 72.520 0.540 72.920 124.835 ;
      RECT 74.070 0.540 74.470 123.235 ;
      RECT 75.620 0.540 76.020 121.635 ;
      RECT 77.170 0.540 77.570 124.835 ;
      RECT 79.150 0.540 79.550 124.835 ;
      RECT 80.700 0.540 81.100 120.035 ;
      RECT 82.250 0.540 82.650 118.435 ;
      RECT 83.800 0.540 84.200 124.835 ;
      RECT 85.350 0.540 85.750 123.235 ;
      RECT 86.900 0.540 87.300 121.635 ;
      RECT 88.450 0.540 88.850 124.835 ;
      RECT 90.430 0.540 90.830 124.835 ;
      RECT 91.980 0.540 92.380 120.035 ;
      RECT 93.530 0.540 93.930 118.435 ;
      RECT 95.080 0.540 95.480 124.835 ;
      RECT 96.630 0.540 97.030 123.235 ;
      RECT 98.180 0.540 98.580 121.635 ;
      RECT 99.730 0.540 100.130 124.835 ;
      RECT 106.360 0.540 106.760 124.835 ;
  END
END cap_lowpass
END LIBRARY
