# hv_xor2_x1 abstract
# Written by od::views with Magic lef write
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO hv_xor2_x1
  CLASS CORE ;
  FOREIGN hv_xor2_x1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 12.960 BY 5.040 ;
  SYMMETRY X Y ;
  SITE oddrail_hv ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.500000 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 10.940 3.480 11.140 4.270 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.500000 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 11.420 3.480 11.620 4.270 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.040000 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 11.900 3.480 12.100 4.270 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.880 12.960 5.200 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.160 12.960 0.160 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.310 2.840 0.570 4.700 ;
        RECT 1.090 2.840 1.350 4.880 ;
        RECT 1.970 2.840 2.230 4.700 ;
        RECT 2.750 2.840 3.010 4.880 ;
        RECT 3.630 2.840 3.890 4.700 ;
        RECT 4.410 3.230 4.670 4.700 ;
        RECT 5.290 3.230 5.550 4.700 ;
        RECT 4.410 3.020 5.550 3.230 ;
        RECT 4.410 2.840 4.670 3.020 ;
        RECT 5.290 2.840 5.550 3.020 ;
        RECT 6.070 2.840 6.330 4.700 ;
        RECT 6.950 2.840 7.210 4.880 ;
        RECT 7.730 4.230 7.990 4.700 ;
        RECT 8.610 4.230 8.870 4.700 ;
        RECT 7.730 4.020 8.870 4.230 ;
        RECT 7.730 2.840 7.990 4.020 ;
        RECT 8.610 2.840 8.870 4.020 ;
        RECT 9.390 2.840 9.650 4.880 ;
        RECT 0.725 1.755 0.935 2.270 ;
        RECT 1.970 2.230 2.180 2.840 ;
        RECT 1.555 2.020 2.180 2.230 ;
        RECT 3.215 2.230 3.425 2.770 ;
        RECT 6.535 2.230 6.745 2.770 ;
        RECT 3.215 2.020 4.255 2.230 ;
        RECT 0.655 1.495 1.005 1.755 ;
        RECT 0.285 0.445 0.545 1.305 ;
        RECT 1.115 0.160 1.375 1.305 ;
        RECT 1.555 1.230 1.765 2.020 ;
        RECT 2.315 1.730 2.665 1.755 ;
        RECT 3.215 1.730 3.425 1.770 ;
        RECT 4.045 1.755 4.255 2.020 ;
        RECT 6.120 2.020 6.745 2.230 ;
        RECT 2.315 1.520 3.425 1.730 ;
        RECT 2.315 1.495 2.665 1.520 ;
        RECT 3.215 1.480 3.425 1.520 ;
        RECT 3.975 1.495 4.325 1.755 ;
        RECT 4.875 1.730 5.085 1.770 ;
        RECT 6.120 1.755 6.330 2.020 ;
        RECT 5.635 1.730 6.330 1.755 ;
        RECT 4.875 1.520 6.330 1.730 ;
        RECT 6.535 1.730 6.745 1.770 ;
        RECT 7.295 1.730 7.645 1.755 ;
        RECT 6.535 1.520 7.645 1.730 ;
        RECT 4.875 1.480 5.085 1.520 ;
        RECT 5.635 1.495 5.985 1.520 ;
        RECT 6.535 1.480 6.745 1.520 ;
        RECT 7.295 1.495 7.645 1.520 ;
        RECT 8.955 1.495 9.305 1.755 ;
        RECT 1.945 1.230 2.205 1.305 ;
        RECT 1.555 1.020 2.205 1.230 ;
        RECT 1.945 0.445 2.205 1.020 ;
        RECT 2.775 0.160 3.035 1.305 ;
        RECT 3.605 1.230 3.865 1.305 ;
        RECT 4.045 1.230 4.255 1.270 ;
        RECT 3.605 1.020 4.255 1.230 ;
        RECT 3.605 0.445 3.865 1.020 ;
        RECT 4.045 0.980 4.255 1.020 ;
        RECT 4.435 0.730 4.695 1.305 ;
        RECT 5.265 0.730 5.525 1.305 ;
        RECT 4.435 0.520 5.525 0.730 ;
        RECT 4.435 0.445 4.695 0.520 ;
        RECT 5.265 0.445 5.525 0.520 ;
        RECT 6.095 0.160 6.355 1.305 ;
        RECT 6.925 0.445 7.185 1.305 ;
        RECT 7.755 0.730 8.015 1.305 ;
        RECT 8.585 0.730 8.845 1.305 ;
        RECT 9.025 0.980 9.235 1.495 ;
        RECT 7.755 0.520 8.845 0.730 ;
        RECT 7.755 0.445 8.015 0.520 ;
        RECT 8.585 0.445 8.845 0.520 ;
        RECT 9.415 0.160 9.675 1.305 ;
      LAYER Metal2 ;
        RECT 5.295 4.225 5.495 4.270 ;
        RECT 7.785 4.225 7.985 4.270 ;
        RECT 5.295 4.025 7.985 4.225 ;
        RECT 5.295 3.980 5.495 4.025 ;
        RECT 7.785 3.980 7.985 4.025 ;
        RECT 3.220 3.525 10.940 3.725 ;
        RECT 0.315 1.725 0.515 3.270 ;
        RECT 3.220 2.725 3.420 3.525 ;
        RECT 3.635 3.225 3.835 3.270 ;
        RECT 6.125 3.225 6.325 3.270 ;
        RECT 11.420 3.225 11.620 3.480 ;
        RECT 3.635 3.025 6.325 3.225 ;
        RECT 3.635 2.980 3.835 3.025 ;
        RECT 0.730 2.525 3.420 2.725 ;
        RECT 0.730 1.980 0.930 2.525 ;
        RECT 3.220 2.480 3.420 2.525 ;
        RECT 6.125 2.225 6.325 3.025 ;
        RECT 6.540 3.025 11.620 3.225 ;
        RECT 6.540 2.480 6.740 3.025 ;
        RECT 11.900 2.225 12.100 3.480 ;
        RECT 1.560 2.025 5.910 2.225 ;
        RECT 6.125 2.025 12.100 2.225 ;
        RECT 1.560 1.725 1.760 2.025 ;
        RECT 0.315 1.525 1.760 1.725 ;
        RECT 3.220 1.725 3.420 1.770 ;
        RECT 4.880 1.725 5.080 1.770 ;
        RECT 3.220 1.525 5.080 1.725 ;
        RECT 5.710 1.725 5.910 2.025 ;
        RECT 6.540 1.725 6.740 1.770 ;
        RECT 5.710 1.525 6.740 1.725 ;
        RECT 0.315 0.980 0.515 1.525 ;
        RECT 3.220 1.480 3.420 1.525 ;
        RECT 4.880 1.480 5.080 1.525 ;
        RECT 6.540 1.480 6.740 1.525 ;
        RECT 4.050 1.225 4.250 1.270 ;
        RECT 6.955 1.225 7.155 2.025 ;
        RECT 9.030 1.225 9.230 1.270 ;
        RECT 4.050 1.025 7.155 1.225 ;
        RECT 4.050 0.980 4.250 1.025 ;
        RECT 6.955 0.980 7.155 1.025 ;
        RECT 8.615 1.025 9.230 1.225 ;
        RECT 1.975 0.725 2.175 0.770 ;
        RECT 8.615 0.725 8.815 1.025 ;
        RECT 9.030 0.980 9.230 1.025 ;
        RECT 1.975 0.525 8.815 0.725 ;
        RECT 1.975 0.480 2.175 0.525 ;
  END
END hv_xor2_x1
END LIBRARY

