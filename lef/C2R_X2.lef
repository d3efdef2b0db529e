# Abstract of C2R_X2 written by glint_celem.views.lef from Magic lef write
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO C2R_X2
  CLASS CORE ;
  FOREIGN C2R_X2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.280 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.390000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.925 1.280 2.685 1.500 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.390000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.500 2.040 2.205 2.260 ;
    END
  END B
  PIN RN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.312000 ;
    PORT
      LAYER Metal1 ;
        RECT 2.385 2.040 3.455 2.260 ;
    END
  END RN
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.195000 ;
    ANTENNADIFFAREA 0.706800 ;
    PORT
      LAYER Metal1 ;
        RECT 4.285 1.860 4.505 3.210 ;
        RECT 1.435 1.700 4.505 1.860 ;
        RECT 4.285 0.550 4.505 1.700 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 5.280 4.000 ;
        RECT 0.805 3.020 0.965 3.560 ;
        RECT 2.690 3.020 2.850 3.560 ;
        RECT 3.780 2.625 3.940 3.560 ;
        RECT 4.825 2.270 4.985 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 3.245 0.220 3.405 0.760 ;
        RECT 3.780 0.220 3.940 0.760 ;
        RECT 4.825 0.220 4.985 1.150 ;
        RECT 0.000 -0.220 5.280 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.295 2.680 1.475 2.840 ;
        RECT 0.295 2.455 0.455 2.680 ;
        RECT 1.315 2.455 1.475 2.680 ;
        RECT 1.795 2.600 2.015 2.730 ;
        RECT 3.245 2.600 3.405 3.225 ;
        RECT 1.795 2.440 3.405 2.600 ;
        RECT 3.845 1.360 4.105 1.520 ;
        RECT 3.895 1.100 4.055 1.360 ;
        RECT 0.245 0.940 1.525 1.100 ;
        RECT 1.825 0.990 4.055 1.100 ;
        RECT 0.245 0.850 0.505 0.940 ;
        RECT 1.265 0.850 1.525 0.940 ;
        RECT 1.760 0.940 4.055 0.990 ;
        RECT 1.760 0.780 2.050 0.940 ;
        RECT 0.805 0.600 0.965 0.760 ;
        RECT 2.690 0.600 2.850 0.760 ;
        RECT 0.805 0.440 2.850 0.600 ;
      LAYER Metal2 ;
        RECT 1.805 0.740 2.005 2.730 ;
      LAYER Via1 ;
        RECT 1.810 0.790 2.000 0.980 ;
        RECT 1.810 2.490 2.000 2.680 ;
  END
END C2R_X2
END LIBRARY
