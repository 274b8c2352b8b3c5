# core origin half a site (0.24 um) right of the site grid
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN block_rows_off_grid_x ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 86400 29400 ) ;
ROW ROW_0 yadek7t 5040 5880 N DO 56 BY 1 STEP 480 0 ;
ROW ROW_1 yadek7t 5040 8820 FS DO 56 BY 1 STEP 480 0 ;
COMPONENTS 2 ;
    - TAP_0 yadek_tap_1 + FIXED ( 18000 5880 ) N ;
    - TAP_1 yadek_tap_1 + FIXED ( 18000 8820 ) FS ;
END COMPONENTS
END DESIGN
