VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO daslice_loa
  CLASS BLOCK ;
  FOREIGN daslice_loa ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.520 BY 3.400 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 0.850 5.080 1.190 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 1.530 4.600 1.870 ;
    END
  END B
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
        RECT 3.240 2.210 5.520 2.550 ;
    END
  END S
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.850 5.520 3.330 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.070 5.520 0.550 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 1.745 0.225 1.915 0.650 ;
      RECT 4.005 0.225 4.175 0.650 ;
      RECT 5.065 0.225 5.235 0.650 ;
      RECT 0.300 0.225 0.470 0.815 ;
      RECT 4.585 0.315 4.755 0.935 ;
      RECT 2.325 0.320 2.495 0.990 ;
      RECT 2.805 0.320 2.975 0.990 ;
      RECT 1.405 1.165 1.575 1.505 ;
      RECT 2.085 1.165 2.255 1.505 ;
      RECT 2.565 1.165 2.735 1.505 ;
      RECT 3.665 1.165 3.835 1.505 ;
      RECT 4.345 1.165 4.515 1.505 ;
      RECT 4.825 1.165 4.995 1.505 ;
      RECT 0.300 2.910 0.470 3.240 ;
      RECT 4.585 2.230 4.755 3.240 ;
      RECT 5.065 1.785 5.235 3.240 ;
      RECT 1.065 0.315 1.235 3.245 ;
      RECT 1.745 2.910 1.915 3.245 ;
      RECT 2.325 1.785 2.495 3.245 ;
      RECT 2.805 2.910 2.975 3.245 ;
      RECT 3.325 0.315 3.495 3.245 ;
      RECT 4.005 2.910 4.175 3.245 ;
    LAYER met1 ;
      RECT 2.040 1.175 2.300 1.495 ;
      RECT 2.520 1.175 2.780 1.495 ;
      RECT 4.300 1.175 4.560 1.495 ;
      RECT 4.780 1.175 5.040 1.495 ;
      RECT 2.745 0.735 3.035 0.780 ;
      RECT 1.420 0.780 3.035 0.920 ;
      RECT 2.745 0.920 3.035 0.965 ;
      RECT 1.420 0.920 1.560 1.190 ;
      RECT 1.375 1.190 1.605 1.480 ;
      RECT 1.420 1.480 1.560 1.800 ;
      RECT 2.265 1.755 2.555 1.800 ;
      RECT 1.420 1.800 2.555 1.940 ;
      RECT 2.265 1.940 2.555 1.985 ;
      RECT 4.525 0.735 4.815 0.780 ;
      RECT 3.680 0.780 4.815 0.920 ;
      RECT 4.525 0.920 4.815 0.965 ;
      RECT 3.680 0.920 3.820 1.190 ;
      RECT 3.635 1.190 3.865 1.480 ;
      RECT 3.680 1.480 3.820 1.800 ;
      RECT 5.005 1.755 5.295 1.800 ;
      RECT 3.680 1.800 5.295 1.940 ;
      RECT 5.005 1.940 5.295 1.985 ;
      RECT 3.280 2.220 3.540 2.540 ;
      RECT 1.020 2.390 1.280 2.710 ;
    LAYER met2 ;
      RECT 2.510 0.835 2.790 1.495 ;
      RECT 4.770 0.835 5.050 1.495 ;
      RECT 2.030 1.175 2.310 1.885 ;
      RECT 4.290 1.175 4.570 1.885 ;
      RECT 3.270 2.195 3.550 2.565 ;
  END
END daslice_loa

END LIBRARY
