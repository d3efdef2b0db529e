# Abstract of CKG_X1 written by glint_celem.views.lef from Magic lef write
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO CKG_X1
  CLASS CORE ;
  FOREIGN CKG_X1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.200 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.377000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.590 1.665 2.265 1.825 ;
    END
  END CLK
  PIN GATE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.286000 ;
    PORT
      LAYER Metal1 ;
        RECT 4.985 1.720 6.610 1.880 ;
    END
  END GATE
  PIN GCLK
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.623200 ;
    PORT
      LAYER Metal1 ;
        RECT 1.240 2.345 1.500 3.380 ;
        RECT 1.240 0.400 1.500 1.120 ;
      LAYER Metal2 ;
        RECT 1.270 0.505 1.470 3.135 ;
    END
  END GCLK
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 7.200 4.000 ;
        RECT 0.760 3.020 0.920 3.560 ;
        RECT 1.800 3.020 1.960 3.560 ;
        RECT 2.820 3.020 2.980 3.560 ;
        RECT 3.840 3.020 4.000 3.560 ;
        RECT 6.280 3.020 6.440 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.760 0.220 0.920 0.760 ;
        RECT 1.800 0.220 1.960 0.760 ;
        RECT 3.840 0.220 4.000 0.760 ;
        RECT 6.280 0.220 6.440 0.760 ;
        RECT 0.000 -0.220 7.200 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.250 2.165 0.410 3.280 ;
        RECT 2.285 2.345 2.495 3.295 ;
        RECT 3.305 2.840 3.515 3.135 ;
        RECT 3.305 2.680 6.320 2.840 ;
        RECT 3.305 2.520 3.515 2.680 ;
        RECT 4.715 2.290 5.150 2.500 ;
        RECT 0.250 2.005 4.535 2.165 ;
        RECT 0.250 0.500 0.410 2.005 ;
        RECT 2.515 1.665 3.515 1.825 ;
        RECT 2.245 1.460 2.535 1.485 ;
        RECT 1.240 1.300 2.980 1.460 ;
        RECT 2.245 1.275 2.535 1.300 ;
        RECT 2.820 0.550 2.980 1.300 ;
        RECT 3.305 0.635 3.515 1.665 ;
        RECT 3.735 1.100 3.895 1.540 ;
        RECT 4.375 1.490 4.535 2.005 ;
        RECT 6.450 1.490 6.610 1.540 ;
        RECT 4.375 1.330 6.610 1.490 ;
        RECT 6.450 1.280 6.610 1.330 ;
        RECT 4.715 1.100 5.005 1.125 ;
        RECT 5.630 1.100 5.790 1.150 ;
        RECT 6.790 1.100 6.950 3.280 ;
        RECT 3.735 0.940 5.450 1.100 ;
        RECT 4.715 0.915 5.005 0.940 ;
        RECT 5.290 0.500 5.450 0.940 ;
        RECT 5.630 0.940 6.950 1.100 ;
        RECT 5.630 0.890 5.790 0.940 ;
        RECT 6.790 0.500 6.950 0.940 ;
      LAYER Metal2 ;
        RECT 2.290 1.235 2.490 3.295 ;
        RECT 3.310 0.635 3.510 3.135 ;
        RECT 4.760 0.875 4.960 2.540 ;
  END
END CKG_X1
END LIBRARY
