# Abstract of CKG_X1 written by glint_celem.views.lef from Magic lef write
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO CKG_X1
  CLASS CORE ;
  FOREIGN CKG_X1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.280 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.234000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.550 2.175 3.710 2.435 ;
    END
  END CLK
  PIN GATE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.078000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.550 1.295 1.360 1.555 ;
    END
  END GATE
  PIN GCLK
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.632400 ;
    PORT
      LAYER Metal1 ;
        RECT 4.880 0.550 5.100 3.210 ;
    END
  END GCLK
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 5.280 4.000 ;
        RECT 0.720 3.020 0.880 3.560 ;
        RECT 2.360 3.020 2.520 3.560 ;
        RECT 3.380 3.020 3.540 3.560 ;
        RECT 4.400 3.020 4.560 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.720 0.220 0.880 0.760 ;
        RECT 2.360 0.220 2.520 0.760 ;
        RECT 4.400 0.220 4.560 0.760 ;
        RECT 0.000 -0.220 5.280 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.210 1.115 0.370 3.280 ;
        RECT 1.515 2.775 1.725 3.295 ;
        RECT 2.845 3.005 3.165 3.295 ;
        RECT 1.515 2.615 2.825 2.775 ;
        RECT 1.540 1.745 1.920 1.905 ;
        RECT 3.890 1.780 4.050 3.280 ;
        RECT 1.540 1.115 1.700 1.745 ;
        RECT 3.890 1.620 4.700 1.780 ;
        RECT 2.140 1.280 4.270 1.440 ;
        RECT 0.210 0.955 1.700 1.115 ;
        RECT 0.210 0.500 0.370 0.955 ;
        RECT 1.470 0.470 1.770 0.775 ;
        RECT 2.845 0.485 3.055 1.280 ;
        RECT 4.540 1.100 4.700 1.620 ;
        RECT 3.380 0.940 4.700 1.100 ;
        RECT 3.380 0.500 3.540 0.940 ;
      LAYER Metal2 ;
        RECT 1.520 0.485 1.720 3.295 ;
        RECT 2.850 0.485 3.050 3.295 ;
  END
END CKG_X1
END LIBRARY
