# written by jetsam-gen
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO jetsam_pufdff_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN jetsam_pufdff_1 0 0 ;
  SIZE 18.720 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.290 1.365 4.450 1.975 ;
        RECT 4.170 1.365 4.370 1.895 ;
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
        RECT 18.195 0.480 18.355 3.300 ;
    END
  END Q_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 18.720 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 18.720 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.550 1.660 0.710 1.920 ;
      RECT 0.525 1.645 0.735 1.935 ;
      RECT 0.525 1.630 0.830 1.950 ;
      RECT 2.590 0.500 2.750 1.100 ;
      RECT 2.590 2.580 2.750 3.180 ;
      RECT 2.590 0.480 2.750 3.300 ;
      RECT 2.930 2.070 3.090 2.330 ;
      RECT 3.780 0.500 3.940 1.100 ;
      RECT 3.780 2.580 3.940 3.180 ;
      RECT 3.780 0.480 3.940 3.300 ;
      RECT 3.010 2.120 3.860 2.280 ;
      RECT 2.565 0.910 2.775 1.200 ;
      RECT 2.565 2.960 2.775 3.250 ;
      RECT 3.780 2.140 3.990 2.430 ;
      RECT 4.660 0.990 4.820 1.250 ;
      RECT 4.635 2.140 4.845 2.430 ;
      RECT 4.635 0.700 4.845 2.430 ;
      RECT 5.400 0.990 5.560 1.250 ;
      RECT 5.375 0.910 5.585 1.200 ;
      RECT 5.375 0.700 5.585 1.120 ;
      RECT 5.030 0.560 5.190 0.820 ;
      RECT 5.030 2.960 5.190 3.220 ;
      RECT 5.030 0.480 5.190 3.300 ;
      RECT 5.400 2.530 5.560 2.790 ;
      RECT 5.370 2.180 5.660 2.390 ;
      RECT 5.400 2.285 5.560 3.080 ;
      RECT 5.750 1.820 6.010 1.980 ;
      RECT 6.310 1.380 6.470 1.640 ;
      RECT 5.110 1.430 6.390 1.590 ;
      RECT 6.680 0.500 6.840 0.760 ;
      RECT 6.680 3.020 6.840 3.280 ;
      RECT 6.680 0.480 6.840 3.300 ;
      RECT 5.880 1.820 6.760 1.980 ;
      RECT 7.050 0.990 7.210 1.250 ;
      RECT 7.050 0.700 7.210 1.250 ;
      RECT 7.025 0.910 7.235 1.200 ;
      RECT 7.050 2.530 7.210 2.790 ;
      RECT 7.050 1.430 7.210 3.380 ;
      RECT 7.025 1.730 7.235 2.020 ;
      RECT 7.420 0.500 7.580 0.760 ;
      RECT 7.420 3.020 7.580 3.280 ;
      RECT 7.420 0.480 7.580 3.300 ;
      RECT 7.760 0.990 7.920 1.250 ;
      RECT 7.760 0.480 7.920 1.250 ;
      RECT 7.760 2.530 7.920 2.790 ;
      RECT 7.760 2.660 7.920 2.830 ;
      RECT 7.760 2.590 8.050 2.800 ;
      RECT 7.905 2.590 8.130 2.800 ;
      RECT 1.400 0.560 1.560 0.820 ;
      RECT 1.740 1.250 1.900 1.510 ;
      RECT 2.080 2.580 2.240 3.180 ;
      RECT 1.400 0.560 1.560 1.870 ;
      RECT 1.400 1.710 2.240 1.870 ;
      RECT 2.080 1.710 2.240 2.660 ;
      RECT 2.055 2.550 2.265 2.840 ;
      RECT 1.820 1.300 2.670 1.460 ;
      RECT 2.565 1.055 2.670 1.460 ;
      RECT 6.655 1.320 6.865 1.610 ;
      RECT 15.335 1.320 15.545 1.610 ;
      RECT 14.620 0.500 14.780 0.760 ;
      RECT 14.620 3.020 14.780 3.280 ;
      RECT 14.620 0.480 14.780 3.300 ;
      RECT 9.005 0.560 9.165 0.820 ;
      RECT 9.005 2.960 9.165 3.220 ;
      RECT 9.745 0.560 9.905 0.820 ;
      RECT 9.325 0.610 9.585 0.770 ;
      RECT 9.325 3.010 9.585 3.170 ;
      RECT 9.085 0.610 9.825 0.770 ;
      RECT 9.085 3.010 9.455 3.170 ;
      RECT 8.980 0.500 9.190 0.790 ;
      RECT 8.980 0.400 9.190 0.860 ;
      RECT 13.035 0.560 13.195 0.820 ;
      RECT 13.035 2.960 13.195 3.220 ;
      RECT 12.295 0.560 12.455 0.820 ;
      RECT 12.615 0.610 12.875 0.770 ;
      RECT 12.615 3.010 12.875 3.170 ;
      RECT 12.375 0.610 13.115 0.770 ;
      RECT 12.745 3.010 13.115 3.170 ;
      RECT 13.010 0.500 13.220 0.790 ;
      RECT 13.010 0.400 13.220 0.860 ;
      RECT 10.765 0.560 10.925 0.820 ;
      RECT 11.275 0.560 11.435 0.820 ;
      RECT 10.970 1.795 11.230 1.955 ;
      RECT 10.955 1.770 11.245 1.980 ;
      RECT 10.880 1.770 11.320 1.980 ;
      RECT 8.190 1.040 8.450 1.200 ;
      RECT 10.765 0.560 10.925 1.200 ;
      RECT 8.320 1.040 10.845 1.200 ;
      RECT 13.750 1.040 14.010 1.200 ;
      RECT 11.275 0.560 11.435 1.200 ;
      RECT 11.355 1.040 13.880 1.200 ;
      RECT 13.240 1.430 13.500 1.590 ;
      RECT 13.750 1.430 14.010 1.590 ;
      RECT 7.500 1.430 13.880 1.590 ;
      RECT 8.700 2.160 8.960 2.320 ;
      RECT 8.190 2.160 8.450 2.320 ;
      RECT 8.320 2.160 14.700 2.320 ;
      RECT 15.360 0.500 15.520 0.760 ;
      RECT 15.360 3.020 15.520 3.280 ;
      RECT 15.360 0.480 15.520 3.300 ;
      RECT 14.990 0.990 15.150 1.250 ;
      RECT 14.990 0.700 15.150 1.250 ;
      RECT 14.965 0.910 15.175 1.200 ;
      RECT 14.990 2.530 15.150 2.790 ;
      RECT 14.990 1.470 15.150 3.380 ;
      RECT 14.965 1.730 15.175 2.020 ;
      RECT 14.280 0.990 14.440 1.250 ;
      RECT 14.280 0.680 14.440 1.250 ;
      RECT 14.280 2.530 14.440 2.790 ;
      RECT 14.280 2.660 14.440 3.380 ;
      RECT 14.150 2.590 14.440 2.800 ;
      RECT 14.070 2.590 14.295 2.800 ;
      RECT 15.870 0.500 16.030 0.760 ;
      RECT 15.870 3.020 16.030 3.280 ;
      RECT 15.870 0.480 16.030 3.300 ;
      RECT 16.210 1.660 16.370 1.920 ;
      RECT 17.060 0.500 17.220 0.760 ;
      RECT 17.060 3.020 17.220 3.280 ;
      RECT 17.060 0.480 17.220 3.300 ;
      RECT 16.290 1.710 17.140 1.870 ;
      RECT 15.845 0.910 16.055 1.200 ;
      RECT 15.845 2.550 16.055 2.840 ;
      RECT 17.035 1.730 17.245 2.020 ;
      RECT 17.825 1.660 17.985 1.920 ;
      RECT 17.800 1.645 18.010 1.935 ;
      RECT 17.705 1.630 18.010 1.950 ;
      RECT 0.805 0.560 0.965 0.820 ;
      RECT 0.805 0.000 0.965 0.820 ;
      RECT 0.805 2.580 0.965 3.180 ;
      RECT 0.805 2.580 0.965 3.780 ;
      RECT 3.185 0.500 3.345 1.100 ;
      RECT 3.185 0.000 3.345 1.100 ;
      RECT 3.185 2.580 3.345 3.180 ;
      RECT 3.185 2.580 3.345 3.780 ;
      RECT 4.290 0.560 4.450 0.820 ;
      RECT 4.290 2.960 4.450 3.220 ;
      RECT 4.290 0.480 4.450 3.300 ;
      RECT 6.055 0.560 6.215 0.820 ;
      RECT 6.055 0.000 6.215 0.820 ;
      RECT 6.055 2.960 6.215 3.220 ;
      RECT 6.055 2.960 6.215 3.780 ;
      RECT 8.495 0.500 8.655 0.760 ;
      RECT 8.495 0.000 8.655 0.760 ;
      RECT 8.495 3.020 8.655 3.280 ;
      RECT 8.495 3.020 8.655 3.780 ;
      RECT 2.080 0.560 2.240 0.820 ;
      RECT 2.080 0.000 2.240 0.820 ;
      RECT 13.545 0.500 13.705 0.760 ;
      RECT 13.545 0.000 13.705 0.760 ;
      RECT 13.545 3.020 13.705 3.280 ;
      RECT 13.545 3.020 13.705 3.780 ;
      RECT 10.255 0.560 10.415 0.820 ;
      RECT 10.255 0.000 10.415 0.820 ;
      RECT 11.785 0.560 11.945 0.820 ;
      RECT 11.785 0.000 11.945 0.820 ;
      RECT 16.465 0.500 16.625 0.760 ;
      RECT 16.465 0.000 16.625 0.760 ;
      RECT 16.465 3.020 16.625 3.280 ;
      RECT 16.465 3.020 16.625 3.780 ;
      RECT 16.465 0.000 16.625 1.250 ;
      RECT 16.720 0.990 16.880 1.250 ;
      RECT 16.465 0.990 16.800 1.250 ;
      RECT 17.570 0.500 17.730 1.100 ;
      RECT 17.570 0.000 17.730 1.100 ;
      RECT 17.570 2.580 17.730 3.180 ;
      RECT 17.570 2.580 17.730 3.780 ;
    LAYER Metal2 ;
      RECT 0.530 1.645 0.730 1.935 ;
      RECT 0.530 0.545 0.730 1.790 ;
      RECT 2.525 0.955 2.815 1.155 ;
      RECT 2.525 3.005 2.815 3.205 ;
      RECT 3.740 2.185 4.030 2.385 ;
      RECT 4.595 2.185 4.885 2.385 ;
      RECT 5.335 0.955 5.625 1.155 ;
      RECT 5.370 2.185 5.660 2.385 ;
      RECT 6.985 0.955 7.275 1.155 ;
      RECT 6.985 1.775 7.275 1.975 ;
      RECT 7.760 2.595 8.050 2.795 ;
      RECT 2.015 2.595 2.305 2.795 ;
      RECT 2.525 0.955 7.275 1.155 ;
      RECT 2.525 3.005 7.055 3.205 ;
      RECT 6.855 2.595 7.055 3.205 ;
      RECT 6.855 2.595 8.050 2.795 ;
      RECT 3.740 2.185 6.235 2.385 ;
      RECT 6.035 1.775 6.235 2.385 ;
      RECT 6.035 1.775 7.275 1.975 ;
      RECT 2.015 2.595 6.645 2.795 ;
      RECT 6.445 2.185 6.645 2.795 ;
      RECT 6.615 1.365 6.905 1.565 ;
      RECT 15.295 1.365 15.585 1.565 ;
      RECT 6.615 1.365 7.685 1.565 ;
      RECT 7.485 0.955 7.685 1.565 ;
      RECT 7.485 0.955 14.715 1.155 ;
      RECT 14.515 0.955 14.715 1.565 ;
      RECT 14.515 1.365 15.585 1.565 ;
      RECT 8.940 0.545 9.230 0.745 ;
      RECT 12.970 0.545 13.260 0.745 ;
      RECT 0.530 0.545 9.230 0.745 ;
      RECT 12.970 0.545 18.005 0.745 ;
      RECT 10.955 1.775 11.245 1.975 ;
      RECT 6.445 2.185 15.540 2.385 ;
      RECT 7.485 1.775 7.685 2.285 ;
      RECT 7.485 1.775 14.715 1.975 ;
      RECT 14.515 1.775 14.715 2.285 ;
      RECT 7.895 1.365 14.305 1.565 ;
      RECT 11.000 1.365 11.200 2.385 ;
      RECT 14.925 0.955 15.215 1.155 ;
      RECT 14.925 1.775 15.215 1.975 ;
      RECT 14.150 2.595 14.440 2.795 ;
      RECT 15.805 0.955 16.095 1.155 ;
      RECT 15.805 2.595 16.095 2.795 ;
      RECT 16.995 1.775 17.285 1.975 ;
      RECT 14.925 0.955 16.095 1.155 ;
      RECT 14.150 2.595 16.095 2.795 ;
      RECT 14.925 1.775 17.285 1.975 ;
      RECT 17.805 1.645 18.005 1.935 ;
      RECT 17.805 0.545 18.005 1.790 ;
  END
END jetsam_pufdff_1

END LIBRARY
