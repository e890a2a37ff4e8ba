VERSION 5.7 ;

MACRO tie
  CLASS CORE ;
  SIZE 1.440 BY 6.720 ;
END tie

END LIBRARY
