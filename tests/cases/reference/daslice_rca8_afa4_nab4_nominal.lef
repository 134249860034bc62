VERSION 5.7 ;
MACRO daslice_rca8_afa4_nab4_nominal
  CLASS BLOCK ;
END daslice_rca8_afa4_nab4_nominal
