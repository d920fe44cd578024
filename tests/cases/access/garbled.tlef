# Test case: a technology LEF whose li1 PITCH is a word
VERSION 5.8 ;

LAYER li1
  TYPE ROUTING ;
  DIRECTION VERTICAL ;
  PITCH O.480 ;
  OFFSET 0.240 ;
  WIDTH 0.170 ;
  SPACING 0.170 ;
END li1

END LIBRARY
