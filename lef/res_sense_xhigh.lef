# res_sense_xhigh, written by kotprim from tests/cases/res_sense_xhigh.toml
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO res_sense_xhigh
  CLASS BLOCK ;
  FOREIGN res_sense_xhigh 0 0 ;
  ORIGIN 0 0 ;
  SIZE 14.170 BY 61.840 ;
  PIN p_1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.790 2.520 12.380 2.810 ;
    END
  END p_1
  PIN p_2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.790 0.810 12.380 1.100 ;
    END
  END p_2
  PIN n_1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.790 1.950 12.380 2.240 ;
    END
  END n_1
  PIN n_2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.790 1.380 12.380 1.670 ;
    END
  END n_2
  PIN b
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.000 14.170 0.410 ;
        RECT 0.000 0.410 0.410 61.430 ;
        RECT 13.760 0.410 14.170 61.430 ;
        RECT 0.000 61.430 14.170 61.840 ;
    END
  END b
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 14.170 0.410 ;
      RECT 0.000 0.410 0.410 61.430 ;
      RECT 13.760 0.410 14.170 61.430 ;
      RECT 11.690 0.810 12.380 3.950 ;
      RECT 10.790 1.380 11.480 3.950 ;
      RECT 0.410 1.790 1.580 3.950 ;
      RECT 1.790 1.790 2.480 3.950 ;
      RECT 2.690 1.790 3.380 3.950 ;
      RECT 3.590 1.790 4.280 3.950 ;
      RECT 4.490 1.790 5.180 3.950 ;
      RECT 5.390 1.790 6.080 3.950 ;
      RECT 6.290 1.790 6.980 3.950 ;
      RECT 7.190 1.790 7.880 3.950 ;
      RECT 8.090 1.790 8.780 3.950 ;
      RECT 8.990 1.790 9.680 3.950 ;
      RECT 9.890 1.790 10.580 3.950 ;
      RECT 12.590 1.790 13.760 3.950 ;
      RECT 0.410 58.790 1.580 60.950 ;
      RECT 1.790 58.790 2.480 60.950 ;
      RECT 2.690 58.790 3.380 60.950 ;
      RECT 3.590 58.790 4.280 60.950 ;
      RECT 4.490 58.790 5.180 60.950 ;
      RECT 5.390 58.790 6.080 60.950 ;
      RECT 6.290 58.790 6.980 60.950 ;
      RECT 7.190 58.790 7.880 60.950 ;
      RECT 8.090 58.790 8.780 60.950 ;
      RECT 8.990 58.790 9.680 60.950 ;
      RECT 9.890 58.790 10.580 60.950 ;
      RECT 10.790 58.790 11.480 60.950 ;
      RECT 11.690 58.790 12.380 60.950 ;
      RECT 12.590 58.790 13.760 60.950 ;
      RECT 0.000 61.430 14.170 61.840 ;
    LAYER met1 ;
      RECT 4.490 3.090 6.080 3.380 ;
      RECT 8.090 3.090 9.680 3.380 ;
      RECT 3.590 3.660 6.980 3.950 ;
      RECT 7.190 3.660 10.580 3.950 ;
      RECT 1.790 58.790 5.180 59.080 ;
      RECT 5.390 58.790 8.780 59.080 ;
      RECT 8.990 58.790 12.380 59.080 ;
      RECT 2.690 59.360 4.280 59.650 ;
      RECT 6.290 59.360 7.880 59.650 ;
      RECT 9.890 59.360 11.480 59.650 ;
  END
END res_sense_xhigh
END LIBRARY
