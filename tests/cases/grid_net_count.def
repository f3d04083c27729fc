VERSION 5.8 ;
DESIGN grid_case ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 60000 30000 ) ;
VIAS 2 ;
    - via1_2_2200_440_1_5_410_410 + VIARULE via1Array + CUTSIZE 190 190  + LAYERS Metal1 Via1 Metal2  + CUTSPACING 220 220  + ENCLOSURE 50 125 5 50  + ROWCOL 1 5  ;
    - via2_3_2200_440_1_5_410_410 + VIARULE via2Array + CUTSIZE 190 190  + LAYERS Metal2 Via2 Metal3  + CUTSPACING 220 220  + ENCLOSURE 5 50 50 5  + ROWCOL 1 5  ;
END VIAS
COMPONENTS 3 ;
    - u_a jetsam_pufdff_1 + PLACED ( 10000 10000 ) N ;
    - u_b jetsam_pufdff_1 + PLACED ( 40000 10000 ) FS ;
    - fill sg13g2_fill_2 + PLACED ( 30000 10000 ) N ;
END COMPONENTS
SPECIALNETS 3 ;
    - VDD ( * VDD ) + USE POWER
      + ROUTED TopMetal1 2200 + SHAPE STRIPE ( 8900 2000 ) ( * 30000 )
      NEW TopMetal1 2200 + SHAPE STRIPE ( 26455 2000 ) ( 26455 30000 )
      NEW TopMetal1 5000 + SHAPE RING ( 15000 2000 ) ( 15000 30000 )
      NEW TopMetal2 2200 + SHAPE STRIPE ( 2000 14880 ) ( 60000 14880 )
      NEW Metal1 0 + SHAPE STRIPE ( 17000 13920 ) via1_2_2200_440_1_5_410_410
      NEW Metal2 0 + SHAPE STRIPE ( 17000 13920 ) via2_3_2200_440_1_5_410_410
      NEW Metal1 0 + SHAPE STRIPE ( 17000 9860 ) via1_2_2200_440_1_5_410_410
      NEW Metal1 0 + SHAPE STRIPE ( 47000 13925 ) via1_2_2200_440_1_5_410_410
      NEW Metal1 0 + SHAPE STRIPE ( 47000 9855 ) via1_2_2200_440_1_5_410_410
      NEW Metal1 0 + SHAPE STRIPE ( 9080 12000 ) via1_2_2200_440_1_5_410_410
      NEW Metal1 0 + SHAPE STRIPE ( 26275 12000 ) via1_2_2200_440_1_5_410_410 ;
    - VSS ( * VSS )
      + ROUTED TopMetal1 2200 + SHAPE STRIPE ( 38905 2000 ) ( 38905 30000 )
      NEW TopMetal1 2200 + SHAPE STRIPE ( 56460 2000 ) ( 56460 30000 )
      NEW TopMetal2 2200 + SHAPE STRIPE ( 2000 8905 ) ( 60000 8905 )
      NEW Metal1 440 + SHAPE FOLLOWPIN ( 2000 10000 ) ( 60000 10000 )
      + USE GROUND ;
END SPECIALNETS
END DESIGN
