VERSION 5.7 ;
SITE bitcell_site
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.945 BY 3.350 ;
END bitcell_site
END LIBRARY
