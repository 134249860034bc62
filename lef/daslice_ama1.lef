VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO daslice_ama1
  CLASS BLOCK ;
  FOREIGN daslice_ama1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 8.280 BY 3.400 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 0.850 4.980 1.190 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 1.530 5.460 1.870 ;
    END
  END B
  PIN CIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.020 0.000 1.280 0.540 ;
    END
  END CIN
  PIN COUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.020 2.390 1.280 3.400 ;
    END
  END COUT
  PIN S
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 7.565 2.210 8.280 2.550 ;
    END
  END S
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.850 8.280 3.330 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.070 8.280 0.550 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 1.745 0.225 1.915 0.650 ;
      RECT 5.545 0.225 5.715 0.650 ;
      RECT 7.125 0.225 7.295 0.650 ;
      RECT 0.300 0.225 0.470 0.815 ;
      RECT 2.425 0.315 2.595 0.935 ;
      RECT 4.485 0.315 4.655 0.935 ;
      RECT 6.125 0.315 6.295 0.935 ;
      RECT 6.605 0.315 6.775 0.935 ;
      RECT 3.485 0.225 3.655 0.990 ;
      RECT 3.965 0.320 4.135 0.990 ;
      RECT 1.405 1.165 1.575 1.505 ;
      RECT 2.085 1.165 2.255 1.505 ;
      RECT 2.765 1.165 2.935 1.505 ;
      RECT 3.245 1.165 3.415 1.505 ;
      RECT 3.725 1.165 3.895 1.505 ;
      RECT 4.725 1.165 4.895 1.505 ;
      RECT 5.205 1.165 5.375 1.505 ;
      RECT 5.885 1.165 6.055 1.505 ;
      RECT 6.365 1.165 6.535 1.505 ;
      RECT 7.365 1.165 7.535 1.505 ;
      RECT 0.300 2.910 0.470 3.240 ;
      RECT 1.065 0.320 1.235 3.240 ;
      RECT 1.745 2.570 1.915 3.240 ;
      RECT 2.425 1.890 2.595 3.240 ;
      RECT 3.005 1.785 3.175 3.240 ;
      RECT 3.485 1.890 3.655 3.240 ;
      RECT 3.965 1.890 4.135 3.240 ;
      RECT 4.485 2.230 4.655 3.240 ;
      RECT 4.965 2.230 5.135 3.240 ;
      RECT 5.545 2.465 5.715 3.245 ;
      RECT 6.125 2.125 6.295 3.245 ;
      RECT 6.605 2.910 6.775 3.245 ;
      RECT 7.125 2.910 7.295 3.245 ;
      RECT 7.705 0.315 7.875 3.245 ;
    LAYER met1 ;
      RECT 4.425 0.735 4.715 0.780 ;
      RECT 6.065 0.735 6.355 0.780 ;
      RECT 4.425 0.780 6.355 0.920 ;
      RECT 4.425 0.920 4.715 0.965 ;
      RECT 6.065 0.920 6.355 0.965 ;
      RECT 2.040 1.175 2.300 1.495 ;
      RECT 2.720 1.175 2.980 1.495 ;
      RECT 3.200 1.175 3.460 1.495 ;
      RECT 3.680 1.175 3.940 1.495 ;
      RECT 4.680 1.175 4.940 1.495 ;
      RECT 5.160 1.175 5.420 1.495 ;
      RECT 6.320 1.175 6.580 1.495 ;
      RECT 2.365 0.735 2.655 0.780 ;
      RECT 3.905 0.735 4.195 0.780 ;
      RECT 2.365 0.780 4.195 0.920 ;
      RECT 2.365 0.920 2.655 0.965 ;
      RECT 3.905 0.920 4.195 0.965 ;
      RECT 1.375 1.190 1.605 1.480 ;
      RECT 5.855 1.190 6.085 1.480 ;
      RECT 1.420 1.480 1.560 1.800 ;
      RECT 2.440 0.965 2.580 1.800 ;
      RECT 2.945 1.755 3.235 1.800 ;
      RECT 5.900 1.480 6.040 1.800 ;
      RECT 1.420 1.800 6.040 1.940 ;
      RECT 2.945 1.940 3.235 1.985 ;
      RECT 6.545 0.735 6.835 0.780 ;
      RECT 6.545 0.780 7.520 0.920 ;
      RECT 6.545 0.920 6.835 0.965 ;
      RECT 7.380 0.920 7.520 1.190 ;
      RECT 7.335 1.190 7.565 1.480 ;
      RECT 6.065 2.095 6.355 2.140 ;
      RECT 7.380 1.480 7.520 2.140 ;
      RECT 6.065 2.140 7.520 2.280 ;
      RECT 6.065 2.280 6.355 2.325 ;
      RECT 7.660 2.220 7.920 2.540 ;
      RECT 2.365 2.435 2.655 2.480 ;
      RECT 3.425 2.435 3.715 2.480 ;
      RECT 2.365 2.480 3.715 2.620 ;
      RECT 2.365 2.620 2.655 2.665 ;
      RECT 3.425 2.620 3.715 2.665 ;
      RECT 4.425 2.435 4.715 2.480 ;
      RECT 5.485 2.435 5.775 2.480 ;
      RECT 4.425 2.480 5.775 2.620 ;
      RECT 4.425 2.620 4.715 2.665 ;
      RECT 5.485 2.620 5.775 2.665 ;
      RECT 1.020 2.390 1.280 2.710 ;
    LAYER met2 ;
      RECT 3.190 0.835 3.470 1.495 ;
      RECT 4.670 0.835 4.950 1.495 ;
      RECT 1.280 0.400 6.520 0.540 ;
      RECT 2.780 0.540 2.920 1.175 ;
      RECT 6.380 0.540 6.520 1.175 ;
      RECT 2.720 1.175 2.980 1.495 ;
      RECT 6.320 1.175 6.580 1.495 ;
      RECT 2.030 1.175 2.310 1.885 ;
      RECT 3.670 1.175 3.950 1.885 ;
      RECT 5.150 1.175 5.430 1.885 ;
      RECT 7.650 2.195 7.930 2.565 ;
  END
END daslice_ama1

END LIBRARY
