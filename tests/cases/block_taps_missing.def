# the second row holds no tap
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN block_taps_missing ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 86400 29400 ) ;
ROW ROW_0 yadek7t 4800 5880 N DO 56 BY 1 STEP 480 0 ;
ROW ROW_1 yadek7t 4800 8820 FS DO 56 BY 1 STEP 480 0 ;
COMPONENTS 1 ;
    - TAP_0 yadek_tap_1 + FIXED ( 17760 5880 ) N ;
END COMPONENTS
END DESIGN
