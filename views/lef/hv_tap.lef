# hv_tap abstract
# Written by od::views with Magic lef write
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO hv_tap
  CLASS CORE WELLTAP ;
  FOREIGN hv_tap ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.920 BY 5.040 ;
  SYMMETRY X Y ;
  SITE oddrail_hv ;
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
        RECT 0.690 3.890 1.230 4.880 ;
        RECT 0.690 0.160 1.230 0.930 ;
  END
END hv_tap
END LIBRARY

