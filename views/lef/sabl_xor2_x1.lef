# sabl_xor2_x1 abstract
# Written by od::views with Magic lef write
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO sabl_xor2_x1
  CLASS CORE ;
  FOREIGN sabl_xor2_x1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 24.480 BY 5.040 ;
  SYMMETRY X Y ;
  SITE oddrail_hv ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.450000 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 10.940 3.980 11.140 4.770 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.450000 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 11.420 3.980 11.620 4.770 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.900000 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 12.860 3.980 13.060 4.770 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.900000 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 13.340 3.980 13.540 4.770 ;
    END
  END B_N
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.500000 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 13.820 3.980 14.020 4.770 ;
    END
  END CLK
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.020000 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 11.900 3.980 12.100 4.770 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.020000 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 12.380 3.980 12.580 4.770 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.880 24.480 5.200 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.160 24.480 0.160 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 1.980 3.945 2.240 4.305 ;
        RECT 2.760 3.945 3.020 4.880 ;
        RECT 3.640 3.945 3.900 4.305 ;
        RECT 4.420 3.945 4.680 4.880 ;
        RECT 2.325 3.730 2.675 3.755 ;
        RECT 3.985 3.730 4.335 3.755 ;
        RECT 4.885 3.730 5.095 3.770 ;
        RECT 2.325 3.520 5.095 3.730 ;
        RECT 2.325 3.495 2.675 3.520 ;
        RECT 3.985 3.495 4.335 3.520 ;
        RECT 2.395 2.230 2.605 3.495 ;
        RECT 4.885 3.230 5.095 3.520 ;
        RECT 5.300 3.445 5.560 4.305 ;
        RECT 6.080 3.445 6.340 4.880 ;
        RECT 5.645 3.230 5.995 3.255 ;
        RECT 4.885 3.020 5.995 3.230 ;
        RECT 5.645 2.995 5.995 3.020 ;
        RECT 6.960 2.840 7.220 4.700 ;
        RECT 7.740 2.840 8.000 4.880 ;
        RECT 8.620 3.445 8.880 4.305 ;
        RECT 9.400 3.445 9.660 4.880 ;
        RECT 12.065 4.495 12.415 4.880 ;
        RECT 5.300 2.520 6.755 2.730 ;
        RECT 5.300 2.230 5.510 2.520 ;
        RECT 1.565 2.020 2.605 2.230 ;
        RECT 4.470 2.020 5.510 2.230 ;
        RECT 0.665 1.730 1.015 1.755 ;
        RECT 1.565 1.730 1.775 2.020 ;
        RECT 0.665 1.520 1.775 1.730 ;
        RECT 2.325 1.730 2.675 1.755 ;
        RECT 3.225 1.730 3.435 1.770 ;
        RECT 4.470 1.755 4.680 2.020 ;
        RECT 2.325 1.520 3.435 1.730 ;
        RECT 0.665 1.495 1.015 1.520 ;
        RECT 2.325 1.495 2.675 1.520 ;
        RECT 3.225 1.480 3.435 1.520 ;
        RECT 3.985 1.520 4.680 1.755 ;
        RECT 3.985 1.495 4.335 1.520 ;
        RECT 0.295 0.160 0.555 1.305 ;
        RECT 1.125 0.730 1.385 1.305 ;
        RECT 1.955 0.730 2.215 1.305 ;
        RECT 1.125 0.520 2.215 0.730 ;
        RECT 1.125 0.445 1.385 0.520 ;
        RECT 1.955 0.445 2.215 0.520 ;
        RECT 2.785 0.730 3.045 1.305 ;
        RECT 3.615 0.730 3.875 1.305 ;
        RECT 2.785 0.520 3.875 0.730 ;
        RECT 2.785 0.445 3.045 0.520 ;
        RECT 3.615 0.445 3.875 0.520 ;
        RECT 4.445 0.445 4.705 1.305 ;
        RECT 4.885 1.230 5.095 1.770 ;
        RECT 5.715 1.755 5.925 2.270 ;
        RECT 6.545 2.230 6.755 2.520 ;
        RECT 7.375 2.230 7.585 2.270 ;
        RECT 6.545 2.020 7.585 2.230 ;
        RECT 9.450 2.230 9.660 2.770 ;
        RECT 9.865 2.730 10.075 4.270 ;
        RECT 11.415 4.230 11.625 4.270 ;
        RECT 10.455 4.020 11.625 4.230 ;
        RECT 10.455 3.230 10.665 4.020 ;
        RECT 11.415 3.980 11.625 4.020 ;
        RECT 13.335 4.230 13.545 4.270 ;
        RECT 14.405 4.230 14.615 4.270 ;
        RECT 13.335 4.020 14.615 4.230 ;
        RECT 13.335 3.980 13.545 4.020 ;
        RECT 14.405 3.980 14.615 4.020 ;
        RECT 10.935 3.730 11.145 3.770 ;
        RECT 10.935 3.520 12.585 3.730 ;
        RECT 10.935 3.480 11.145 3.520 ;
        RECT 12.375 3.230 12.585 3.520 ;
        RECT 14.820 3.445 15.080 4.880 ;
        RECT 15.600 3.445 15.860 4.305 ;
        RECT 10.455 3.020 11.625 3.230 ;
        RECT 12.375 3.020 15.445 3.230 ;
        RECT 11.415 2.730 11.625 3.020 ;
        RECT 14.820 2.730 15.030 2.770 ;
        RECT 9.865 2.520 11.145 2.730 ;
        RECT 11.415 2.520 15.030 2.730 ;
        RECT 9.450 2.020 10.075 2.230 ;
        RECT 7.375 1.980 7.585 2.020 ;
        RECT 5.645 1.495 5.995 1.755 ;
        RECT 6.545 1.730 6.755 1.770 ;
        RECT 7.305 1.730 7.655 1.755 ;
        RECT 6.545 1.520 8.415 1.730 ;
        RECT 6.545 1.480 6.755 1.520 ;
        RECT 7.305 1.495 7.655 1.520 ;
        RECT 5.275 1.230 5.535 1.305 ;
        RECT 4.885 1.020 5.535 1.230 ;
        RECT 5.275 0.445 5.535 1.020 ;
        RECT 6.105 0.445 6.365 1.305 ;
        RECT 6.935 0.445 7.195 1.305 ;
        RECT 7.765 0.160 8.025 1.305 ;
        RECT 8.205 1.230 8.415 1.520 ;
        RECT 8.965 1.495 9.315 1.755 ;
        RECT 8.595 1.230 8.855 1.305 ;
        RECT 8.205 1.020 8.855 1.230 ;
        RECT 8.595 0.445 8.855 1.020 ;
        RECT 9.035 0.980 9.245 1.495 ;
        RECT 9.035 0.730 9.245 0.770 ;
        RECT 9.425 0.730 9.685 1.305 ;
        RECT 9.865 1.230 10.075 2.020 ;
        RECT 10.455 1.730 10.665 2.270 ;
        RECT 10.935 2.230 11.145 2.520 ;
        RECT 14.820 2.480 15.030 2.520 ;
        RECT 14.820 2.230 15.030 2.270 ;
        RECT 10.935 2.020 15.030 2.230 ;
        RECT 14.820 1.980 15.030 2.020 ;
        RECT 14.405 1.730 14.615 1.770 ;
        RECT 15.235 1.755 15.445 3.020 ;
        RECT 16.065 2.480 16.275 4.270 ;
        RECT 16.480 2.840 16.740 4.880 ;
        RECT 17.260 2.840 17.520 4.700 ;
        RECT 17.725 3.230 17.935 4.270 ;
        RECT 18.140 3.445 18.400 4.880 ;
        RECT 18.920 3.445 19.180 4.305 ;
        RECT 19.800 3.945 20.060 4.880 ;
        RECT 20.580 3.945 20.840 4.305 ;
        RECT 21.460 3.945 21.720 4.880 ;
        RECT 22.240 3.945 22.500 4.305 ;
        RECT 20.145 3.730 20.495 3.755 ;
        RECT 21.805 3.730 22.155 3.755 ;
        RECT 20.145 3.520 23.745 3.730 ;
        RECT 20.145 3.495 20.495 3.520 ;
        RECT 21.805 3.495 22.155 3.520 ;
        RECT 18.485 3.230 18.835 3.255 ;
        RECT 20.215 3.230 20.425 3.495 ;
        RECT 21.460 3.230 21.670 3.270 ;
        RECT 17.725 3.020 20.425 3.230 ;
        RECT 20.630 3.020 21.670 3.230 ;
        RECT 18.485 2.995 18.835 3.020 ;
        RECT 18.555 2.730 18.765 2.995 ;
        RECT 20.630 2.730 20.840 3.020 ;
        RECT 21.460 2.980 21.670 3.020 ;
        RECT 18.140 2.520 18.765 2.730 ;
        RECT 18.970 2.520 20.840 2.730 ;
        RECT 16.895 2.230 17.105 2.270 ;
        RECT 18.140 2.230 18.350 2.520 ;
        RECT 18.970 2.230 19.180 2.520 ;
        RECT 16.895 2.020 18.350 2.230 ;
        RECT 18.555 2.020 19.180 2.230 ;
        RECT 16.895 1.980 17.105 2.020 ;
        RECT 10.455 1.520 14.615 1.730 ;
        RECT 14.405 1.480 14.615 1.520 ;
        RECT 15.165 1.495 15.515 1.755 ;
        RECT 16.825 1.730 17.175 1.755 ;
        RECT 17.725 1.730 17.935 1.770 ;
        RECT 18.555 1.755 18.765 2.020 ;
        RECT 16.065 1.520 17.935 1.730 ;
        RECT 9.865 1.020 12.760 1.230 ;
        RECT 12.550 0.805 12.760 1.020 ;
        RECT 11.695 0.770 11.955 0.805 ;
        RECT 11.695 0.730 12.105 0.770 ;
        RECT 9.035 0.520 12.105 0.730 ;
        RECT 9.035 0.480 9.245 0.520 ;
        RECT 9.425 0.445 9.685 0.520 ;
        RECT 11.695 0.480 12.105 0.520 ;
        RECT 12.525 0.730 12.785 0.805 ;
        RECT 14.795 0.730 15.055 1.305 ;
        RECT 15.625 1.230 15.885 1.305 ;
        RECT 16.065 1.230 16.275 1.520 ;
        RECT 16.825 1.495 17.175 1.520 ;
        RECT 17.725 1.480 17.935 1.520 ;
        RECT 18.485 1.495 18.835 1.755 ;
        RECT 15.625 1.020 16.275 1.230 ;
        RECT 15.235 0.730 15.445 0.770 ;
        RECT 12.525 0.520 15.445 0.730 ;
        RECT 11.695 0.445 11.955 0.480 ;
        RECT 12.525 0.445 12.785 0.520 ;
        RECT 14.795 0.445 15.055 0.520 ;
        RECT 15.235 0.480 15.445 0.520 ;
        RECT 15.625 0.445 15.885 1.020 ;
        RECT 16.455 0.160 16.715 1.305 ;
        RECT 17.285 0.445 17.545 1.305 ;
        RECT 18.115 0.445 18.375 1.305 ;
        RECT 18.945 1.230 19.205 1.305 ;
        RECT 19.385 1.230 19.595 2.270 ;
        RECT 20.215 1.755 20.425 2.270 ;
        RECT 21.875 1.755 22.085 2.270 ;
        RECT 23.535 1.755 23.745 3.520 ;
        RECT 20.145 1.495 20.495 1.755 ;
        RECT 21.805 1.495 22.155 1.755 ;
        RECT 23.465 1.495 23.815 1.755 ;
        RECT 18.945 1.020 19.595 1.230 ;
        RECT 18.945 0.445 19.205 1.020 ;
        RECT 19.775 0.445 20.035 1.305 ;
        RECT 20.605 0.730 20.865 1.305 ;
        RECT 21.435 0.730 21.695 1.305 ;
        RECT 20.605 0.520 21.695 0.730 ;
        RECT 20.605 0.445 20.865 0.520 ;
        RECT 21.435 0.445 21.695 0.520 ;
        RECT 22.265 1.230 22.525 1.305 ;
        RECT 23.095 1.230 23.355 1.305 ;
        RECT 22.265 1.020 23.355 1.230 ;
        RECT 22.265 0.445 22.525 1.020 ;
        RECT 23.095 0.445 23.355 1.020 ;
        RECT 23.925 0.160 24.185 1.305 ;
      LAYER Metal2 ;
        RECT 3.230 4.525 10.940 4.725 ;
        RECT 14.020 4.525 16.685 4.725 ;
        RECT 1.985 1.725 2.185 4.270 ;
        RECT 2.815 1.725 3.015 1.770 ;
        RECT 1.985 1.525 3.015 1.725 ;
        RECT 1.985 0.980 2.185 1.525 ;
        RECT 2.815 1.480 3.015 1.525 ;
        RECT 3.230 1.480 3.430 4.525 ;
        RECT 3.645 1.225 3.845 4.270 ;
        RECT 9.870 4.225 10.070 4.270 ;
        RECT 4.890 4.025 10.070 4.225 ;
        RECT 4.890 3.480 5.090 4.025 ;
        RECT 9.870 3.980 10.070 4.025 ;
        RECT 14.410 4.225 14.610 4.270 ;
        RECT 16.070 4.225 16.270 4.270 ;
        RECT 14.410 4.025 16.270 4.225 ;
        RECT 16.485 4.225 16.685 4.525 ;
        RECT 20.220 4.525 22.495 4.725 ;
        RECT 17.730 4.225 17.930 4.270 ;
        RECT 20.220 4.225 20.420 4.525 ;
        RECT 16.485 4.025 17.930 4.225 ;
        RECT 14.410 3.980 14.610 4.025 ;
        RECT 16.070 3.980 16.270 4.025 ;
        RECT 17.730 3.980 17.930 4.025 ;
        RECT 19.390 4.025 20.420 4.225 ;
        RECT 5.305 3.725 5.505 3.770 ;
        RECT 8.625 3.725 8.825 3.770 ;
        RECT 10.940 3.725 11.140 3.770 ;
        RECT 5.305 3.525 11.140 3.725 ;
        RECT 5.305 3.480 5.505 3.525 ;
        RECT 6.135 2.725 6.335 2.770 ;
        RECT 5.305 2.525 6.335 2.725 ;
        RECT 4.890 1.725 5.090 1.770 ;
        RECT 5.305 1.725 5.505 2.525 ;
        RECT 6.135 2.480 6.335 2.525 ;
        RECT 5.720 2.225 5.920 2.270 ;
        RECT 6.135 2.225 6.335 2.270 ;
        RECT 5.720 2.025 6.335 2.225 ;
        RECT 5.720 1.980 5.920 2.025 ;
        RECT 6.135 1.980 6.335 2.025 ;
        RECT 4.890 1.525 5.505 1.725 ;
        RECT 4.890 1.480 5.090 1.525 ;
        RECT 6.550 1.480 6.750 3.525 ;
        RECT 8.625 3.480 8.825 3.525 ;
        RECT 10.940 3.480 11.140 3.525 ;
        RECT 6.965 3.225 7.165 3.270 ;
        RECT 11.900 3.225 12.100 3.980 ;
        RECT 6.965 3.025 12.100 3.225 ;
        RECT 12.380 3.225 12.580 3.980 ;
        RECT 12.860 3.725 13.060 3.980 ;
        RECT 14.410 3.725 14.610 3.770 ;
        RECT 15.655 3.725 15.855 3.770 ;
        RECT 18.975 3.725 19.175 3.770 ;
        RECT 12.860 3.525 14.610 3.725 ;
        RECT 14.410 3.480 14.610 3.525 ;
        RECT 14.825 3.225 15.025 3.725 ;
        RECT 15.655 3.525 19.175 3.725 ;
        RECT 15.655 3.480 15.855 3.525 ;
        RECT 17.315 3.225 17.515 3.270 ;
        RECT 12.380 3.025 17.515 3.225 ;
        RECT 6.135 1.225 6.335 1.270 ;
        RECT 6.965 1.225 7.165 3.025 ;
        RECT 7.380 2.725 7.580 2.770 ;
        RECT 9.455 2.725 9.655 2.770 ;
        RECT 7.380 2.525 9.655 2.725 ;
        RECT 7.380 2.480 7.580 2.525 ;
        RECT 9.455 2.480 9.655 2.525 ;
        RECT 9.870 2.725 10.070 2.770 ;
        RECT 14.410 2.725 14.610 2.770 ;
        RECT 9.870 2.525 14.610 2.725 ;
        RECT 9.870 2.480 10.070 2.525 ;
        RECT 14.410 2.480 14.610 2.525 ;
        RECT 14.825 2.725 15.025 2.770 ;
        RECT 15.655 2.725 15.855 2.770 ;
        RECT 14.825 2.525 15.855 2.725 ;
        RECT 14.825 2.480 15.025 2.525 ;
        RECT 15.655 2.480 15.855 2.525 ;
        RECT 16.070 2.725 16.270 2.770 ;
        RECT 16.900 2.725 17.100 2.770 ;
        RECT 16.070 2.525 17.100 2.725 ;
        RECT 16.070 2.480 16.270 2.525 ;
        RECT 16.900 2.480 17.100 2.525 ;
        RECT 7.380 2.225 7.580 2.270 ;
        RECT 10.460 2.225 10.660 2.270 ;
        RECT 14.410 2.225 14.610 2.270 ;
        RECT 7.380 2.025 10.660 2.225 ;
        RECT 7.380 1.980 7.580 2.025 ;
        RECT 10.460 1.980 10.660 2.025 ;
        RECT 13.820 2.025 14.610 2.225 ;
        RECT 7.380 1.725 7.580 1.770 ;
        RECT 13.820 1.725 14.020 2.025 ;
        RECT 14.410 1.980 14.610 2.025 ;
        RECT 14.825 2.225 15.025 2.270 ;
        RECT 16.900 2.225 17.100 2.270 ;
        RECT 14.825 2.025 17.100 2.225 ;
        RECT 14.825 1.980 15.025 2.025 ;
        RECT 16.900 1.980 17.100 2.025 ;
        RECT 7.380 1.525 14.020 1.725 ;
        RECT 14.410 1.725 14.610 1.770 ;
        RECT 14.410 1.525 17.100 1.725 ;
        RECT 7.380 1.480 7.580 1.525 ;
        RECT 14.410 1.480 14.610 1.525 ;
        RECT 9.040 1.225 9.240 1.270 ;
        RECT 15.655 1.225 15.855 1.270 ;
        RECT 3.645 1.025 6.335 1.225 ;
        RECT 6.550 1.025 7.995 1.225 ;
        RECT 9.040 1.025 15.855 1.225 ;
        RECT 3.645 0.980 3.845 1.025 ;
        RECT 6.135 0.980 6.335 1.025 ;
        RECT 6.965 0.980 7.165 1.025 ;
        RECT 9.040 0.980 9.240 1.025 ;
        RECT 15.655 0.980 15.855 1.025 ;
        RECT 16.900 0.980 17.100 1.525 ;
        RECT 17.315 0.980 17.515 3.025 ;
        RECT 17.730 1.480 17.930 3.525 ;
        RECT 18.975 3.480 19.175 3.525 ;
        RECT 19.390 2.725 19.590 4.025 ;
        RECT 18.975 2.525 19.590 2.725 ;
        RECT 18.145 1.725 18.345 1.770 ;
        RECT 18.975 1.725 19.175 2.525 ;
        RECT 19.390 2.225 19.590 2.270 ;
        RECT 19.390 2.025 20.005 2.225 ;
        RECT 19.390 1.980 19.590 2.025 ;
        RECT 18.145 1.525 19.175 1.725 ;
        RECT 18.145 1.480 18.345 1.525 ;
        RECT 19.805 1.480 20.005 2.025 ;
        RECT 20.220 1.550 20.420 2.270 ;
        RECT 18.145 1.225 18.345 1.270 ;
        RECT 20.635 1.225 20.835 4.270 ;
        RECT 21.050 3.725 21.250 3.770 ;
        RECT 21.050 3.525 21.665 3.725 ;
        RECT 21.050 3.480 21.250 3.525 ;
        RECT 21.050 2.225 21.250 3.270 ;
        RECT 21.465 2.980 21.665 3.525 ;
        RECT 21.880 2.225 22.080 2.270 ;
        RECT 21.050 2.025 22.080 2.225 ;
        RECT 21.880 1.980 22.080 2.025 ;
        RECT 18.145 1.025 20.835 1.225 ;
        RECT 18.145 0.980 18.345 1.025 ;
        RECT 20.635 0.980 20.835 1.025 ;
        RECT 22.295 0.980 22.495 4.525 ;
        RECT 4.475 0.725 4.675 0.770 ;
        RECT 9.040 0.725 9.240 0.770 ;
        RECT 4.475 0.525 9.240 0.725 ;
        RECT 4.475 0.480 4.675 0.525 ;
        RECT 9.040 0.480 9.240 0.525 ;
        RECT 11.900 0.725 12.100 0.770 ;
        RECT 14.410 0.725 14.610 0.770 ;
        RECT 11.900 0.525 14.610 0.725 ;
        RECT 11.900 0.480 12.100 0.525 ;
        RECT 14.410 0.480 14.610 0.525 ;
        RECT 15.240 0.725 15.440 0.770 ;
        RECT 19.805 0.725 20.005 0.770 ;
        RECT 15.240 0.525 20.005 0.725 ;
        RECT 15.240 0.480 15.440 0.525 ;
        RECT 19.805 0.480 20.005 0.525 ;
      LAYER Metal3 ;
        RECT 14.410 3.725 14.610 3.770 ;
        RECT 21.050 3.725 21.250 3.770 ;
        RECT 14.410 3.525 21.250 3.725 ;
        RECT 6.135 2.725 6.335 2.770 ;
        RECT 7.380 2.725 7.580 2.770 ;
        RECT 6.135 2.525 7.580 2.725 ;
        RECT 6.135 2.480 6.335 2.525 ;
        RECT 7.380 2.480 7.580 2.525 ;
        RECT 6.135 2.225 6.335 2.270 ;
        RECT 9.870 2.225 10.070 2.770 ;
        RECT 14.410 2.480 14.610 3.525 ;
        RECT 21.050 3.480 21.250 3.525 ;
        RECT 21.050 3.225 21.250 3.270 ;
        RECT 15.655 3.025 21.250 3.225 ;
        RECT 15.655 2.480 15.855 3.025 ;
        RECT 21.050 2.980 21.250 3.025 ;
        RECT 6.135 2.025 10.070 2.225 ;
        RECT 14.410 2.225 14.610 2.270 ;
        RECT 16.900 2.225 17.100 2.770 ;
        RECT 20.220 2.225 20.420 2.270 ;
        RECT 14.410 2.025 16.685 2.225 ;
        RECT 16.900 2.025 20.420 2.225 ;
        RECT 6.135 1.980 6.335 2.025 ;
        RECT 14.410 1.980 14.610 2.025 ;
        RECT 2.815 1.725 3.015 1.770 ;
        RECT 7.380 1.725 7.580 1.770 ;
        RECT 2.815 1.525 7.580 1.725 ;
        RECT 16.485 1.725 16.685 2.025 ;
        RECT 18.145 1.725 18.345 1.770 ;
        RECT 16.485 1.525 18.345 1.725 ;
        RECT 2.815 1.480 3.015 1.525 ;
        RECT 7.380 1.480 7.580 1.525 ;
        RECT 18.145 1.480 18.345 1.525 ;
        RECT 16.900 1.225 17.100 1.270 ;
        RECT 19.390 1.225 19.590 2.025 ;
        RECT 20.220 1.980 20.420 2.025 ;
        RECT 16.900 1.025 19.590 1.225 ;
        RECT 16.900 0.980 17.100 1.025 ;
        RECT 14.410 0.725 14.610 0.770 ;
        RECT 19.805 0.725 20.005 1.770 ;
        RECT 14.410 0.525 20.005 0.725 ;
        RECT 14.410 0.480 14.610 0.525 ;
  END
END sabl_xor2_x1
END LIBRARY

