# written by jetsam-gen
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO jetsam_spinedrv_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN jetsam_spinedrv_4 0 0 ;
  SIZE 11.520 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.340 1.550 0.630 1.870 ;
    END
  END CLK
  PIN PUF_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.390 1.550 7.680 1.870 ;
    END
  END PUF_B
  PIN LOAD
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 11.045 1.550 11.335 1.870 ;
    END
  END LOAD
  PIN CLK_SPINE
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.975 1.565 3.265 1.855 ;
    END
  END CLK_SPINE
  PIN PUF_B_SPINE
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.455 1.330 3.745 1.620 ;
    END
  END PUF_B_SPINE
  PIN LOAD_SPINE
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.935 1.800 4.225 2.090 ;
    END
  END LOAD_SPINE
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 11.520 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 11.520 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.915 0.535 1.075 0.795 ;
      RECT 0.915 2.580 1.075 3.180 ;
      RECT 0.915 0.480 1.075 3.300 ;
      RECT 1.680 1.580 1.840 1.840 ;
      RECT 0.995 1.630 1.760 1.790 ;
      RECT 6.945 0.535 7.105 0.795 ;
      RECT 6.945 2.580 7.105 3.180 ;
      RECT 6.945 0.480 7.105 3.300 ;
      RECT 6.180 1.580 6.340 1.840 ;
      RECT 6.260 1.630 7.025 1.790 ;
      RECT 10.600 0.535 10.760 0.795 ;
      RECT 10.600 2.580 10.760 3.180 ;
      RECT 10.600 0.480 10.760 3.300 ;
      RECT 9.835 1.580 9.995 1.840 ;
      RECT 9.915 1.630 10.680 1.790 ;
      RECT 0.405 0.535 0.565 0.795 ;
      RECT 0.405 2.580 0.565 3.180 ;
      RECT 0.405 0.000 0.565 0.795 ;
      RECT 0.405 2.580 0.565 3.780 ;
      RECT 1.425 0.535 1.585 0.795 ;
      RECT 1.425 2.580 1.585 3.180 ;
      RECT 1.425 0.000 1.585 0.795 ;
      RECT 1.425 2.580 1.585 3.780 ;
      RECT 2.530 0.550 2.690 1.150 ;
      RECT 2.530 2.270 2.690 3.210 ;
      RECT 2.530 0.000 2.690 1.150 ;
      RECT 2.530 2.270 2.690 3.780 ;
      RECT 3.550 0.550 3.710 1.150 ;
      RECT 3.550 2.270 3.710 3.210 ;
      RECT 3.550 0.000 3.710 1.150 ;
      RECT 3.550 2.270 3.710 3.780 ;
      RECT 7.455 0.535 7.615 0.795 ;
      RECT 7.455 2.580 7.615 3.180 ;
      RECT 7.455 0.000 7.615 0.795 ;
      RECT 7.455 2.580 7.615 3.780 ;
      RECT 6.435 0.535 6.595 0.795 ;
      RECT 6.435 2.580 6.595 3.180 ;
      RECT 6.435 0.000 6.595 0.795 ;
      RECT 6.435 2.580 6.595 3.780 ;
      RECT 5.330 0.550 5.490 1.150 ;
      RECT 5.330 2.270 5.490 3.210 ;
      RECT 5.330 0.000 5.490 1.150 ;
      RECT 5.330 2.270 5.490 3.780 ;
      RECT 4.310 0.550 4.470 1.150 ;
      RECT 4.310 2.270 4.470 3.210 ;
      RECT 4.310 0.000 4.470 1.150 ;
      RECT 4.310 2.270 4.470 3.780 ;
      RECT 11.110 0.535 11.270 0.795 ;
      RECT 11.110 2.580 11.270 3.180 ;
      RECT 11.110 0.000 11.270 0.795 ;
      RECT 11.110 2.580 11.270 3.780 ;
      RECT 10.090 0.535 10.250 0.795 ;
      RECT 10.090 2.580 10.250 3.180 ;
      RECT 10.090 0.000 10.250 0.795 ;
      RECT 10.090 2.580 10.250 3.780 ;
      RECT 8.985 0.550 9.145 1.150 ;
      RECT 8.985 2.270 9.145 3.210 ;
      RECT 8.985 0.000 9.145 1.150 ;
      RECT 8.985 2.270 9.145 3.780 ;
      RECT 7.965 0.550 8.125 1.150 ;
      RECT 7.965 2.270 8.125 3.210 ;
      RECT 7.965 0.000 8.125 1.150 ;
      RECT 7.965 2.270 8.125 3.780 ;
      RECT 2.020 0.550 2.180 1.150 ;
      RECT 2.020 2.270 2.180 3.210 ;
      RECT 2.020 0.480 2.180 3.300 ;
      RECT 3.040 0.550 3.200 1.150 ;
      RECT 3.040 2.270 3.200 3.210 ;
      RECT 3.040 0.480 3.200 3.300 ;
      RECT 2.100 1.630 3.120 1.790 ;
      RECT 5.840 0.550 6.000 1.150 ;
      RECT 5.840 2.270 6.000 3.210 ;
      RECT 5.840 0.480 6.000 3.300 ;
      RECT 4.820 0.550 4.980 1.150 ;
      RECT 4.820 2.270 4.980 3.210 ;
      RECT 4.820 0.480 4.980 3.300 ;
      RECT 4.900 1.630 5.920 1.790 ;
      RECT 9.495 0.550 9.655 1.150 ;
      RECT 9.495 2.270 9.655 3.210 ;
      RECT 9.495 0.480 9.655 3.300 ;
      RECT 8.475 0.550 8.635 1.150 ;
      RECT 8.475 2.270 8.635 3.210 ;
      RECT 8.475 0.480 8.635 3.300 ;
      RECT 8.555 1.630 9.575 1.790 ;
      RECT 3.600 1.395 4.900 1.555 ;
      RECT 4.080 1.865 4.535 2.025 ;
      RECT 4.430 1.800 4.640 2.090 ;
      RECT 8.450 2.595 8.660 2.885 ;
    LAYER Metal2 ;
      RECT 4.435 1.800 4.635 2.090 ;
      RECT 4.435 1.945 4.635 2.840 ;
      RECT 4.435 2.640 8.555 2.840 ;
      RECT 8.410 2.640 8.700 2.840 ;
  END
END jetsam_spinedrv_4

END LIBRARY
