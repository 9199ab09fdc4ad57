# Quelm placement site
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

# One Metal2 track wide and one cell high, rows flipped to share rails
SITE QuelmSite
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.48 BY 7.56 ;
END QuelmSite

END LIBRARY
