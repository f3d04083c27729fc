VERSION 5.8 ;
DESIGN taps_case ;
UNITS DISTANCE MICRONS 1000 ;
ROW ROW_0 CoreSite 0 0 N DO 100 BY 1 STEP 480 0 ;
ROW ROW_1 CoreSite 0 3780 N DO 100 BY 1 STEP 480 0 ;
ROW ROW_2 CoreSite 0 7560 N DO 100 BY 1 STEP 480 0 ;
COMPONENTS 8 ;
    - end_l0 jetsam_tapcap + PLACED ( 0 0 ) N ;
    - end_r0 jetsam_tapcap + PLACED ( 47040 0 ) N ;
    - end_l1 jetsam_tapcap + PLACED ( 0 3780 ) N ;
    - end_r1 jetsam_tapcap + PLACED ( 47040 3780 ) N ;
    - end_l2 jetsam_tapcap + PLACED ( 0 7560 ) N ;
    - end_r2 jetsam_tapcap + PLACED ( 47040 7560 ) N ;
    - ff jetsam_pufdff_1 + PLACED ( 2280 0 ) N ;
    - tap_mid jetsam_tapcap + PLACED ( 21000 7560 ) N ;
END COMPONENTS
END DESIGN
