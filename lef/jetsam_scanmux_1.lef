# written by jetsam-gen
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO jetsam_scanmux_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN jetsam_scanmux_1 0 0 ;
  SIZE 3.840 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN SI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.625 1.785 2.835 2.440 ;
    END
  END SI
  PIN PD
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.960 2.290 1.260 2.590 ;
    END
  END PD
  PIN LOAD
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.520 1.015 1.590 1.225 ;
    END
  END LOAD
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.500 0.480 3.660 3.300 ;
        RECT 3.450 1.835 3.660 3.300 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 3.840 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 3.840 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.180 0.500 0.340 0.760 ;
      RECT 0.180 2.960 0.340 3.220 ;
      RECT 0.180 0.480 0.340 3.300 ;
      RECT 1.430 1.780 1.590 2.040 ;
      RECT 1.405 1.765 1.615 2.055 ;
      RECT 0.260 1.830 1.510 1.990 ;
      RECT 1.800 0.560 1.960 0.820 ;
      RECT 1.800 2.680 1.960 3.280 ;
      RECT 1.800 0.480 1.960 3.300 ;
      RECT 2.170 0.990 2.330 1.250 ;
      RECT 2.145 0.975 2.355 1.265 ;
      RECT 2.145 0.835 2.355 1.265 ;
      RECT 1.880 1.445 3.240 1.605 ;
      RECT 3.160 1.395 3.320 1.655 ;
      RECT 0.520 0.990 0.680 1.250 ;
      RECT 0.775 0.500 0.935 0.760 ;
      RECT 0.775 0.000 0.935 0.760 ;
      RECT 0.775 2.960 0.935 3.220 ;
      RECT 0.775 2.960 0.935 3.780 ;
      RECT 1.430 0.990 1.590 1.250 ;
      RECT 2.905 0.560 3.065 0.820 ;
      RECT 2.905 0.000 3.065 0.820 ;
      RECT 2.905 2.680 3.065 3.280 ;
      RECT 2.905 2.680 3.065 3.780 ;
    LAYER Metal2 ;
      RECT 1.410 1.765 1.610 2.055 ;
      RECT 2.150 0.975 2.350 1.265 ;
      RECT 1.410 1.810 2.350 2.010 ;
      RECT 2.150 1.120 2.350 2.010 ;
  END
END jetsam_scanmux_1

END LIBRARY
