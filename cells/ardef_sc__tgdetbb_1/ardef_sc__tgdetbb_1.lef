VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO ardef_sc__tgdetbb_1
  CLASS CORE ;
  FOREIGN ardef_sc__tgdetbb_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 8.280 BY 5.440 ;
  SYMMETRY X Y ;
  SITE ardef_sc_dbl ;
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER li1 ;
        RECT 0.515 0.885 0.685 1.215 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER li1 ;
        RECT 7.315 4.225 7.485 4.555 ;
    END
  END D
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER li1 ;
        RECT 0.515 3.605 0.685 3.935 ;
    END
  END RESET_B
  PIN SET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.252000 ;
    PORT
      LAYER li1 ;
        RECT 1.995 3.605 2.165 3.935 ;
    END
  END SET_B
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 8.280 0.000 ;
      LAYER met1 ;
        RECT 0.000 -0.240 8.280 0.240 ;
    END
    PORT
      LAYER li1 ;
        RECT 0.000 5.440 8.280 5.525 ;
      LAYER met1 ;
        RECT 0.000 5.200 8.280 5.680 ;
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
        RECT -0.190 1.305 8.470 4.135 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 8.280 2.960 ;
    END
    PORT
      LAYER li1 ;
        RECT 0.000 2.635 8.280 2.805 ;
    END
  END VPWR
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.449500 ;
    PORT
      LAYER li1 ;
        RECT 7.735 1.000 7.905 1.500 ;
    END
  END Q
  OBS
      LAYER li1 ;
        RECT 0.000 5.355 8.280 5.440 ;
        RECT 0.295 4.725 0.465 5.355 ;
        RECT 2.685 5.185 2.855 5.355 ;
        RECT 4.605 5.185 4.775 5.355 ;
        RECT 0.735 4.725 1.025 5.185 ;
        RECT 0.855 3.435 1.025 4.725 ;
        RECT 0.295 2.805 0.465 3.435 ;
        RECT 0.735 2.975 1.025 3.435 ;
        RECT 1.655 4.725 1.945 5.185 ;
        RECT 2.215 4.725 2.405 5.185 ;
        RECT 2.675 4.725 2.865 5.185 ;
        RECT 3.135 4.725 3.305 5.185 ;
        RECT 3.575 4.725 3.865 5.185 ;
        RECT 4.135 4.725 4.325 5.185 ;
        RECT 4.595 4.725 4.785 5.185 ;
        RECT 5.055 4.725 5.245 5.185 ;
        RECT 5.515 4.725 5.805 5.185 ;
        RECT 1.655 3.435 1.825 4.725 ;
        RECT 2.455 4.225 2.625 4.555 ;
        RECT 2.915 3.855 3.085 3.935 ;
        RECT 3.575 3.855 3.745 4.725 ;
        RECT 3.915 4.225 4.085 4.555 ;
        RECT 5.215 4.385 5.465 4.555 ;
        RECT 5.295 4.225 5.465 4.385 ;
        RECT 4.525 4.025 4.855 4.195 ;
        RECT 2.915 3.685 3.745 3.855 ;
        RECT 2.915 3.605 3.085 3.685 ;
        RECT 3.575 3.435 3.745 3.685 ;
        RECT 3.915 3.605 4.085 3.935 ;
        RECT 5.295 3.820 5.465 3.935 ;
        RECT 5.215 3.650 5.465 3.820 ;
        RECT 5.295 3.605 5.465 3.650 ;
        RECT 5.635 3.435 5.805 4.725 ;
        RECT 1.655 2.975 1.945 3.435 ;
        RECT 2.215 2.975 2.405 3.435 ;
        RECT 2.675 2.975 2.865 3.435 ;
        RECT 3.135 2.975 3.305 3.435 ;
        RECT 3.575 2.975 3.865 3.435 ;
        RECT 4.135 2.975 4.325 3.435 ;
        RECT 4.595 2.975 4.785 3.435 ;
        RECT 5.055 2.975 5.245 3.435 ;
        RECT 5.515 2.975 5.805 3.435 ;
        RECT 5.975 4.725 6.265 5.185 ;
        RECT 6.535 4.725 7.265 5.185 ;
        RECT 7.535 4.725 7.705 5.355 ;
        RECT 5.975 3.435 6.145 4.725 ;
        RECT 6.315 4.225 6.485 4.555 ;
        RECT 6.315 3.605 6.485 3.935 ;
        RECT 6.655 3.435 7.145 4.725 ;
        RECT 5.975 2.975 6.265 3.435 ;
        RECT 6.535 2.975 7.265 3.435 ;
        RECT 2.225 2.805 2.395 2.975 ;
        RECT 4.605 2.805 4.775 2.975 ;
        RECT 7.535 2.805 7.705 3.435 ;
        RECT 0.745 2.465 0.915 2.635 ;
        RECT 2.225 2.465 2.395 2.635 ;
        RECT 4.605 2.465 4.775 2.635 ;
        RECT 0.175 2.005 0.465 2.465 ;
        RECT 0.735 2.005 0.925 2.465 ;
        RECT 1.195 2.005 1.485 2.465 ;
        RECT 0.175 1.755 0.345 2.005 ;
        RECT 0.975 1.755 1.145 1.835 ;
        RECT 0.175 1.585 1.145 1.755 ;
        RECT 0.175 0.715 0.345 1.585 ;
        RECT 0.975 1.505 1.145 1.585 ;
        RECT 1.315 0.715 1.485 2.005 ;
        RECT 0.175 0.255 0.465 0.715 ;
        RECT 0.735 0.255 0.925 0.715 ;
        RECT 1.195 0.255 1.485 0.715 ;
        RECT 1.655 2.005 1.945 2.465 ;
        RECT 2.215 2.005 2.405 2.465 ;
        RECT 2.675 2.005 2.865 2.465 ;
        RECT 3.135 2.005 3.305 2.465 ;
        RECT 3.575 2.005 3.865 2.465 ;
        RECT 4.135 2.005 4.325 2.465 ;
        RECT 4.595 2.005 4.785 2.465 ;
        RECT 5.055 2.005 5.245 2.465 ;
        RECT 5.515 2.005 5.805 2.465 ;
        RECT 1.655 1.415 1.825 2.005 ;
        RECT 2.915 1.755 3.085 1.835 ;
        RECT 3.575 1.755 3.745 2.005 ;
        RECT 2.915 1.585 3.745 1.755 ;
        RECT 2.915 1.505 3.085 1.585 ;
        RECT 1.655 1.245 2.035 1.415 ;
        RECT 1.655 0.715 1.825 1.245 ;
        RECT 3.575 0.715 3.745 1.585 ;
        RECT 3.915 1.505 4.085 1.835 ;
        RECT 5.295 1.790 5.465 1.835 ;
        RECT 5.215 1.620 5.465 1.790 ;
        RECT 5.295 1.505 5.465 1.620 ;
        RECT 4.525 1.245 4.855 1.415 ;
        RECT 3.915 0.885 4.085 1.215 ;
        RECT 5.295 1.055 5.465 1.215 ;
        RECT 5.215 0.885 5.465 1.055 ;
        RECT 5.635 0.715 5.805 2.005 ;
        RECT 1.655 0.255 1.945 0.715 ;
        RECT 2.215 0.255 2.405 0.715 ;
        RECT 2.675 0.255 2.865 0.715 ;
        RECT 3.135 0.255 3.305 0.715 ;
        RECT 3.575 0.255 3.865 0.715 ;
        RECT 4.135 0.255 4.325 0.715 ;
        RECT 4.595 0.255 4.785 0.715 ;
        RECT 5.055 0.255 5.245 0.715 ;
        RECT 5.515 0.255 5.805 0.715 ;
        RECT 5.975 2.005 6.265 2.465 ;
        RECT 6.535 2.005 6.825 2.465 ;
        RECT 5.975 0.715 6.145 2.005 ;
        RECT 6.315 1.505 6.485 1.835 ;
        RECT 6.315 0.885 6.485 1.215 ;
        RECT 6.655 0.715 6.825 2.005 ;
        RECT 7.095 1.525 7.265 2.635 ;
        RECT 7.535 1.525 7.905 2.465 ;
        RECT 7.735 1.500 7.905 1.525 ;
        RECT 7.235 1.125 7.565 1.295 ;
        RECT 7.735 0.945 7.905 1.000 ;
        RECT 5.975 0.255 6.265 0.715 ;
        RECT 6.535 0.255 6.825 0.715 ;
        RECT 0.745 0.085 0.915 0.255 ;
        RECT 2.685 0.085 2.855 0.255 ;
        RECT 4.605 0.085 4.775 0.255 ;
        RECT 7.095 0.085 7.265 0.945 ;
        RECT 7.535 0.255 7.905 0.945 ;
        RECT 0.000 0.000 8.280 0.085 ;
      LAYER met1 ;
        RECT 3.540 5.035 3.860 5.050 ;
        RECT 2.165 4.990 2.455 5.035 ;
        RECT 3.075 4.990 3.365 5.035 ;
        RECT 2.165 4.850 3.365 4.990 ;
        RECT 2.165 4.805 2.455 4.850 ;
        RECT 3.075 4.805 3.365 4.850 ;
        RECT 3.515 4.805 3.860 5.035 ;
        RECT 3.540 4.790 3.860 4.805 ;
        RECT 5.900 4.790 6.220 5.050 ;
        RECT 6.580 4.790 6.900 5.050 ;
        RECT 4.990 4.585 5.310 4.600 ;
        RECT 0.795 4.540 1.085 4.585 ;
        RECT 2.395 4.540 2.685 4.585 ;
        RECT 0.795 4.400 2.685 4.540 ;
        RECT 0.795 4.355 1.085 4.400 ;
        RECT 2.395 4.355 2.685 4.400 ;
        RECT 3.855 4.540 4.145 4.585 ;
        RECT 4.990 4.540 5.445 4.585 ;
        RECT 6.255 4.540 6.545 4.585 ;
        RECT 3.855 4.400 6.545 4.540 ;
        RECT 3.855 4.355 4.145 4.400 ;
        RECT 4.990 4.355 5.445 4.400 ;
        RECT 6.255 4.355 6.545 4.400 ;
        RECT 4.990 4.340 5.310 4.355 ;
        RECT 1.595 4.180 1.885 4.225 ;
        RECT 4.545 4.180 4.835 4.225 ;
        RECT 1.595 4.040 4.835 4.180 ;
        RECT 1.595 3.995 1.885 4.040 ;
        RECT 4.545 3.995 4.835 4.040 ;
        RECT 5.560 3.980 5.880 4.240 ;
        RECT 4.070 3.850 4.390 3.865 ;
        RECT 3.855 3.805 4.390 3.850 ;
        RECT 5.155 3.805 5.445 3.850 ;
        RECT 6.255 3.805 6.545 3.850 ;
        RECT 3.855 3.665 6.545 3.805 ;
        RECT 3.855 3.620 4.390 3.665 ;
        RECT 5.155 3.620 5.445 3.665 ;
        RECT 6.255 3.620 6.545 3.665 ;
        RECT 4.070 3.605 4.390 3.620 ;
        RECT 1.595 3.360 1.885 3.405 ;
        RECT 3.075 3.360 3.365 3.405 ;
        RECT 1.595 3.220 3.365 3.360 ;
        RECT 1.595 3.175 1.885 3.220 ;
        RECT 3.075 3.175 3.365 3.220 ;
        RECT 1.595 2.220 1.885 2.265 ;
        RECT 3.075 2.220 3.365 2.265 ;
        RECT 1.595 2.080 3.365 2.220 ;
        RECT 1.595 2.035 1.885 2.080 ;
        RECT 3.075 2.035 3.365 2.080 ;
        RECT 3.515 2.220 3.805 2.265 ;
        RECT 5.900 2.220 6.220 2.280 ;
        RECT 3.515 2.080 6.220 2.220 ;
        RECT 3.515 2.035 3.805 2.080 ;
        RECT 5.900 2.020 6.220 2.080 ;
        RECT 4.990 1.820 5.310 1.835 ;
        RECT 0.915 1.775 1.205 1.820 ;
        RECT 3.855 1.775 4.145 1.820 ;
        RECT 4.990 1.775 5.445 1.820 ;
        RECT 6.255 1.775 6.545 1.820 ;
        RECT 0.915 1.635 6.545 1.775 ;
        RECT 0.915 1.590 1.205 1.635 ;
        RECT 3.855 1.590 4.145 1.635 ;
        RECT 4.990 1.590 5.445 1.635 ;
        RECT 6.255 1.590 6.545 1.635 ;
        RECT 4.990 1.575 5.310 1.590 ;
        RECT 1.805 1.400 2.095 1.445 ;
        RECT 4.545 1.400 4.835 1.445 ;
        RECT 1.805 1.260 4.835 1.400 ;
        RECT 1.805 1.215 2.095 1.260 ;
        RECT 4.545 1.215 4.835 1.260 ;
        RECT 5.560 1.400 5.880 1.460 ;
        RECT 5.560 1.325 7.470 1.400 ;
        RECT 5.560 1.260 7.545 1.325 ;
        RECT 5.560 1.200 5.880 1.260 ;
        RECT 4.070 1.085 4.390 1.100 ;
        RECT 7.255 1.095 7.545 1.260 ;
        RECT 1.255 1.040 1.545 1.085 ;
        RECT 3.855 1.040 4.390 1.085 ;
        RECT 5.155 1.040 5.445 1.085 ;
        RECT 6.255 1.040 6.545 1.085 ;
        RECT 1.255 0.900 6.545 1.040 ;
        RECT 1.255 0.855 1.545 0.900 ;
        RECT 3.855 0.855 4.390 0.900 ;
        RECT 5.155 0.855 5.445 0.900 ;
        RECT 6.255 0.855 6.545 0.900 ;
        RECT 4.070 0.840 4.390 0.855 ;
        RECT 2.165 0.590 2.455 0.635 ;
        RECT 3.075 0.590 3.365 0.635 ;
        RECT 2.165 0.450 3.365 0.590 ;
        RECT 2.165 0.405 2.455 0.450 ;
        RECT 3.075 0.405 3.365 0.450 ;
        RECT 3.540 0.590 3.860 0.650 ;
        RECT 5.915 0.590 6.205 0.635 ;
        RECT 3.540 0.450 6.205 0.590 ;
        RECT 3.540 0.390 3.860 0.450 ;
        RECT 5.915 0.405 6.205 0.450 ;
        RECT 6.580 0.390 6.900 0.650 ;
      LAYER met2 ;
        RECT 3.570 4.760 3.830 5.080 ;
        RECT 5.930 4.760 6.190 5.080 ;
        RECT 6.610 4.760 6.870 5.080 ;
        RECT 3.630 0.680 3.770 4.760 ;
        RECT 5.020 4.310 5.280 4.630 ;
        RECT 4.100 3.575 4.360 3.895 ;
        RECT 4.160 1.130 4.300 3.575 ;
        RECT 5.080 1.865 5.220 4.310 ;
        RECT 5.590 3.950 5.850 4.270 ;
        RECT 5.020 1.545 5.280 1.865 ;
        RECT 5.650 1.490 5.790 3.950 ;
        RECT 5.990 2.310 6.130 4.760 ;
        RECT 5.930 1.990 6.190 2.310 ;
        RECT 5.590 1.170 5.850 1.490 ;
        RECT 4.100 0.810 4.360 1.130 ;
        RECT 6.670 0.680 6.810 4.760 ;
        RECT 3.570 0.360 3.830 0.680 ;
        RECT 6.610 0.360 6.870 0.680 ;
  END
END ardef_sc__tgdetbb_1
END LIBRARY

