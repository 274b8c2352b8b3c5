# three rows of 56 sites from the core origin (4.80, 5.88), one tap in each as the flow places them
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN block_rows_clean ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 86400 29400 ) ;
ROW ROW_0 yadek7t 4800 5880 N DO 56 BY 1 STEP 480 0 ;
ROW ROW_1 yadek7t 4800 8820 FS DO 56 BY 1 STEP 480 0 ;
ROW ROW_2 yadek7t 4800 11760 N DO 56 BY 1 STEP 480 0 ;
COMPONENTS 3 ;
    - TAP_0 yadek_tap_1 + FIXED ( 17760 5880 ) N ;
    - TAP_1 yadek_tap_1 + FIXED ( 17760 8820 ) FS ;
    - TAP_2 yadek_tap_1 + FIXED ( 17760 11760 ) N ;
END COMPONENTS
END DESIGN
