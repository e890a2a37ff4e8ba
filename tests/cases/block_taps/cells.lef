VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tap_hv
  CLASS CORE ;
  SIZE 0.960 BY 6.720 ;
END tap_hv

MACRO inv_hv_1
  CLASS CORE ;
  SIZE 1.440 BY 6.720 ;
END inv_hv_1

MACRO dfrbp_hv_1
  CLASS CORE ;
  SIZE 14.400 BY 6.720 ;
END dfrbp_hv_1

MACRO rstsync_hv
  CLASS CORE ;
  SIZE 29.760 BY 6.720 ;
END rstsync_hv

END LIBRARY
