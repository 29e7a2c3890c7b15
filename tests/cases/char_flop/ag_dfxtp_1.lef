# A stand-in LEF for char_flop.test: only the size, the sizing report's estimate of 78 sites, for the
# Liberty's area; the drawn cell's LEF replaces nothing here
VERSION 5.7 ;
MACRO ag_dfxtp_1
  CLASS CORE ;
  SIZE 35.88 BY 2.72 ;
END ag_dfxtp_1
END LIBRARY
