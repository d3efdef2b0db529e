# Abstract of C2R_X1 written by glint_celem.views.lef from Magic lef write
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO C2R_X1
  CLASS CORE ;
  FOREIGN C2R_X1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.320 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.325000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.815 1.310 2.575 1.530 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.325000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.390 2.070 2.095 2.290 ;
    END
  END B
  PIN RN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.128700 ;
    PORT
      LAYER Metal1 ;
        RECT 2.755 1.310 3.325 1.530 ;
    END
  END RN
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.162500 ;
    ANTENNADIFFAREA 0.632400 ;
    PORT
      LAYER Metal1 ;
        RECT 3.945 1.890 4.165 3.210 ;
        RECT 1.325 1.730 4.165 1.890 ;
        RECT 3.945 0.580 4.165 1.730 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 4.320 4.000 ;
        RECT 0.695 3.020 0.855 3.560 ;
        RECT 2.720 3.020 2.880 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 3.440 0.220 3.600 0.790 ;
        RECT 0.000 -0.220 4.320 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.185 2.680 1.365 2.840 ;
        RECT 0.185 2.570 0.345 2.680 ;
        RECT 1.205 2.570 1.365 2.680 ;
        RECT 1.685 2.630 1.905 2.845 ;
        RECT 1.685 2.470 3.035 2.630 ;
        RECT 2.875 2.240 3.035 2.470 ;
        RECT 2.825 2.080 3.085 2.240 ;
        RECT 3.505 1.390 3.765 1.550 ;
        RECT 3.555 1.130 3.715 1.390 ;
        RECT 0.135 0.970 1.415 1.130 ;
        RECT 1.715 0.990 3.715 1.130 ;
        RECT 0.135 0.780 0.395 0.970 ;
        RECT 0.695 0.600 0.855 0.790 ;
        RECT 1.155 0.780 1.415 0.970 ;
        RECT 1.650 0.970 3.715 0.990 ;
        RECT 1.650 0.780 1.940 0.970 ;
        RECT 2.720 0.600 2.880 0.790 ;
        RECT 0.695 0.440 2.880 0.600 ;
      LAYER Metal2 ;
        RECT 1.695 0.740 1.895 2.845 ;
  END
END C2R_X1
END LIBRARY
