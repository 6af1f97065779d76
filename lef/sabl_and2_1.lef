# Written by python -m ondrip.lef from the drawn GDS of sabl_and2_1.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO sabl_and2_1
  CLASS CORE ;
  FOREIGN sabl_and2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 8.280 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.097500 ;
    PORT
      LAYER li1 ;
        RECT 2.360 2.095 2.530 2.425 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.097500 ;
    PORT
      LAYER li1 ;
        RECT 2.840 2.095 3.010 2.425 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.097500 ;
    PORT
      LAYER li1 ;
        RECT 4.760 2.095 4.930 2.425 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.097500 ;
    PORT
      LAYER li1 ;
        RECT 3.320 2.095 3.490 2.425 ;
    END
  END B_N
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 0.321000 ;
    PORT
      LAYER li1 ;
        RECT 3.800 2.095 4.450 2.425 ;
        RECT 1.065 1.580 1.235 1.910 ;
        RECT 7.045 1.580 7.215 1.910 ;
      LAYER met1 ;
        RECT 3.980 2.080 4.270 2.310 ;
        RECT 4.055 1.895 4.195 2.080 ;
        RECT 1.005 1.895 1.295 1.940 ;
        RECT 6.985 1.895 7.275 1.940 ;
        RECT 1.005 1.755 7.275 1.895 ;
        RECT 1.005 1.710 1.295 1.755 ;
        RECT 6.985 1.710 7.275 1.755 ;
    END
  END CLK
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.470250 ;
    PORT
      LAYER li1 ;
        RECT 0.205 0.415 0.375 2.300 ;
    END
  END X
  PIN X_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.470250 ;
    PORT
      LAYER li1 ;
        RECT 7.905 0.415 8.075 2.300 ;
    END
  END X_N
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 8.280 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 8.280 1.305 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 8.470 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 8.280 2.960 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 2.635 8.280 2.805 ;
        RECT 0.780 2.150 0.950 2.635 ;
        RECT 1.880 2.150 2.050 2.635 ;
        RECT 5.750 2.095 5.920 2.635 ;
        RECT 6.230 2.150 6.400 2.635 ;
        RECT 7.325 2.150 7.495 2.635 ;
        RECT 1.405 1.245 1.620 2.420 ;
        RECT 6.660 1.245 6.875 2.420 ;
        RECT 2.145 1.675 5.705 1.845 ;
        RECT 2.145 0.300 2.315 1.675 ;
        RECT 5.535 0.300 5.705 1.675 ;
        RECT 6.320 1.290 6.490 1.620 ;
        RECT 2.600 1.335 5.145 1.505 ;
        RECT 2.600 0.415 2.770 1.335 ;
        RECT 4.975 0.415 5.145 1.335 ;
        RECT 0.545 1.245 0.715 1.325 ;
        RECT 7.565 1.245 7.735 1.325 ;
        RECT 1.790 0.925 1.960 1.255 ;
        RECT 0.545 1.075 1.620 1.245 ;
        RECT 6.660 1.075 7.735 1.245 ;
        RECT 3.560 0.995 4.690 1.165 ;
        RECT 0.545 0.995 0.715 1.075 ;
        RECT 1.405 0.300 1.620 1.075 ;
        RECT 6.660 0.300 6.875 1.075 ;
        RECT 7.565 0.995 7.735 1.075 ;
        RECT 3.560 0.415 3.730 0.995 ;
        RECT 4.520 0.415 4.690 0.995 ;
        RECT 3.080 0.415 3.250 0.745 ;
        RECT 0.635 0.085 0.805 0.685 ;
        RECT 4.040 0.085 4.210 0.685 ;
        RECT 6.095 0.300 6.265 0.685 ;
        RECT 7.475 0.085 7.645 0.685 ;
        RECT 0.000 -0.085 8.280 0.085 ;
      LAYER met1 ;
        RECT 1.365 1.525 1.655 1.570 ;
        RECT 6.260 1.525 6.550 1.570 ;
        RECT 1.365 1.385 6.550 1.525 ;
        RECT 1.365 1.340 1.655 1.385 ;
        RECT 6.260 1.340 6.550 1.385 ;
        RECT 1.730 1.155 2.020 1.200 ;
        RECT 6.620 1.155 6.910 1.200 ;
        RECT 1.730 1.015 6.910 1.155 ;
        RECT 1.730 0.970 2.020 1.015 ;
        RECT 6.620 0.970 6.910 1.015 ;
        RECT 3.020 0.670 3.310 0.715 ;
        RECT 6.035 0.670 6.325 0.715 ;
        RECT 3.020 0.530 6.325 0.670 ;
        RECT 3.020 0.485 3.310 0.530 ;
        RECT 6.035 0.485 6.325 0.530 ;
  END
END sabl_and2_1
END LIBRARY
