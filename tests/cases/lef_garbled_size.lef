# LEF reader case: the SIZE line of CASEx1 has lost its height
VERSION 5.8 ;

MACRO CASEx1
  CLASS CORE ;
  SIZE 0.216 BY ;
END CASEx1

END LIBRARY
