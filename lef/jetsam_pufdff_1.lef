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
      RECT 2.565 2.985 2.775 3.275 ;
      RECT 3.755 0.815 3.965 1.105 ;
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
      RECT 5.375 2.515 5.585 2.805 ;
      RECT 5.375 2.515 5.585 3.080 ;
      RECT 5.750 1.440 6.010 1.600 ;
      RECT 6.310 1.860 6.470 2.120 ;
      RECT 5.110 1.910 6.390 2.070 ;
      RECT 6.650 0.500 6.810 0.760 ;
      RECT 6.650 3.020 6.810 3.280 ;
      RECT 6.650 0.480 6.810 3.300 ;
      RECT 5.880 1.440 6.730 1.600 ;
      RECT 7.020 0.990 7.180 1.250 ;
      RECT 6.995 0.975 7.205 1.265 ;
      RECT 6.995 0.700 7.205 1.990 ;
      RECT 7.390 0.500 7.550 0.760 ;
      RECT 7.390 3.020 7.550 3.280 ;
      RECT 7.390 0.480 7.550 3.300 ;
      RECT 13.110 0.500 13.270 0.760 ;
      RECT 13.110 3.020 13.270 3.280 ;
      RECT 13.110 0.480 13.270 3.300 ;
      RECT 7.730 0.990 7.890 1.250 ;
      RECT 7.730 0.535 8.075 0.745 ;
      RECT 7.730 0.535 7.890 1.120 ;
      RECT 7.785 0.535 8.075 0.745 ;
      RECT 7.730 2.530 7.890 2.790 ;
      RECT 7.730 2.660 7.890 3.275 ;
      RECT 7.730 3.025 8.010 3.235 ;
      RECT 7.785 3.025 8.075 3.235 ;
      RECT 8.975 0.560 9.135 0.820 ;
      RECT 8.975 2.960 9.135 3.220 ;
      RECT 8.950 0.545 9.160 0.835 ;
      RECT 8.950 2.945 9.160 3.235 ;
      RECT 8.950 0.400 9.160 0.835 ;
      RECT 8.950 2.945 9.160 3.380 ;
      RECT 11.525 0.560 11.685 0.820 ;
      RECT 11.525 2.960 11.685 3.220 ;
      RECT 11.500 0.545 11.710 0.835 ;
      RECT 11.500 2.945 11.710 3.235 ;
      RECT 11.500 0.400 11.710 0.835 ;
      RECT 11.500 2.945 11.710 3.380 ;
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
      RECT 13.455 0.975 13.665 1.265 ;
      RECT 13.455 0.700 13.665 2.350 ;
      RECT 13.480 2.530 13.640 2.790 ;
      RECT 13.480 2.660 13.640 3.780 ;
      RECT 12.770 0.990 12.930 1.250 ;
      RECT 12.585 0.535 12.930 0.745 ;
      RECT 12.770 0.535 12.930 1.120 ;
      RECT 12.585 0.535 12.875 0.745 ;
      RECT 12.770 2.530 12.930 2.790 ;
      RECT 12.770 2.660 12.930 3.275 ;
      RECT 12.650 3.025 12.930 3.235 ;
      RECT 12.585 3.025 12.875 3.235 ;
      RECT 13.825 2.985 14.035 3.275 ;
      RECT 8.440 0.540 8.650 0.830 ;
      RECT 12.010 0.540 12.220 0.830 ;
      RECT 14.360 0.500 14.520 1.100 ;
      RECT 14.360 0.000 14.520 1.100 ;
      RECT 14.360 2.580 14.520 3.180 ;
      RECT 14.360 2.580 14.520 3.780 ;
    LAYER Metal2 ;
      RECT 0.530 1.645 0.730 1.935 ;
      RECT 0.530 0.230 0.730 1.790 ;
      RECT 2.060 3.005 2.260 3.295 ;
      RECT 2.060 3.050 2.260 3.550 ;
      RECT 2.525 3.030 2.815 3.230 ;
      RECT 3.760 0.815 3.960 1.105 ;
      RECT 3.760 0.960 3.960 1.120 ;
      RECT 4.640 0.975 4.840 1.265 ;
      RECT 4.640 2.515 4.840 2.805 ;
      RECT 4.640 2.660 4.840 3.130 ;
      RECT 5.380 2.515 5.580 2.805 ;
      RECT 5.380 1.120 5.580 2.660 ;
      RECT 7.000 0.975 7.200 1.265 ;
      RECT 7.000 1.120 7.200 3.130 ;
      RECT 7.785 0.540 8.075 0.740 ;
      RECT 3.760 1.020 6.660 1.220 ;
      RECT 6.460 0.640 6.660 1.120 ;
      RECT 6.460 0.540 8.075 0.740 ;
      RECT 7.785 3.030 8.075 3.230 ;
      RECT 2.570 3.030 8.075 3.230 ;
      RECT 8.955 0.545 9.155 0.835 ;
      RECT 8.955 2.945 9.155 3.235 ;
      RECT 8.955 0.690 9.155 3.090 ;
      RECT 8.955 0.230 9.155 0.690 ;
      RECT 11.505 0.545 11.705 0.835 ;
      RECT 11.505 2.945 11.705 3.235 ;
      RECT 11.505 0.690 11.705 3.090 ;
      RECT 11.505 0.230 11.705 0.690 ;
      RECT 0.530 0.130 9.155 0.330 ;
      RECT 10.230 1.730 10.430 2.020 ;
      RECT 10.230 1.875 10.430 3.550 ;
      RECT 2.060 3.450 14.030 3.650 ;
      RECT 14.595 1.645 14.795 1.935 ;
      RECT 14.595 0.230 14.795 1.790 ;
      RECT 11.505 0.130 14.795 0.330 ;
      RECT 13.460 0.975 13.660 1.265 ;
      RECT 13.460 1.120 13.660 3.130 ;
      RECT 12.585 0.540 12.875 0.740 ;
      RECT 12.585 0.540 14.035 0.740 ;
      RECT 12.585 3.030 12.875 3.230 ;
      RECT 13.785 3.030 14.075 3.230 ;
      RECT 12.585 3.030 14.035 3.230 ;
      RECT 7.440 0.980 8.710 2.790 ;
      RECT 8.445 0.685 8.645 0.980 ;
      RECT 8.445 0.540 8.645 0.830 ;
      RECT 11.950 0.980 13.220 2.790 ;
      RECT 12.015 0.685 12.215 0.980 ;
      RECT 12.015 0.540 12.215 0.830 ;
  END
END jetsam_pufdff_1

END LIBRARY
