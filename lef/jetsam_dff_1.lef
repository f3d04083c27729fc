# written by jetsam-gen
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO jetsam_dff_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN jetsam_dff_1 0 0 ;
  SIZE 12.000 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.015 1.365 3.175 1.975 ;
        RECT 2.895 1.365 3.095 1.895 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.965 1.640 2.325 1.940 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.180 0.480 0.340 3.300 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 11.190 0.480 11.350 3.300 ;
    END
  END Q_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 12.000 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 12.000 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.550 1.660 0.710 1.920 ;
      RECT 0.525 1.645 0.735 1.935 ;
      RECT 0.525 1.630 0.830 1.950 ;
      RECT 1.315 0.500 1.475 1.100 ;
      RECT 1.315 2.580 1.475 3.180 ;
      RECT 1.315 0.480 1.475 3.300 ;
      RECT 1.655 2.070 1.815 2.330 ;
      RECT 2.505 0.500 2.665 1.100 ;
      RECT 2.505 2.580 2.665 3.180 ;
      RECT 2.505 0.480 2.665 3.300 ;
      RECT 1.735 2.120 2.585 2.280 ;
      RECT 1.290 0.910 1.500 1.200 ;
      RECT 1.290 2.960 1.500 3.250 ;
      RECT 2.505 2.140 2.715 2.430 ;
      RECT 3.385 0.990 3.545 1.250 ;
      RECT 3.360 2.140 3.570 2.430 ;
      RECT 3.360 0.700 3.570 2.430 ;
      RECT 4.125 0.990 4.285 1.250 ;
      RECT 4.100 0.910 4.310 1.200 ;
      RECT 4.100 0.700 4.310 1.120 ;
      RECT 3.755 0.560 3.915 0.820 ;
      RECT 3.755 2.960 3.915 3.220 ;
      RECT 3.755 0.480 3.915 3.300 ;
      RECT 4.125 2.530 4.285 2.790 ;
      RECT 4.095 2.180 4.385 2.390 ;
      RECT 4.125 2.285 4.285 3.080 ;
      RECT 4.475 1.820 4.735 1.980 ;
      RECT 5.035 1.380 5.195 1.640 ;
      RECT 3.835 1.430 5.115 1.590 ;
      RECT 5.405 0.500 5.565 0.760 ;
      RECT 5.405 3.020 5.565 3.280 ;
      RECT 5.405 0.480 5.565 3.300 ;
      RECT 4.605 1.820 5.485 1.980 ;
      RECT 5.775 0.990 5.935 1.250 ;
      RECT 5.775 0.700 5.935 1.250 ;
      RECT 5.750 0.910 5.960 1.200 ;
      RECT 5.775 2.530 5.935 2.790 ;
      RECT 5.775 1.430 5.935 3.380 ;
      RECT 5.750 1.730 5.960 2.020 ;
      RECT 6.145 0.500 6.305 0.760 ;
      RECT 6.145 3.020 6.305 3.280 ;
      RECT 6.145 0.480 6.305 3.300 ;
      RECT 6.485 0.990 6.645 1.250 ;
      RECT 6.485 0.480 6.645 1.250 ;
      RECT 6.485 2.530 6.645 2.790 ;
      RECT 6.485 2.660 6.645 2.830 ;
      RECT 6.485 2.590 6.775 2.800 ;
      RECT 6.630 2.590 6.855 2.800 ;
      RECT 7.730 0.560 7.890 0.820 ;
      RECT 7.730 2.960 7.890 3.220 ;
      RECT 8.050 0.610 8.310 0.770 ;
      RECT 8.050 3.010 8.310 3.170 ;
      RECT 7.810 0.610 8.180 0.770 ;
      RECT 7.810 3.010 8.180 3.170 ;
      RECT 7.705 0.500 7.915 0.790 ;
      RECT 7.705 0.400 7.915 0.860 ;
      RECT 8.950 0.560 9.110 0.820 ;
      RECT 8.950 2.960 9.110 3.220 ;
      RECT 8.530 0.610 8.790 0.770 ;
      RECT 8.530 3.010 8.790 3.170 ;
      RECT 8.660 0.610 9.030 0.770 ;
      RECT 8.660 3.010 9.030 3.170 ;
      RECT 8.925 0.500 9.135 0.790 ;
      RECT 8.925 0.400 9.135 0.860 ;
      RECT 10.055 0.500 10.215 0.760 ;
      RECT 10.055 3.020 10.215 3.280 ;
      RECT 10.055 0.480 10.215 3.300 ;
      RECT 9.155 1.430 9.415 1.590 ;
      RECT 9.715 1.380 9.875 1.640 ;
      RECT 6.225 1.430 9.795 1.590 ;
      RECT 7.425 2.160 7.685 2.320 ;
      RECT 6.915 2.160 7.175 2.320 ;
      RECT 7.045 2.160 10.135 2.320 ;
      RECT 10.820 1.660 10.980 1.920 ;
      RECT 10.795 1.645 11.005 1.935 ;
      RECT 10.700 1.630 11.005 1.950 ;
      RECT 0.805 0.500 0.965 1.100 ;
      RECT 0.805 0.000 0.965 1.100 ;
      RECT 0.805 2.580 0.965 3.180 ;
      RECT 0.805 2.580 0.965 3.780 ;
      RECT 1.910 0.500 2.070 1.100 ;
      RECT 1.910 0.000 2.070 1.100 ;
      RECT 1.910 2.580 2.070 3.180 ;
      RECT 1.910 2.580 2.070 3.780 ;
      RECT 3.015 0.560 3.175 0.820 ;
      RECT 3.015 2.960 3.175 3.220 ;
      RECT 3.015 0.480 3.175 3.300 ;
      RECT 4.780 0.560 4.940 0.820 ;
      RECT 4.780 0.000 4.940 0.820 ;
      RECT 4.780 2.960 4.940 3.220 ;
      RECT 4.780 2.960 4.940 3.780 ;
      RECT 7.220 0.500 7.380 0.760 ;
      RECT 7.220 0.000 7.380 0.760 ;
      RECT 7.220 3.020 7.380 3.280 ;
      RECT 7.220 3.020 7.380 3.780 ;
      RECT 9.460 0.500 9.620 0.760 ;
      RECT 9.460 0.000 9.620 0.760 ;
      RECT 9.460 3.020 9.620 3.280 ;
      RECT 9.460 3.020 9.620 3.780 ;
      RECT 10.565 0.500 10.725 1.100 ;
      RECT 10.565 0.000 10.725 1.100 ;
      RECT 10.565 2.580 10.725 3.180 ;
      RECT 10.565 2.580 10.725 3.780 ;
    LAYER Metal2 ;
      RECT 0.530 1.645 0.730 1.935 ;
      RECT 0.530 0.545 0.730 1.790 ;
      RECT 1.250 0.955 1.540 1.155 ;
      RECT 1.250 3.005 1.540 3.205 ;
      RECT 2.465 2.185 2.755 2.385 ;
      RECT 3.320 2.185 3.610 2.385 ;
      RECT 4.060 0.955 4.350 1.155 ;
      RECT 4.095 2.185 4.385 2.385 ;
      RECT 5.710 0.955 6.000 1.155 ;
      RECT 5.710 1.775 6.000 1.975 ;
      RECT 6.485 2.595 6.775 2.795 ;
      RECT 1.250 0.955 6.000 1.155 ;
      RECT 1.250 3.005 5.780 3.205 ;
      RECT 5.580 2.595 5.780 3.205 ;
      RECT 5.580 2.595 6.775 2.795 ;
      RECT 2.465 2.185 4.960 2.385 ;
      RECT 4.760 1.775 4.960 2.385 ;
      RECT 4.760 1.775 6.000 1.975 ;
      RECT 7.665 0.545 7.955 0.745 ;
      RECT 8.885 0.545 9.175 0.745 ;
      RECT 0.530 0.545 7.955 0.745 ;
      RECT 8.885 0.545 11.000 0.745 ;
      RECT 10.800 1.645 11.000 1.935 ;
      RECT 10.800 0.545 11.000 1.790 ;
  END
END jetsam_dff_1

END LIBRARY
