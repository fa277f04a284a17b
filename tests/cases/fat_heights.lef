# A_N 0.001 taller than A, Y and Y_N of one height
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO fat_heights
  CLASS CORE ;
  FOREIGN fat_heights ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.400 BY 5.040 ;
  SYMMETRY X Y ;
  SITE oddrail_hv ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.450000 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 1.535 0.585 2.245 ;
      LAYER Via1 ;
        RECT 0.385 1.795 0.575 1.985 ;
      LAYER Metal2 ;
        RECT 0.380 1.535 0.580 2.245 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.450000 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.855 1.535 1.065 2.245 ;
      LAYER Via1 ;
        RECT 0.865 1.795 1.055 1.985 ;
      LAYER Metal2 ;
        RECT 0.860 1.535 1.060 2.246 ;
    END
  END A_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.340 2.840 1.540 4.700 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.820 2.840 2.020 4.700 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.880 2.400 5.200 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.160 2.400 0.160 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.150 0.340 0.300 1.200 ;
  END
END fat_heights
END LIBRARY
