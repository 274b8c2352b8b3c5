# tap centre 19.68 um from the left row end, one site past the limit
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN block_taps_left_end_past ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 86400 29400 ) ;
ROW ROW_0 yadek7t 4800 5880 N DO 60 BY 1 STEP 480 0 ;
COMPONENTS 1 ;
    - TAP_0 yadek_tap_1 + FIXED ( 23760 5880 ) N ;
END COMPONENTS
END DESIGN
