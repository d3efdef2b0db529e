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
    ANTENNAGATEAREA 0.358800 ;
    PORT
      LAYER Metal1 ;
        RECT 0.600 1.745 0.760 1.795 ;
        RECT 0.600 1.585 2.255 1.745 ;
        RECT 0.600 1.535 0.760 1.585 ;
    END
  END CLK
  PIN GATE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.286000 ;
    PORT
      LAYER Metal1 ;
        RECT 4.975 1.720 6.600 1.880 ;
    END
  END GATE
  PIN GCLK
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.592800 ;
    PORT
      LAYER Metal1 ;
        RECT 1.230 2.315 1.490 3.380 ;
        RECT 1.230 0.400 1.490 1.040 ;
      LAYER Metal2 ;
        RECT 1.260 0.635 1.460 3.135 ;
    END
  END GCLK
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 7.200 4.000 ;
        RECT 0.770 3.020 0.930 3.560 ;
        RECT 1.790 3.020 1.950 3.560 ;
        RECT 2.810 3.020 2.970 3.560 ;
        RECT 3.830 3.020 3.990 3.560 ;
        RECT 6.270 3.020 6.430 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.770 0.220 0.930 0.760 ;
        RECT 1.790 0.220 1.950 0.760 ;
        RECT 3.830 0.220 3.990 0.760 ;
        RECT 6.270 0.220 6.430 0.760 ;
        RECT 0.000 -0.220 7.200 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.260 2.135 0.420 3.280 ;
        RECT 2.275 2.315 2.485 3.295 ;
        RECT 3.295 2.840 3.505 3.285 ;
        RECT 3.295 2.680 6.310 2.840 ;
        RECT 3.295 2.330 3.505 2.680 ;
        RECT 4.705 2.290 5.140 2.500 ;
        RECT 0.260 1.975 4.525 2.135 ;
        RECT 0.260 0.500 0.420 1.975 ;
        RECT 2.505 1.585 3.505 1.745 ;
        RECT 2.235 1.380 2.525 1.405 ;
        RECT 1.230 1.220 2.970 1.380 ;
        RECT 2.235 1.195 2.525 1.220 ;
        RECT 2.810 0.650 2.970 1.220 ;
        RECT 3.295 0.635 3.505 1.585 ;
        RECT 3.725 1.100 3.885 1.540 ;
        RECT 4.365 1.490 4.525 1.975 ;
        RECT 6.440 1.490 6.600 1.540 ;
        RECT 4.365 1.330 6.600 1.490 ;
        RECT 6.440 1.280 6.600 1.330 ;
        RECT 4.705 1.100 4.995 1.125 ;
        RECT 5.620 1.100 5.780 1.150 ;
        RECT 6.780 1.100 6.940 3.280 ;
        RECT 3.725 0.940 5.440 1.100 ;
        RECT 4.705 0.915 4.995 0.940 ;
        RECT 5.280 0.500 5.440 0.940 ;
        RECT 5.620 0.940 6.940 1.100 ;
        RECT 5.620 0.890 5.780 0.940 ;
        RECT 6.780 0.500 6.940 0.940 ;
      LAYER Metal2 ;
        RECT 2.280 1.155 2.480 3.295 ;
        RECT 3.300 0.635 3.500 3.285 ;
        RECT 4.750 0.875 4.950 2.540 ;
  END
END CKG_X1
END LIBRARY
