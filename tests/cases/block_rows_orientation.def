# the second row is R0 where MX is expected
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN block_rows_orientation ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 86400 29400 ) ;
ROW ROW_0 yadek7t 4800 5880 N DO 56 BY 1 STEP 480 0 ;
ROW ROW_1 yadek7t 4800 8820 N DO 56 BY 1 STEP 480 0 ;
COMPONENTS 2 ;
    - TAP_0 yadek_tap_1 + FIXED ( 17760 5880 ) N ;
    - TAP_1 yadek_tap_1 + FIXED ( 17760 8820 ) N ;
END COMPONENTS
END DESIGN
