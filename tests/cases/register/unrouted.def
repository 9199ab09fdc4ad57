# Hand DEF of the register tests, net n1_N without routing, lengths worked out in tests/test_register.py
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN hand ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 24000 15120 ) ;
ROW ROW_0 QuelmSite 0 0 N DO 50 BY 1 STEP 480 0 ;
COMPONENTS 3 ;
    - bias CML_BIAS + PLACED ( 0 0 ) N ;
    - b1 CML_BUF_X1 + PLACED ( 3840 0 ) N ;
    - b2 CML_BUF_X1 + PLACED ( 13440 0 ) FN ;
END COMPONENTS
PINS 7 ;
    - A + NET A + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 -300 ) ( 100 300 )
        + PLACED ( 1000 300 ) N ;
    - A_N + NET A_N + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 -300 ) ( 100 300 )
        + PLACED ( 1400 300 ) N ;
    - IREF + NET IREF + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 -300 ) ( 100 300 )
        + PLACED ( 500 300 ) N ;
    - X + NET X + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 -300 ) ( 100 300 )
        + PLACED ( 20000 300 ) N ;
    - X_N + NET X_N + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 -300 ) ( 100 300 )
        + PLACED ( 20400 300 ) N ;
    - VDD + NET VDD + SPECIAL + DIRECTION INOUT + USE POWER
      + PORT
        + LAYER Metal1 ( -500 -220 ) ( 500 220 )
        + FIXED ( 500 7560 ) N ;
    - VSS + NET VSS + SPECIAL + DIRECTION INOUT + USE GROUND
      + PORT
        + LAYER Metal1 ( -500 -220 ) ( 500 220 )
        + FIXED ( 500 0 ) N ;
END PINS
SPECIALNETS 2 ;
    - VDD ( * VDD ) + USE POWER
      + ROUTED Metal1 440 + SHAPE FOLLOWPIN ( 0 7560 ) ( 24000 7560 ) ;
    - VSS ( * VSS ) + USE GROUND
      + ROUTED Metal1 440 + SHAPE FOLLOWPIN ( 0 0 ) ( 24000 0 ) ;
END SPECIALNETS
NETS 10 ;
    - A ( PIN A ) ( b1 A ) + USE SIGNAL
      + ROUTED Metal2 ( 1000 2000 ) ( * 5000 ) ;
    - A_N ( PIN A_N ) ( b1 A_N ) + USE SIGNAL
      + ROUTED Metal2 ( 1400 2000 ) ( * 5200 ) Via2_YX
      NEW Metal3 ( 1400 5200 ) ( 4600 * 70 )
      NEW Metal3 ( 4600 5200 ) Via2_YX ( * 6000 ) ;
    - IREF ( PIN IREF ) ( bias IREF ) + USE SIGNAL
      + ROUTED Metal2 ( 500 300 ) ( * 2500 ) ;
    - VBN ( bias VBN ) ( b1 VBN ) ( b2 VBN ) + USE SIGNAL
      + ROUTED Metal2 ( 2000 500 ) ( * 1500 ) Via2_YX ( 12000 * ) ;
    - n1 ( b1 X ) ( b2 A ) + USE SIGNAL
      + ROUTED Metal2 ( 10000 3000 ) Via2_YX
      NEW Metal3 ( 10000 3000 ) Via2_YX ;
    - n1_N ( b1 X_N ) ( b2 A_N ) + USE SIGNAL ;
    - X ( PIN X ) ( b2 X ) + USE SIGNAL
      + ROUTED Metal2 ( 20000 300 ) ( * 1300 ) ;
    - X_N ( PIN X_N ) ( b2 X_N ) + USE SIGNAL
      + ROUTED Metal2 ( 20400 300 ) ( * 1550 ) ;
    - VDD ( PIN VDD ) ( bias VDD ) ( b1 VDD ) ( b2 VDD ) + USE POWER ;
    - VSS ( PIN VSS ) ( bias VSS ) ( b1 VSS ) ( b2 VSS ) + USE GROUND ;
END NETS
END DESIGN
