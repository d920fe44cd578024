# Test case: a MACRO cut short before its END
VERSION 5.8 ;
MACRO no_end
  CLASS CORE ;
  SIZE 1.440 BY 4.070 ;
  SITE ecrow_hv ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.635 0.470 0.805 3.600 ;
    END
  END A
