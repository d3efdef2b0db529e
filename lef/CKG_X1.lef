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
    ANTENNAGATEAREA 0.338000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.545 1.665 2.220 1.925 ;
    END
  END CLK
  PIN GATE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.286000 ;
    PORT
      LAYER Metal1 ;
        RECT 4.940 1.720 6.655 1.880 ;
    END
  END GATE
  PIN GCLK
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.623200 ;
    PORT
      LAYER Metal1 ;
        RECT 1.195 2.445 1.455 3.380 ;
        RECT 1.195 0.400 1.455 1.120 ;
      LAYER Metal2 ;
        RECT 1.225 0.505 1.425 3.135 ;
    END
  END GCLK
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 7.200 4.000 ;
        RECT 0.715 3.020 0.875 3.560 ;
        RECT 1.755 3.020 1.915 3.560 ;
        RECT 2.775 3.020 2.935 3.560 ;
        RECT 3.795 3.020 3.955 3.560 ;
        RECT 6.235 3.020 6.395 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.715 0.220 0.875 0.760 ;
        RECT 1.755 0.220 1.915 0.760 ;
        RECT 3.795 0.220 3.955 0.760 ;
        RECT 6.235 0.220 6.395 0.760 ;
        RECT 0.000 -0.220 7.200 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.205 2.265 0.365 3.280 ;
        RECT 2.240 2.445 2.450 3.295 ;
        RECT 3.260 2.840 3.470 3.135 ;
        RECT 3.260 2.680 6.275 2.840 ;
        RECT 3.260 2.520 3.470 2.680 ;
        RECT 4.670 2.290 5.105 2.500 ;
        RECT 0.205 2.105 4.490 2.265 ;
        RECT 0.205 0.500 0.365 2.105 ;
        RECT 2.470 1.715 3.470 1.875 ;
        RECT 2.200 1.460 2.490 1.485 ;
        RECT 1.195 1.300 2.935 1.460 ;
        RECT 2.200 1.275 2.490 1.300 ;
        RECT 2.775 0.550 2.935 1.300 ;
        RECT 3.260 0.635 3.470 1.715 ;
        RECT 3.690 1.100 3.850 1.540 ;
        RECT 4.330 1.490 4.490 2.105 ;
        RECT 6.495 1.490 6.655 1.540 ;
        RECT 4.330 1.330 6.655 1.490 ;
        RECT 6.495 1.280 6.655 1.330 ;
        RECT 4.670 1.100 4.960 1.125 ;
        RECT 5.585 1.100 5.745 1.150 ;
        RECT 6.835 1.100 6.995 3.280 ;
        RECT 3.690 0.940 5.405 1.100 ;
        RECT 4.670 0.915 4.960 0.940 ;
        RECT 5.245 0.500 5.405 0.940 ;
        RECT 5.585 0.940 6.995 1.100 ;
        RECT 5.585 0.890 5.745 0.940 ;
        RECT 6.835 0.500 6.995 0.940 ;
      LAYER Metal2 ;
        RECT 2.245 1.235 2.445 3.295 ;
        RECT 3.265 0.635 3.465 3.135 ;
        RECT 4.715 0.875 4.915 2.540 ;
      LAYER Via1 ;
        RECT 1.230 0.555 1.420 0.745 ;
        RECT 1.230 2.895 1.420 3.085 ;
        RECT 2.250 1.285 2.440 1.475 ;
        RECT 2.250 3.055 2.440 3.245 ;
        RECT 3.270 0.685 3.460 0.875 ;
        RECT 3.270 2.895 3.460 3.085 ;
        RECT 4.720 0.925 4.910 1.115 ;
        RECT 4.720 2.300 4.910 2.490 ;
  END
END CKG_X1
END LIBRARY
