# A made-up LEF for src/kit/lef.rs tests.
VERSION 5.7 ;
SITE unithd
  CLASS CORE ;
  SIZE 0.46 BY 2.72 ;
END unithd
MACRO cell_a
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.720 ;  # width by height
  PIN A
    DIRECTION INPUT ;
  END A
END cell_a
MACRO cell_ab
  CLASS CORE ;
  SIZE 0.460 BY 2.720 ;
END cell_ab
MACRO cell_garbled
  SIZE 1.38 BY abc ;
END cell_garbled
MACRO cell_noby
  SIZE 1.38 2.72 ;
END cell_noby
MACRO cell_nosize
  CLASS CORE ;
END cell_nosize
MACRO cell_zero
  SIZE 0.0 BY 2.72 ;
END cell_zero
END LIBRARY
