VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO daslice_ama1
  CLASS BLOCK ;
  FOREIGN daslice_ama1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.820 BY 3.400 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 0.850 4.500 1.190 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 1.530 4.980 1.870 ;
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
        RECT 7.105 2.210 7.820 2.550 ;
    END
  END S
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.850 7.820 3.330 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.070 7.820 0.550 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 1.745 0.225 1.915 0.650 ;
      RECT 5.065 0.225 5.235 0.650 ;
      RECT 6.845 0.225 7.015 0.650 ;
      RECT 0.300 0.225 0.470 0.815 ;
      RECT 2.425 0.315 2.595 0.935 ;
      RECT 4.005 0.315 4.175 0.935 ;
      RECT 5.745 0.315 5.915 0.935 ;
      RECT 6.325 0.315 6.495 0.935 ;
      RECT 3.485 0.225 3.655 0.990 ;
      RECT 1.405 1.165 1.575 1.505 ;
      RECT 2.085 1.165 2.255 1.505 ;
      RECT 2.765 1.165 2.935 1.505 ;
      RECT 3.245 1.165 3.415 1.505 ;
      RECT 4.245 1.165 4.415 1.505 ;
      RECT 4.725 1.165 4.895 1.505 ;
      RECT 5.405 1.165 5.575 1.505 ;
      RECT 6.085 1.165 6.255 1.505 ;
      RECT 7.085 1.165 7.255 1.505 ;
      RECT 0.300 2.910 0.470 3.240 ;
      RECT 2.425 1.890 2.595 3.240 ;
      RECT 3.005 1.785 3.175 3.240 ;
      RECT 3.485 1.890 3.655 3.240 ;
      RECT 4.005 2.230 4.175 3.240 ;
      RECT 4.485 2.230 4.655 3.240 ;
      RECT 1.065 0.315 1.235 3.245 ;
      RECT 1.745 2.910 1.915 3.245 ;
      RECT 5.065 2.465 5.235 3.245 ;
      RECT 5.745 1.785 5.915 3.245 ;
      RECT 6.325 2.910 6.495 3.245 ;
      RECT 6.845 2.910 7.015 3.245 ;
      RECT 7.425 0.315 7.595 3.245 ;
    LAYER met1 ;
      RECT 3.945 0.735 4.235 0.780 ;
      RECT 5.685 0.735 5.975 0.780 ;
      RECT 3.945 0.780 5.975 0.920 ;
      RECT 3.945 0.920 4.235 0.965 ;
      RECT 5.685 0.920 5.975 0.965 ;
      RECT 2.040 1.175 2.300 1.495 ;
      RECT 2.720 1.175 2.980 1.495 ;
      RECT 3.200 1.175 3.460 1.495 ;
      RECT 4.200 1.175 4.460 1.495 ;
      RECT 4.680 1.175 4.940 1.495 ;
      RECT 6.040 1.175 6.300 1.495 ;
      RECT 2.365 0.735 2.655 0.965 ;
      RECT 1.375 1.190 1.605 1.480 ;
      RECT 5.375 1.190 5.605 1.480 ;
      RECT 1.420 1.480 1.560 1.800 ;
      RECT 2.440 0.965 2.580 1.800 ;
      RECT 2.945 1.755 3.235 1.800 ;
      RECT 5.420 1.480 5.560 1.800 ;
      RECT 1.420 1.800 5.560 1.940 ;
      RECT 2.945 1.940 3.235 1.985 ;
      RECT 6.265 0.735 6.555 0.780 ;
      RECT 6.265 0.780 7.240 0.920 ;
      RECT 6.265 0.920 6.555 0.965 ;
      RECT 7.100 0.920 7.240 1.190 ;
      RECT 7.055 1.190 7.285 1.480 ;
      RECT 5.715 1.725 5.945 1.800 ;
      RECT 7.100 1.480 7.240 1.800 ;
      RECT 5.715 1.800 7.240 1.940 ;
      RECT 5.715 1.940 5.945 2.015 ;
      RECT 7.380 2.220 7.640 2.540 ;
      RECT 2.365 2.435 2.655 2.480 ;
      RECT 3.425 2.435 3.715 2.480 ;
      RECT 2.365 2.480 3.715 2.620 ;
      RECT 2.365 2.620 2.655 2.665 ;
      RECT 3.425 2.620 3.715 2.665 ;
      RECT 3.945 2.435 4.235 2.480 ;
      RECT 5.005 2.435 5.295 2.480 ;
      RECT 3.945 2.480 5.295 2.620 ;
      RECT 3.945 2.620 4.235 2.665 ;
      RECT 5.005 2.620 5.295 2.665 ;
      RECT 1.020 2.390 1.280 2.710 ;
    LAYER met2 ;
      RECT 3.190 0.835 3.470 1.495 ;
      RECT 4.190 0.835 4.470 1.495 ;
      RECT 1.280 0.400 6.240 0.540 ;
      RECT 2.780 0.540 2.920 1.175 ;
      RECT 6.100 0.540 6.240 1.175 ;
      RECT 2.720 1.175 2.980 1.495 ;
      RECT 6.040 1.175 6.300 1.495 ;
      RECT 2.030 1.175 2.310 1.885 ;
      RECT 4.670 1.175 4.950 1.885 ;
      RECT 7.370 2.195 7.650 2.565 ;
  END
END daslice_ama1

END LIBRARY
