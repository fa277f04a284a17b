# hv_nand2_x1 abstract
# Written by od::views with Magic lef write
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO hv_nand2_x1
  CLASS CORE ;
  FOREIGN hv_nand2_x1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.240 BY 5.040 ;
  SYMMETRY X Y ;
  SITE oddrail_hv ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.250000 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 4.220 3.480 4.420 4.270 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.250000 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 4.700 3.480 4.900 4.270 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.700000 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 5.180 3.480 5.380 4.270 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.880 6.240 5.200 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.160 6.240 0.160 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.310 2.840 0.570 4.880 ;
        RECT 1.090 3.730 1.350 4.700 ;
        RECT 1.970 3.730 2.230 4.700 ;
        RECT 1.090 3.520 2.230 3.730 ;
        RECT 1.090 2.840 1.350 3.520 ;
        RECT 1.970 2.840 2.230 3.520 ;
        RECT 2.750 2.840 3.010 4.880 ;
        RECT 0.725 1.755 0.935 2.270 ;
        RECT 0.655 1.495 1.005 1.755 ;
        RECT 2.315 1.730 2.665 1.755 ;
        RECT 4.695 1.730 4.905 3.770 ;
        RECT 2.315 1.520 4.905 1.730 ;
        RECT 2.315 1.495 2.665 1.520 ;
        RECT 0.285 0.445 0.545 1.305 ;
        RECT 1.115 0.730 1.375 1.305 ;
        RECT 1.945 0.730 2.205 1.305 ;
        RECT 1.115 0.520 2.205 0.730 ;
        RECT 1.115 0.445 1.375 0.520 ;
        RECT 1.945 0.445 2.205 0.520 ;
        RECT 2.775 0.160 3.035 1.305 ;
      LAYER Metal2 ;
        RECT 0.730 3.525 4.220 3.725 ;
        RECT 0.730 1.980 0.930 3.525 ;
        RECT 1.145 1.725 1.345 3.270 ;
        RECT 1.975 3.225 2.175 3.270 ;
        RECT 5.180 3.225 5.380 3.480 ;
        RECT 1.975 3.025 5.380 3.225 ;
        RECT 1.975 2.980 2.175 3.025 ;
        RECT 0.730 1.525 1.345 1.725 ;
        RECT 0.315 1.225 0.515 1.270 ;
        RECT 0.730 1.225 0.930 1.525 ;
        RECT 0.315 1.025 0.930 1.225 ;
        RECT 0.315 0.980 0.515 1.025 ;
  END
END hv_nand2_x1
END LIBRARY

