VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO daslice_afa4
  CLASS BLOCK ;
  FOREIGN daslice_afa4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.360 BY 3.400 ;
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
        RECT 0.000 1.530 4.020 1.870 ;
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
        RECT 6.540 2.210 7.360 2.550 ;
    END
  END S
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.850 7.360 3.330 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.070 7.360 0.550 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 1.745 0.225 1.915 0.650 ;
      RECT 4.005 0.225 4.175 0.650 ;
      RECT 5.945 0.225 6.115 0.650 ;
      RECT 0.300 0.225 0.470 0.815 ;
      RECT 3.525 0.315 3.695 0.935 ;
      RECT 4.585 0.315 4.755 0.935 ;
      RECT 5.265 0.315 5.435 0.935 ;
      RECT 3.005 0.320 3.175 0.990 ;
      RECT 1.405 1.165 1.575 1.505 ;
      RECT 2.085 1.165 2.255 1.505 ;
      RECT 2.765 1.165 2.935 1.505 ;
      RECT 3.765 1.165 3.935 1.505 ;
      RECT 4.245 1.165 4.415 1.505 ;
      RECT 4.925 1.165 5.095 1.505 ;
      RECT 5.605 1.165 5.775 1.505 ;
      RECT 6.285 1.165 6.455 1.505 ;
      RECT 0.300 2.910 0.470 3.240 ;
      RECT 2.425 1.785 2.595 3.240 ;
      RECT 3.005 2.570 3.175 3.240 ;
      RECT 3.525 1.890 3.695 3.240 ;
      RECT 5.945 2.570 6.115 3.240 ;
      RECT 6.625 0.315 6.795 3.240 ;
      RECT 1.065 0.315 1.235 3.245 ;
      RECT 1.745 2.910 1.915 3.245 ;
      RECT 4.585 2.125 4.755 3.245 ;
      RECT 5.265 2.465 5.435 3.245 ;
    LAYER met1 ;
      RECT 3.465 0.735 3.755 0.780 ;
      RECT 4.525 0.735 4.815 0.780 ;
      RECT 3.465 0.780 4.815 0.920 ;
      RECT 3.465 0.920 3.755 0.965 ;
      RECT 4.525 0.920 4.815 0.965 ;
      RECT 2.040 1.175 2.300 1.495 ;
      RECT 2.720 1.175 2.980 1.495 ;
      RECT 3.720 1.175 3.980 1.495 ;
      RECT 4.200 1.175 4.460 1.495 ;
      RECT 5.560 1.175 5.820 1.495 ;
      RECT 2.945 0.735 3.235 0.780 ;
      RECT 2.440 0.780 3.235 0.920 ;
      RECT 2.945 0.920 3.235 0.965 ;
      RECT 1.375 1.190 1.605 1.480 ;
      RECT 4.895 1.190 5.125 1.480 ;
      RECT 2.440 0.920 2.580 1.755 ;
      RECT 1.420 1.480 1.560 1.800 ;
      RECT 2.365 1.755 2.655 1.800 ;
      RECT 4.940 1.480 5.080 1.800 ;
      RECT 1.420 1.800 5.080 1.940 ;
      RECT 2.365 1.940 2.655 1.985 ;
      RECT 5.205 0.735 5.495 0.965 ;
      RECT 6.255 1.190 6.485 1.480 ;
      RECT 4.525 2.095 4.815 2.140 ;
      RECT 5.280 0.965 5.420 2.140 ;
      RECT 6.300 1.480 6.440 2.140 ;
      RECT 4.525 2.140 6.440 2.280 ;
      RECT 4.525 2.280 4.815 2.325 ;
      RECT 6.580 2.220 6.840 2.540 ;
      RECT 3.465 2.435 3.755 2.480 ;
      RECT 5.205 2.435 5.495 2.480 ;
      RECT 3.465 2.480 5.495 2.620 ;
      RECT 3.465 2.620 3.755 2.665 ;
      RECT 5.205 2.620 5.495 2.665 ;
      RECT 1.020 2.390 1.280 2.710 ;
    LAYER met2 ;
      RECT 2.710 0.835 2.990 1.495 ;
      RECT 4.190 0.835 4.470 1.495 ;
      RECT 1.280 0.400 5.760 0.540 ;
      RECT 5.620 0.540 5.760 1.175 ;
      RECT 5.560 1.175 5.820 1.495 ;
      RECT 2.030 1.175 2.310 1.885 ;
      RECT 3.710 1.175 3.990 1.885 ;
      RECT 6.570 2.195 6.850 2.565 ;
  END
END daslice_afa4

END LIBRARY
