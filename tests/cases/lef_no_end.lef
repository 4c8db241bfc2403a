# LEF reader case: macro CASEx1 runs into the next macro without its END line
VERSION 5.8 ;

MACRO CASEx1
  CLASS CORE ;
  SIZE 0.216 BY 0.27 ;

MACRO CASEx2
  CLASS CORE ;
  SIZE 0.27 BY 0.27 ;
END CASEx2

END LIBRARY
