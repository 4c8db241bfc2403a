# LEF reader case: two small macros, the second with no SIZE
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO CASEx1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 0.216 BY 0.27 ; # three tracks wide
  PIN A
    DIRECTION INPUT ;
  END A
END CASEx1

MACRO CASEnosize
  CLASS CORE ;
  ORIGIN 0 0 ;
  PIN A
    DIRECTION INPUT ;
  END A
END CASEnosize

END LIBRARY
