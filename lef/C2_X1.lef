# Abstract of C2_X1 written by glint_celem.views.lef from Magic lef write
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO C2_X1
  CLASS CORE ;
  FOREIGN C2_X1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.840 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.426400 ;
    PORT
      LAYER Metal1 ;
        RECT 0.995 1.540 2.275 1.760 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.426400 ;
    PORT
      LAYER Metal1 ;
        RECT 0.570 2.280 2.755 2.500 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.213200 ;
    ANTENNADIFFAREA 0.632400 ;
    PORT
      LAYER Metal1 ;
        RECT 3.265 2.100 3.525 3.210 ;
        RECT 1.505 1.940 3.525 2.100 ;
        RECT 3.265 0.550 3.525 1.940 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 3.840 4.000 ;
        RECT 0.875 3.020 1.035 3.560 ;
        RECT 2.760 3.020 2.920 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.875 0.220 1.035 0.760 ;
        RECT 2.760 0.220 2.920 0.760 ;
        RECT 0.000 -0.220 3.840 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.315 2.680 1.595 2.840 ;
        RECT 1.845 2.680 2.105 3.030 ;
        RECT 2.805 1.570 3.065 1.730 ;
        RECT 1.870 1.100 2.080 1.165 ;
        RECT 2.855 1.100 3.015 1.570 ;
        RECT 0.315 0.940 1.595 1.100 ;
        RECT 1.870 0.940 3.015 1.100 ;
        RECT 1.870 0.875 2.080 0.940 ;
      LAYER Metal2 ;
        RECT 1.875 0.875 2.075 2.970 ;
      LAYER Via1 ;
        RECT 1.880 0.925 2.070 1.115 ;
        RECT 1.880 2.730 2.070 2.920 ;
  END
END C2_X1
END LIBRARY
