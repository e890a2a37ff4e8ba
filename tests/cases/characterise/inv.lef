VERSION 5.7 ;

MACRO inv
  CLASS CORE ;
  SIZE 1.440 BY 6.720 ;
END inv

END LIBRARY
