VERSION 5.8 ;
DESIGN grid_case ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 60000 30000 ) ;
VIAS 1 ;
    - via1_2_2200_440_1_5_410_410 + VIARULE via1Array + CUTSIZE 190 190  + LAYERS Metal1 Via1 Metal2  + CUTSPACING 220 220  + ENCLOSURE 50 125 5 50  + ROWCOL 1 5  ;
END VIAS
COMPONENTS 4 ;
    - u_a jetsam_pufdff_1 + PLACED ( 10000 10000 ) N ;
    - u_t0 jetsam_dff_1 + PLACED ( 30000 10000 ) N ;
    - u_t1 jetsam_dff_1 + PLACED ( 30000 13780 ) FS ;
    - fill sg13g2_fill_2 + PLACED ( 26000 10000 ) N ;
END COMPONENTS
SPECIALNETS 2 ;
    - VDD ( * VDD ) + USE POWER
      + ROUTED TopMetal1 2200 + SHAPE STRIPE ( 20000 2000 ) ( 20000 30000 )
      NEW TopMetal2 2200 + SHAPE STRIPE ( 2000 12000 ) ( 60000 12000 )
      NEW Metal1 0 + SHAPE STRIPE ( 36000 13920 ) via1_2_2200_440_1_5_410_410
      NEW Metal1 0 + SHAPE STRIPE ( 20000 9855 ) via1_2_2200_440_1_5_410_410 ;
    - VSS ( * VSS ) + USE GROUND
      + ROUTED TopMetal1 2200 + SHAPE STRIPE ( 41000 2000 ) ( 41000 30000 )
      NEW TopMetal1 2200 + SHAPE STRIPE ( 28900 2000 ) ( 28900 30000 ) ;
END SPECIALNETS
END DESIGN
