MACRO cell_a
  CLASS CORE ;
  SIZE 1.92 BY 7.56 ;
END cell_a
