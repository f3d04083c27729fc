VERSION 5.8 ;
DESIGN taps_case ;
UNITS DISTANCE MICRONS 1000 ;
ROW ROW_0 CoreSite 0 0 N DO 81 BY 1 STEP 480 0 ;
COMPONENTS 4 ;
    - end_l jetsam_tapcap + PLACED ( 0 0 ) N ;
    - end_r jetsam_tapcap + PLACED ( 37920 0 ) N ;
    - ff jetsam_pufdff_1 + PLACED ( 960 0 ) N ;
    - fill sg13g2_fill_2 + PLACED ( 23520 0 ) N ;
END COMPONENTS
END DESIGN
