# Size of CML_DFF for the Liberty tests
VERSION 5.8 ;

MACRO CML_DFF
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 17.760 BY 7.560 ;
  SITE QuelmSite ;
END CML_DFF

END LIBRARY
