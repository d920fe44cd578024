# Test case: a statement that the reader does not know inside a MACRO
VERSION 5.8 ;
MACRO unknown_statement
  CLASS CORE ;
  SIZE 1.440 BY 4.070 ;
  SITE ecrow_hv ;
  DENSITY 0.5 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.635 0.470 0.805 3.600 ;
    END
  END A
END unknown_statement

END LIBRARY
