VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO ardef_sc__pldetbb_1
  CLASS CORE ;
  FOREIGN ardef_sc__pldetbb_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.360 BY 5.440 ;
  SYMMETRY X Y ;
  SITE ardef_sc_dbl ;
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 0.411000 ;
    PORT
      LAYER li1 ;
        RECT 0.425 0.985 0.595 1.065 ;
    END
    PORT
      LAYER met1 ;
        RECT 0.365 1.035 0.655 1.265 ;
    END
    PORT
      LAYER met1 ;
        RECT 0.440 1.265 0.580 1.520 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER li1 ;
        RECT 0.470 4.125 0.640 4.455 ;
    END
  END D
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.159000 ;
    PORT
      LAYER li1 ;
        RECT 5.965 4.025 6.135 4.355 ;
    END
  END RESET_B
  PIN SET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.219000 ;
    PORT
      LAYER li1 ;
        RECT 4.045 4.025 4.215 4.355 ;
    END
  END SET_B
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 7.360 0.000 ;
      LAYER met1 ;
        RECT 0.000 -0.240 7.360 0.240 ;
    END
    PORT
      LAYER li1 ;
        RECT 0.000 5.440 7.360 5.525 ;
      LAYER met1 ;
        RECT 0.000 5.200 7.360 5.680 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 7.550 4.135 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 7.360 2.960 ;
    END
    PORT
      LAYER li1 ;
        RECT 0.000 2.635 7.360 2.805 ;
    END
  END VPWR
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.417600 ;
    PORT
      LAYER li1 ;
        RECT 6.840 2.975 7.010 5.185 ;
    END
  END Q
  OBS
      LAYER li1 ;
        RECT 0.000 5.355 7.360 5.440 ;
        RECT 0.295 4.725 0.465 5.355 ;
        RECT 2.805 5.185 2.975 5.355 ;
        RECT 4.755 5.185 4.925 5.355 ;
        RECT 6.245 5.185 6.415 5.355 ;
        RECT 0.735 4.725 0.980 5.185 ;
        RECT 1.250 4.725 2.035 5.185 ;
        RECT 2.305 4.725 2.495 5.185 ;
        RECT 2.765 4.725 3.010 5.185 ;
        RECT 3.280 4.725 3.570 5.185 ;
        RECT 0.810 3.855 0.980 4.725 ;
        RECT 1.150 4.225 1.320 4.555 ;
        RECT 0.295 2.805 0.465 3.855 ;
        RECT 0.735 2.975 0.980 3.855 ;
        RECT 1.490 3.515 1.915 4.725 ;
        RECT 2.125 3.685 2.295 4.015 ;
        RECT 2.805 3.975 2.975 4.305 ;
        RECT 3.400 3.655 3.570 4.725 ;
        RECT 3.845 4.525 4.015 5.185 ;
        RECT 4.285 4.525 4.475 5.185 ;
        RECT 4.745 4.525 4.935 5.185 ;
        RECT 5.205 4.525 5.375 5.185 ;
        RECT 5.625 4.725 5.935 5.185 ;
        RECT 6.205 4.725 6.450 5.185 ;
        RECT 4.525 4.025 4.695 4.355 ;
        RECT 5.005 4.275 5.175 4.355 ;
        RECT 5.625 4.275 5.795 4.725 ;
        RECT 6.280 4.545 6.450 4.725 ;
        RECT 6.720 4.545 6.840 5.185 ;
        RECT 5.005 4.105 5.795 4.275 ;
        RECT 5.005 4.025 5.175 4.105 ;
        RECT 1.250 3.435 1.915 3.515 ;
        RECT 2.840 3.435 3.010 3.655 ;
        RECT 1.250 2.975 2.035 3.435 ;
        RECT 2.305 2.975 2.495 3.435 ;
        RECT 2.765 2.975 3.010 3.435 ;
        RECT 3.280 2.975 3.570 3.655 ;
        RECT 2.805 2.805 2.975 2.975 ;
        RECT 3.845 2.805 4.015 3.855 ;
        RECT 4.285 2.975 4.475 3.855 ;
        RECT 4.745 2.975 4.935 3.855 ;
        RECT 5.205 2.805 5.375 3.855 ;
        RECT 5.625 3.655 5.795 4.105 ;
        RECT 6.500 4.035 6.670 4.365 ;
        RECT 6.280 3.655 6.450 3.855 ;
        RECT 5.625 2.975 5.935 3.655 ;
        RECT 6.205 2.975 6.450 3.655 ;
        RECT 6.720 2.975 6.840 3.855 ;
        RECT 6.245 2.805 6.415 2.975 ;
        RECT 0.645 2.465 0.815 2.635 ;
        RECT 2.345 2.465 2.515 2.635 ;
        RECT 3.985 2.465 4.155 2.635 ;
        RECT 6.365 2.465 6.535 2.635 ;
        RECT 0.085 1.585 0.365 2.465 ;
        RECT 0.635 1.585 0.825 2.465 ;
        RECT 1.095 1.660 1.445 2.465 ;
        RECT 1.725 1.785 2.035 2.465 ;
        RECT 2.305 1.785 2.550 2.465 ;
        RECT 1.095 1.585 1.465 1.660 ;
        RECT 0.085 0.715 0.255 1.585 ;
        RECT 1.275 1.490 1.465 1.585 ;
        RECT 0.425 1.065 0.595 1.315 ;
        RECT 0.905 0.985 1.075 1.315 ;
        RECT 1.275 0.715 1.445 1.490 ;
        RECT 1.725 1.315 1.895 1.785 ;
        RECT 2.380 1.585 2.550 1.785 ;
        RECT 2.820 1.585 3.110 2.465 ;
        RECT 1.615 0.985 1.895 1.315 ;
        RECT 2.105 0.985 2.275 1.315 ;
        RECT 2.600 0.985 2.770 1.315 ;
        RECT 0.085 0.255 0.365 0.715 ;
        RECT 0.635 0.255 0.825 0.715 ;
        RECT 1.095 0.255 1.445 0.715 ;
        RECT 1.725 0.715 1.895 0.985 ;
        RECT 2.940 0.715 3.110 1.585 ;
        RECT 1.725 0.255 2.035 0.715 ;
        RECT 2.305 0.255 2.550 0.715 ;
        RECT 2.820 0.255 3.110 0.715 ;
        RECT 3.395 1.585 3.705 2.465 ;
        RECT 3.975 1.585 4.165 2.465 ;
        RECT 4.435 1.585 4.745 2.465 ;
        RECT 4.995 1.585 5.165 2.465 ;
        RECT 5.435 1.585 5.625 2.465 ;
        RECT 5.895 1.585 6.085 2.465 ;
        RECT 6.355 1.585 6.545 2.465 ;
        RECT 6.815 1.585 6.985 2.465 ;
        RECT 3.395 0.715 3.565 1.585 ;
        RECT 4.575 1.325 4.745 1.585 ;
        RECT 3.735 0.985 3.905 1.315 ;
        RECT 4.235 0.985 4.405 1.315 ;
        RECT 4.575 1.155 5.405 1.325 ;
        RECT 5.575 1.155 5.905 1.325 ;
        RECT 6.075 1.155 6.405 1.325 ;
        RECT 6.575 1.155 6.905 1.325 ;
        RECT 4.575 0.715 4.745 1.155 ;
        RECT 3.395 0.255 3.705 0.715 ;
        RECT 3.975 0.255 4.165 0.715 ;
        RECT 4.435 0.255 4.745 0.715 ;
        RECT 0.645 0.085 0.815 0.255 ;
        RECT 2.345 0.085 2.515 0.255 ;
        RECT 3.985 0.085 4.155 0.255 ;
        RECT 4.995 0.085 5.165 0.935 ;
        RECT 5.435 0.255 5.625 0.935 ;
        RECT 5.895 0.255 6.085 0.935 ;
        RECT 6.355 0.255 6.545 0.935 ;
        RECT 6.815 0.085 6.985 0.935 ;
        RECT 0.000 0.000 7.360 0.085 ;
      LAYER met1 ;
        RECT 3.785 4.960 4.075 5.005 ;
        RECT 2.820 4.820 4.075 4.960 ;
        RECT 1.090 4.275 1.380 4.505 ;
        RECT 1.165 3.920 1.305 4.275 ;
        RECT 2.820 4.255 2.960 4.820 ;
        RECT 3.785 4.775 4.075 4.820 ;
        RECT 4.235 4.960 4.525 5.005 ;
        RECT 5.145 4.960 5.435 5.005 ;
        RECT 4.235 4.820 5.435 4.960 ;
        RECT 4.235 4.775 4.525 4.820 ;
        RECT 5.145 4.775 5.435 4.820 ;
        RECT 2.745 4.025 3.035 4.255 ;
        RECT 4.450 4.060 4.770 4.320 ;
        RECT 6.470 4.055 6.700 4.345 ;
        RECT 2.065 3.920 2.355 3.965 ;
        RECT 1.165 3.780 2.355 3.920 ;
        RECT 2.065 3.735 2.355 3.780 ;
        RECT 1.545 3.110 1.865 3.370 ;
        RECT 2.820 3.320 2.960 4.025 ;
        RECT 3.340 3.710 3.630 3.755 ;
        RECT 6.515 3.710 6.655 4.055 ;
        RECT 3.340 3.570 6.655 3.710 ;
        RECT 3.340 3.525 3.630 3.570 ;
        RECT 4.235 3.320 4.525 3.365 ;
        RECT 2.820 3.180 4.525 3.320 ;
        RECT 4.235 3.135 4.525 3.180 ;
        RECT 4.935 2.295 5.225 2.340 ;
        RECT 5.845 2.295 6.135 2.340 ;
        RECT 6.755 2.295 7.045 2.340 ;
        RECT 0.830 1.920 1.150 2.180 ;
        RECT 4.935 2.155 7.045 2.295 ;
        RECT 4.935 2.110 5.225 2.155 ;
        RECT 5.845 2.110 6.135 2.155 ;
        RECT 6.755 2.110 7.045 2.155 ;
        RECT 0.350 1.520 0.670 1.780 ;
        RECT 0.920 1.295 1.060 1.920 ;
        RECT 5.385 1.870 5.675 1.915 ;
        RECT 2.615 1.730 5.675 1.870 ;
        RECT 1.220 1.445 1.540 1.705 ;
        RECT 2.615 1.295 2.755 1.730 ;
        RECT 0.875 1.005 1.105 1.295 ;
        RECT 2.075 1.005 2.305 1.295 ;
        RECT 2.570 1.005 2.800 1.295 ;
        RECT 3.660 1.020 3.980 1.280 ;
        RECT 4.205 1.005 4.435 1.295 ;
        RECT 0.135 0.565 0.425 0.610 ;
        RECT 0.920 0.565 1.060 1.005 ;
        RECT 0.135 0.425 1.060 0.565 ;
        RECT 2.120 0.565 2.260 1.005 ;
        RECT 2.880 0.565 3.170 0.610 ;
        RECT 2.120 0.425 3.170 0.565 ;
        RECT 0.135 0.380 0.425 0.425 ;
        RECT 2.880 0.380 3.170 0.425 ;
        RECT 3.335 0.565 3.625 0.610 ;
        RECT 4.250 0.565 4.390 1.005 ;
        RECT 4.730 0.920 4.870 1.730 ;
        RECT 5.385 1.685 5.675 1.730 ;
        RECT 5.580 1.110 5.900 1.370 ;
        RECT 6.080 1.110 6.400 1.370 ;
        RECT 6.625 1.095 6.855 1.385 ;
        RECT 5.845 0.920 6.135 0.965 ;
        RECT 4.730 0.780 6.135 0.920 ;
        RECT 5.845 0.735 6.135 0.780 ;
        RECT 6.670 0.565 6.810 1.095 ;
        RECT 3.335 0.425 6.810 0.565 ;
        RECT 3.335 0.380 3.625 0.425 ;
      LAYER met2 ;
        RECT 4.480 4.030 4.740 4.350 ;
        RECT 1.575 3.310 1.835 3.400 ;
        RECT 4.540 3.310 4.680 4.030 ;
        RECT 1.575 3.170 4.680 3.310 ;
        RECT 1.575 3.080 1.835 3.170 ;
        RECT 0.860 2.120 1.120 2.210 ;
        RECT 0.860 1.980 5.810 2.120 ;
        RECT 0.860 1.890 1.120 1.980 ;
        RECT 0.380 1.490 0.640 1.810 ;
        RECT 1.250 1.645 1.510 1.735 ;
        RECT 1.250 1.505 3.890 1.645 ;
        RECT 0.440 0.830 0.580 1.490 ;
        RECT 1.250 1.415 1.510 1.505 ;
        RECT 3.750 1.310 3.890 1.505 ;
        RECT 5.670 1.400 5.810 1.980 ;
        RECT 3.690 0.990 3.950 1.310 ;
        RECT 5.610 1.080 5.870 1.400 ;
        RECT 6.110 1.080 6.370 1.400 ;
        RECT 6.170 0.830 6.310 1.080 ;
        RECT 0.440 0.690 6.310 0.830 ;
  END
END ardef_sc__pldetbb_1
END LIBRARY

