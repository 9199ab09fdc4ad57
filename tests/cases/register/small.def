# Small DEF of the register tests, one straight Metal2 wire a net
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN small ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 60000 15120 ) ;
COMPONENTS 5 ;
    - bias CML_BIAS + PLACED ( 0 0 ) N ;
    - clock_leaf CML_BUF_X1 + PLACED ( 4800 0 ) N ;
    - data_in CML_BUF_X1 + PLACED ( 9600 0 ) N ;
    - stage1 CML_DFF + PLACED ( 14400 0 ) N ;
    - data_out CML_BUF_X1 + PLACED ( 48000 0 ) N ;
END COMPONENTS
NETS 16 ;
    - IREF ( PIN IREF ) ( bias IREF ) + USE SIGNAL
      + ROUTED Metal2 ( 240 1000 ) ( * 3000 ) ;
    - CLK ( PIN CLK ) ( clock_leaf A ) + USE SIGNAL
      + ROUTED Metal2 ( 720 1000 ) ( * 4000 ) ;
    - CLK_N ( PIN CLK_N ) ( clock_leaf A_N ) + USE SIGNAL
      + ROUTED Metal2 ( 1200 1000 ) ( * 4500 ) ;
    - D ( PIN D ) ( data_in A ) + USE SIGNAL
      + ROUTED Metal2 ( 1680 1000 ) ( * 5000 ) ;
    - D_N ( PIN D_N ) ( data_in A_N ) + USE SIGNAL
      + ROUTED Metal2 ( 2160 1000 ) ( * 5500 ) ;
    - k ( clock_leaf X ) ( stage1 CLK ) + USE SIGNAL
      + ROUTED Metal2 ( 2640 1000 ) ( * 6000 ) ;
    - k_N ( clock_leaf X_N ) ( stage1 CLK_N ) + USE SIGNAL
      + ROUTED Metal2 ( 3120 1000 ) ( * 6500 ) ;
    - s0 ( data_in X ) ( stage1 D ) + USE SIGNAL
      + ROUTED Metal2 ( 3600 1000 ) ( * 7000 ) ;
    - s0_N ( data_in X_N ) ( stage1 D_N ) + USE SIGNAL
      + ROUTED Metal2 ( 4080 1000 ) ( * 7500 ) ;
    - s1 ( stage1 Q ) ( data_out A ) + USE SIGNAL
      + ROUTED Metal2 ( 6000 1000 ) ( * 5000 ) ;
    - s1_N ( stage1 Q_N ) ( data_out A_N ) + USE SIGNAL
      + ROUTED Metal2 ( 6480 1000 ) ( * 5500 ) ;
    - Q ( PIN Q ) ( data_out X ) + USE SIGNAL
      + ROUTED Metal2 ( 4560 1000 ) ( * 8000 ) ;
    - Q_N ( PIN Q_N ) ( data_out X_N ) + USE SIGNAL
      + ROUTED Metal2 ( 5040 1000 ) ( * 8500 ) ;
    - VBN ( bias VBN ) ( clock_leaf VBN ) ( data_in VBN ) ( stage1 VBN ) ( data_out VBN ) + USE SIGNAL
      + ROUTED Metal2 ( 5520 1000 ) ( * 11000 ) ;
    - VDD ( PIN VDD ) ( bias VDD ) ( clock_leaf VDD ) ( data_in VDD ) ( stage1 VDD ) ( data_out VDD ) + USE POWER ;
    - VSS ( PIN VSS ) ( bias VSS ) ( clock_leaf VSS ) ( data_in VSS ) ( stage1 VSS ) ( data_out VSS ) + USE GROUND ;
END NETS
END DESIGN
