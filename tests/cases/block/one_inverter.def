VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN one_inverter ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 4800 8140 ) ;
COMPONENTS 1 ;
    - inv0 ecrow__inv_1 + PLACED ( 1920 0 ) N ;
END COMPONENTS
PINS 1 ;
    - a + NET a + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER met2 ( -70 -70 ) ( 70 70 )
        + PLACED ( 240 2405 ) N ;
END PINS
NETS 1 ;
    - a ( PIN a ) ( inv0 A ) + USE SIGNAL
      + ROUTED met2 ( 240 2405 ) ( * 2405 ) ecrow_via
      NEW met1 ( 240 2405 ) ( 2640 * )
      NEW li1 ( 2640 2405 ) ecrow_mcon ;
END NETS
END DESIGN
