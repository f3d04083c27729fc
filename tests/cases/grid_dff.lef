VERSION 5.7 ;
MACRO jetsam_dff_1
  CLASS CORE ;
  SIZE 12.000 BY 3.780 ;
END jetsam_dff_1
END LIBRARY
