VERSION 5.8 ;
DESIGN taps_case ;
ROW ROW_0 CoreSite 0 0 N DO 100 BY 1 STEP 480 0 ;
COMPONENTS 2 ;
    - end_l jetsam_tapcap + PLACED ( 0 0 ) N ;
    - end_r jetsam_tapcap + PLACED ( 47040 0 ) N ;
END COMPONENTS
END DESIGN
