# Abstract of C2R_X1 written by glint_celem.views.lef from Magic lef write
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO C2R_X1
  CLASS CORE ;
  FOREIGN C2R_X1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.800 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.390000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.940 1.280 2.700 1.500 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.390000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.515 2.040 2.220 2.260 ;
    END
  END B
  PIN RN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.312000 ;
    PORT
      LAYER Metal1 ;
        RECT 2.400 2.040 3.470 2.260 ;
    END
  END RN
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.195000 ;
    ANTENNADIFFAREA 0.632400 ;
    PORT
      LAYER Metal1 ;
        RECT 4.300 1.860 4.520 3.210 ;
        RECT 1.450 1.700 4.520 1.860 ;
        RECT 4.300 0.550 4.520 1.700 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 4.800 4.000 ;
        RECT 0.820 3.020 0.980 3.560 ;
        RECT 2.705 3.020 2.865 3.560 ;
        RECT 3.795 2.625 3.955 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 3.260 0.220 3.420 0.760 ;
        RECT 3.795 0.220 3.955 0.760 ;
        RECT 0.000 -0.220 4.800 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.310 2.680 1.490 2.840 ;
        RECT 0.310 2.455 0.470 2.680 ;
        RECT 1.330 2.455 1.490 2.680 ;
        RECT 1.810 2.600 2.030 2.730 ;
        RECT 3.260 2.600 3.420 3.225 ;
        RECT 1.810 2.440 3.420 2.600 ;
        RECT 3.860 1.360 4.120 1.520 ;
        RECT 3.910 1.100 4.070 1.360 ;
        RECT 0.260 0.940 1.540 1.100 ;
        RECT 1.840 0.990 4.070 1.100 ;
        RECT 0.260 0.850 0.520 0.940 ;
        RECT 1.280 0.850 1.540 0.940 ;
        RECT 1.775 0.940 4.070 0.990 ;
        RECT 1.775 0.780 2.065 0.940 ;
        RECT 0.820 0.600 0.980 0.760 ;
        RECT 2.705 0.600 2.865 0.760 ;
        RECT 0.820 0.440 2.865 0.600 ;
      LAYER Metal2 ;
        RECT 1.820 0.740 2.020 2.730 ;
      LAYER Via1 ;
        RECT 1.825 0.790 2.015 0.980 ;
        RECT 1.825 2.490 2.015 2.680 ;
  END
END C2R_X1
END LIBRARY
