# two rows of 20 sites; clock_inv straddles the VDD strap at x = 2.40, clock_buf the one at x = 7.20
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN block_rails ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 9600 5880 ) ;
ROW ROW_0 yadek7t 0 0 N DO 20 BY 1 STEP 480 0 ;
ROW ROW_1 yadek7t 0 2940 FS DO 20 BY 1 STEP 480 0 ;
COMPONENTS 6 ;
    - FILLER_0_0 yadek_fill_1 + SOURCE DIST + PLACED ( 0 0 ) N ;
    - TAP_0 yadek_tap_1 + FIXED ( 6720 0 ) N ;
    - TAP_1 yadek_tap_1 + FIXED ( 960 2940 ) FS ;
    - clock_buf yadek_buf_4 + PLACED ( 3840 2940 ) FS ;
    - clock_inv yadek_inv_1 + PLACED ( 1920 0 ) N ;
    - tie yadek_tie_1 + PLACED ( 3840 0 ) N ;
END COMPONENTS
SPECIALNETS 2 ;
    - VDD ( * VDD ) + USE POWER
      + ROUTED Metal4 440 + SHAPE STRIPE ( 2400 0 ) ( 2400 5880 )
      NEW Metal4 440 + SHAPE STRIPE ( 7200 0 ) ( 7200 5880 )
      NEW Metal1 400 + SHAPE FOLLOWPIN ( 0 2940 ) ( 9600 2940 )
      NEW Metal4 0 + SHAPE STRIPE ( 2400 2940 ) via3_4_440_400_1_1_410_410
      NEW Metal4 0 + SHAPE STRIPE ( 7200 2940 ) via3_4_440_400_1_1_410_410 ;
    - VSS ( * VSS ) + USE GROUND
      + ROUTED Metal4 440 + SHAPE STRIPE ( 960 0 ) ( 960 5880 )
      NEW Metal4 440 + SHAPE STRIPE ( 5760 0 ) ( 5760 5880 )
      NEW Metal1 400 + SHAPE FOLLOWPIN ( 0 0 ) ( 9600 0 )
      NEW Metal1 400 + SHAPE FOLLOWPIN ( 0 5880 ) ( 9600 5880 ) ;
END SPECIALNETS
END DESIGN
