# written by jetsam-gen
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO jetsam_prbsfb_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN jetsam_prbsfb_1 0 0 ;
  SIZE 7.680 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.940 1.420 2.865 1.630 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.315 1.810 2.530 2.020 ;
    END
  END B
  PIN SIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.465 1.785 6.675 2.440 ;
    END
  END SIN
  PIN PRBS
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.405 1.015 5.475 1.225 ;
    END
  END PRBS
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.340 0.480 7.500 3.300 ;
        RECT 7.290 1.835 7.500 3.300 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 7.680 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 7.680 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.180 2.680 0.340 3.280 ;
      RECT 1.315 0.560 1.475 0.820 ;
      RECT 1.315 2.680 1.475 3.280 ;
      RECT 1.290 0.975 1.500 1.265 ;
      RECT 1.315 0.560 1.475 1.120 ;
      RECT 1.685 0.990 1.845 1.250 ;
      RECT 1.940 2.680 2.100 3.280 ;
      RECT 1.915 2.295 2.125 2.585 ;
      RECT 1.940 2.440 2.100 3.280 ;
      RECT 0.260 2.225 1.395 2.385 ;
      RECT 0.180 2.225 0.340 3.280 ;
      RECT 1.315 2.225 1.475 3.280 ;
      RECT 2.960 0.560 3.120 0.820 ;
      RECT 2.960 0.560 3.120 1.200 ;
      RECT 3.555 2.680 3.715 3.280 ;
      RECT 3.555 1.040 3.715 3.280 ;
      RECT 1.765 1.040 3.635 1.200 ;
      RECT 4.065 0.500 4.225 0.760 ;
      RECT 4.065 2.960 4.225 3.220 ;
      RECT 4.065 0.480 4.225 3.300 ;
      RECT 4.915 2.310 5.075 2.570 ;
      RECT 4.845 2.290 5.145 2.590 ;
      RECT 5.315 1.780 5.475 2.040 ;
      RECT 5.290 1.765 5.500 2.055 ;
      RECT 4.145 1.830 5.395 1.990 ;
      RECT 5.685 0.560 5.845 0.820 ;
      RECT 5.685 2.680 5.845 3.280 ;
      RECT 5.685 0.480 5.845 3.300 ;
      RECT 6.055 0.990 6.215 1.250 ;
      RECT 6.030 0.975 6.240 1.265 ;
      RECT 6.030 0.835 6.240 1.265 ;
      RECT 5.765 1.445 7.080 1.605 ;
      RECT 7.000 1.395 7.160 1.655 ;
      RECT 4.890 2.295 5.100 2.585 ;
      RECT 0.180 0.560 0.340 0.820 ;
      RECT 0.180 0.000 0.340 0.820 ;
      RECT 0.435 1.785 0.595 2.045 ;
      RECT 0.690 2.680 0.850 3.280 ;
      RECT 0.690 2.680 0.850 3.780 ;
      RECT 0.945 1.395 1.105 1.655 ;
      RECT 1.940 0.560 2.100 0.820 ;
      RECT 1.940 0.000 2.100 0.820 ;
      RECT 2.450 0.560 2.610 0.820 ;
      RECT 2.450 0.000 2.610 0.820 ;
      RECT 2.450 2.680 2.610 3.280 ;
      RECT 2.450 2.680 2.610 3.780 ;
      RECT 2.705 1.395 2.865 1.655 ;
      RECT 3.215 1.785 3.375 2.045 ;
      RECT 3.555 0.560 3.715 0.820 ;
      RECT 3.555 0.000 3.715 0.820 ;
      RECT 1.025 1.445 2.785 1.605 ;
      RECT 0.515 1.835 3.295 1.995 ;
      RECT 4.405 0.990 4.565 1.250 ;
      RECT 4.660 0.500 4.820 0.760 ;
      RECT 4.660 0.000 4.820 0.760 ;
      RECT 4.660 2.960 4.820 3.220 ;
      RECT 4.660 2.960 4.820 3.780 ;
      RECT 5.315 0.990 5.475 1.250 ;
      RECT 6.745 0.560 6.905 0.820 ;
      RECT 6.745 0.000 6.905 0.820 ;
      RECT 6.745 2.680 6.905 3.280 ;
      RECT 6.745 2.680 6.905 3.780 ;
    LAYER Metal2 ;
      RECT 1.295 0.975 1.495 1.265 ;
      RECT 1.920 2.295 2.120 2.585 ;
      RECT 5.295 1.765 5.495 2.055 ;
      RECT 6.035 0.975 6.235 1.265 ;
      RECT 5.295 1.810 6.235 2.010 ;
      RECT 6.035 1.120 6.235 2.010 ;
      RECT 4.895 2.295 5.095 2.585 ;
      RECT 1.295 1.120 1.495 2.540 ;
      RECT 1.295 2.340 5.095 2.540 ;
  END
END jetsam_prbsfb_1

END LIBRARY
