# Written by od::write_fat_lef from sabl_xor2_x1.lef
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
    PORT
      LAYER Metal2 ;
        RECT 10.940 3.480 11.620 4.270 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 12.860 3.480 13.540 4.270 ;
    END
  END B
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.500000 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 13.820 3.480 14.020 4.270 ;
    END
  END CLK
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 11.900 3.480 12.580 4.270 ;
    END
  END Y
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
        RECT 13.815 4.230 14.025 4.270 ;
        RECT 10.935 4.020 14.025 4.230 ;
        RECT 10.455 3.730 10.665 3.770 ;
        RECT 10.935 3.730 11.145 4.020 ;
        RECT 13.815 3.980 14.025 4.020 ;
        RECT 10.455 3.520 11.145 3.730 ;
        RECT 10.455 3.480 10.665 3.520 ;
        RECT 1.565 2.020 2.605 2.230 ;
        RECT 0.665 1.730 1.015 1.755 ;
        RECT 1.565 1.730 1.775 2.020 ;
        RECT 0.665 1.520 1.775 1.730 ;
        RECT 2.325 1.730 2.675 1.755 ;
        RECT 3.225 1.730 3.435 1.770 ;
        RECT 4.055 1.755 4.265 2.270 ;
        RECT 2.325 1.520 3.435 1.730 ;
        RECT 0.665 1.495 1.015 1.520 ;
        RECT 2.325 1.495 2.675 1.520 ;
        RECT 3.225 1.480 3.435 1.520 ;
        RECT 3.985 1.495 4.335 1.755 ;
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
        RECT 4.885 1.230 5.095 2.770 ;
        RECT 8.620 2.480 8.830 3.445 ;
        RECT 11.415 2.480 11.625 3.770 ;
        RECT 12.855 3.730 13.065 3.770 ;
        RECT 12.375 3.520 13.065 3.730 ;
        RECT 12.375 2.230 12.585 3.520 ;
        RECT 12.855 3.480 13.065 3.520 ;
        RECT 13.335 2.480 13.545 3.770 ;
        RECT 14.820 3.445 15.080 4.880 ;
        RECT 15.600 3.445 15.860 4.305 ;
        RECT 15.650 2.480 15.860 3.445 ;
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
        RECT 6.545 2.020 18.765 2.230 ;
        RECT 5.645 1.730 5.995 1.755 ;
        RECT 6.545 1.730 6.755 2.020 ;
        RECT 5.645 1.520 6.755 1.730 ;
        RECT 7.305 1.730 7.655 1.755 ;
        RECT 8.205 1.730 8.415 1.770 ;
        RECT 7.305 1.520 8.415 1.730 ;
        RECT 5.645 1.495 5.995 1.520 ;
        RECT 7.305 1.495 7.655 1.520 ;
        RECT 8.205 1.480 8.415 1.520 ;
        RECT 8.965 1.730 9.315 1.755 ;
        RECT 9.865 1.730 10.075 1.770 ;
        RECT 15.165 1.730 15.515 1.755 ;
        RECT 8.965 1.520 10.075 1.730 ;
        RECT 8.965 1.495 9.315 1.520 ;
        RECT 9.865 1.480 10.075 1.520 ;
        RECT 11.415 1.520 15.515 1.730 ;
        RECT 5.275 1.230 5.535 1.305 ;
        RECT 4.885 1.020 5.535 1.230 ;
        RECT 5.275 0.445 5.535 1.020 ;
        RECT 6.105 0.445 6.365 1.305 ;
        RECT 6.935 0.445 7.195 1.305 ;
        RECT 7.765 0.160 8.025 1.305 ;
        RECT 8.595 0.445 8.855 1.305 ;
        RECT 9.425 0.445 9.685 1.305 ;
        RECT 11.415 0.980 11.625 1.520 ;
        RECT 15.165 1.495 15.515 1.520 ;
        RECT 16.065 1.730 16.275 1.770 ;
        RECT 18.555 1.755 18.765 2.020 ;
        RECT 20.215 1.755 20.425 2.270 ;
        RECT 21.875 1.755 22.085 2.270 ;
        RECT 23.535 1.755 23.745 3.520 ;
        RECT 16.825 1.730 17.175 1.755 ;
        RECT 16.065 1.520 17.175 1.730 ;
        RECT 16.065 1.480 16.275 1.520 ;
        RECT 16.825 1.495 17.175 1.520 ;
        RECT 18.485 1.495 18.835 1.755 ;
        RECT 20.145 1.495 20.495 1.755 ;
        RECT 21.805 1.495 22.155 1.755 ;
        RECT 23.465 1.495 23.815 1.755 ;
        RECT 11.695 0.445 11.955 0.805 ;
        RECT 12.525 0.445 12.785 0.805 ;
        RECT 14.795 0.445 15.055 1.305 ;
        RECT 15.625 0.445 15.885 1.305 ;
        RECT 16.455 0.160 16.715 1.305 ;
        RECT 17.285 0.445 17.545 1.305 ;
        RECT 18.115 0.445 18.375 1.305 ;
        RECT 18.945 0.445 19.205 1.305 ;
        RECT 19.775 0.445 20.035 1.305 ;
        RECT 20.605 0.730 20.865 1.305 ;
        RECT 21.435 0.730 21.695 1.305 ;
        RECT 20.605 0.520 21.695 0.730 ;
        RECT 20.605 0.445 20.865 0.520 ;
        RECT 21.435 0.445 21.695 0.520 ;
        RECT 22.265 0.730 22.525 1.305 ;
        RECT 23.095 0.730 23.355 1.305 ;
        RECT 22.265 0.520 23.355 0.730 ;
        RECT 22.265 0.445 22.525 0.520 ;
        RECT 23.095 0.445 23.355 0.520 ;
        RECT 23.925 0.160 24.185 1.305 ;
      LAYER Metal2 ;
        RECT 1.985 1.225 2.185 4.270 ;
        RECT 3.230 1.480 3.430 4.270 ;
        RECT 3.645 1.725 3.845 4.270 ;
        RECT 5.305 4.225 5.505 4.270 ;
        RECT 8.625 4.225 8.825 4.270 ;
        RECT 5.305 4.025 8.825 4.225 ;
        RECT 5.305 3.980 5.505 4.025 ;
        RECT 8.625 3.980 8.825 4.025 ;
        RECT 9.040 4.225 9.240 4.270 ;
        RECT 15.655 4.225 15.855 4.270 ;
        RECT 18.975 4.225 19.175 4.270 ;
        RECT 9.040 4.025 10.940 4.225 ;
        RECT 15.655 4.025 19.175 4.225 ;
        RECT 9.040 3.980 9.240 4.025 ;
        RECT 15.655 3.980 15.855 4.025 ;
        RECT 18.975 3.980 19.175 4.025 ;
        RECT 10.460 3.725 10.660 3.770 ;
        RECT 6.550 3.525 10.660 3.725 ;
        RECT 14.020 3.525 17.930 3.725 ;
        RECT 6.550 2.980 6.750 3.525 ;
        RECT 10.460 3.480 10.660 3.525 ;
        RECT 6.965 3.225 7.165 3.270 ;
        RECT 11.900 3.225 12.100 3.480 ;
        RECT 6.965 3.025 12.100 3.225 ;
        RECT 12.380 3.225 12.580 3.480 ;
        RECT 17.315 3.225 17.515 3.270 ;
        RECT 12.380 3.025 17.515 3.225 ;
        RECT 4.890 2.725 5.090 2.770 ;
        RECT 6.550 2.725 6.750 2.770 ;
        RECT 4.890 2.525 6.750 2.725 ;
        RECT 4.890 2.480 5.090 2.525 ;
        RECT 6.550 2.480 6.750 2.525 ;
        RECT 4.060 2.225 4.260 2.270 ;
        RECT 6.550 2.225 6.750 2.270 ;
        RECT 4.060 2.025 6.750 2.225 ;
        RECT 4.060 1.980 4.260 2.025 ;
        RECT 6.550 1.980 6.750 2.025 ;
        RECT 3.645 1.525 6.335 1.725 ;
        RECT 1.985 1.025 3.430 1.225 ;
        RECT 1.985 0.980 2.185 1.025 ;
        RECT 3.230 0.725 3.430 1.025 ;
        RECT 3.645 0.980 3.845 1.525 ;
        RECT 6.135 0.980 6.335 1.525 ;
        RECT 6.965 1.225 7.165 3.025 ;
        RECT 8.210 1.725 8.410 1.770 ;
        RECT 8.625 1.725 8.825 2.770 ;
        RECT 11.420 2.725 11.620 2.770 ;
        RECT 12.860 2.725 13.060 2.770 ;
        RECT 11.420 2.525 13.060 2.725 ;
        RECT 11.420 2.480 11.620 2.525 ;
        RECT 12.860 2.480 13.060 2.525 ;
        RECT 9.040 2.225 9.240 2.270 ;
        RECT 13.340 2.225 13.540 2.770 ;
        RECT 13.820 2.525 14.020 3.025 ;
        RECT 15.240 2.225 15.440 2.270 ;
        RECT 9.040 2.025 15.440 2.225 ;
        RECT 9.040 1.980 9.240 2.025 ;
        RECT 15.240 1.980 15.440 2.025 ;
        RECT 9.455 1.725 9.655 1.770 ;
        RECT 8.210 1.525 9.655 1.725 ;
        RECT 8.210 1.480 8.410 1.525 ;
        RECT 6.965 1.025 7.580 1.225 ;
        RECT 6.965 0.980 7.165 1.025 ;
        RECT 8.625 0.980 8.825 1.525 ;
        RECT 9.455 1.480 9.655 1.525 ;
        RECT 9.870 1.725 10.070 1.770 ;
        RECT 15.655 1.725 15.855 2.770 ;
        RECT 16.070 1.725 16.270 1.770 ;
        RECT 9.870 1.525 16.270 1.725 ;
        RECT 9.870 1.480 10.070 1.525 ;
        RECT 11.220 1.225 11.620 1.270 ;
        RECT 15.240 1.225 15.440 1.270 ;
        RECT 11.220 1.025 11.925 1.225 ;
        RECT 12.140 1.025 15.440 1.225 ;
        RECT 11.220 0.980 11.620 1.025 ;
        RECT 4.060 0.725 4.260 0.770 ;
        RECT 3.230 0.525 4.260 0.725 ;
        RECT 4.060 0.480 4.260 0.525 ;
        RECT 4.475 0.725 4.675 0.770 ;
        RECT 9.455 0.725 9.655 0.770 ;
        RECT 11.725 0.725 11.925 0.770 ;
        RECT 12.140 0.725 12.340 1.025 ;
        RECT 15.240 0.980 15.440 1.025 ;
        RECT 15.655 0.980 15.855 1.525 ;
        RECT 16.070 1.480 16.270 1.525 ;
        RECT 4.475 0.525 12.340 0.725 ;
        RECT 12.555 0.725 12.755 0.770 ;
        RECT 14.825 0.725 15.025 0.770 ;
        RECT 16.485 0.725 16.685 1.770 ;
        RECT 17.315 0.980 17.515 3.025 ;
        RECT 17.730 2.980 17.930 3.525 ;
        RECT 18.145 2.225 18.345 2.270 ;
        RECT 20.220 2.225 20.420 2.270 ;
        RECT 18.145 2.025 20.420 2.225 ;
        RECT 18.145 1.980 18.345 2.025 ;
        RECT 20.220 1.980 20.420 2.025 ;
        RECT 20.635 1.725 20.835 4.270 ;
        RECT 21.050 2.225 21.250 2.770 ;
        RECT 21.880 2.225 22.080 2.270 ;
        RECT 21.050 2.025 22.080 2.225 ;
        RECT 21.880 1.980 22.080 2.025 ;
        RECT 18.145 1.525 20.835 1.725 ;
        RECT 18.145 0.980 18.345 1.525 ;
        RECT 18.560 1.225 18.760 1.270 ;
        RECT 18.975 1.225 19.175 1.270 ;
        RECT 18.560 1.025 19.175 1.225 ;
        RECT 18.560 0.980 18.760 1.025 ;
        RECT 18.975 0.980 19.175 1.025 ;
        RECT 20.635 0.980 20.835 1.525 ;
        RECT 19.805 0.725 20.005 0.770 ;
        RECT 12.555 0.525 20.005 0.725 ;
        RECT 4.475 0.480 4.675 0.525 ;
        RECT 9.455 0.480 9.655 0.525 ;
        RECT 11.725 0.480 11.925 0.525 ;
        RECT 12.555 0.480 12.755 0.525 ;
        RECT 14.825 0.480 15.025 0.525 ;
        RECT 19.805 0.480 20.005 0.525 ;
        RECT 20.220 0.725 20.420 0.770 ;
        RECT 22.295 0.725 22.495 4.270 ;
        RECT 20.220 0.525 22.495 0.725 ;
        RECT 20.220 0.480 20.420 0.525 ;
        RECT 22.295 0.480 22.495 0.525 ;
      LAYER Metal3 ;
        RECT 3.230 4.225 3.430 4.270 ;
        RECT 9.040 4.225 9.240 4.270 ;
        RECT 3.230 4.025 9.240 4.225 ;
        RECT 3.230 3.980 3.430 4.025 ;
        RECT 9.040 3.980 9.240 4.025 ;
        RECT 6.550 2.725 6.750 2.770 ;
        RECT 12.860 2.725 13.060 2.770 ;
        RECT 21.050 2.725 21.250 2.770 ;
        RECT 6.550 2.525 9.655 2.725 ;
        RECT 6.550 2.480 6.750 2.525 ;
        RECT 6.550 2.225 6.750 2.270 ;
        RECT 9.040 2.225 9.240 2.270 ;
        RECT 6.550 2.025 9.240 2.225 ;
        RECT 9.455 2.225 9.655 2.525 ;
        RECT 12.860 2.525 21.250 2.725 ;
        RECT 12.860 2.480 13.060 2.525 ;
        RECT 21.050 2.480 21.250 2.525 ;
        RECT 15.240 2.225 15.440 2.270 ;
        RECT 18.145 2.225 18.345 2.270 ;
        RECT 9.455 2.025 11.620 2.225 ;
        RECT 6.550 1.980 6.750 2.025 ;
        RECT 9.040 1.980 9.240 2.025 ;
        RECT 9.455 1.725 9.655 1.770 ;
        RECT 11.420 1.725 11.620 2.025 ;
        RECT 15.240 2.025 18.345 2.225 ;
        RECT 15.240 1.980 15.440 2.025 ;
        RECT 18.145 1.980 18.345 2.025 ;
        RECT 16.485 1.725 16.685 1.770 ;
        RECT 9.455 1.525 11.140 1.725 ;
        RECT 11.420 1.525 16.685 1.725 ;
        RECT 9.455 1.480 9.655 1.525 ;
        RECT 10.940 1.225 11.140 1.525 ;
        RECT 16.485 1.480 16.685 1.525 ;
        RECT 11.420 1.225 11.620 1.270 ;
        RECT 10.940 1.025 11.620 1.225 ;
        RECT 11.420 0.980 11.620 1.025 ;
        RECT 15.240 1.225 15.440 1.270 ;
        RECT 18.560 1.225 18.760 1.270 ;
        RECT 15.240 1.025 18.760 1.225 ;
        RECT 15.240 0.980 15.440 1.025 ;
        RECT 18.560 0.980 18.760 1.025 ;
        RECT 4.060 0.725 4.260 0.770 ;
        RECT 20.220 0.725 20.420 0.770 ;
        RECT 4.060 0.525 20.420 0.725 ;
        RECT 4.060 0.480 4.260 0.525 ;
        RECT 20.220 0.480 20.420 0.525 ;
  END
END sabl_xor2_x1
END LIBRARY

