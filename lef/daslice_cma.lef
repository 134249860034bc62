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
        RECT 0.000 0.850 7.580 1.190 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 1.530 8.060 1.870 ;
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
        RECT 9.220 2.210 10.120 2.550 ;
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
      RECT 1.745 0.225 1.915 0.650 ;
      RECT 4.965 0.225 5.135 0.650 ;
      RECT 7.565 0.225 7.735 0.650 ;
      RECT 8.625 0.225 8.795 0.650 ;
      RECT 0.300 0.225 0.470 0.815 ;
      RECT 7.085 0.320 7.255 0.935 ;
      RECT 8.045 0.320 8.215 0.935 ;
      RECT 3.485 0.320 3.655 0.990 ;
      RECT 3.965 0.225 4.135 0.990 ;
      RECT 4.445 0.320 4.615 0.990 ;
      RECT 1.405 1.180 1.575 1.520 ;
      RECT 2.085 1.180 2.255 1.520 ;
      RECT 2.565 1.180 2.735 1.520 ;
      RECT 3.245 1.180 3.415 1.520 ;
      RECT 3.725 1.180 3.895 1.520 ;
      RECT 4.205 1.180 4.375 1.520 ;
      RECT 5.205 1.180 5.375 1.520 ;
      RECT 5.685 1.180 5.855 1.520 ;
      RECT 6.165 1.180 6.335 1.520 ;
      RECT 6.845 1.180 7.015 1.520 ;
      RECT 7.325 1.180 7.495 1.520 ;
      RECT 7.805 1.180 7.975 1.520 ;
      RECT 8.285 1.180 8.455 1.520 ;
      RECT 8.965 1.180 9.135 1.520 ;
      RECT 0.300 2.910 0.470 3.240 ;
      RECT 1.065 0.320 1.235 3.240 ;
      RECT 1.745 2.230 1.915 3.240 ;
      RECT 2.905 0.320 3.075 3.240 ;
      RECT 3.485 1.890 3.655 3.240 ;
      RECT 3.965 1.890 4.135 3.240 ;
      RECT 4.445 1.890 4.615 3.240 ;
      RECT 4.965 2.230 5.135 3.240 ;
      RECT 6.505 0.320 6.675 3.240 ;
      RECT 7.085 2.230 7.255 3.240 ;
      RECT 7.565 2.230 7.735 3.240 ;
      RECT 8.045 2.230 8.215 3.240 ;
      RECT 8.625 2.230 8.795 3.240 ;
      RECT 9.305 0.320 9.475 3.240 ;
    LAYER met1 ;
      RECT 3.425 0.735 3.715 0.780 ;
      RECT 4.385 0.735 4.675 0.780 ;
      RECT 3.425 0.780 4.675 0.920 ;
      RECT 3.425 0.920 3.715 0.965 ;
      RECT 4.385 0.920 4.675 0.965 ;
      RECT 7.025 0.735 7.315 0.780 ;
      RECT 7.985 0.735 8.275 0.780 ;
      RECT 7.025 0.780 8.275 0.920 ;
      RECT 7.025 0.920 7.315 0.965 ;
      RECT 7.985 0.920 8.275 0.965 ;
      RECT 2.040 1.190 2.300 1.510 ;
      RECT 2.520 1.190 2.780 1.510 ;
      RECT 3.200 1.190 3.460 1.510 ;
      RECT 3.680 1.190 3.940 1.510 ;
      RECT 4.160 1.190 4.420 1.510 ;
      RECT 5.160 1.190 5.420 1.510 ;
      RECT 5.640 1.190 5.900 1.510 ;
      RECT 6.120 1.190 6.380 1.510 ;
      RECT 7.280 1.190 7.540 1.510 ;
      RECT 7.760 1.190 8.020 1.510 ;
      RECT 8.240 1.190 8.500 1.510 ;
      RECT 1.375 1.205 1.605 1.495 ;
      RECT 6.815 1.205 7.045 1.495 ;
      RECT 1.420 1.495 1.560 1.800 ;
      RECT 2.845 1.755 3.135 1.800 ;
      RECT 6.860 1.495 7.000 1.800 ;
      RECT 1.420 1.800 7.000 1.940 ;
      RECT 2.845 1.940 3.135 1.985 ;
      RECT 8.935 1.205 9.165 1.495 ;
      RECT 6.445 2.095 6.735 2.140 ;
      RECT 8.980 1.495 9.120 2.140 ;
      RECT 6.445 2.140 9.120 2.280 ;
      RECT 6.445 2.280 6.735 2.325 ;
      RECT 9.260 2.220 9.520 2.540 ;
      RECT 3.425 2.435 3.715 2.480 ;
      RECT 4.385 2.435 4.675 2.480 ;
      RECT 3.425 2.480 4.675 2.620 ;
      RECT 3.425 2.620 3.715 2.665 ;
      RECT 4.385 2.620 4.675 2.665 ;
      RECT 7.025 2.435 7.315 2.480 ;
      RECT 7.985 2.435 8.275 2.480 ;
      RECT 7.025 2.480 8.275 2.620 ;
      RECT 7.025 2.620 7.315 2.665 ;
      RECT 7.985 2.620 8.275 2.665 ;
      RECT 1.020 2.390 1.280 2.710 ;
    LAYER met2 ;
      RECT 2.510 0.835 2.790 1.510 ;
      RECT 3.670 0.835 3.950 1.510 ;
      RECT 5.150 0.835 5.430 1.510 ;
      RECT 7.270 0.835 7.550 1.510 ;
      RECT 1.280 0.400 8.440 0.540 ;
      RECT 3.260 0.540 3.400 1.190 ;
      RECT 6.180 0.540 6.320 1.190 ;
      RECT 8.300 0.540 8.440 1.190 ;
      RECT 3.200 1.190 3.460 1.510 ;
      RECT 6.120 1.190 6.380 1.510 ;
      RECT 8.240 1.190 8.500 1.510 ;
      RECT 2.030 1.190 2.310 1.885 ;
      RECT 4.150 1.190 4.430 1.885 ;
      RECT 5.630 1.190 5.910 1.885 ;
      RECT 7.750 1.190 8.030 1.885 ;
      RECT 9.250 2.195 9.530 2.565 ;
  END
END daslice_cma

END LIBRARY
