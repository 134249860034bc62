VERSION 5.7 ;
MACRO daslice_rca8_exact
  CLASS BLOCK ;
  SIZE 10.120 BY 27.200 ;
END daslice_rca8_exact
