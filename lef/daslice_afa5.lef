VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO daslice_afa5
  CLASS BLOCK ;
  FOREIGN daslice_afa5 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.680 BY 3.400 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 0.850 2.820 1.190 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 1.530 2.340 1.870 ;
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
        RECT 2.820 2.210 3.680 2.550 ;
    END
  END S
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.850 3.680 3.330 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.070 3.680 0.550 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 1.745 0.225 1.915 0.650 ;
      RECT 0.300 0.225 0.470 0.815 ;
      RECT 2.905 0.315 3.075 0.935 ;
      RECT 1.405 1.165 1.575 1.505 ;
      RECT 2.085 1.165 2.255 1.505 ;
      RECT 2.565 1.165 2.735 1.505 ;
      RECT 0.300 2.910 0.470 3.240 ;
      RECT 1.065 0.315 1.235 3.240 ;
      RECT 1.745 2.570 1.915 3.240 ;
      RECT 2.325 1.785 2.495 3.240 ;
      RECT 2.905 2.570 3.075 3.240 ;
    LAYER met1 ;
      RECT 2.040 1.175 2.300 1.495 ;
      RECT 2.520 1.175 2.780 1.495 ;
      RECT 2.875 0.705 3.105 0.995 ;
      RECT 1.375 1.190 1.605 1.480 ;
      RECT 1.420 1.480 1.560 1.800 ;
      RECT 2.265 1.755 2.555 1.800 ;
      RECT 2.920 0.995 3.060 1.800 ;
      RECT 1.420 1.800 3.060 1.940 ;
      RECT 2.265 1.940 2.555 1.985 ;
      RECT 2.920 1.940 3.060 2.220 ;
      RECT 2.860 2.220 3.120 2.540 ;
      RECT 1.020 2.390 1.280 2.710 ;
    LAYER met2 ;
      RECT 2.510 0.835 2.790 1.495 ;
      RECT 2.030 1.175 2.310 1.885 ;
      RECT 2.850 2.195 3.130 2.565 ;
  END
END daslice_afa5

END LIBRARY
