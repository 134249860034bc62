VERSION 5.7 ;
MACRO daslice_rca8_afa5_nab4_nominal
  CLASS BLOCK ;
  SIZE 10.12O BY 27.200 ;
END daslice_rca8_afa5_nab4_nominal
