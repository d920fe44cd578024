# Test case: a pin drawn as a POLYGON, which the checks do not read
VERSION 5.8 ;
MACRO polygon
  CLASS CORE ;
  SIZE 1.440 BY 4.070 ;
  SITE ecrow_hv ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 0.635 0.470 0.805 0.470 0.805 3.600 0.635 3.600 ;
    END
  END A
END polygon

END LIBRARY
