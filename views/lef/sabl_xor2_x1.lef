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
        RECT 2.325 3.520 5.095 3.730 ;
        RECT 2.325 3.495 2.675 3.520 ;
        RECT 3.985 3.495 4.335 3.520 ;
        RECT 2.395 2.230 2.605 3.495 ;
        RECT 4.885 3.230 5.095 3.520 ;
        RECT 5.300 3.445 5.560 4.305 ;
        RECT 6.080 3.445 6.340 4.880 ;
        RECT 5.645 3.230 5.995 3.255 ;
        RECT 6.545 3.230 6.755 3.270 ;
        RECT 4.885 3.020 6.755 3.230 ;
        RECT 5.645 2.995 5.995 3.020 ;
        RECT 6.545 2.980 6.755 3.020 ;
        RECT 6.960 2.840 7.220 4.700 ;
        RECT 7.740 2.840 8.000 4.880 ;
        RECT 8.620 3.445 8.880 4.305 ;
        RECT 9.400 3.445 9.660 4.880 ;
        RECT 12.065 4.495 12.415 4.880 ;
        RECT 9.865 4.230 10.075 4.270 ;
        RECT 11.895 4.230 12.105 4.270 ;
        RECT 9.865 4.020 12.105 4.230 ;
        RECT 9.865 3.980 10.075 4.020 ;
        RECT 11.895 3.980 12.105 4.020 ;
        RECT 12.375 4.230 12.585 4.270 ;
        RECT 14.405 4.230 14.615 4.270 ;
        RECT 12.375 4.020 14.615 4.230 ;
        RECT 12.375 3.980 12.585 4.020 ;
        RECT 14.405 3.980 14.615 4.020 ;
        RECT 10.935 3.730 11.145 3.770 ;
        RECT 13.815 3.730 14.025 3.770 ;
        RECT 10.935 3.520 14.025 3.730 ;
        RECT 10.935 3.480 11.145 3.520 ;
        RECT 13.815 3.480 14.025 3.520 ;
        RECT 14.820 3.445 15.080 4.880 ;
        RECT 15.600 3.445 15.860 4.305 ;
        RECT 2.810 2.730 3.020 2.770 ;
        RECT 6.960 2.730 7.170 2.840 ;
        RECT 2.810 2.520 7.170 2.730 ;
        RECT 2.810 2.480 3.020 2.520 ;
        RECT 1.565 2.020 2.605 2.230 ;
        RECT 0.665 1.730 1.015 1.755 ;
        RECT 1.565 1.730 1.775 2.020 ;
        RECT 2.810 1.755 3.020 2.270 ;
        RECT 4.055 1.755 4.265 2.270 ;
        RECT 5.715 1.755 5.925 2.270 ;
        RECT 6.960 2.230 7.170 2.520 ;
        RECT 8.620 2.230 8.830 3.445 ;
        RECT 10.935 3.230 11.145 3.270 ;
        RECT 12.550 3.230 12.760 3.270 ;
        RECT 15.235 3.230 15.445 3.270 ;
        RECT 10.935 3.020 12.760 3.230 ;
        RECT 10.935 2.980 11.145 3.020 ;
        RECT 12.550 2.980 12.760 3.020 ;
        RECT 13.815 3.020 15.445 3.230 ;
        RECT 11.720 2.730 11.930 2.770 ;
        RECT 13.815 2.730 14.025 3.020 ;
        RECT 15.235 2.980 15.445 3.020 ;
        RECT 11.720 2.520 14.025 2.730 ;
        RECT 11.720 2.480 11.930 2.520 ;
        RECT 15.650 2.230 15.860 3.445 ;
        RECT 16.480 2.840 16.740 4.880 ;
        RECT 17.260 2.840 17.520 4.700 ;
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
        RECT 17.725 3.230 17.935 3.270 ;
        RECT 18.485 3.230 18.835 3.255 ;
        RECT 20.215 3.230 20.425 3.495 ;
        RECT 17.725 3.020 20.425 3.230 ;
        RECT 17.725 2.980 17.935 3.020 ;
        RECT 18.485 2.995 18.835 3.020 ;
        RECT 17.310 2.730 17.520 2.840 ;
        RECT 21.460 2.730 21.670 2.770 ;
        RECT 17.310 2.520 21.670 2.730 ;
        RECT 17.310 2.230 17.520 2.520 ;
        RECT 21.460 2.480 21.670 2.520 ;
        RECT 6.545 2.020 7.170 2.230 ;
        RECT 7.375 2.020 15.030 2.230 ;
        RECT 15.650 2.020 16.690 2.230 ;
        RECT 17.310 2.020 17.935 2.230 ;
        RECT 0.665 1.520 1.775 1.730 ;
        RECT 2.325 1.520 3.020 1.755 ;
        RECT 0.665 1.495 1.015 1.520 ;
        RECT 2.325 1.495 2.675 1.520 ;
        RECT 3.985 1.495 4.335 1.755 ;
        RECT 5.645 1.495 5.995 1.755 ;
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
        RECT 5.275 1.230 5.535 1.305 ;
        RECT 5.715 1.230 5.925 1.270 ;
        RECT 5.275 1.020 5.925 1.230 ;
        RECT 5.275 0.445 5.535 1.020 ;
        RECT 5.715 0.980 5.925 1.020 ;
        RECT 5.715 0.730 5.925 0.770 ;
        RECT 6.105 0.730 6.365 1.305 ;
        RECT 6.545 1.230 6.755 2.020 ;
        RECT 7.375 1.755 7.585 2.020 ;
        RECT 7.305 1.495 7.655 1.755 ;
        RECT 6.935 1.230 7.195 1.305 ;
        RECT 6.545 1.020 7.195 1.230 ;
        RECT 5.715 0.520 6.365 0.730 ;
        RECT 5.715 0.480 5.925 0.520 ;
        RECT 6.105 0.445 6.365 0.520 ;
        RECT 6.935 0.445 7.195 1.020 ;
        RECT 7.765 0.160 8.025 1.305 ;
        RECT 8.205 1.230 8.415 2.020 ;
        RECT 8.965 1.730 9.315 1.755 ;
        RECT 13.335 1.730 13.545 1.770 ;
        RECT 8.965 1.520 13.545 1.730 ;
        RECT 14.820 1.755 15.030 2.020 ;
        RECT 14.820 1.520 15.515 1.755 ;
        RECT 8.965 1.495 9.315 1.520 ;
        RECT 13.335 1.480 13.545 1.520 ;
        RECT 15.165 1.495 15.515 1.520 ;
        RECT 16.065 1.730 16.275 1.770 ;
        RECT 16.480 1.755 16.690 2.020 ;
        RECT 16.480 1.730 17.175 1.755 ;
        RECT 16.065 1.520 17.175 1.730 ;
        RECT 8.595 1.230 8.855 1.305 ;
        RECT 8.205 1.020 8.855 1.230 ;
        RECT 8.595 0.445 8.855 1.020 ;
        RECT 9.425 0.445 9.685 1.305 ;
        RECT 11.415 1.230 11.625 1.270 ;
        RECT 11.415 1.020 12.760 1.230 ;
        RECT 11.415 0.980 11.625 1.020 ;
        RECT 12.550 0.805 12.760 1.020 ;
        RECT 11.695 0.445 11.955 0.805 ;
        RECT 12.525 0.730 12.785 0.805 ;
        RECT 14.795 0.730 15.055 1.305 ;
        RECT 15.625 1.230 15.885 1.305 ;
        RECT 16.065 1.230 16.275 1.520 ;
        RECT 16.825 1.495 17.175 1.520 ;
        RECT 15.625 1.020 16.275 1.230 ;
        RECT 15.235 0.730 15.445 0.770 ;
        RECT 12.525 0.520 15.445 0.730 ;
        RECT 12.525 0.445 12.785 0.520 ;
        RECT 14.795 0.445 15.055 0.520 ;
        RECT 15.235 0.480 15.445 0.520 ;
        RECT 15.625 0.445 15.885 1.020 ;
        RECT 16.455 0.160 16.715 1.305 ;
        RECT 17.285 1.230 17.545 1.305 ;
        RECT 17.725 1.230 17.935 2.020 ;
        RECT 18.555 1.755 18.765 2.270 ;
        RECT 20.215 1.755 20.425 2.270 ;
        RECT 18.485 1.495 18.835 1.755 ;
        RECT 20.145 1.495 20.495 1.755 ;
        RECT 21.045 1.730 21.255 1.770 ;
        RECT 23.535 1.755 23.745 3.520 ;
        RECT 21.805 1.730 22.155 1.755 ;
        RECT 21.045 1.520 22.155 1.730 ;
        RECT 21.045 1.480 21.255 1.520 ;
        RECT 21.805 1.495 22.155 1.520 ;
        RECT 23.465 1.495 23.815 1.755 ;
        RECT 17.285 1.020 17.935 1.230 ;
        RECT 17.285 0.445 17.545 1.020 ;
        RECT 18.115 0.730 18.375 1.305 ;
        RECT 18.555 1.230 18.765 1.270 ;
        RECT 18.945 1.230 19.205 1.305 ;
        RECT 18.555 1.020 19.205 1.230 ;
        RECT 18.555 0.980 18.765 1.020 ;
        RECT 18.555 0.730 18.765 0.770 ;
        RECT 18.115 0.520 18.765 0.730 ;
        RECT 18.115 0.445 18.375 0.520 ;
        RECT 18.555 0.480 18.765 0.520 ;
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
        RECT 1.985 1.725 2.185 4.270 ;
        RECT 2.815 2.480 3.015 4.270 ;
        RECT 2.815 2.225 3.015 2.270 ;
        RECT 3.230 2.225 3.430 4.525 ;
        RECT 2.815 2.025 3.430 2.225 ;
        RECT 2.815 1.980 3.015 2.025 ;
        RECT 3.230 1.725 3.430 1.770 ;
        RECT 1.985 1.525 3.430 1.725 ;
        RECT 1.985 0.980 2.185 1.525 ;
        RECT 3.230 1.480 3.430 1.525 ;
        RECT 3.645 1.225 3.845 4.270 ;
        RECT 5.305 4.225 5.505 4.270 ;
        RECT 8.625 4.225 8.825 4.270 ;
        RECT 5.305 4.025 8.825 4.225 ;
        RECT 5.305 3.980 5.505 4.025 ;
        RECT 8.625 3.980 8.825 4.025 ;
        RECT 9.040 4.225 9.240 4.270 ;
        RECT 9.870 4.225 10.070 4.270 ;
        RECT 9.040 4.025 10.070 4.225 ;
        RECT 9.040 3.980 9.240 4.025 ;
        RECT 9.870 3.980 10.070 4.025 ;
        RECT 14.410 4.225 14.610 4.270 ;
        RECT 15.240 4.225 15.440 4.270 ;
        RECT 14.410 4.025 15.440 4.225 ;
        RECT 14.410 3.980 14.610 4.025 ;
        RECT 15.240 3.980 15.440 4.025 ;
        RECT 15.655 4.225 15.855 4.270 ;
        RECT 18.975 4.225 19.175 4.270 ;
        RECT 15.655 4.025 19.175 4.225 ;
        RECT 15.655 3.980 15.855 4.025 ;
        RECT 18.975 3.980 19.175 4.025 ;
        RECT 10.940 3.725 11.140 3.770 ;
        RECT 6.965 3.525 11.140 3.725 ;
        RECT 11.420 3.725 11.620 3.980 ;
        RECT 12.860 3.725 13.060 3.980 ;
        RECT 11.420 3.525 11.925 3.725 ;
        RECT 6.550 3.225 6.750 3.270 ;
        RECT 6.965 3.225 7.165 3.525 ;
        RECT 10.940 3.480 11.140 3.525 ;
        RECT 10.940 3.225 11.140 3.270 ;
        RECT 6.550 3.025 7.165 3.225 ;
        RECT 9.455 3.025 11.140 3.225 ;
        RECT 6.550 2.980 6.750 3.025 ;
        RECT 9.455 2.725 9.655 3.025 ;
        RECT 10.940 2.980 11.140 3.025 ;
        RECT 4.475 2.525 9.655 2.725 ;
        RECT 4.060 2.225 4.260 2.270 ;
        RECT 4.475 2.225 4.675 2.525 ;
        RECT 11.725 2.480 11.925 3.525 ;
        RECT 12.140 3.525 13.060 3.725 ;
        RECT 12.140 2.725 12.340 3.525 ;
        RECT 12.555 3.225 12.755 3.270 ;
        RECT 13.340 3.225 13.540 3.980 ;
        RECT 13.820 3.725 14.020 3.980 ;
        RECT 13.820 3.525 17.930 3.725 ;
        RECT 13.820 3.480 14.020 3.525 ;
        RECT 14.410 3.225 14.610 3.270 ;
        RECT 12.555 3.025 14.610 3.225 ;
        RECT 12.555 2.980 12.755 3.025 ;
        RECT 14.410 2.980 14.610 3.025 ;
        RECT 15.240 3.225 15.440 3.270 ;
        RECT 15.240 3.025 17.100 3.225 ;
        RECT 15.240 2.980 15.440 3.025 ;
        RECT 16.900 2.725 17.100 3.025 ;
        RECT 17.730 2.980 17.930 3.525 ;
        RECT 18.145 3.225 18.345 3.270 ;
        RECT 18.145 3.025 20.420 3.225 ;
        RECT 18.145 2.980 18.345 3.025 ;
        RECT 12.140 2.525 16.685 2.725 ;
        RECT 16.900 2.525 19.175 2.725 ;
        RECT 4.060 2.025 4.675 2.225 ;
        RECT 5.720 2.225 5.920 2.270 ;
        RECT 12.140 2.225 12.340 2.525 ;
        RECT 16.070 2.225 16.270 2.270 ;
        RECT 5.720 2.025 12.340 2.225 ;
        RECT 12.555 2.025 16.270 2.225 ;
        RECT 16.485 2.225 16.685 2.525 ;
        RECT 18.560 2.225 18.760 2.270 ;
        RECT 16.485 2.025 18.760 2.225 ;
        RECT 4.060 1.980 4.260 2.025 ;
        RECT 5.720 1.980 5.920 2.025 ;
        RECT 7.380 1.725 7.580 1.770 ;
        RECT 12.555 1.725 12.755 2.025 ;
        RECT 16.070 1.980 16.270 2.025 ;
        RECT 18.560 1.980 18.760 2.025 ;
        RECT 7.380 1.525 12.755 1.725 ;
        RECT 13.340 1.725 13.540 1.770 ;
        RECT 16.070 1.725 16.270 1.770 ;
        RECT 13.340 1.525 16.270 1.725 ;
        RECT 18.975 1.725 19.175 2.525 ;
        RECT 20.220 1.980 20.420 3.025 ;
        RECT 20.220 1.725 20.420 1.770 ;
        RECT 18.975 1.525 20.420 1.725 ;
        RECT 7.380 1.480 7.580 1.525 ;
        RECT 13.340 1.480 13.540 1.525 ;
        RECT 16.070 1.480 16.270 1.525 ;
        RECT 20.220 1.480 20.420 1.525 ;
        RECT 5.720 1.225 5.920 1.270 ;
        RECT 11.420 1.225 11.620 1.270 ;
        RECT 18.560 1.225 18.760 1.270 ;
        RECT 20.635 1.225 20.835 4.270 ;
        RECT 21.465 2.480 21.665 4.270 ;
        RECT 21.050 2.225 21.250 2.270 ;
        RECT 22.295 2.225 22.495 4.270 ;
        RECT 21.050 2.025 22.495 2.225 ;
        RECT 21.050 1.980 21.250 2.025 ;
        RECT 3.645 1.025 5.505 1.225 ;
        RECT 3.645 0.980 3.845 1.025 ;
        RECT 4.475 0.725 4.675 0.770 ;
        RECT 4.890 0.725 5.090 0.770 ;
        RECT 4.475 0.525 5.090 0.725 ;
        RECT 5.305 0.725 5.505 1.025 ;
        RECT 5.720 1.025 11.620 1.225 ;
        RECT 5.720 0.980 5.920 1.025 ;
        RECT 11.420 0.980 11.620 1.025 ;
        RECT 14.410 1.025 18.760 1.225 ;
        RECT 5.720 0.725 5.920 0.770 ;
        RECT 5.305 0.525 5.920 0.725 ;
        RECT 4.475 0.480 4.675 0.525 ;
        RECT 4.890 0.480 5.090 0.525 ;
        RECT 5.720 0.480 5.920 0.525 ;
        RECT 6.135 0.725 6.335 0.770 ;
        RECT 9.455 0.725 9.655 0.770 ;
        RECT 11.725 0.725 11.925 0.770 ;
        RECT 14.410 0.725 14.610 1.025 ;
        RECT 18.560 0.980 18.760 1.025 ;
        RECT 18.975 1.025 20.835 1.225 ;
        RECT 21.050 1.050 21.250 1.770 ;
        RECT 6.135 0.525 14.610 0.725 ;
        RECT 15.240 0.725 15.440 0.770 ;
        RECT 18.145 0.725 18.345 0.770 ;
        RECT 15.240 0.525 18.345 0.725 ;
        RECT 6.135 0.480 6.335 0.525 ;
        RECT 9.455 0.480 9.655 0.525 ;
        RECT 11.725 0.480 11.925 0.525 ;
        RECT 15.240 0.480 15.440 0.525 ;
        RECT 18.145 0.480 18.345 0.525 ;
        RECT 18.560 0.725 18.760 0.770 ;
        RECT 18.975 0.725 19.175 1.025 ;
        RECT 20.635 0.980 20.835 1.025 ;
        RECT 22.295 0.980 22.495 2.025 ;
        RECT 18.560 0.525 19.175 0.725 ;
        RECT 19.390 0.725 19.590 0.770 ;
        RECT 19.805 0.725 20.005 0.770 ;
        RECT 19.390 0.525 20.005 0.725 ;
        RECT 18.560 0.480 18.760 0.525 ;
        RECT 19.390 0.480 19.590 0.525 ;
        RECT 19.805 0.480 20.005 0.525 ;
      LAYER Metal3 ;
        RECT 2.815 4.225 3.015 4.270 ;
        RECT 9.040 4.225 9.240 4.270 ;
        RECT 2.815 4.025 9.240 4.225 ;
        RECT 2.815 3.980 3.015 4.025 ;
        RECT 9.040 3.980 9.240 4.025 ;
        RECT 15.240 4.225 15.440 4.270 ;
        RECT 21.465 4.225 21.665 4.270 ;
        RECT 15.240 4.025 21.665 4.225 ;
        RECT 15.240 3.980 15.440 4.025 ;
        RECT 21.465 3.980 21.665 4.025 ;
        RECT 14.410 3.225 14.610 3.270 ;
        RECT 18.145 3.225 18.345 3.270 ;
        RECT 14.410 3.025 18.345 3.225 ;
        RECT 14.410 2.980 14.610 3.025 ;
        RECT 18.145 2.980 18.345 3.025 ;
        RECT 16.070 2.225 16.270 2.270 ;
        RECT 21.050 2.225 21.250 2.270 ;
        RECT 16.070 2.025 21.250 2.225 ;
        RECT 16.070 1.980 16.270 2.025 ;
        RECT 21.050 1.980 21.250 2.025 ;
        RECT 3.230 1.725 3.430 1.770 ;
        RECT 7.380 1.725 7.580 1.770 ;
        RECT 3.230 1.525 7.580 1.725 ;
        RECT 3.230 1.480 3.430 1.525 ;
        RECT 7.380 1.480 7.580 1.525 ;
        RECT 20.220 1.725 20.420 1.770 ;
        RECT 21.050 1.725 21.250 1.770 ;
        RECT 20.220 1.525 21.250 1.725 ;
        RECT 20.220 1.480 20.420 1.525 ;
        RECT 21.050 1.480 21.250 1.525 ;
        RECT 4.890 0.725 5.090 0.770 ;
        RECT 6.135 0.725 6.335 0.770 ;
        RECT 4.890 0.525 6.335 0.725 ;
        RECT 4.890 0.480 5.090 0.525 ;
        RECT 6.135 0.480 6.335 0.525 ;
        RECT 18.145 0.725 18.345 0.770 ;
        RECT 19.390 0.725 19.590 0.770 ;
        RECT 18.145 0.525 19.590 0.725 ;
        RECT 18.145 0.480 18.345 0.525 ;
        RECT 19.390 0.480 19.590 0.525 ;
  END
END sabl_xor2_x1
END LIBRARY

