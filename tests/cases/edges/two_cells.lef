VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO test_wide
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
END test_wide
MACRO test_narrow
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
END test_narrow
MACRO test_tall
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460 BY 5.440 ;
  SYMMETRY X Y R90 ;
  SITE unithddbl ;
END test_tall
MACRO test_block
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460 BY 2.720 ;
END test_block
END LIBRARY
