VERSION 5.7 ;
MACRO test_wide
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SITE unithd ;
END test_wide
END LIBRARY
