# written by jetsam-gen
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO jetsam_pufdff_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN jetsam_pufdff_1 0 0 ;
  SIZE 15.360 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.290 0.480 4.450 3.300 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.240 1.640 3.600 1.940 ;
    END
  END CLK
  PIN PUF_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.010 1.540 1.220 2.040 ;
    END
  END PUF_B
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
        RECT 14.985 0.480 15.145 3.300 ;
    END
  END Q_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 15.360 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 15.360 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.550 1.660 0.710 1.920 ;
      RECT 0.525 1.645 0.735 1.935 ;
      RECT 0.525 1.630 0.830 1.950 ;
      RECT 1.400 0.560 1.560 0.820 ;
      RECT 1.740 1.250 1.900 1.510 ;
      RECT 2.080 2.580 2.240 3.180 ;
      RECT 1.400 0.560 1.560 1.870 ;
      RECT 1.400 1.710 2.240 1.870 ;
      RECT 2.080 1.710 2.240 2.660 ;
      RECT 2.055 3.005 2.265 3.295 ;
      RECT 2.590 0.500 2.750 1.100 ;
      RECT 2.590 2.580 2.750 3.180 ;
      RECT 2.590 0.480 2.750 3.300 ;
      RECT 2.930 2.070 3.090 2.330 ;
      RECT 3.780 0.500 3.940 1.100 ;
      RECT 3.780 2.580 3.940 3.180 ;
      RECT 3.780 0.480 3.940 3.300 ;
      RECT 3.010 2.120 3.860 2.280 ;
      RECT 1.820 1.300 2.670 1.460 ;
      RECT 2.565 2.665 2.775 2.955 ;
      RECT 3.755 0.975 3.965 1.265 ;
      RECT 4.660 0.990 4.820 1.250 ;
      RECT 4.635 0.975 4.845 1.265 ;
      RECT 4.635 0.700 4.845 1.265 ;
      RECT 4.660 2.530 4.820 2.790 ;
      RECT 4.635 2.515 4.845 2.805 ;
      RECT 4.635 2.515 4.845 3.080 ;
      RECT 5.030 0.560 5.190 0.820 ;
      RECT 5.030 2.960 5.190 3.220 ;
      RECT 5.030 0.480 5.190 3.300 ;
      RECT 5.400 2.530 5.560 2.790 ;
      RECT 5.375 2.170 5.585 2.460 ;
      RECT 5.375 2.170 5.585 3.080 ;
      RECT 5.750 1.440 6.010 1.600 ;
      RECT 6.310 1.780 6.470 2.040 ;
      RECT 5.110 1.830 6.390 1.990 ;
      RECT 6.650 0.500 6.810 0.760 ;
      RECT 6.650 3.020 6.810 3.280 ;
      RECT 6.650 0.480 6.810 3.300 ;
      RECT 5.880 1.440 6.730 1.600 ;
      RECT 7.020 0.990 7.180 1.250 ;
      RECT 6.995 0.700 7.205 1.990 ;
      RECT 6.995 1.280 7.205 1.570 ;
      RECT 7.390 0.500 7.550 0.760 ;
      RECT 7.390 3.020 7.550 3.280 ;
      RECT 7.390 0.480 7.550 3.300 ;
      RECT 13.110 0.500 13.270 0.760 ;
      RECT 13.110 3.020 13.270 3.280 ;
      RECT 13.110 0.480 13.270 3.300 ;
      RECT 7.730 0.990 7.890 1.250 ;
      RECT 7.730 0.825 7.940 1.115 ;
      RECT 7.730 0.765 7.940 1.120 ;
      RECT 7.730 2.530 7.890 2.790 ;
      RECT 7.730 2.660 7.890 2.955 ;
      RECT 7.730 2.705 8.010 2.915 ;
      RECT 7.785 2.705 8.075 2.915 ;
      RECT 8.975 0.560 9.135 0.820 ;
      RECT 8.975 2.960 9.135 3.220 ;
      RECT 8.950 0.415 9.160 0.705 ;
      RECT 8.950 2.620 9.160 2.910 ;
      RECT 8.950 0.415 9.160 0.860 ;
      RECT 8.950 2.620 9.160 3.220 ;
      RECT 11.525 0.560 11.685 0.820 ;
      RECT 11.525 2.960 11.685 3.220 ;
      RECT 11.500 0.415 11.710 0.705 ;
      RECT 11.500 2.620 11.710 2.910 ;
      RECT 11.500 0.415 11.710 0.860 ;
      RECT 11.500 2.620 11.710 3.220 ;
      RECT 9.995 0.560 10.155 0.820 ;
      RECT 10.505 0.560 10.665 0.820 ;
      RECT 10.200 1.795 10.460 1.955 ;
      RECT 10.185 1.770 10.475 1.980 ;
      RECT 10.110 1.770 10.550 1.980 ;
      RECT 8.160 1.040 8.420 1.200 ;
      RECT 9.995 0.560 10.155 1.200 ;
      RECT 8.290 1.040 10.075 1.200 ;
      RECT 12.240 1.040 12.500 1.200 ;
      RECT 10.505 0.560 10.665 1.200 ;
      RECT 10.585 1.040 12.370 1.200 ;
      RECT 11.730 1.430 11.990 1.590 ;
      RECT 12.240 1.430 12.500 1.590 ;
      RECT 7.470 1.430 12.370 1.590 ;
      RECT 8.670 2.160 8.930 2.320 ;
      RECT 8.160 2.160 8.420 2.320 ;
      RECT 8.290 2.160 13.190 2.320 ;
      RECT 7.020 2.530 7.180 2.790 ;
      RECT 7.020 2.660 7.180 3.380 ;
      RECT 6.995 2.170 7.205 2.660 ;
      RECT 14.615 1.660 14.775 1.920 ;
      RECT 14.590 1.645 14.800 1.935 ;
      RECT 14.495 1.630 14.800 1.950 ;
      RECT 0.805 0.560 0.965 0.820 ;
      RECT 0.805 0.000 0.965 0.820 ;
      RECT 0.805 2.580 0.965 3.180 ;
      RECT 0.805 2.580 0.965 3.780 ;
      RECT 2.080 0.560 2.240 0.820 ;
      RECT 2.080 0.000 2.240 0.820 ;
      RECT 3.185 0.500 3.345 1.100 ;
      RECT 3.185 0.000 3.345 1.100 ;
      RECT 3.185 2.580 3.345 3.180 ;
      RECT 3.185 2.580 3.345 3.780 ;
      RECT 6.055 0.560 6.215 0.820 ;
      RECT 6.055 0.000 6.215 0.820 ;
      RECT 6.055 2.960 6.215 3.220 ;
      RECT 6.055 2.960 6.215 3.780 ;
      RECT 8.465 0.500 8.625 0.760 ;
      RECT 8.465 0.000 8.625 0.760 ;
      RECT 8.465 3.020 8.625 3.280 ;
      RECT 8.465 3.020 8.625 3.780 ;
      RECT 12.035 0.500 12.195 0.760 ;
      RECT 12.035 0.000 12.195 0.760 ;
      RECT 12.035 3.020 12.195 3.280 ;
      RECT 12.035 3.020 12.195 3.780 ;
      RECT 9.485 0.560 9.645 0.820 ;
      RECT 9.485 0.000 9.645 0.820 ;
      RECT 11.015 0.560 11.175 0.820 ;
      RECT 11.015 0.000 11.175 0.820 ;
      RECT 13.850 0.500 14.010 0.760 ;
      RECT 13.850 3.020 14.010 3.280 ;
      RECT 13.850 0.480 14.010 3.300 ;
      RECT 13.850 0.000 14.010 0.480 ;
      RECT 13.480 0.990 13.640 1.250 ;
      RECT 13.455 0.700 13.665 2.350 ;
      RECT 13.455 1.280 13.665 1.570 ;
      RECT 13.480 2.530 13.640 2.790 ;
      RECT 13.480 2.660 13.640 3.780 ;
      RECT 12.770 0.990 12.930 1.250 ;
      RECT 12.720 0.825 12.930 1.115 ;
      RECT 12.720 0.765 12.930 1.120 ;
      RECT 12.770 2.530 12.930 2.790 ;
      RECT 12.770 2.660 12.930 2.955 ;
      RECT 12.650 2.705 12.930 2.915 ;
      RECT 12.585 2.705 12.875 2.915 ;
      RECT 13.825 2.665 14.035 2.955 ;
      RECT 8.440 2.620 8.650 2.910 ;
      RECT 8.440 2.620 8.650 3.300 ;
      RECT 12.010 2.620 12.220 2.910 ;
      RECT 12.010 2.620 12.220 3.300 ;
      RECT 14.360 0.500 14.520 1.100 ;
      RECT 14.360 0.000 14.520 1.100 ;
      RECT 14.360 2.580 14.520 3.180 ;
      RECT 14.360 2.580 14.520 3.780 ;
    LAYER Metal2 ;
      RECT 0.530 1.645 0.730 1.935 ;
      RECT 0.530 0.560 0.730 1.790 ;
      RECT 2.060 3.005 2.260 3.295 ;
      RECT 2.060 3.050 2.260 3.220 ;
      RECT 2.525 2.710 2.815 2.910 ;
      RECT 3.760 0.975 3.960 1.265 ;
      RECT 3.760 1.120 3.960 1.450 ;
      RECT 4.640 0.975 4.840 1.265 ;
      RECT 4.640 1.120 4.840 1.450 ;
      RECT 4.640 2.515 4.840 2.805 ;
      RECT 4.640 2.660 4.840 2.810 ;
      RECT 5.335 2.215 5.625 2.415 ;
      RECT 5.380 1.450 5.580 2.315 ;
      RECT 7.000 1.280 7.200 1.570 ;
      RECT 7.000 1.425 7.200 2.810 ;
      RECT 7.690 0.870 7.980 1.070 ;
      RECT 3.760 1.350 6.660 1.550 ;
      RECT 6.460 0.970 6.660 1.450 ;
      RECT 6.460 0.870 7.980 1.070 ;
      RECT 7.785 2.710 8.075 2.910 ;
      RECT 2.570 2.710 8.075 2.910 ;
      RECT 8.910 0.460 9.200 0.660 ;
      RECT 8.955 2.620 9.155 2.910 ;
      RECT 8.955 0.560 9.155 2.765 ;
      RECT 11.460 0.460 11.750 0.660 ;
      RECT 11.505 2.620 11.705 2.910 ;
      RECT 11.505 0.560 11.705 2.765 ;
      RECT 0.530 0.460 9.155 0.660 ;
      RECT 10.230 1.730 10.430 2.020 ;
      RECT 10.230 1.875 10.430 3.220 ;
      RECT 2.060 3.120 14.030 3.320 ;
      RECT 14.595 1.645 14.795 1.935 ;
      RECT 14.595 0.560 14.795 1.790 ;
      RECT 11.505 0.460 14.795 0.660 ;
      RECT 13.460 1.280 13.660 1.570 ;
      RECT 13.460 1.425 13.660 2.810 ;
      RECT 12.680 0.870 12.970 1.070 ;
      RECT 12.680 0.870 14.035 1.070 ;
      RECT 12.585 2.710 12.875 2.910 ;
      RECT 13.785 2.710 14.075 2.910 ;
      RECT 12.585 2.710 14.035 2.910 ;
      RECT 7.440 1.310 8.710 2.470 ;
      RECT 8.445 2.470 8.645 2.765 ;
      RECT 8.445 2.620 8.645 2.910 ;
      RECT 11.950 1.310 13.220 2.470 ;
      RECT 12.015 2.470 12.215 2.765 ;
      RECT 12.015 2.620 12.215 2.910 ;
  END
END jetsam_pufdff_1

END LIBRARY
