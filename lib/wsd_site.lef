# SITE of whetstone-div's dense rows, written by flow/row/write_site_lef.tcl
# from config/row_template.tcl (whetstone-div specification, §3).
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE wsd_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 3.360 ;
END wsd_site

END LIBRARY
