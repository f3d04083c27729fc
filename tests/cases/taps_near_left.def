VERSION 5.8 ;
DESIGN taps_case ;
UNITS DISTANCE MICRONS 1000 ;
ROW ROW_0 CoreSite 0 0 N DO 100 BY 1 STEP 480 0 ;
COMPONENTS 4 ;
    - end_l jetsam_tapcap + PLACED ( 0 0 ) N ;
    - end_r jetsam_tapcap + PLACED ( 47040 0 ) N ;
    - tap_mid jetsam_tapcap + PLACED ( 40800 0 ) N ;
    - ff jetsam_pufdff_1 + PLACED ( 9600 0 ) N ;
END COMPONENTS
END DESIGN
