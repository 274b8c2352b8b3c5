# tap centres 38.88 um apart, one site past the limit
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN block_taps_pitch_past ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 86400 29400 ) ;
ROW ROW_0 yadek7t 4800 5880 N DO 159 BY 1 STEP 480 0 ;
COMPONENTS 2 ;
    - TAP_0 yadek_tap_1 + FIXED ( 23040 5880 ) N ;
    - TAP_1 yadek_tap_1 + FIXED ( 61920 5880 ) N ;
END COMPONENTS
END DESIGN
