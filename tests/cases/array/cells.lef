VERSION 5.7 ;
MACRO good_a
  CLASS BLOCK ;
  SIZE 3.840 BY 3.780 ;
END good_a
MACRO good_b
  CLASS CORE ;
  SIZE 1.44 BY 3.78 ;
END good_b
MACRO off_grid
  CLASS CORE ;
  SIZE 1.50 BY 3.78 ;
END off_grid
MACRO tall
  CLASS CORE ;
  SIZE 1.44 BY 7.56 ;
END tall
MACRO garbled
  CLASS CORE ;
  SIZE 1.44 3.78 ;
END garbled
MACRO no_size
  CLASS CORE ;
END no_size
