# Size of CML_BIAS with a garbled SIZE
VERSION 5.8 ;

MACRO CML_BIAS
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN CML_BIAS 0 0 ;
  SIZE 2,4 BY 7.560 ;
  SYMMETRY X Y ;
  SITE QuelmSite ;
END CML_BIAS

END LIBRARY
