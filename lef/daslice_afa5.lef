VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO daslice_afa5
  CLASS BLOCK ;
  FOREIGN daslice_afa5 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.140 BY 3.400 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 0.850 2.620 1.190 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 1.530 2.140 1.870 ;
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
        RECT 3.425 2.210 4.140 2.550 ;
    END
  END S
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.850 4.140 3.330 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.070 4.140 0.550 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 1.645 0.225 1.815 0.650 ;
      RECT 2.125 0.315 2.295 0.650 ;
      RECT 3.125 0.225 3.295 0.650 ;
      RECT 0.300 0.225 0.470 0.815 ;
      RECT 2.605 0.315 2.775 0.935 ;
      RECT 1.405 1.165 1.575 1.505 ;
      RECT 1.885 1.165 2.055 1.505 ;
      RECT 2.365 1.165 2.535 1.505 ;
      RECT 3.365 1.165 3.535 1.505 ;
      RECT 0.300 2.910 0.470 3.240 ;
      RECT 1.065 0.315 1.235 3.245 ;
      RECT 1.645 2.910 1.815 3.245 ;
      RECT 2.125 1.785 2.295 3.245 ;
      RECT 2.605 2.910 2.775 3.245 ;
      RECT 3.125 2.910 3.295 3.245 ;
      RECT 3.705 0.315 3.875 3.245 ;
    LAYER met1 ;
      RECT 1.840 1.175 2.100 1.495 ;
      RECT 2.320 1.175 2.580 1.495 ;
      RECT 2.545 0.735 2.835 0.780 ;
      RECT 1.420 0.780 2.835 0.920 ;
      RECT 2.545 0.920 2.835 0.965 ;
      RECT 1.420 0.920 1.560 1.190 ;
      RECT 1.375 1.190 1.605 1.480 ;
      RECT 1.420 1.480 1.560 1.800 ;
      RECT 2.065 1.755 2.355 1.800 ;
      RECT 1.420 1.800 2.355 1.940 ;
      RECT 2.065 1.940 2.355 1.985 ;
      RECT 3.660 2.220 3.920 2.540 ;
      RECT 3.335 1.190 3.565 1.480 ;
      RECT 1.020 2.390 1.280 2.480 ;
      RECT 3.380 1.480 3.520 2.480 ;
      RECT 1.020 2.480 3.520 2.620 ;
      RECT 1.020 2.620 1.280 2.710 ;
    LAYER met2 ;
      RECT 2.310 0.835 2.590 1.495 ;
      RECT 1.830 1.175 2.110 1.885 ;
      RECT 3.650 2.195 3.930 2.565 ;
  END
END daslice_afa5

END LIBRARY
