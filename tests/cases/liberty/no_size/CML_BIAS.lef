# Size of CML_BIAS without SIZE
VERSION 5.8 ;

MACRO CML_BIAS
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN CML_BIAS 0 0 ;
  SYMMETRY X Y ;
  SITE QuelmSite ;
END CML_BIAS

END LIBRARY
