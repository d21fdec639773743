VERSION 5.8 ;
MACRO garbuf_1
  CLASS CORE ;
  SIZE 2.4 BY 3.78 ;
END garbuf_1
MACRO garbuf_2
  CLASS CORE ;
  SIZE 3.36 BY 3.78 ;
END garbuf_2
MACRO garbuf_nosize
  CLASS CORE ;
END garbuf_nosize
END LIBRARY
