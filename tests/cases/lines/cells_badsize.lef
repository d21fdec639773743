VERSION 5.8 ;
MACRO garbuf_badsize
  CLASS CORE ;
  SIZE 2.4 BY three ;
END garbuf_badsize
END LIBRARY
