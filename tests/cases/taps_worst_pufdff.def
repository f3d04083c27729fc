VERSION 5.8 ;
DESIGN taps_case ;
UNITS DISTANCE MICRONS 1000 ;
ROW ROW_0 CoreSite 0 0 N DO 140 BY 1 STEP 480 0 ;
COMPONENTS 5 ;
    - end_l jetsam_tapcap + PLACED ( 0 0 ) N ;
    - end_r jetsam_tapcap + PLACED ( 66240 0 ) N ;
    - tap_mid jetsam_tapcap + PLACED ( 39360 0 ) N ;
    - puf jetsam_pufdff_1 + PLACED ( 4800 0 ) N ;
    - ff jetsam_dff_1 + PLACED ( 40800 0 ) N ;
END COMPONENTS
END DESIGN
