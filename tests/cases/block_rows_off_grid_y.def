# core origin half a track (0.21 um) above the track grid
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN block_rows_off_grid_y ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 86400 29400 ) ;
ROW ROW_0 yadek7t 4800 6090 N DO 56 BY 1 STEP 480 0 ;
ROW ROW_1 yadek7t 4800 9030 FS DO 56 BY 1 STEP 480 0 ;
COMPONENTS 2 ;
    - TAP_0 yadek_tap_1 + FIXED ( 17760 6090 ) N ;
    - TAP_1 yadek_tap_1 + FIXED ( 17760 9030 ) FS ;
END COMPONENTS
END DESIGN
