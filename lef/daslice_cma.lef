VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO daslice_cma
  CLASS BLOCK ;
  FOREIGN daslice_cma ;
  ORIGIN 0.000 0.000 ;
  SIZE 10.120 BY 3.400 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 0.850 7.780 1.190 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 1.530 8.260 1.870 ;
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
        RECT 9.405 2.210 10.120 2.550 ;
    END
  END S
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.850 10.120 3.330 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.070 10.120 0.550 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 4.965 0.225 5.135 0.650 ;
      RECT 7.765 0.225 7.935 0.650 ;
      RECT 8.825 0.225 8.995 0.650 ;
      RECT 0.300 0.225 0.470 0.815 ;
      RECT 7.285 0.315 7.455 0.935 ;
      RECT 8.245 0.315 8.415 0.935 ;
      RECT 1.745 0.225 1.915 0.990 ;
      RECT 3.485 0.320 3.655 0.990 ;
      RECT 3.965 0.225 4.135 0.990 ;
      RECT 4.445 0.320 4.615 0.990 ;
      RECT 1.405 1.165 1.575 1.505 ;
      RECT 2.085 1.165 2.255 1.505 ;
      RECT 2.565 1.165 2.735 1.505 ;
      RECT 3.245 1.165 3.415 1.505 ;
      RECT 3.725 1.165 3.895 1.505 ;
      RECT 4.205 1.165 4.375 1.505 ;
      RECT 5.205 1.165 5.375 1.505 ;
      RECT 5.685 1.165 5.855 1.505 ;
      RECT 6.365 1.165 6.535 1.505 ;
      RECT 7.045 1.165 7.215 1.505 ;
      RECT 7.525 1.165 7.695 1.505 ;
      RECT 8.005 1.165 8.175 1.505 ;
      RECT 8.485 1.165 8.655 1.505 ;
      RECT 9.165 1.165 9.335 1.505 ;
      RECT 0.300 2.910 0.470 3.240 ;
      RECT 1.065 0.320 1.235 3.240 ;
      RECT 1.745 2.230 1.915 3.240 ;
      RECT 2.905 0.320 3.075 3.240 ;
      RECT 3.485 1.890 3.655 3.240 ;
      RECT 3.965 1.890 4.135 3.240 ;
      RECT 4.445 1.890 4.615 3.240 ;
      RECT 4.965 1.890 5.135 3.240 ;
      RECT 9.505 0.315 9.675 3.240 ;
      RECT 6.705 0.315 6.875 3.245 ;
      RECT 7.285 2.465 7.455 3.245 ;
      RECT 7.765 2.910 7.935 3.245 ;
      RECT 8.245 2.465 8.415 3.245 ;
      RECT 8.825 2.910 8.995 3.245 ;
    LAYER met1 ;
      RECT 3.425 0.735 3.715 0.780 ;
      RECT 4.385 0.735 4.675 0.780 ;
      RECT 3.425 0.780 4.675 0.920 ;
      RECT 3.425 0.920 3.715 0.965 ;
      RECT 4.385 0.920 4.675 0.965 ;
      RECT 7.225 0.735 7.515 0.780 ;
      RECT 8.185 0.735 8.475 0.780 ;
      RECT 7.225 0.780 8.475 0.920 ;
      RECT 7.225 0.920 7.515 0.965 ;
      RECT 8.185 0.920 8.475 0.965 ;
      RECT 2.040 1.175 2.300 1.495 ;
      RECT 2.520 1.175 2.780 1.495 ;
      RECT 3.200 1.175 3.460 1.495 ;
      RECT 3.680 1.175 3.940 1.495 ;
      RECT 4.160 1.175 4.420 1.495 ;
      RECT 5.160 1.175 5.420 1.495 ;
      RECT 5.640 1.175 5.900 1.495 ;
      RECT 6.320 1.175 6.580 1.495 ;
      RECT 7.480 1.175 7.740 1.495 ;
      RECT 7.960 1.175 8.220 1.495 ;
      RECT 8.440 1.175 8.700 1.495 ;
      RECT 1.375 1.190 1.605 1.480 ;
      RECT 7.015 1.190 7.245 1.480 ;
      RECT 1.420 1.480 1.560 1.800 ;
      RECT 2.845 1.755 3.135 1.800 ;
      RECT 7.060 1.480 7.200 1.800 ;
      RECT 1.420 1.800 7.200 1.940 ;
      RECT 2.845 1.940 3.135 1.985 ;
      RECT 9.135 1.190 9.365 1.480 ;
      RECT 6.645 2.095 6.935 2.140 ;
      RECT 9.180 1.480 9.320 2.140 ;
      RECT 6.645 2.140 9.320 2.280 ;
      RECT 6.645 2.280 6.935 2.325 ;
      RECT 9.460 2.220 9.720 2.540 ;
      RECT 3.425 2.435 3.715 2.480 ;
      RECT 4.385 2.435 4.675 2.480 ;
      RECT 3.425 2.480 4.675 2.620 ;
      RECT 3.425 2.620 3.715 2.665 ;
      RECT 4.385 2.620 4.675 2.665 ;
      RECT 7.225 2.435 7.515 2.480 ;
      RECT 8.185 2.435 8.475 2.480 ;
      RECT 7.225 2.480 8.475 2.620 ;
      RECT 7.225 2.620 7.515 2.665 ;
      RECT 8.185 2.620 8.475 2.665 ;
      RECT 1.020 2.390 1.280 2.710 ;
    LAYER met2 ;
      RECT 2.510 0.835 2.790 1.495 ;
      RECT 3.670 0.835 3.950 1.495 ;
      RECT 5.150 0.835 5.430 1.495 ;
      RECT 7.470 0.835 7.750 1.495 ;
      RECT 1.280 0.400 8.640 0.540 ;
      RECT 3.260 0.540 3.400 1.175 ;
      RECT 6.380 0.540 6.520 1.175 ;
      RECT 8.500 0.540 8.640 1.175 ;
      RECT 3.200 1.175 3.460 1.495 ;
      RECT 6.320 1.175 6.580 1.495 ;
      RECT 8.440 1.175 8.700 1.495 ;
      RECT 2.030 1.175 2.310 1.885 ;
      RECT 4.150 1.175 4.430 1.885 ;
      RECT 5.630 1.175 5.910 1.885 ;
      RECT 7.950 1.175 8.230 1.885 ;
      RECT 9.450 2.195 9.730 2.565 ;
  END
END daslice_cma

END LIBRARY
