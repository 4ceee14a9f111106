# lp_cmain, written by kotprim from tests/cases/lp_cmain.toml
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO lp_cmain
  CLASS BLOCK ;
  FOREIGN lp_cmain 0 0 ;
  ORIGIN 0 0 ;
  SIZE 117.200 BY 122.755 ;
  PIN c2_p
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 110.200 0.000 110.800 115.755 ;
        RECT 59.825 13.820 60.195 15.305 ;
        RECT 55.100 15.305 64.920 25.125 ;
        RECT 15.745 28.725 16.115 30.210 ;
        RECT 81.865 28.725 82.235 30.210 ;
        RECT 11.020 30.210 20.840 40.030 ;
        RECT 77.140 30.210 86.960 40.030 ;
        RECT 37.785 43.630 38.155 45.115 ;
        RECT 33.060 45.115 42.880 54.935 ;
        RECT 70.845 58.535 71.215 60.020 ;
        RECT 66.120 60.020 75.940 69.840 ;
        RECT 26.765 73.440 27.135 74.925 ;
        RECT 92.885 73.440 93.255 74.925 ;
        RECT 22.040 74.925 31.860 84.745 ;
        RECT 88.160 74.925 97.980 84.745 ;
        RECT 48.805 88.345 49.175 89.830 ;
        RECT 44.080 89.830 53.900 99.650 ;
        RECT 0.000 115.755 110.800 116.355 ;
    END
  END c2_p
  PIN c2_n
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 111.800 0.000 112.400 117.355 ;
        RECT 70.845 14.420 71.215 15.305 ;
        RECT 66.120 15.305 75.940 25.125 ;
        RECT 26.765 29.325 27.135 30.210 ;
        RECT 92.885 29.325 93.255 30.210 ;
        RECT 22.040 30.210 31.860 40.030 ;
        RECT 88.160 30.210 97.980 40.030 ;
        RECT 48.805 44.230 49.175 45.115 ;
        RECT 44.080 45.115 53.900 54.935 ;
        RECT 59.825 59.135 60.195 60.020 ;
        RECT 55.100 60.020 64.920 69.840 ;
        RECT 15.745 74.040 16.115 74.925 ;
        RECT 81.865 74.040 82.235 74.925 ;
        RECT 11.020 74.925 20.840 84.745 ;
        RECT 77.140 74.925 86.960 84.745 ;
        RECT 37.785 88.945 38.155 89.830 ;
        RECT 33.060 89.830 42.880 99.650 ;
        RECT 0.000 117.355 112.400 117.955 ;
    END
  END c2_n
  PIN c3_p
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 113.400 0.000 114.000 118.955 ;
        RECT 15.745 12.020 16.115 15.305 ;
        RECT 37.785 12.020 38.155 15.305 ;
        RECT 81.865 12.020 82.235 15.305 ;
        RECT 11.020 15.305 20.840 25.125 ;
        RECT 33.060 15.305 42.880 25.125 ;
        RECT 77.140 15.305 86.960 25.125 ;
        RECT 37.785 26.925 38.155 30.210 ;
        RECT 59.825 26.925 60.195 30.210 ;
        RECT 33.060 30.210 42.880 40.030 ;
        RECT 55.100 30.210 64.920 40.030 ;
        RECT 15.745 41.830 16.115 45.115 ;
        RECT 59.825 41.830 60.195 45.115 ;
        RECT 81.865 41.830 82.235 45.115 ;
        RECT 11.020 45.115 20.840 54.935 ;
        RECT 55.100 45.115 64.920 54.935 ;
        RECT 77.140 45.115 86.960 54.935 ;
        RECT 26.765 56.735 27.135 60.020 ;
        RECT 48.805 56.735 49.175 60.020 ;
        RECT 92.885 56.735 93.255 60.020 ;
        RECT 22.040 60.020 31.860 69.840 ;
        RECT 44.080 60.020 53.900 69.840 ;
        RECT 88.160 60.020 97.980 69.840 ;
        RECT 48.805 71.640 49.175 74.925 ;
        RECT 70.845 71.640 71.215 74.925 ;
        RECT 44.080 74.925 53.900 84.745 ;
        RECT 66.120 74.925 75.940 84.745 ;
        RECT 26.765 86.545 27.135 89.830 ;
        RECT 70.845 86.545 71.215 89.830 ;
        RECT 92.885 86.545 93.255 89.830 ;
        RECT 22.040 89.830 31.860 99.650 ;
        RECT 66.120 89.830 75.940 99.650 ;
        RECT 88.160 89.830 97.980 99.650 ;
        RECT 0.000 118.955 114.000 119.555 ;
    END
  END c3_p
  PIN c3_n
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 115.000 0.000 115.600 120.555 ;
        RECT 26.765 12.620 27.135 15.305 ;
        RECT 48.805 12.620 49.175 15.305 ;
        RECT 92.885 12.620 93.255 15.305 ;
        RECT 22.040 15.305 31.860 25.125 ;
        RECT 44.080 15.305 53.900 25.125 ;
        RECT 88.160 15.305 97.980 25.125 ;
        RECT 48.805 27.525 49.175 30.210 ;
        RECT 70.845 27.525 71.215 30.210 ;
        RECT 44.080 30.210 53.900 40.030 ;
        RECT 66.120 30.210 75.940 40.030 ;
        RECT 26.765 42.430 27.135 45.115 ;
        RECT 70.845 42.430 71.215 45.115 ;
        RECT 92.885 42.430 93.255 45.115 ;
        RECT 22.040 45.115 31.860 54.935 ;
        RECT 66.120 45.115 75.940 54.935 ;
        RECT 88.160 45.115 97.980 54.935 ;
        RECT 15.745 57.335 16.115 60.020 ;
        RECT 37.785 57.335 38.155 60.020 ;
        RECT 81.865 57.335 82.235 60.020 ;
        RECT 11.020 60.020 20.840 69.840 ;
        RECT 33.060 60.020 42.880 69.840 ;
        RECT 77.140 60.020 86.960 69.840 ;
        RECT 37.785 72.240 38.155 74.925 ;
        RECT 59.825 72.240 60.195 74.925 ;
        RECT 33.060 74.925 42.880 84.745 ;
        RECT 55.100 74.925 64.920 84.745 ;
        RECT 15.745 87.145 16.115 89.830 ;
        RECT 59.825 87.145 60.195 89.830 ;
        RECT 81.865 87.145 82.235 89.830 ;
        RECT 11.020 89.830 20.840 99.650 ;
        RECT 55.100 89.830 64.920 99.650 ;
        RECT 77.140 89.830 86.960 99.650 ;
        RECT 0.000 120.555 115.600 121.155 ;
    END
  END c3_n
  PIN dummy
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 116.600 0.000 117.200 122.155 ;
        RECT 4.725 0.115 5.095 0.400 ;
        RECT 15.745 0.115 16.115 0.400 ;
        RECT 26.765 0.115 27.135 0.400 ;
        RECT 37.785 0.115 38.155 0.400 ;
        RECT 48.805 0.115 49.175 0.400 ;
        RECT 59.825 0.115 60.195 0.400 ;
        RECT 70.845 0.115 71.215 0.400 ;
        RECT 81.865 0.115 82.235 0.400 ;
        RECT 92.885 0.115 93.255 0.400 ;
        RECT 103.905 0.115 104.275 0.400 ;
        RECT 0.000 0.400 9.820 10.220 ;
        RECT 11.020 0.400 20.840 10.220 ;
        RECT 22.040 0.400 31.860 10.220 ;
        RECT 33.060 0.400 42.880 10.220 ;
        RECT 44.080 0.400 53.900 10.220 ;
        RECT 55.100 0.400 64.920 10.220 ;
        RECT 66.120 0.400 75.940 10.220 ;
        RECT 77.140 0.400 86.960 10.220 ;
        RECT 88.160 0.400 97.980 10.220 ;
        RECT 99.180 0.400 109.000 10.220 ;
        RECT 4.725 15.020 5.095 15.305 ;
        RECT 103.905 15.020 104.275 15.305 ;
        RECT 0.000 15.305 9.820 25.125 ;
        RECT 99.180 15.305 109.000 25.125 ;
        RECT 4.725 29.925 5.095 30.210 ;
        RECT 103.905 29.925 104.275 30.210 ;
        RECT 0.000 30.210 9.820 40.030 ;
        RECT 99.180 30.210 109.000 40.030 ;
        RECT 4.725 44.830 5.095 45.115 ;
        RECT 103.905 44.830 104.275 45.115 ;
        RECT 0.000 45.115 9.820 54.935 ;
        RECT 99.180 45.115 109.000 54.935 ;
        RECT 4.725 59.735 5.095 60.020 ;
        RECT 103.905 59.735 104.275 60.020 ;
        RECT 0.000 60.020 9.820 69.840 ;
        RECT 99.180 60.020 109.000 69.840 ;
        RECT 4.725 74.640 5.095 74.925 ;
        RECT 103.905 74.640 104.275 74.925 ;
        RECT 0.000 74.925 9.820 84.745 ;
        RECT 99.180 74.925 109.000 84.745 ;
        RECT 4.725 89.545 5.095 89.830 ;
        RECT 103.905 89.545 104.275 89.830 ;
        RECT 0.000 89.830 9.820 99.650 ;
        RECT 99.180 89.830 109.000 99.650 ;
        RECT 4.725 104.450 5.095 104.735 ;
        RECT 15.745 104.450 16.115 104.735 ;
        RECT 26.765 104.450 27.135 104.735 ;
        RECT 37.785 104.450 38.155 104.735 ;
        RECT 48.805 104.450 49.175 104.735 ;
        RECT 59.825 104.450 60.195 104.735 ;
        RECT 70.845 104.450 71.215 104.735 ;
        RECT 81.865 104.450 82.235 104.735 ;
        RECT 92.885 104.450 93.255 104.735 ;
        RECT 103.905 104.450 104.275 104.735 ;
        RECT 0.000 104.735 9.820 114.555 ;
        RECT 11.020 104.735 20.840 114.555 ;
        RECT 22.040 104.735 31.860 114.555 ;
        RECT 33.060 104.735 42.880 114.555 ;
        RECT 44.080 104.735 53.900 114.555 ;
        RECT 55.100 104.735 64.920 114.555 ;
        RECT 66.120 104.735 75.940 114.555 ;
        RECT 77.140 104.735 86.960 114.555 ;
        RECT 88.160 104.735 97.980 114.555 ;
        RECT 99.180 104.735 109.000 114.555 ;
        RECT 0.000 122.155 117.200 122.755 ;
    END
  END dummy
  OBS
    LAYER met2 ;
      RECT 0.000 0.115 117.085 0.485 ;
      RECT 0.000 11.420 117.085 11.790 ;
      RECT 0.000 12.020 113.885 12.390 ;
      RECT 0.000 12.620 115.485 12.990 ;
      RECT 0.000 13.220 117.085 13.590 ;
      RECT 0.000 13.820 110.685 14.190 ;
      RECT 0.000 14.420 112.285 14.790 ;
      RECT 0.000 15.020 117.085 15.390 ;
      RECT 0.000 26.325 117.085 26.695 ;
      RECT 0.000 26.925 113.885 27.295 ;
      RECT 0.000 27.525 115.485 27.895 ;
      RECT 0.000 28.125 117.085 28.495 ;
      RECT 0.000 28.725 110.685 29.095 ;
      RECT 0.000 29.325 112.285 29.695 ;
      RECT 0.000 29.925 117.085 30.295 ;
      RECT 0.000 41.230 117.085 41.600 ;
      RECT 0.000 41.830 113.885 42.200 ;
      RECT 0.000 42.430 115.485 42.800 ;
      RECT 0.000 43.030 117.085 43.400 ;
      RECT 0.000 43.630 110.685 44.000 ;
      RECT 0.000 44.230 112.285 44.600 ;
      RECT 0.000 44.830 117.085 45.200 ;
      RECT 0.000 56.135 117.085 56.505 ;
      RECT 0.000 56.735 113.885 57.105 ;
      RECT 0.000 57.335 115.485 57.705 ;
      RECT 0.000 57.935 117.085 58.305 ;
      RECT 0.000 58.535 110.685 58.905 ;
      RECT 0.000 59.135 112.285 59.505 ;
      RECT 0.000 59.735 117.085 60.105 ;
      RECT 0.000 71.040 117.085 71.410 ;
      RECT 0.000 71.640 113.885 72.010 ;
      RECT 0.000 72.240 115.485 72.610 ;
      RECT 0.000 72.840 117.085 73.210 ;
      RECT 0.000 73.440 110.685 73.810 ;
      RECT 0.000 74.040 112.285 74.410 ;
      RECT 0.000 74.640 117.085 75.010 ;
      RECT 0.000 85.945 117.085 86.315 ;
      RECT 0.000 86.545 113.885 86.915 ;
      RECT 0.000 87.145 115.485 87.515 ;
      RECT 0.000 87.745 117.085 88.115 ;
      RECT 0.000 88.345 110.685 88.715 ;
      RECT 0.000 88.945 112.285 89.315 ;
      RECT 0.000 89.545 117.085 89.915 ;
      RECT 0.000 104.450 117.085 104.820 ;
    LAYER met4 ;
      RECT 4.710 0.540 5.110 122.755 ;
      RECT 11.200 0.540 11.600 122.755 ;
      RECT 12.710 0.540 13.110 117.955 ;
      RECT 14.220 0.540 14.620 116.355 ;
      RECT 15.730 0.540 16.130 122.755 ;
      RECT 17.240 0.540 17.640 121.155 ;
      RECT 18.750 0.540 19.150 119.555 ;
      RECT 20.260 0.540 20.660 122.755 ;
      RECT 22.220 0.540 22.620 122.755 ;
      RECT 23.730 0.540 24.130 117.955 ;
      RECT 25.240 0.540 25.640 116.355 ;
      RECT 26.750 0.540 27.150 122.755 ;
      RECT 28.260 0.540 28.660 121.155 ;
      RECT 29.770 0.540 30.170 119.555 ;
      RECT 31.280 0.540 31.680 122.755 ;
      RECT 33.240 0.540 33.640 122.755 ;
      RECT 34.750 0.540 35.150 117.955 ;
      RECT 36.260 0.540 36.660 116.355 ;
      RECT 37.770 0.540 38.170 122.755 ;
      RECT 39.280 0.540 39.680 121.155 ;
      RECT 40.790 0.540 41.190 119.555 ;
      RECT 42.300 0.540 42.700 122.755 ;
      RECT 44.260 0.540 44.660 122.755 ;
      RECT 45.770 0.540 46.170 117.955 ;
      RECT 47.280 0.540 47.680 116.355 ;
      RECT 48.790 0.540 49.190 122.755 ;
      RECT 50.300 0.540 50.700 121.155 ;
      RECT 51.810 0.540 52.210 119.555 ;
      RECT 53.320 0.540 53.720 122.755 ;
      RECT 55.280 0.540 55.680 122.755 ;
      RECT 56.790 0.540 57.190 117.955 ;
      RECT 58.300 0.540 58.700 116.355 ;
      RECT 59.810 0.540 60.210 122.755 ;
      RECT 61.320 0.540 61.720 121.155 ;
      RECT 62.830 0.540 63.230 119.555 ;
      RECT 64.340 0.540 64.740 122.755 ;
      RECT 66.300 0.540 66.700 122.755 ;
      RECT 67.810 0.540 68.210 117.955 ;
      RECT 69.320 0.540 69.720 116.355 ;
      RECT 70.830 0.540 71.230 122.755 ;
      RECT 72.340 0.540 72.740 121.155 ;
      RECT 73.850 0.540 74.250 119.555 ;
      RECT 75.360 0.540 75.760 122.755 ;
      RECT 77.320 0.540 77.720 122.755 ;
      RECT 78.830 0.540 79.230 117.955 ;
      RECT 80.340 0.540 80.740 116.355 ;
      RECT 81.850 0.540 82.250 122.755 ;
      RECT 83.360 0.540 83.760 121.155 ;
      RECT 84.870 0.540 85.270 119.555 ;
      RECT 86.380 0.540 86.780 122.755 ;
      RECT 88.340 0.540 88.740 122.755 ;
      RECT 89.850 0.540 90.250 117.955 ;
      RECT 91.360 0.540 91.760 116.355 ;
      RECT 92.870 0.540 93.270 122.755 ;
      RECT 94.380 0.540 94.780 121.155 ;
      RECT 95.890 0.540 96.290 119.555 ;
      RECT 97.400 0.540 97.800 122.755 ;
      RECT 103.890 0.540 104.290 122.755 ;
  END
END lp_cmain
END LIBRARY
