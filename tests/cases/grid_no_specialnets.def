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
END DESIGN
