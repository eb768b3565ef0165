VERSION 5.8 ;
MACRO testcell_a
  CLASS CORE ;
  SIZE 2 BY 3 ;
END testcell_a
MACRO testcell_b
  CLASS CORE ;
  SIZE 1.5 BY 3 ;
END testcell_b
END LIBRARY
