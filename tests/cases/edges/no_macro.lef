VERSION 5.7 ;
SITE unithd
  CLASS CORE ;
  SIZE 0.460 BY 2.720 ;
END unithd
END LIBRARY
