# Size of CML_BUF_X1 for the Liberty tests
VERSION 5.8 ;

MACRO CML_BUF_X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN CML_BUF_X1 0 0 ;
  SIZE 3.360 BY 7.560 ;
  SYMMETRY X Y ;
  SITE QuelmSite ;
END CML_BUF_X1

END LIBRARY
