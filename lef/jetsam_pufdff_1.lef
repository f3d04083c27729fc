# written by jetsam-gen
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO jetsam_pufdff_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN jetsam_pufdff_1 0 0 ;
  SIZE 22.560 BY 3.780 ;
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
        RECT 22.055 0.480 22.215 3.300 ;
    END
  END Q_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 22.560 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 22.560 0.220 ;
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
      RECT 19.195 1.320 19.405 1.610 ;
      RECT 18.480 0.500 18.640 0.760 ;
      RECT 18.480 3.020 18.640 3.280 ;
      RECT 18.480 0.480 18.640 3.300 ;
      RECT 9.005 0.560 9.165 0.820 ;
      RECT 9.005 2.960 9.165 3.220 ;
      RECT 9.745 0.560 9.905 0.820 ;
      RECT 9.325 0.610 9.585 0.770 ;
      RECT 9.325 3.010 9.585 3.170 ;
      RECT 9.085 0.610 9.825 0.770 ;
      RECT 9.085 3.010 9.455 3.170 ;
      RECT 8.980 0.500 9.190 0.790 ;
      RECT 8.980 0.400 9.190 0.860 ;
      RECT 16.895 0.560 17.055 0.820 ;
      RECT 16.895 2.960 17.055 3.220 ;
      RECT 16.155 0.560 16.315 0.820 ;
      RECT 16.475 0.610 16.735 0.770 ;
      RECT 16.475 3.010 16.735 3.170 ;
      RECT 16.235 0.610 16.975 0.770 ;
      RECT 16.605 3.010 16.975 3.170 ;
      RECT 16.870 0.500 17.080 0.790 ;
      RECT 16.870 0.400 17.080 0.860 ;
      RECT 12.695 0.560 12.855 0.820 ;
      RECT 13.205 0.560 13.365 0.820 ;
      RECT 12.900 1.795 13.160 1.955 ;
      RECT 12.885 1.770 13.175 1.980 ;
      RECT 12.810 1.770 13.250 1.980 ;
      RECT 8.190 1.040 8.450 1.200 ;
      RECT 12.695 0.560 12.855 1.200 ;
      RECT 8.320 1.040 12.775 1.200 ;
      RECT 17.610 1.040 17.870 1.200 ;
      RECT 13.205 0.560 13.365 1.200 ;
      RECT 13.285 1.040 17.740 1.200 ;
      RECT 17.100 1.430 17.360 1.590 ;
      RECT 17.610 1.430 17.870 1.590 ;
      RECT 7.500 1.430 17.740 1.590 ;
      RECT 8.700 2.160 8.960 2.320 ;
      RECT 8.190 2.160 8.450 2.320 ;
      RECT 8.320 2.160 18.560 2.320 ;
      RECT 19.220 0.500 19.380 0.760 ;
      RECT 19.220 3.020 19.380 3.280 ;
      RECT 19.220 0.480 19.380 3.300 ;
      RECT 18.850 0.990 19.010 1.250 ;
      RECT 18.850 0.700 19.010 1.250 ;
      RECT 18.825 0.910 19.035 1.200 ;
      RECT 18.850 2.530 19.010 2.790 ;
      RECT 18.850 1.470 19.010 3.380 ;
      RECT 18.825 1.730 19.035 2.020 ;
      RECT 18.140 0.990 18.300 1.250 ;
      RECT 18.140 0.680 18.300 1.250 ;
      RECT 18.140 2.530 18.300 2.790 ;
      RECT 18.140 2.660 18.300 3.380 ;
      RECT 18.010 2.590 18.300 2.800 ;
      RECT 17.930 2.590 18.155 2.800 ;
      RECT 19.730 0.500 19.890 0.760 ;
      RECT 19.730 3.020 19.890 3.280 ;
      RECT 19.730 0.480 19.890 3.300 ;
      RECT 20.070 1.660 20.230 1.920 ;
      RECT 20.920 0.500 21.080 0.760 ;
      RECT 20.920 3.020 21.080 3.280 ;
      RECT 20.920 0.480 21.080 3.300 ;
      RECT 20.150 1.710 21.000 1.870 ;
      RECT 19.705 0.910 19.915 1.200 ;
      RECT 19.705 2.550 19.915 2.840 ;
      RECT 20.895 1.730 21.105 2.020 ;
      RECT 21.685 1.660 21.845 1.920 ;
      RECT 21.660 1.645 21.870 1.935 ;
      RECT 21.565 1.630 21.870 1.950 ;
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
      RECT 17.405 0.500 17.565 0.760 ;
      RECT 17.405 0.000 17.565 0.760 ;
      RECT 17.405 3.020 17.565 3.280 ;
      RECT 17.405 3.020 17.565 3.780 ;
      RECT 10.255 0.560 10.415 0.820 ;
      RECT 10.255 0.000 10.415 0.820 ;
      RECT 15.645 0.560 15.805 0.820 ;
      RECT 15.645 0.000 15.805 0.820 ;
      RECT 20.325 0.500 20.485 0.760 ;
      RECT 20.325 0.000 20.485 0.760 ;
      RECT 20.325 3.020 20.485 3.280 ;
      RECT 20.325 3.020 20.485 3.780 ;
      RECT 20.325 0.000 20.485 1.250 ;
      RECT 20.580 0.990 20.740 1.250 ;
      RECT 20.325 0.990 20.660 1.250 ;
      RECT 21.430 0.500 21.590 1.100 ;
      RECT 21.430 0.000 21.590 1.100 ;
      RECT 21.430 2.580 21.590 3.180 ;
      RECT 21.430 2.580 21.590 3.780 ;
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
      RECT 19.155 1.365 19.445 1.565 ;
      RECT 6.615 1.365 7.685 1.565 ;
      RECT 7.485 0.955 7.685 1.565 ;
      RECT 7.485 0.955 18.575 1.155 ;
      RECT 18.375 0.955 18.575 1.565 ;
      RECT 18.375 1.365 19.445 1.565 ;
      RECT 8.940 0.545 9.230 0.745 ;
      RECT 16.830 0.545 17.120 0.745 ;
      RECT 0.530 0.545 9.230 0.745 ;
      RECT 16.830 0.545 21.865 0.745 ;
      RECT 12.885 1.775 13.175 1.975 ;
      RECT 6.445 2.185 19.400 2.385 ;
      RECT 7.485 1.775 7.685 2.285 ;
      RECT 7.485 1.775 18.575 1.975 ;
      RECT 18.375 1.775 18.575 2.285 ;
      RECT 7.895 1.365 18.165 1.565 ;
      RECT 12.930 1.365 13.130 2.385 ;
      RECT 18.785 0.955 19.075 1.155 ;
      RECT 18.785 1.775 19.075 1.975 ;
      RECT 18.010 2.595 18.300 2.795 ;
      RECT 19.665 0.955 19.955 1.155 ;
      RECT 19.665 2.595 19.955 2.795 ;
      RECT 20.855 1.775 21.145 1.975 ;
      RECT 18.785 0.955 19.955 1.155 ;
      RECT 18.010 2.595 19.955 2.795 ;
      RECT 18.785 1.775 21.145 1.975 ;
      RECT 21.665 1.645 21.865 1.935 ;
      RECT 21.665 0.545 21.865 1.790 ;
  END
END jetsam_pufdff_1

END LIBRARY
