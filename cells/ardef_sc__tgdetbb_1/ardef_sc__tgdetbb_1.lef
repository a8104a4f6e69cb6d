VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO ardef_sc__tgdetbb_1
  CLASS CORE ;
  FOREIGN ardef_sc__tgdetbb_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.360 BY 5.440 ;
  SYMMETRY X Y ;
  SITE ardef_sc_dbl ;
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 0.402000 ;
    PORT
      LAYER li1 ;
        RECT 6.280 1.075 6.450 1.155 ;
    END
    PORT
      LAYER met1 ;
        RECT 6.220 1.185 6.510 1.415 ;
    END
    PORT
      LAYER met1 ;
        RECT 6.295 1.415 6.435 1.600 ;
    END
    PORT
      LAYER met1 ;
        RECT 1.485 1.600 6.435 1.740 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER li1 ;
        RECT 0.370 1.155 0.540 1.485 ;
    END
  END D
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER li1 ;
        RECT 6.760 1.075 6.930 1.405 ;
    END
  END RESET_B
  PIN SET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.432000 ;
    PORT
      LAYER li1 ;
        RECT 4.350 4.095 4.700 4.265 ;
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
        RECT 0.000 2.635 0.540 2.805 ;
    END
    PORT
      LAYER li1 ;
        RECT 1.050 2.635 3.380 2.805 ;
    END
    PORT
      LAYER li1 ;
        RECT 3.890 2.635 7.360 2.805 ;
    END
  END VPWR
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.417600 ;
    PORT
      LAYER li1 ;
        RECT 7.100 2.975 7.270 5.185 ;
    END
  END Q
  OBS
      LAYER li1 ;
        RECT 0.000 5.355 7.360 5.440 ;
        RECT 2.640 5.185 2.810 5.355 ;
        RECT 5.040 5.185 5.210 5.355 ;
        RECT 6.530 5.185 6.700 5.355 ;
        RECT 0.710 4.725 0.930 5.185 ;
        RECT 1.150 4.725 1.900 5.185 ;
        RECT 2.170 4.725 2.360 5.185 ;
        RECT 2.630 4.725 2.820 5.185 ;
        RECT 3.090 4.725 3.280 5.185 ;
        RECT 3.550 4.725 3.840 5.185 ;
        RECT 0.760 3.855 0.930 4.725 ;
        RECT 1.100 4.225 1.270 4.555 ;
        RECT 0.195 2.805 0.365 3.855 ;
        RECT 0.635 2.975 0.930 3.855 ;
        RECT 1.100 3.685 1.270 4.015 ;
        RECT 1.440 3.515 1.780 4.725 ;
        RECT 1.950 4.225 2.120 4.555 ;
        RECT 1.950 3.685 2.120 4.015 ;
        RECT 2.640 3.955 2.810 4.285 ;
        RECT 3.330 4.225 3.500 4.555 ;
        RECT 3.330 3.685 3.500 4.015 ;
        RECT 3.670 3.515 3.840 4.725 ;
        RECT 1.150 2.975 1.900 3.515 ;
        RECT 2.170 2.975 2.360 3.515 ;
        RECT 2.630 2.975 2.820 3.515 ;
        RECT 3.090 2.975 3.280 3.515 ;
        RECT 3.550 2.975 3.840 3.515 ;
        RECT 4.010 4.525 4.300 5.185 ;
        RECT 4.570 4.525 4.760 5.185 ;
        RECT 5.030 4.525 5.220 5.185 ;
        RECT 5.490 4.525 5.660 5.185 ;
        RECT 6.080 4.545 6.250 5.185 ;
        RECT 6.520 4.545 6.710 5.185 ;
        RECT 6.980 4.545 7.100 5.185 ;
        RECT 4.010 3.835 4.180 4.525 ;
        RECT 4.350 4.265 4.520 4.345 ;
        RECT 4.350 4.015 4.520 4.095 ;
        RECT 5.270 4.015 5.440 4.345 ;
        RECT 5.785 4.285 5.955 4.345 ;
        RECT 6.280 4.285 6.450 4.365 ;
        RECT 5.710 4.115 6.450 4.285 ;
        RECT 5.785 4.015 5.955 4.115 ;
        RECT 6.280 4.035 6.450 4.115 ;
        RECT 6.760 4.035 6.930 4.365 ;
        RECT 4.010 2.975 4.300 3.835 ;
        RECT 4.570 2.975 4.760 3.835 ;
        RECT 5.030 2.975 5.220 3.835 ;
        RECT 5.490 2.975 5.660 3.835 ;
        RECT 6.080 2.975 6.250 3.855 ;
        RECT 6.520 2.975 6.710 3.855 ;
        RECT 6.980 2.975 7.100 3.855 ;
        RECT 0.710 2.465 0.880 2.975 ;
        RECT 2.640 2.805 2.810 2.975 ;
        RECT 2.640 2.465 2.810 2.635 ;
        RECT 3.550 2.465 3.720 2.975 ;
        RECT 4.580 2.805 4.750 2.975 ;
        RECT 6.530 2.805 6.700 2.975 ;
        RECT 4.580 2.465 4.750 2.635 ;
        RECT 6.530 2.465 6.700 2.635 ;
        RECT 0.710 1.925 0.930 2.465 ;
        RECT 1.150 1.925 1.900 2.465 ;
        RECT 2.170 1.925 2.360 2.465 ;
        RECT 2.630 1.925 2.820 2.465 ;
        RECT 3.090 1.925 3.280 2.465 ;
        RECT 3.550 1.925 3.840 2.465 ;
        RECT 0.760 0.715 0.930 1.925 ;
        RECT 1.100 1.425 1.270 1.755 ;
        RECT 1.100 0.885 1.270 1.215 ;
        RECT 1.440 0.715 1.780 1.925 ;
        RECT 1.950 1.425 2.120 1.755 ;
        RECT 1.950 0.885 2.120 1.215 ;
        RECT 2.640 1.155 2.810 1.485 ;
        RECT 3.330 1.425 3.500 1.755 ;
        RECT 3.330 0.885 3.500 1.215 ;
        RECT 3.670 0.715 3.840 1.925 ;
        RECT 0.195 0.085 0.365 0.715 ;
        RECT 0.635 0.255 0.930 0.715 ;
        RECT 1.150 0.255 1.900 0.715 ;
        RECT 2.170 0.255 2.360 0.715 ;
        RECT 2.630 0.255 2.820 0.715 ;
        RECT 3.090 0.255 3.280 0.715 ;
        RECT 3.550 0.255 3.840 0.715 ;
        RECT 4.010 1.605 4.300 2.465 ;
        RECT 4.570 1.605 4.760 2.465 ;
        RECT 5.030 1.605 5.220 2.465 ;
        RECT 5.490 1.605 5.660 2.465 ;
        RECT 4.010 0.915 4.180 1.605 ;
        RECT 5.940 1.585 6.250 2.465 ;
        RECT 6.520 1.585 6.710 2.465 ;
        RECT 6.980 1.585 7.270 2.465 ;
        RECT 5.940 1.425 6.110 1.585 ;
        RECT 4.810 1.095 4.980 1.425 ;
        RECT 5.290 1.095 5.460 1.425 ;
        RECT 5.785 1.095 6.110 1.425 ;
        RECT 6.280 1.155 6.450 1.405 ;
        RECT 4.010 0.255 4.300 0.915 ;
        RECT 4.570 0.255 4.760 0.915 ;
        RECT 5.030 0.255 5.220 0.915 ;
        RECT 5.490 0.255 5.660 0.915 ;
        RECT 5.940 0.715 6.110 1.095 ;
        RECT 7.100 0.715 7.270 1.585 ;
        RECT 5.940 0.255 6.250 0.715 ;
        RECT 6.520 0.255 6.710 0.715 ;
        RECT 6.980 0.255 7.270 0.715 ;
        RECT 2.640 0.085 2.810 0.255 ;
        RECT 5.040 0.085 5.210 0.255 ;
        RECT 6.530 0.085 6.700 0.255 ;
        RECT 0.000 0.000 7.360 0.085 ;
      LAYER met1 ;
        RECT 3.490 5.015 3.780 5.060 ;
        RECT 4.520 5.015 4.810 5.060 ;
        RECT 5.430 5.015 5.720 5.060 ;
        RECT 3.490 4.970 3.870 5.015 ;
        RECT 3.490 4.830 3.960 4.970 ;
        RECT 4.520 4.875 5.720 5.015 ;
        RECT 4.520 4.830 4.810 4.875 ;
        RECT 5.430 4.830 5.720 4.875 ;
        RECT 6.020 4.830 6.310 5.060 ;
        RECT 3.640 4.710 3.960 4.830 ;
        RECT 6.050 4.690 6.280 4.830 ;
        RECT 1.765 4.585 2.085 4.600 ;
        RECT 1.040 4.540 1.330 4.585 ;
        RECT 1.765 4.540 2.180 4.585 ;
        RECT 3.270 4.540 3.560 4.585 ;
        RECT 4.115 4.550 6.280 4.690 ;
        RECT 4.115 4.540 4.255 4.550 ;
        RECT 1.040 4.400 1.625 4.540 ;
        RECT 1.040 4.355 1.330 4.400 ;
        RECT 1.025 3.640 1.345 3.900 ;
        RECT 1.485 3.840 1.625 4.400 ;
        RECT 1.765 4.400 4.255 4.540 ;
        RECT 1.765 4.355 2.180 4.400 ;
        RECT 3.270 4.355 3.560 4.400 ;
        RECT 1.765 4.340 2.085 4.355 ;
        RECT 5.210 4.250 5.500 4.255 ;
        RECT 2.580 4.190 2.870 4.235 ;
        RECT 3.950 4.190 4.240 4.235 ;
        RECT 2.580 4.050 4.240 4.190 ;
        RECT 2.580 4.005 2.870 4.050 ;
        RECT 3.950 4.005 4.240 4.050 ;
        RECT 5.195 3.990 5.515 4.250 ;
        RECT 5.680 4.055 5.910 4.345 ;
        RECT 1.890 3.840 2.180 3.885 ;
        RECT 3.270 3.840 3.560 3.885 ;
        RECT 5.725 3.840 5.865 4.055 ;
        RECT 1.485 3.700 5.865 3.840 ;
        RECT 1.890 3.655 2.180 3.700 ;
        RECT 3.270 3.655 3.560 3.700 ;
        RECT 1.450 3.110 1.770 3.370 ;
        RECT 6.050 3.330 6.280 4.550 ;
        RECT 6.700 4.250 6.990 4.255 ;
        RECT 6.685 3.990 7.005 4.250 ;
        RECT 4.070 3.285 4.360 3.330 ;
        RECT 5.430 3.285 5.720 3.330 ;
        RECT 4.070 3.145 5.720 3.285 ;
        RECT 1.465 3.100 1.755 3.110 ;
        RECT 4.070 3.100 4.360 3.145 ;
        RECT 5.430 3.100 5.720 3.145 ;
        RECT 6.020 3.100 6.310 3.330 ;
        RECT 1.465 2.330 1.755 2.340 ;
        RECT 1.450 2.070 1.770 2.330 ;
        RECT 4.070 2.295 4.360 2.340 ;
        RECT 5.430 2.295 5.720 2.340 ;
        RECT 4.070 2.155 5.720 2.295 ;
        RECT 4.070 2.110 4.360 2.155 ;
        RECT 5.430 2.110 5.720 2.155 ;
        RECT 1.025 1.540 1.345 1.800 ;
        RECT 1.890 1.740 2.180 1.785 ;
        RECT 3.270 1.740 3.560 1.785 ;
        RECT 1.040 1.040 1.330 1.085 ;
        RECT 1.485 1.040 1.625 1.600 ;
        RECT 1.890 1.555 2.180 1.600 ;
        RECT 3.270 1.555 3.560 1.600 ;
        RECT 2.580 1.390 2.870 1.435 ;
        RECT 3.950 1.390 4.240 1.435 ;
        RECT 2.580 1.250 4.240 1.390 ;
        RECT 2.580 1.205 2.870 1.250 ;
        RECT 3.950 1.205 4.240 1.250 ;
        RECT 4.735 1.190 5.055 1.450 ;
        RECT 5.215 1.190 5.535 1.450 ;
        RECT 4.750 1.185 5.040 1.190 ;
        RECT 5.230 1.185 5.520 1.190 ;
        RECT 1.040 0.900 1.625 1.040 ;
        RECT 1.765 1.085 2.085 1.100 ;
        RECT 1.765 1.040 2.180 1.085 ;
        RECT 3.270 1.040 3.560 1.085 ;
        RECT 1.765 0.900 4.255 1.040 ;
        RECT 1.040 0.855 1.330 0.900 ;
        RECT 1.765 0.855 2.180 0.900 ;
        RECT 3.270 0.855 3.560 0.900 ;
        RECT 4.115 0.890 4.255 0.900 ;
        RECT 5.880 0.890 6.170 1.015 ;
        RECT 1.765 0.840 2.085 0.855 ;
        RECT 4.115 0.785 6.170 0.890 ;
        RECT 4.115 0.750 6.095 0.785 ;
        RECT 4.520 0.565 4.810 0.610 ;
        RECT 5.430 0.565 5.720 0.610 ;
        RECT 4.520 0.425 5.720 0.565 ;
        RECT 6.905 0.470 7.225 0.730 ;
        RECT 4.520 0.380 4.810 0.425 ;
        RECT 5.430 0.380 5.720 0.425 ;
        RECT 6.920 0.380 7.210 0.470 ;
      LAYER met2 ;
        RECT 3.670 4.910 3.930 5.000 ;
        RECT 3.670 4.770 6.915 4.910 ;
        RECT 3.670 4.680 3.930 4.770 ;
        RECT 1.795 4.310 2.055 4.630 ;
        RECT 1.055 3.840 1.315 3.930 ;
        RECT 1.855 3.840 1.995 4.310 ;
        RECT 6.775 4.280 6.915 4.770 ;
        RECT 5.225 3.960 5.485 4.280 ;
        RECT 6.715 3.960 6.975 4.280 ;
        RECT 1.055 3.700 1.995 3.840 ;
        RECT 1.055 3.610 1.315 3.700 ;
        RECT 1.480 3.310 1.740 3.400 ;
        RECT 5.285 3.310 5.425 3.960 ;
        RECT 1.480 3.170 5.425 3.310 ;
        RECT 1.480 3.080 1.740 3.170 ;
        RECT 1.480 2.270 1.740 2.360 ;
        RECT 1.480 2.130 5.445 2.270 ;
        RECT 1.480 2.040 1.740 2.130 ;
        RECT 1.055 1.740 1.315 1.830 ;
        RECT 1.055 1.600 1.995 1.740 ;
        RECT 1.055 1.510 1.315 1.600 ;
        RECT 1.855 1.130 1.995 1.600 ;
        RECT 5.305 1.480 5.445 2.130 ;
        RECT 4.765 1.160 5.025 1.480 ;
        RECT 5.245 1.160 5.505 1.480 ;
        RECT 1.795 0.810 2.055 1.130 ;
        RECT 4.825 0.670 4.965 1.160 ;
        RECT 6.935 0.670 7.195 0.760 ;
        RECT 4.825 0.530 7.195 0.670 ;
        RECT 6.935 0.440 7.195 0.530 ;
  END
END ardef_sc__tgdetbb_1
END LIBRARY

