# written by python3 -m mcml.lef from the cells' GDS
VERSION 5.8 ;

SITE mcml_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 7.560 ;
END mcml_site

END LIBRARY
