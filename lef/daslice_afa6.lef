VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO daslice_afa6
  CLASS BLOCK ;
  FOREIGN daslice_afa6 ;
  ORIGIN 0.000 0.000 ;
  SIZE 8.280 BY 3.400 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 0.850 5.280 1.190 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 1.530 5.960 1.870 ;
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
        RECT 7.440 2.210 8.280 2.550 ;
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
      RECT 3.685 0.225 3.855 0.650 ;
      RECT 5.945 0.225 6.115 0.650 ;
      RECT 6.945 0.225 7.115 0.650 ;
      RECT 0.300 0.225 0.470 0.815 ;
      RECT 2.425 0.315 2.595 0.935 ;
      RECT 3.105 0.315 3.275 0.935 ;
      RECT 4.165 0.315 4.335 0.935 ;
      RECT 5.365 0.315 5.535 0.935 ;
      RECT 6.425 0.315 6.595 0.935 ;
      RECT 1.745 0.225 1.915 0.990 ;
      RECT 1.405 1.165 1.575 1.505 ;
      RECT 2.085 1.165 2.255 1.505 ;
      RECT 2.765 1.165 2.935 1.505 ;
      RECT 3.445 1.165 3.615 1.505 ;
      RECT 3.925 1.165 4.095 1.505 ;
      RECT 5.025 1.165 5.195 1.505 ;
      RECT 5.705 1.165 5.875 1.505 ;
      RECT 6.185 1.165 6.355 1.505 ;
      RECT 7.185 1.165 7.355 1.505 ;
      RECT 0.300 2.910 0.470 3.240 ;
      RECT 4.165 2.465 4.335 3.240 ;
      RECT 6.425 1.890 6.595 3.240 ;
      RECT 6.945 2.570 7.115 3.240 ;
      RECT 7.525 0.315 7.695 3.240 ;
      RECT 1.065 0.320 1.235 3.245 ;
      RECT 1.745 2.910 1.915 3.245 ;
      RECT 2.425 2.465 2.595 3.245 ;
      RECT 3.105 1.785 3.275 3.245 ;
      RECT 4.685 0.320 4.855 3.245 ;
      RECT 5.365 2.910 5.535 3.245 ;
    LAYER met1 ;
      RECT 3.045 0.735 3.335 0.780 ;
      RECT 4.105 0.735 4.395 0.780 ;
      RECT 3.045 0.780 4.395 0.920 ;
      RECT 3.045 0.920 3.335 0.965 ;
      RECT 4.105 0.920 4.395 0.965 ;
      RECT 5.305 0.735 5.595 0.780 ;
      RECT 6.365 0.735 6.655 0.780 ;
      RECT 5.305 0.780 6.655 0.920 ;
      RECT 5.305 0.920 5.595 0.965 ;
      RECT 6.365 0.920 6.655 0.965 ;
      RECT 1.360 1.175 1.620 1.495 ;
      RECT 2.040 1.175 2.300 1.495 ;
      RECT 2.720 1.175 2.980 1.495 ;
      RECT 3.400 1.175 3.660 1.495 ;
      RECT 3.880 1.175 4.140 1.495 ;
      RECT 4.980 1.175 5.240 1.495 ;
      RECT 5.660 1.175 5.920 1.495 ;
      RECT 6.140 1.175 6.400 1.495 ;
      RECT 2.395 0.705 2.625 0.995 ;
      RECT 7.155 1.190 7.385 1.480 ;
      RECT 2.440 0.995 2.580 1.800 ;
      RECT 3.045 1.755 3.335 1.800 ;
      RECT 7.200 1.480 7.340 1.800 ;
      RECT 2.440 1.800 7.340 1.940 ;
      RECT 3.045 1.940 3.335 1.985 ;
      RECT 7.480 2.220 7.740 2.540 ;
      RECT 2.365 2.435 2.655 2.480 ;
      RECT 4.105 2.435 4.395 2.480 ;
      RECT 2.365 2.480 4.395 2.620 ;
      RECT 2.365 2.620 2.655 2.665 ;
      RECT 4.105 2.620 4.395 2.665 ;
      RECT 1.020 2.390 1.280 2.710 ;
      RECT 4.640 2.390 4.900 2.435 ;
      RECT 4.625 2.435 4.915 2.480 ;
      RECT 6.365 2.435 6.655 2.480 ;
      RECT 4.625 2.480 6.655 2.620 ;
      RECT 4.625 2.620 4.915 2.665 ;
      RECT 6.365 2.620 6.655 2.665 ;
      RECT 4.640 2.665 4.900 2.710 ;
    LAYER met2 ;
      RECT 3.390 0.835 3.670 1.495 ;
      RECT 4.970 0.835 5.250 1.495 ;
      RECT 1.280 0.400 6.340 0.540 ;
      RECT 2.100 0.540 2.240 1.175 ;
      RECT 6.200 0.540 6.340 1.175 ;
      RECT 2.040 1.175 2.300 1.495 ;
      RECT 6.140 1.175 6.400 1.495 ;
      RECT 3.870 1.175 4.150 1.885 ;
      RECT 5.650 1.175 5.930 1.885 ;
      RECT 7.470 2.195 7.750 2.565 ;
      RECT 1.360 1.175 1.620 1.495 ;
      RECT 2.720 1.175 2.980 1.495 ;
      RECT 1.420 1.495 1.560 2.140 ;
      RECT 2.780 1.495 2.920 2.140 ;
      RECT 4.640 2.080 4.900 2.140 ;
      RECT 1.420 2.140 4.900 2.280 ;
      RECT 4.640 2.280 4.900 2.710 ;
  END
END daslice_afa6

END LIBRARY
