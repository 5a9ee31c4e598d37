# test abstract: one macro of 10 by 20 um, another of 3 by 4 um
VERSION 5.7 ;
MACRO zcd_other
  CLASS BLOCK ;
  SIZE 3.000 BY 4.000 ;
END zcd_other
MACRO zcd_stage1
  CLASS BLOCK ;
  FOREIGN zcd_stage1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 10.000 BY 20.000 ;
END zcd_stage1
END LIBRARY
