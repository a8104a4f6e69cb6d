VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO ardef_sc__tgdetbb2_1
  CLASS CORE ;
  FOREIGN ardef_sc__tgdetbb2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 14.260 BY 5.440 ;
  SYMMETRY X Y ;
  SITE ardef_sc_dbl ;
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 0.645000 ;
    PORT
      LAYER li1 ;
        RECT 6.835 0.985 7.005 1.065 ;
    END
    PORT
      LAYER met1 ;
        RECT 6.775 1.095 7.065 1.325 ;
    END
    PORT
      LAYER met1 ;
        RECT 6.850 1.325 6.990 1.740 ;
    END
  END CLK
  PIN D0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER li1 ;
        RECT 0.370 1.155 0.540 1.485 ;
    END
  END D0
  PIN D1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER li1 ;
        RECT 13.720 1.155 13.890 1.485 ;
    END
  END D1
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER li1 ;
        RECT 6.295 1.035 6.465 1.365 ;
    END
  END RESET_B
  PIN SET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.864000 ;
    PORT
      LAYER li1 ;
        RECT 4.350 4.095 4.700 4.265 ;
    END
    PORT
      LAYER met1 ;
        RECT 7.500 3.200 8.060 3.460 ;
    END
  END SET_B
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 14.260 0.000 ;
      LAYER met1 ;
        RECT 0.000 -0.240 14.260 0.240 ;
    END
    PORT
      LAYER li1 ;
        RECT 0.000 5.440 14.260 5.525 ;
      LAYER met1 ;
        RECT 0.000 5.200 14.260 5.680 ;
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
        RECT -0.190 1.305 14.450 4.135 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 14.260 2.960 ;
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
        RECT 3.890 2.635 10.370 2.805 ;
    END
    PORT
      LAYER li1 ;
        RECT 10.880 2.635 13.210 2.805 ;
    END
    PORT
      LAYER li1 ;
        RECT 13.720 2.635 14.260 2.805 ;
    END
  END VPWR
  PIN Q0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.417600 ;
    PORT
      LAYER li1 ;
        RECT 5.965 2.975 6.135 5.185 ;
    END
  END Q0
  PIN Q1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.417600 ;
    PORT
      LAYER li1 ;
        RECT 7.125 2.975 7.295 5.185 ;
    END
  END Q1
  OBS
      LAYER li1 ;
        RECT 0.000 5.355 14.260 5.440 ;
        RECT 2.640 5.185 2.810 5.355 ;
        RECT 5.040 5.185 5.210 5.355 ;
        RECT 6.545 5.185 6.715 5.355 ;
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
        RECT 6.135 4.545 6.265 5.185 ;
        RECT 6.535 4.545 6.725 5.185 ;
        RECT 6.995 4.545 7.125 5.185 ;
        RECT 7.555 4.545 7.725 5.355 ;
        RECT 9.050 5.185 9.220 5.355 ;
        RECT 11.450 5.185 11.620 5.355 ;
        RECT 7.995 4.545 8.285 5.185 ;
        RECT 4.010 3.835 4.180 4.525 ;
        RECT 4.350 4.265 4.520 4.345 ;
        RECT 4.700 4.095 5.070 4.265 ;
        RECT 5.270 4.225 5.440 4.345 ;
        RECT 4.350 4.015 4.520 4.095 ;
        RECT 5.270 4.055 5.540 4.225 ;
        RECT 5.270 4.015 5.440 4.055 ;
        RECT 6.305 4.035 6.475 4.365 ;
        RECT 6.785 4.035 6.955 4.365 ;
        RECT 7.775 4.045 7.945 4.375 ;
        RECT 8.115 3.875 8.285 4.545 ;
        RECT 8.600 4.525 8.770 5.185 ;
        RECT 9.040 4.525 9.230 5.185 ;
        RECT 9.500 4.525 9.690 5.185 ;
        RECT 9.960 4.525 10.250 5.185 ;
        RECT 8.820 4.225 8.990 4.345 ;
        RECT 9.740 4.265 9.910 4.345 ;
        RECT 8.720 4.055 8.990 4.225 ;
        RECT 9.190 4.095 9.910 4.265 ;
        RECT 8.820 4.015 8.990 4.055 ;
        RECT 9.740 4.015 9.910 4.095 ;
        RECT 4.010 2.975 4.300 3.835 ;
        RECT 4.570 2.975 4.760 3.835 ;
        RECT 5.030 2.975 5.220 3.835 ;
        RECT 5.490 2.975 5.660 3.835 ;
        RECT 6.135 2.975 6.265 3.855 ;
        RECT 6.535 2.975 6.725 3.855 ;
        RECT 6.995 2.975 7.125 3.855 ;
        RECT 0.710 2.465 0.880 2.975 ;
        RECT 2.640 2.805 2.810 2.975 ;
        RECT 2.640 2.465 2.810 2.635 ;
        RECT 3.550 2.465 3.720 2.975 ;
        RECT 4.580 2.805 4.750 2.975 ;
        RECT 6.545 2.805 6.715 2.975 ;
        RECT 7.555 2.805 7.725 3.875 ;
        RECT 7.995 2.975 8.285 3.875 ;
        RECT 10.080 3.835 10.250 4.525 ;
        RECT 8.600 2.975 8.770 3.835 ;
        RECT 9.040 2.975 9.230 3.835 ;
        RECT 9.500 2.975 9.690 3.835 ;
        RECT 9.960 2.975 10.250 3.835 ;
        RECT 10.420 4.725 10.710 5.185 ;
        RECT 10.980 4.725 11.170 5.185 ;
        RECT 11.440 4.725 11.630 5.185 ;
        RECT 11.900 4.725 12.090 5.185 ;
        RECT 12.360 4.725 13.110 5.185 ;
        RECT 13.330 4.725 13.550 5.185 ;
        RECT 10.420 3.515 10.590 4.725 ;
        RECT 10.760 4.225 10.930 4.555 ;
        RECT 10.760 3.685 10.930 4.015 ;
        RECT 11.450 3.955 11.620 4.285 ;
        RECT 12.140 4.225 12.310 4.555 ;
        RECT 12.140 3.685 12.310 4.015 ;
        RECT 12.480 3.515 12.820 4.725 ;
        RECT 12.990 4.225 13.160 4.555 ;
        RECT 12.990 3.685 13.160 4.015 ;
        RECT 13.330 3.855 13.500 4.725 ;
        RECT 10.420 2.975 10.710 3.515 ;
        RECT 10.980 2.975 11.170 3.515 ;
        RECT 11.440 2.975 11.630 3.515 ;
        RECT 11.900 2.975 12.090 3.515 ;
        RECT 12.360 2.975 13.110 3.515 ;
        RECT 13.330 2.975 13.625 3.855 ;
        RECT 9.510 2.805 9.680 2.975 ;
        RECT 4.580 2.465 4.750 2.635 ;
        RECT 6.575 2.465 6.745 2.635 ;
        RECT 9.510 2.465 9.680 2.635 ;
        RECT 10.540 2.465 10.710 2.975 ;
        RECT 11.450 2.805 11.620 2.975 ;
        RECT 11.450 2.465 11.620 2.635 ;
        RECT 13.380 2.465 13.550 2.975 ;
        RECT 13.895 2.805 14.065 3.855 ;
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
        RECT 5.955 1.585 6.265 2.465 ;
        RECT 6.535 1.585 6.785 2.465 ;
        RECT 4.810 1.095 4.980 1.425 ;
        RECT 5.290 1.095 5.460 1.425 ;
        RECT 4.010 0.255 4.300 0.915 ;
        RECT 4.570 0.255 4.760 0.915 ;
        RECT 5.030 0.255 5.220 0.915 ;
        RECT 5.490 0.255 5.660 0.915 ;
        RECT 5.955 0.715 6.125 1.585 ;
        RECT 6.615 1.485 6.785 1.585 ;
        RECT 7.055 1.485 7.345 2.465 ;
        RECT 8.600 1.605 8.770 2.465 ;
        RECT 9.040 1.605 9.230 2.465 ;
        RECT 9.500 1.605 9.690 2.465 ;
        RECT 9.960 1.605 10.250 2.465 ;
        RECT 7.175 1.325 7.345 1.485 ;
        RECT 7.775 1.325 7.945 1.405 ;
        RECT 6.835 1.065 7.005 1.315 ;
        RECT 7.175 1.155 7.945 1.325 ;
        RECT 7.175 0.815 7.345 1.155 ;
        RECT 7.775 1.075 7.945 1.155 ;
        RECT 8.800 1.095 8.970 1.425 ;
        RECT 9.280 1.095 9.450 1.425 ;
        RECT 10.080 0.915 10.250 1.605 ;
        RECT 6.615 0.715 6.785 0.815 ;
        RECT 5.955 0.255 6.265 0.715 ;
        RECT 6.535 0.255 6.785 0.715 ;
        RECT 7.055 0.255 7.345 0.815 ;
        RECT 8.600 0.255 8.770 0.915 ;
        RECT 9.040 0.255 9.230 0.915 ;
        RECT 9.500 0.255 9.690 0.915 ;
        RECT 9.960 0.255 10.250 0.915 ;
        RECT 10.420 1.925 10.710 2.465 ;
        RECT 10.980 1.925 11.170 2.465 ;
        RECT 11.440 1.925 11.630 2.465 ;
        RECT 11.900 1.925 12.090 2.465 ;
        RECT 12.360 1.925 13.110 2.465 ;
        RECT 13.330 1.925 13.550 2.465 ;
        RECT 10.420 0.715 10.590 1.925 ;
        RECT 10.760 1.425 10.930 1.755 ;
        RECT 10.760 0.885 10.930 1.215 ;
        RECT 11.450 1.155 11.620 1.485 ;
        RECT 12.140 1.425 12.310 1.755 ;
        RECT 12.140 0.885 12.310 1.215 ;
        RECT 12.480 0.715 12.820 1.925 ;
        RECT 12.990 1.425 13.160 1.755 ;
        RECT 12.990 0.885 13.160 1.215 ;
        RECT 13.330 0.715 13.500 1.925 ;
        RECT 10.420 0.255 10.710 0.715 ;
        RECT 10.980 0.255 11.170 0.715 ;
        RECT 11.440 0.255 11.630 0.715 ;
        RECT 11.900 0.255 12.090 0.715 ;
        RECT 12.360 0.255 13.110 0.715 ;
        RECT 13.330 0.255 13.625 0.715 ;
        RECT 2.640 0.085 2.810 0.255 ;
        RECT 5.040 0.085 5.210 0.255 ;
        RECT 6.575 0.085 6.745 0.255 ;
        RECT 9.050 0.085 9.220 0.255 ;
        RECT 11.450 0.085 11.620 0.255 ;
        RECT 13.895 0.085 14.065 0.715 ;
        RECT 0.000 0.000 14.260 0.085 ;
      LAYER met1 ;
        RECT 3.490 5.015 3.780 5.060 ;
        RECT 4.520 5.015 4.810 5.060 ;
        RECT 5.430 5.015 5.720 5.060 ;
        RECT 3.490 4.970 3.870 5.015 ;
        RECT 3.490 4.830 3.960 4.970 ;
        RECT 4.520 4.875 5.720 5.015 ;
        RECT 4.520 4.830 4.810 4.875 ;
        RECT 5.430 4.830 5.720 4.875 ;
        RECT 8.055 4.830 8.345 5.060 ;
        RECT 8.540 5.015 8.830 5.060 ;
        RECT 9.450 5.015 9.740 5.060 ;
        RECT 10.480 5.015 10.770 5.060 ;
        RECT 8.540 4.875 9.740 5.015 ;
        RECT 10.390 4.970 10.770 5.015 ;
        RECT 8.540 4.830 8.830 4.875 ;
        RECT 9.450 4.830 9.740 4.875 ;
        RECT 10.300 4.830 10.770 4.970 ;
        RECT 3.640 4.710 3.960 4.830 ;
        RECT 8.130 4.690 8.270 4.830 ;
        RECT 10.300 4.710 10.620 4.830 ;
        RECT 1.765 4.585 2.085 4.600 ;
        RECT 1.040 4.540 1.330 4.585 ;
        RECT 1.765 4.540 2.180 4.585 ;
        RECT 3.270 4.540 3.560 4.585 ;
        RECT 4.115 4.550 10.145 4.690 ;
        RECT 12.175 4.585 12.495 4.600 ;
        RECT 4.115 4.540 4.255 4.550 ;
        RECT 1.040 4.400 1.625 4.540 ;
        RECT 1.040 4.355 1.330 4.400 ;
        RECT 1.025 3.640 1.345 3.900 ;
        RECT 1.485 3.840 1.625 4.400 ;
        RECT 1.765 4.400 4.255 4.540 ;
        RECT 10.005 4.540 10.145 4.550 ;
        RECT 10.700 4.540 10.990 4.585 ;
        RECT 12.080 4.540 12.495 4.585 ;
        RECT 12.930 4.540 13.220 4.585 ;
        RECT 10.005 4.400 12.495 4.540 ;
        RECT 1.765 4.355 2.180 4.400 ;
        RECT 3.270 4.355 3.560 4.400 ;
        RECT 10.700 4.355 10.990 4.400 ;
        RECT 12.080 4.355 12.495 4.400 ;
        RECT 1.765 4.340 2.085 4.355 ;
        RECT 12.175 4.340 12.495 4.355 ;
        RECT 12.635 4.400 13.220 4.540 ;
        RECT 4.895 4.325 5.155 4.340 ;
        RECT 2.580 4.190 2.870 4.235 ;
        RECT 3.950 4.190 4.240 4.235 ;
        RECT 2.580 4.050 4.240 4.190 ;
        RECT 2.580 4.005 2.870 4.050 ;
        RECT 3.950 4.005 4.240 4.050 ;
        RECT 4.870 4.035 5.155 4.325 ;
        RECT 9.105 4.325 9.365 4.340 ;
        RECT 5.310 4.250 5.600 4.255 ;
        RECT 6.245 4.250 6.535 4.255 ;
        RECT 6.725 4.250 7.015 4.255 ;
        RECT 4.895 4.020 5.155 4.035 ;
        RECT 5.295 3.990 5.615 4.250 ;
        RECT 6.230 3.990 6.550 4.250 ;
        RECT 6.710 3.990 7.030 4.250 ;
        RECT 7.715 4.025 8.005 4.255 ;
        RECT 8.660 4.250 8.950 4.255 ;
        RECT 1.890 3.840 2.180 3.885 ;
        RECT 3.270 3.840 3.560 3.885 ;
        RECT 7.790 3.840 7.930 4.025 ;
        RECT 8.645 3.990 8.965 4.250 ;
        RECT 9.105 4.035 9.390 4.325 ;
        RECT 10.020 4.190 10.310 4.235 ;
        RECT 11.390 4.190 11.680 4.235 ;
        RECT 10.020 4.050 11.680 4.190 ;
        RECT 9.105 4.020 9.365 4.035 ;
        RECT 10.020 4.005 10.310 4.050 ;
        RECT 11.390 4.005 11.680 4.050 ;
        RECT 10.700 3.840 10.990 3.885 ;
        RECT 12.080 3.840 12.370 3.885 ;
        RECT 12.635 3.840 12.775 4.400 ;
        RECT 12.930 4.355 13.220 4.400 ;
        RECT 1.485 3.700 12.775 3.840 ;
        RECT 1.890 3.655 2.180 3.700 ;
        RECT 3.270 3.655 3.560 3.700 ;
        RECT 10.700 3.655 10.990 3.700 ;
        RECT 12.080 3.655 12.370 3.700 ;
        RECT 12.915 3.640 13.235 3.900 ;
        RECT 1.450 3.110 1.770 3.370 ;
        RECT 4.070 3.285 4.360 3.330 ;
        RECT 5.430 3.285 5.720 3.330 ;
        RECT 4.070 3.145 5.720 3.285 ;
        RECT 8.060 3.200 8.380 3.460 ;
        RECT 8.540 3.285 8.830 3.330 ;
        RECT 9.900 3.285 10.190 3.330 ;
        RECT 1.465 3.100 1.755 3.110 ;
        RECT 4.070 3.100 4.360 3.145 ;
        RECT 5.430 3.100 5.720 3.145 ;
        RECT 8.540 3.145 10.190 3.285 ;
        RECT 8.540 3.100 8.830 3.145 ;
        RECT 9.900 3.100 10.190 3.145 ;
        RECT 12.490 3.110 12.810 3.370 ;
        RECT 12.505 3.100 12.795 3.110 ;
        RECT 1.465 2.330 1.755 2.340 ;
        RECT 1.450 2.070 1.770 2.330 ;
        RECT 4.070 2.295 4.360 2.340 ;
        RECT 5.430 2.295 5.720 2.340 ;
        RECT 4.070 2.155 5.720 2.295 ;
        RECT 8.540 2.295 8.830 2.340 ;
        RECT 9.900 2.295 10.190 2.340 ;
        RECT 12.505 2.330 12.795 2.340 ;
        RECT 4.070 2.110 4.360 2.155 ;
        RECT 5.430 2.110 5.720 2.155 ;
        RECT 5.880 1.980 6.200 2.240 ;
        RECT 8.540 2.155 10.190 2.295 ;
        RECT 8.540 2.110 8.830 2.155 ;
        RECT 9.900 2.110 10.190 2.155 ;
        RECT 12.490 2.070 12.810 2.330 ;
        RECT 1.025 1.540 1.345 1.800 ;
        RECT 1.890 1.740 2.180 1.785 ;
        RECT 3.270 1.740 3.560 1.785 ;
        RECT 10.700 1.740 10.990 1.785 ;
        RECT 12.080 1.740 12.370 1.785 ;
        RECT 1.485 1.600 6.850 1.740 ;
        RECT 6.990 1.600 12.775 1.740 ;
        RECT 1.040 1.040 1.330 1.085 ;
        RECT 1.485 1.040 1.625 1.600 ;
        RECT 1.890 1.555 2.180 1.600 ;
        RECT 3.270 1.555 3.560 1.600 ;
        RECT 10.700 1.555 10.990 1.600 ;
        RECT 12.080 1.555 12.370 1.600 ;
        RECT 2.580 1.390 2.870 1.435 ;
        RECT 3.950 1.390 4.240 1.435 ;
        RECT 2.580 1.250 4.240 1.390 ;
        RECT 2.580 1.205 2.870 1.250 ;
        RECT 3.950 1.205 4.240 1.250 ;
        RECT 4.735 1.190 5.055 1.450 ;
        RECT 5.215 1.190 5.535 1.450 ;
        RECT 8.725 1.190 9.045 1.450 ;
        RECT 9.205 1.190 9.525 1.450 ;
        RECT 10.020 1.390 10.310 1.435 ;
        RECT 11.390 1.390 11.680 1.435 ;
        RECT 10.020 1.250 11.680 1.390 ;
        RECT 10.020 1.205 10.310 1.250 ;
        RECT 11.390 1.205 11.680 1.250 ;
        RECT 4.750 1.185 5.040 1.190 ;
        RECT 5.230 1.185 5.520 1.190 ;
        RECT 8.740 1.185 9.030 1.190 ;
        RECT 9.220 1.185 9.510 1.190 ;
        RECT 1.040 0.900 1.625 1.040 ;
        RECT 1.765 1.085 2.085 1.100 ;
        RECT 12.175 1.085 12.495 1.100 ;
        RECT 1.765 1.040 2.180 1.085 ;
        RECT 3.270 1.040 3.560 1.085 ;
        RECT 10.700 1.040 10.990 1.085 ;
        RECT 12.080 1.040 12.495 1.085 ;
        RECT 1.765 0.900 4.255 1.040 ;
        RECT 1.040 0.855 1.330 0.900 ;
        RECT 1.765 0.855 2.180 0.900 ;
        RECT 3.270 0.855 3.560 0.900 ;
        RECT 4.115 0.890 4.255 0.900 ;
        RECT 10.005 0.900 12.495 1.040 ;
        RECT 12.635 1.040 12.775 1.600 ;
        RECT 12.915 1.540 13.235 1.800 ;
        RECT 12.930 1.040 13.220 1.085 ;
        RECT 12.635 0.900 13.220 1.040 ;
        RECT 10.005 0.890 10.145 0.900 ;
        RECT 1.765 0.840 2.085 0.855 ;
        RECT 4.115 0.750 10.145 0.890 ;
        RECT 10.700 0.855 10.990 0.900 ;
        RECT 12.080 0.855 12.495 0.900 ;
        RECT 12.930 0.855 13.220 0.900 ;
        RECT 12.175 0.840 12.495 0.855 ;
        RECT 7.190 0.610 7.330 0.750 ;
        RECT 4.520 0.565 4.810 0.610 ;
        RECT 5.430 0.565 5.720 0.610 ;
        RECT 4.520 0.425 5.720 0.565 ;
        RECT 4.520 0.380 4.810 0.425 ;
        RECT 5.430 0.380 5.720 0.425 ;
        RECT 7.115 0.380 7.405 0.610 ;
        RECT 8.540 0.565 8.830 0.610 ;
        RECT 9.450 0.565 9.740 0.610 ;
        RECT 8.540 0.425 9.740 0.565 ;
        RECT 8.540 0.380 8.830 0.425 ;
        RECT 9.450 0.380 9.740 0.425 ;
      LAYER met2 ;
        RECT 3.670 4.910 3.930 5.000 ;
        RECT 10.330 4.910 10.590 5.000 ;
        RECT 3.670 4.770 6.460 4.910 ;
        RECT 3.670 4.680 3.930 4.770 ;
        RECT 1.795 4.310 2.055 4.630 ;
        RECT 4.895 4.455 5.940 4.595 ;
        RECT 1.055 3.840 1.315 3.930 ;
        RECT 1.855 3.840 1.995 4.310 ;
        RECT 4.895 4.020 5.155 4.455 ;
        RECT 5.325 3.960 5.585 4.280 ;
        RECT 1.055 3.700 1.995 3.840 ;
        RECT 1.055 3.610 1.315 3.700 ;
        RECT 1.480 3.310 1.740 3.400 ;
        RECT 5.385 3.310 5.525 3.960 ;
        RECT 5.800 3.810 5.940 4.455 ;
        RECT 6.320 4.280 6.460 4.770 ;
        RECT 6.800 4.770 10.590 4.910 ;
        RECT 6.800 4.280 6.940 4.770 ;
        RECT 10.330 4.680 10.590 4.770 ;
        RECT 8.320 4.455 9.365 4.595 ;
        RECT 6.260 3.960 6.520 4.280 ;
        RECT 6.740 3.960 7.000 4.280 ;
        RECT 8.320 3.810 8.460 4.455 ;
        RECT 8.675 3.960 8.935 4.280 ;
        RECT 9.105 4.020 9.365 4.455 ;
        RECT 12.205 4.310 12.465 4.630 ;
        RECT 5.800 3.670 8.460 3.810 ;
        RECT 8.150 3.490 8.290 3.670 ;
        RECT 1.480 3.170 5.525 3.310 ;
        RECT 8.090 3.170 8.350 3.490 ;
        RECT 8.735 3.310 8.875 3.960 ;
        RECT 12.265 3.840 12.405 4.310 ;
        RECT 12.945 3.840 13.205 3.930 ;
        RECT 12.265 3.700 13.205 3.840 ;
        RECT 12.945 3.610 13.205 3.700 ;
        RECT 12.520 3.310 12.780 3.400 ;
        RECT 8.735 3.170 12.780 3.310 ;
        RECT 1.480 3.080 1.740 3.170 ;
        RECT 12.520 3.080 12.780 3.170 ;
        RECT 1.480 2.270 1.740 2.360 ;
        RECT 12.520 2.270 12.780 2.360 ;
        RECT 1.480 2.130 5.445 2.270 ;
        RECT 1.480 2.040 1.740 2.130 ;
        RECT 1.055 1.740 1.315 1.830 ;
        RECT 1.055 1.600 1.995 1.740 ;
        RECT 1.055 1.510 1.315 1.600 ;
        RECT 1.855 1.130 1.995 1.600 ;
        RECT 5.305 1.480 5.445 2.130 ;
        RECT 5.910 1.950 6.170 2.270 ;
        RECT 8.815 2.130 12.780 2.270 ;
        RECT 4.765 1.160 5.025 1.480 ;
        RECT 5.245 1.160 5.505 1.480 ;
        RECT 1.795 0.810 2.055 1.130 ;
        RECT 4.825 0.670 4.965 1.160 ;
        RECT 5.970 0.670 6.110 1.950 ;
        RECT 8.815 1.480 8.955 2.130 ;
        RECT 12.520 2.040 12.780 2.130 ;
        RECT 12.945 1.740 13.205 1.830 ;
        RECT 12.265 1.600 13.205 1.740 ;
        RECT 8.755 1.160 9.015 1.480 ;
        RECT 9.235 1.160 9.495 1.480 ;
        RECT 9.295 0.670 9.435 1.160 ;
        RECT 12.265 1.130 12.405 1.600 ;
        RECT 12.945 1.510 13.205 1.600 ;
        RECT 12.205 0.810 12.465 1.130 ;
        RECT 4.825 0.530 9.435 0.670 ;
  END
END ardef_sc__tgdetbb2_1
END LIBRARY

