VERSION 5.8 ;
DESIGN small ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 40000 10080 ) ;
COMPONENTS 7 ;
    - bias csl_bias + PLACED ( 0 0 ) N ;
    - flop csl_dffr_1 + PLACED ( 6240 0 ) N ;
    - gate csl_nand2_1 + PLACED ( 0 5040 ) FS ;
    - tap1 csl_tap + PLACED ( 4320 5040 ) FS ;
    - tap2 csl_tap + PLACED ( 6240 5040 ) FS ;
    - fill1 csl_fill + PLACED ( 8160 5040 ) FS ;
    - tie csl_tie + PLACED ( 8640 5040 ) FS ;
END COMPONENTS
PINS 5 ;
    - CLK + NET CLK + DIRECTION INPUT + USE SIGNAL ;
    - RESET_B + NET RESET_B + DIRECTION INPUT + USE SIGNAL ;
    - IREF + NET IREF + DIRECTION INPUT + USE SIGNAL ;
    - Q[0] + NET Q[0] + DIRECTION OUTPUT + USE SIGNAL ;
    - VDD + NET VDD + SPECIAL + DIRECTION INOUT + USE POWER ;
END PINS
NETS 6 ;
    - CLK ( PIN CLK ) ( flop CLK ) + USE SIGNAL ;
    - IREF ( PIN IREF ) ( bias IREF ) + USE SIGNAL ;
    - RESET_B ( PIN RESET_B ) ( flop RESET_B ) + USE SIGNAL ;
    - Q[0] ( PIN Q[0] ) ( flop Q ) ( gate A ) + USE SIGNAL
      + ROUTED Metal3 ( 6500 2000 ) ( 7000 * ) ;
    - d ( gate Y ) ( flop D ) + USE SIGNAL ;
    - hi ( tie HI ) ( gate B ) + USE SIGNAL ;
END NETS
END DESIGN
