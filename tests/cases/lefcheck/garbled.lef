# Test case: a RECT with a word where a number belongs
VERSION 5.8 ;
MACRO garbled
  CLASS CORE ;
  SIZE 1.440 BY 4.070 ;
  SITE ecrow_hv ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.635 0.470 O.805 3.600 ;
    END
  END A
END garbled

END LIBRARY
