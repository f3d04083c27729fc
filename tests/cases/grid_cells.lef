VERSION 5.7 ;
MACRO jetsam_pufdff_1
  CLASS CORE ;
  SIZE 15.360 BY 3.780 ;
END jetsam_pufdff_1
MACRO jetsam_tapcap
  CLASS CORE ;
  SIZE 0.960 BY 3.780 ;
END jetsam_tapcap
END LIBRARY
