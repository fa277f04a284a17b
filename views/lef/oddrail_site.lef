# Written by od::write_site from the hv12 template of oddrail
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE oddrail_hv
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 5.040 ;
END oddrail_hv

END LIBRARY
