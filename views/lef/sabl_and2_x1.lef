# sabl_and2_x1 abstract
# Written by od::views with Magic lef write
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO sabl_and2_x1
  CLASS CORE ;
  FOREIGN sabl_and2_x1 ;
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
        RECT 10.940 3.480 11.140 4.270 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.450000 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 11.420 3.480 11.620 4.270 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.900000 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 12.860 3.480 13.060 4.270 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.900000 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 13.340 3.480 13.540 4.270 ;
    END
  END B_N
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.700000 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 13.820 3.480 14.020 4.270 ;
    END
  END CLK
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.020000 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 11.900 3.480 12.100 4.270 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.020000 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 12.380 3.480 12.580 4.270 ;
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
        RECT 5.300 3.445 5.560 4.305 ;
        RECT 6.080 3.445 6.340 4.880 ;
        RECT 5.645 2.995 5.995 3.255 ;
        RECT 0.735 1.755 0.945 2.270 ;
        RECT 2.395 1.755 2.605 2.770 ;
        RECT 5.715 2.480 5.925 2.995 ;
        RECT 6.960 2.840 7.220 4.700 ;
        RECT 7.740 2.840 8.000 4.880 ;
        RECT 8.620 3.445 8.880 4.305 ;
        RECT 9.400 3.445 9.660 4.880 ;
        RECT 12.065 4.495 12.415 4.880 ;
        RECT 13.815 4.230 14.025 4.270 ;
        RECT 10.935 4.020 14.025 4.230 ;
        RECT 10.935 2.480 11.145 4.020 ;
        RECT 13.815 3.980 14.025 4.020 ;
        RECT 11.415 2.480 11.625 3.770 ;
        RECT 12.855 2.480 13.065 3.770 ;
        RECT 13.335 2.480 13.545 3.770 ;
        RECT 14.820 3.445 15.080 4.880 ;
        RECT 15.600 3.445 15.860 4.305 ;
        RECT 16.480 2.840 16.740 4.880 ;
        RECT 17.260 2.840 17.520 4.700 ;
        RECT 17.725 3.230 17.935 4.270 ;
        RECT 18.140 3.445 18.400 4.880 ;
        RECT 18.920 3.445 19.180 4.305 ;
        RECT 18.485 3.230 18.835 3.255 ;
        RECT 17.725 3.020 18.835 3.230 ;
        RECT 18.485 2.995 18.835 3.020 ;
        RECT 18.555 2.480 18.765 2.995 ;
        RECT 7.375 2.230 7.585 2.270 ;
        RECT 16.895 2.230 17.105 2.270 ;
        RECT 6.130 2.020 7.585 2.230 ;
        RECT 0.665 1.495 1.015 1.755 ;
        RECT 2.325 1.495 2.675 1.755 ;
        RECT 3.985 1.730 4.335 1.755 ;
        RECT 4.885 1.730 5.095 1.770 ;
        RECT 6.130 1.755 6.340 2.020 ;
        RECT 7.375 1.980 7.585 2.020 ;
        RECT 8.205 2.020 13.065 2.230 ;
        RECT 3.985 1.520 5.095 1.730 ;
        RECT 3.985 1.495 4.335 1.520 ;
        RECT 4.885 1.480 5.095 1.520 ;
        RECT 5.645 1.520 6.340 1.755 ;
        RECT 6.545 1.730 6.755 1.770 ;
        RECT 7.305 1.730 7.655 1.755 ;
        RECT 8.205 1.730 8.415 2.020 ;
        RECT 6.545 1.520 8.415 1.730 ;
        RECT 5.645 1.495 5.995 1.520 ;
        RECT 6.545 1.480 6.755 1.520 ;
        RECT 7.305 1.495 7.655 1.520 ;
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
        RECT 5.275 0.730 5.535 1.305 ;
        RECT 5.715 1.230 5.925 1.270 ;
        RECT 6.105 1.230 6.365 1.305 ;
        RECT 5.715 1.020 6.365 1.230 ;
        RECT 5.715 0.980 5.925 1.020 ;
        RECT 5.715 0.730 5.925 0.770 ;
        RECT 5.275 0.520 5.925 0.730 ;
        RECT 5.275 0.445 5.535 0.520 ;
        RECT 5.715 0.480 5.925 0.520 ;
        RECT 6.105 0.445 6.365 1.020 ;
        RECT 6.935 0.445 7.195 1.305 ;
        RECT 7.765 0.160 8.025 1.305 ;
        RECT 8.205 1.230 8.415 1.520 ;
        RECT 8.965 1.495 9.315 1.755 ;
        RECT 12.855 1.730 13.065 2.020 ;
        RECT 16.895 2.020 18.765 2.230 ;
        RECT 16.895 1.980 17.105 2.020 ;
        RECT 15.165 1.730 15.515 1.755 ;
        RECT 16.825 1.730 17.175 1.755 ;
        RECT 17.725 1.730 17.935 1.770 ;
        RECT 18.555 1.755 18.765 2.020 ;
        RECT 12.855 1.520 15.515 1.730 ;
        RECT 15.165 1.495 15.515 1.520 ;
        RECT 16.065 1.520 17.935 1.730 ;
        RECT 8.595 1.230 8.855 1.305 ;
        RECT 8.205 1.020 8.855 1.230 ;
        RECT 8.595 0.445 8.855 1.020 ;
        RECT 9.035 0.980 9.245 1.495 ;
        RECT 9.035 0.730 9.245 0.770 ;
        RECT 9.425 0.730 9.685 1.305 ;
        RECT 11.695 0.730 11.955 0.805 ;
        RECT 9.035 0.520 11.955 0.730 ;
        RECT 9.035 0.480 9.245 0.520 ;
        RECT 9.425 0.445 9.685 0.520 ;
        RECT 11.695 0.445 11.955 0.520 ;
        RECT 12.525 0.445 12.785 0.805 ;
        RECT 14.795 0.445 15.055 1.305 ;
        RECT 15.625 1.230 15.885 1.305 ;
        RECT 16.065 1.230 16.275 1.520 ;
        RECT 16.825 1.495 17.175 1.520 ;
        RECT 17.725 1.480 17.935 1.520 ;
        RECT 18.485 1.495 18.835 1.755 ;
        RECT 19.385 1.730 19.595 1.770 ;
        RECT 21.875 1.755 22.085 2.270 ;
        RECT 23.535 1.755 23.745 2.270 ;
        RECT 20.145 1.730 20.495 1.755 ;
        RECT 19.385 1.520 20.495 1.730 ;
        RECT 19.385 1.480 19.595 1.520 ;
        RECT 20.145 1.495 20.495 1.520 ;
        RECT 21.805 1.495 22.155 1.755 ;
        RECT 23.465 1.495 23.815 1.755 ;
        RECT 15.625 1.020 16.275 1.230 ;
        RECT 15.625 0.445 15.885 1.020 ;
        RECT 16.455 0.160 16.715 1.305 ;
        RECT 17.285 0.445 17.545 1.305 ;
        RECT 18.115 1.230 18.375 1.305 ;
        RECT 18.555 1.230 18.765 1.270 ;
        RECT 18.115 1.020 18.765 1.230 ;
        RECT 18.115 0.445 18.375 1.020 ;
        RECT 18.555 0.980 18.765 1.020 ;
        RECT 18.945 0.730 19.205 1.305 ;
        RECT 19.775 0.730 20.035 1.305 ;
        RECT 18.945 0.520 20.035 0.730 ;
        RECT 18.945 0.445 19.205 0.520 ;
        RECT 19.775 0.445 20.035 0.520 ;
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
        RECT 17.730 4.225 17.930 4.270 ;
        RECT 4.890 4.025 10.940 4.225 ;
        RECT 14.020 4.025 17.930 4.225 ;
        RECT 2.400 2.725 2.600 2.770 ;
        RECT 4.890 2.725 5.090 4.025 ;
        RECT 17.730 3.980 17.930 4.025 ;
        RECT 2.400 2.525 5.090 2.725 ;
        RECT 5.305 3.725 5.505 3.770 ;
        RECT 8.625 3.725 8.825 3.770 ;
        RECT 15.655 3.725 15.855 3.770 ;
        RECT 18.975 3.725 19.175 3.770 ;
        RECT 5.305 3.525 9.240 3.725 ;
        RECT 15.655 3.525 19.175 3.725 ;
        RECT 5.305 3.225 5.505 3.525 ;
        RECT 5.720 3.225 5.920 3.525 ;
        RECT 6.135 3.225 6.335 3.525 ;
        RECT 6.550 3.225 6.750 3.525 ;
        RECT 8.625 3.480 8.825 3.525 ;
        RECT 15.655 3.480 15.855 3.525 ;
        RECT 5.305 3.025 6.750 3.225 ;
        RECT 5.305 2.525 5.505 3.025 ;
        RECT 5.720 2.725 5.920 2.770 ;
        RECT 6.135 2.725 6.335 2.770 ;
        RECT 5.720 2.525 6.335 2.725 ;
        RECT 2.400 2.480 2.600 2.525 ;
        RECT 0.740 2.225 0.940 2.270 ;
        RECT 5.720 2.225 5.920 2.525 ;
        RECT 6.135 2.480 6.335 2.525 ;
        RECT 6.550 2.225 6.750 3.025 ;
        RECT 0.740 2.025 5.920 2.225 ;
        RECT 6.135 2.025 6.750 2.225 ;
        RECT 0.740 1.980 0.940 2.025 ;
        RECT 4.890 1.725 5.090 1.770 ;
        RECT 6.135 1.725 6.335 1.770 ;
        RECT 4.890 1.525 6.335 1.725 ;
        RECT 4.890 1.480 5.090 1.525 ;
        RECT 6.135 1.480 6.335 1.525 ;
        RECT 1.985 1.225 2.185 1.270 ;
        RECT 3.230 1.225 3.430 1.270 ;
        RECT 1.985 1.025 3.430 1.225 ;
        RECT 1.985 0.980 2.185 1.025 ;
        RECT 3.230 0.980 3.430 1.025 ;
        RECT 3.645 1.225 3.845 1.270 ;
        RECT 5.720 1.225 5.920 1.270 ;
        RECT 6.550 1.225 6.750 2.025 ;
        RECT 3.645 1.025 5.920 1.225 ;
        RECT 6.135 1.025 6.750 1.225 ;
        RECT 6.965 3.225 7.165 3.270 ;
        RECT 11.900 3.225 12.100 3.480 ;
        RECT 6.965 3.025 12.100 3.225 ;
        RECT 12.380 3.225 12.580 3.480 ;
        RECT 17.315 3.225 17.515 3.270 ;
        RECT 12.380 3.025 17.515 3.225 ;
        RECT 3.645 0.980 3.845 1.025 ;
        RECT 5.720 0.980 5.920 1.025 ;
        RECT 6.965 0.980 7.165 3.025 ;
        RECT 7.380 2.725 7.580 2.770 ;
        RECT 10.940 2.725 11.140 2.770 ;
        RECT 7.380 2.525 11.140 2.725 ;
        RECT 7.380 2.480 7.580 2.525 ;
        RECT 10.940 2.480 11.140 2.525 ;
        RECT 11.420 2.725 11.620 2.770 ;
        RECT 11.900 2.725 12.100 2.770 ;
        RECT 11.420 2.525 12.100 2.725 ;
        RECT 12.380 2.525 12.580 3.025 ;
        RECT 11.420 2.480 11.620 2.525 ;
        RECT 11.900 2.480 12.100 2.525 ;
        RECT 7.380 2.225 7.580 2.270 ;
        RECT 12.860 2.225 13.060 2.770 ;
        RECT 7.380 2.025 13.060 2.225 ;
        RECT 7.380 1.980 7.580 2.025 ;
        RECT 12.860 1.980 13.060 2.025 ;
        RECT 7.380 1.725 7.580 1.770 ;
        RECT 13.340 1.725 13.540 2.770 ;
        RECT 13.820 2.725 14.020 3.025 ;
        RECT 13.820 2.525 15.025 2.725 ;
        RECT 13.820 2.225 14.020 2.270 ;
        RECT 16.900 2.225 17.100 2.270 ;
        RECT 13.820 2.025 17.100 2.225 ;
        RECT 13.820 1.980 14.020 2.025 ;
        RECT 16.900 1.980 17.100 2.025 ;
        RECT 16.900 1.725 17.100 1.770 ;
        RECT 7.380 1.525 17.100 1.725 ;
        RECT 7.380 1.480 7.580 1.525 ;
        RECT 16.900 1.480 17.100 1.525 ;
        RECT 9.040 1.225 9.240 1.270 ;
        RECT 15.655 1.225 15.855 1.270 ;
        RECT 9.040 1.025 15.855 1.225 ;
        RECT 9.040 0.980 9.240 1.025 ;
        RECT 15.655 0.980 15.855 1.025 ;
        RECT 17.315 0.980 17.515 3.025 ;
        RECT 17.730 1.480 17.930 3.525 ;
        RECT 18.975 3.480 19.175 3.525 ;
        RECT 18.145 2.225 18.345 2.770 ;
        RECT 18.560 2.725 18.760 2.770 ;
        RECT 18.560 2.525 23.740 2.725 ;
        RECT 18.560 2.480 18.760 2.525 ;
        RECT 21.880 2.225 22.080 2.270 ;
        RECT 18.145 2.025 22.080 2.225 ;
        RECT 21.880 1.980 22.080 2.025 ;
        RECT 23.540 1.980 23.740 2.525 ;
        RECT 18.145 1.725 18.345 1.770 ;
        RECT 19.390 1.725 19.590 1.770 ;
        RECT 18.145 1.525 19.590 1.725 ;
        RECT 18.145 1.480 18.345 1.525 ;
        RECT 19.390 1.480 19.590 1.525 ;
        RECT 18.560 1.225 18.760 1.270 ;
        RECT 20.635 1.225 20.835 1.270 ;
        RECT 18.560 1.025 20.835 1.225 ;
        RECT 18.560 0.980 18.760 1.025 ;
        RECT 20.635 0.980 20.835 1.025 ;
        RECT 21.050 1.225 21.250 1.270 ;
        RECT 22.295 1.225 22.495 1.270 ;
        RECT 21.050 1.025 22.495 1.225 ;
        RECT 21.050 0.980 21.250 1.025 ;
        RECT 22.295 0.980 22.495 1.025 ;
        RECT 4.475 0.725 4.675 0.770 ;
        RECT 4.890 0.725 5.090 0.770 ;
        RECT 4.475 0.525 5.090 0.725 ;
        RECT 4.475 0.480 4.675 0.525 ;
        RECT 4.890 0.480 5.090 0.525 ;
        RECT 5.720 0.725 5.920 0.770 ;
        RECT 9.040 0.725 9.240 0.770 ;
        RECT 5.720 0.525 9.240 0.725 ;
        RECT 5.720 0.480 5.920 0.525 ;
        RECT 9.040 0.480 9.240 0.525 ;
        RECT 12.380 0.725 12.755 0.770 ;
        RECT 14.825 0.725 15.025 0.770 ;
        RECT 18.975 0.725 19.175 0.770 ;
        RECT 12.380 0.525 19.175 0.725 ;
        RECT 12.380 0.480 12.755 0.525 ;
        RECT 14.825 0.480 15.025 0.525 ;
        RECT 18.975 0.480 19.175 0.525 ;
      LAYER Metal3 ;
        RECT 6.135 2.725 6.335 2.770 ;
        RECT 7.380 2.725 7.580 2.770 ;
        RECT 6.135 2.525 7.580 2.725 ;
        RECT 6.135 2.480 6.335 2.525 ;
        RECT 7.380 2.480 7.580 2.525 ;
        RECT 11.900 2.725 12.100 2.770 ;
        RECT 18.145 2.725 18.345 2.770 ;
        RECT 11.900 2.525 18.345 2.725 ;
        RECT 11.900 2.480 12.100 2.525 ;
        RECT 18.145 2.480 18.345 2.525 ;
        RECT 12.860 2.225 13.060 2.270 ;
        RECT 13.820 2.225 14.020 2.270 ;
        RECT 12.860 2.025 14.020 2.225 ;
        RECT 12.860 1.980 13.060 2.025 ;
        RECT 13.820 1.980 14.020 2.025 ;
        RECT 6.135 1.725 6.335 1.770 ;
        RECT 7.380 1.725 7.580 1.770 ;
        RECT 6.135 1.525 7.580 1.725 ;
        RECT 6.135 1.480 6.335 1.525 ;
        RECT 7.380 1.480 7.580 1.525 ;
        RECT 16.900 1.725 17.100 1.770 ;
        RECT 18.145 1.725 18.345 1.770 ;
        RECT 16.900 1.525 18.345 1.725 ;
        RECT 16.900 1.480 17.100 1.525 ;
        RECT 18.145 1.480 18.345 1.525 ;
        RECT 3.230 1.225 3.430 1.270 ;
        RECT 21.050 1.225 21.250 1.270 ;
        RECT 3.230 1.025 21.250 1.225 ;
        RECT 3.230 0.980 3.430 1.025 ;
        RECT 21.050 0.980 21.250 1.025 ;
        RECT 4.890 0.725 5.090 0.770 ;
        RECT 12.380 0.725 12.580 0.770 ;
        RECT 4.890 0.525 12.580 0.725 ;
        RECT 4.890 0.480 5.090 0.525 ;
        RECT 12.380 0.480 12.580 0.525 ;
  END
END sabl_and2_x1
END LIBRARY

