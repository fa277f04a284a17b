# hv_inv_x1 abstract
# Written by od::views with Magic lef write
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO hv_inv_x1
  CLASS CORE ;
  FOREIGN hv_inv_x1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.920 BY 5.040 ;
  SYMMETRY X Y ;
  SITE oddrail_hv ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.250000 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.855 1.535 1.065 2.245 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.020000 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.285 0.340 0.675 4.700 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.880 1.920 5.200 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.160 1.920 0.160 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.675 2.840 0.700 4.700 ;
        RECT 1.220 2.840 1.480 4.880 ;
        RECT 1.245 0.160 1.505 1.200 ;
  END
END hv_inv_x1
END LIBRARY

