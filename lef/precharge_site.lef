VERSION 5.7 ;
SITE precharge_site
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.945 BY 3.225 ;
END precharge_site
END LIBRARY
