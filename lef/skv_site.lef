VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE skv_cml
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.48 BY 10.08 ;
END skv_cml

END LIBRARY
