# lp_c2, written by kotprim from tests/cases/lp_c2.toml
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO lp_c2
  CLASS BLOCK ;
  FOREIGN lp_c2 0 0 ;
  ORIGIN 0 0 ;
  SIZE 68.150 BY 78.975 ;
  PIN c2_p
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 64.350 0.000 64.950 75.175 ;
        RECT 15.300 11.725 15.670 13.210 ;
        RECT 36.750 11.725 37.120 13.210 ;
        RECT 10.725 13.210 20.250 22.735 ;
        RECT 32.175 13.210 41.700 22.735 ;
        RECT 15.300 24.535 15.670 26.020 ;
        RECT 36.750 24.535 37.120 26.020 ;
        RECT 10.725 26.020 20.250 35.545 ;
        RECT 32.175 26.020 41.700 35.545 ;
        RECT 26.025 37.345 26.395 38.830 ;
        RECT 47.475 37.345 47.845 38.830 ;
        RECT 21.450 38.830 30.975 48.355 ;
        RECT 42.900 38.830 52.425 48.355 ;
        RECT 26.025 50.155 26.395 51.640 ;
        RECT 47.475 50.155 47.845 51.640 ;
        RECT 21.450 51.640 30.975 61.165 ;
        RECT 42.900 51.640 52.425 61.165 ;
        RECT 0.000 75.175 64.950 75.775 ;
    END
  END c2_p
  PIN c2_n
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 65.950 0.000 66.550 76.775 ;
        RECT 26.025 12.325 26.395 13.210 ;
        RECT 47.475 12.325 47.845 13.210 ;
        RECT 21.450 13.210 30.975 22.735 ;
        RECT 42.900 13.210 52.425 22.735 ;
        RECT 26.025 25.135 26.395 26.020 ;
        RECT 47.475 25.135 47.845 26.020 ;
        RECT 21.450 26.020 30.975 35.545 ;
        RECT 42.900 26.020 52.425 35.545 ;
        RECT 15.300 37.945 15.670 38.830 ;
        RECT 36.750 37.945 37.120 38.830 ;
        RECT 10.725 38.830 20.250 48.355 ;
        RECT 32.175 38.830 41.700 48.355 ;
        RECT 15.300 50.755 15.670 51.640 ;
        RECT 36.750 50.755 37.120 51.640 ;
        RECT 10.725 51.640 20.250 61.165 ;
        RECT 32.175 51.640 41.700 61.165 ;
        RECT 0.000 76.775 66.550 77.375 ;
    END
  END c2_n
  PIN dummy
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 67.550 0.000 68.150 78.375 ;
        RECT 4.575 0.115 4.945 0.400 ;
        RECT 15.300 0.115 15.670 0.400 ;
        RECT 26.025 0.115 26.395 0.400 ;
        RECT 36.750 0.115 37.120 0.400 ;
        RECT 47.475 0.115 47.845 0.400 ;
        RECT 58.200 0.115 58.570 0.400 ;
        RECT 0.000 0.400 9.525 9.925 ;
        RECT 10.725 0.400 20.250 9.925 ;
        RECT 21.450 0.400 30.975 9.925 ;
        RECT 32.175 0.400 41.700 9.925 ;
        RECT 42.900 0.400 52.425 9.925 ;
        RECT 53.625 0.400 63.150 9.925 ;
        RECT 4.575 12.925 4.945 13.210 ;
        RECT 58.200 12.925 58.570 13.210 ;
        RECT 0.000 13.210 9.525 22.735 ;
        RECT 53.625 13.210 63.150 22.735 ;
        RECT 4.575 25.735 4.945 26.020 ;
        RECT 58.200 25.735 58.570 26.020 ;
        RECT 0.000 26.020 9.525 35.545 ;
        RECT 53.625 26.020 63.150 35.545 ;
        RECT 4.575 38.545 4.945 38.830 ;
        RECT 58.200 38.545 58.570 38.830 ;
        RECT 0.000 38.830 9.525 48.355 ;
        RECT 53.625 38.830 63.150 48.355 ;
        RECT 4.575 51.355 4.945 51.640 ;
        RECT 58.200 51.355 58.570 51.640 ;
        RECT 0.000 51.640 9.525 61.165 ;
        RECT 53.625 51.640 63.150 61.165 ;
        RECT 4.575 64.165 4.945 64.450 ;
        RECT 15.300 64.165 15.670 64.450 ;
        RECT 26.025 64.165 26.395 64.450 ;
        RECT 36.750 64.165 37.120 64.450 ;
        RECT 47.475 64.165 47.845 64.450 ;
        RECT 58.200 64.165 58.570 64.450 ;
        RECT 0.000 64.450 9.525 73.975 ;
        RECT 10.725 64.450 20.250 73.975 ;
        RECT 21.450 64.450 30.975 73.975 ;
        RECT 32.175 64.450 41.700 73.975 ;
        RECT 42.900 64.450 52.425 73.975 ;
        RECT 53.625 64.450 63.150 73.975 ;
        RECT 0.000 78.375 68.150 78.975 ;
    END
  END dummy
  OBS
    LAYER met2 ;
      RECT 0.000 0.115 68.035 0.485 ;
      RECT 0.000 11.125 68.035 11.495 ;
      RECT 0.000 11.725 64.835 12.095 ;
      RECT 0.000 12.325 66.435 12.695 ;
      RECT 0.000 12.925 68.035 13.295 ;
      RECT 0.000 23.935 68.035 24.305 ;
      RECT 0.000 24.535 64.835 24.905 ;
      RECT 0.000 25.135 66.435 25.505 ;
      RECT 0.000 25.735 68.035 26.105 ;
      RECT 0.000 36.745 68.035 37.115 ;
      RECT 0.000 37.345 64.835 37.715 ;
      RECT 0.000 37.945 66.435 38.315 ;
      RECT 0.000 38.545 68.035 38.915 ;
      RECT 0.000 49.555 68.035 49.925 ;
      RECT 0.000 50.155 64.835 50.525 ;
      RECT 0.000 50.755 66.435 51.125 ;
      RECT 0.000 51.355 68.035 51.725 ;
      RECT 0.000 64.165 68.035 64.535 ;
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
      RECT 58.185 0.540 58.585 78.975 ;
  END
END lp_c2
END LIBRARY
