VERSION 5.7 ;
MACRO rsx_tap
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.480 BY 3.360 ;
  SITE wsd_site ;
END rsx_tap
END LIBRARY
