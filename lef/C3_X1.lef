# Abstract of C3_X1 written by glint_celem.views.lef from Magic lef write
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO C3_X1
  CLASS CORE ;
  FOREIGN C3_X1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.320 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.322400 ;
    PORT
      LAYER Metal1 ;
        RECT 0.215 1.280 2.120 1.500 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.322400 ;
    PORT
      LAYER Metal1 ;
        RECT 0.215 1.680 1.925 1.900 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.322400 ;
    PORT
      LAYER Metal1 ;
        RECT 2.145 1.725 3.735 1.945 ;
    END
  END C
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.097500 ;
    ANTENNADIFFAREA 0.632400 ;
    PORT
      LAYER Metal1 ;
        RECT 3.915 2.395 4.135 3.210 ;
        RECT 2.655 2.235 4.135 2.395 ;
        RECT 3.915 0.550 4.135 2.235 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 4.320 4.000 ;
        RECT 0.215 3.020 0.375 3.560 ;
        RECT 1.235 3.020 1.395 3.560 ;
        RECT 3.410 3.020 3.570 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.215 0.220 0.375 0.760 ;
        RECT 1.235 0.220 1.395 0.760 ;
        RECT 3.410 0.220 3.570 0.760 ;
        RECT 0.000 -0.220 4.320 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.725 2.840 0.885 3.280 ;
        RECT 2.300 3.045 2.590 3.365 ;
        RECT 2.875 2.840 3.035 3.280 ;
        RECT 0.725 2.680 3.035 2.840 ;
        RECT 2.300 1.520 2.590 1.545 ;
        RECT 2.300 1.360 3.735 1.520 ;
        RECT 2.300 1.335 2.590 1.360 ;
        RECT 0.725 0.940 3.035 1.100 ;
        RECT 0.725 0.500 0.885 0.940 ;
        RECT 2.300 0.415 2.590 0.735 ;
        RECT 2.875 0.500 3.035 0.940 ;
      LAYER Metal2 ;
        RECT 2.345 0.485 2.545 3.295 ;
      LAYER Via1 ;
        RECT 2.350 0.535 2.540 0.725 ;
        RECT 2.350 1.345 2.540 1.535 ;
        RECT 2.350 3.055 2.540 3.245 ;
  END
END C3_X1
END LIBRARY
