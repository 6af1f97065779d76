# Written by python -m ondrip.layout.lef from the drawn GDS of sabl_and2_1.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO sabl_and2_1
  CLASS CORE ;
  FOREIGN sabl_and2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 10.120 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.097500 ;
    PORT
      LAYER li1 ;
        RECT 3.285 2.205 3.615 2.375 ;
        RECT 3.365 1.785 3.535 2.205 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.097500 ;
    PORT
      LAYER li1 ;
        RECT 6.505 2.205 6.835 2.375 ;
        RECT 6.585 1.785 6.755 2.205 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.097500 ;
    PORT
      LAYER li1 ;
        RECT 3.825 1.955 3.995 2.375 ;
        RECT 3.745 1.785 4.075 1.955 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.097500 ;
    PORT
      LAYER li1 ;
        RECT 6.125 1.955 6.295 2.375 ;
        RECT 6.045 1.785 6.375 1.955 ;
    END
  END B_N
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 0.321000 ;
    PORT
      LAYER li1 ;
        RECT 4.745 1.615 4.915 2.375 ;
        RECT 1.000 1.445 1.330 1.615 ;
        RECT 4.665 1.445 5.455 1.615 ;
        RECT 8.790 1.445 9.120 1.615 ;
      LAYER met1 ;
        RECT 1.020 1.600 1.310 1.645 ;
        RECT 5.145 1.600 5.435 1.645 ;
        RECT 8.810 1.600 9.100 1.645 ;
        RECT 0.160 1.460 9.960 1.600 ;
        RECT 0.160 0.580 0.300 1.460 ;
        RECT 1.020 1.415 1.310 1.460 ;
        RECT 5.145 1.415 5.435 1.460 ;
        RECT 8.810 1.415 9.100 1.460 ;
        RECT 9.820 0.580 9.960 1.460 ;
        RECT 0.160 0.440 1.945 0.580 ;
        RECT 8.175 0.440 9.960 0.580 ;
    END
  END CLK
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.470250 ;
    PORT
      LAYER li1 ;
        RECT 0.220 2.375 0.390 2.465 ;
        RECT 0.145 1.785 0.390 2.375 ;
        RECT 0.220 0.255 0.390 1.785 ;
    END
  END X
  PIN X_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.470250 ;
    PORT
      LAYER li1 ;
        RECT 9.730 2.375 9.900 2.465 ;
        RECT 9.730 1.785 9.975 2.375 ;
        RECT 9.730 0.255 9.900 1.785 ;
    END
  END X_N
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 10.120 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 10.120 1.305 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 10.310 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 10.120 2.960 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 2.635 10.120 2.805 ;
        RECT 0.980 2.080 1.150 2.635 ;
        RECT 1.930 2.080 2.100 2.635 ;
        RECT 2.395 1.705 2.565 2.635 ;
        RECT 8.020 2.080 8.190 2.635 ;
        RECT 8.970 2.080 9.140 2.635 ;
        RECT 1.500 1.245 1.670 2.465 ;
        RECT 8.450 1.245 8.620 2.465 ;
        RECT 7.555 0.935 7.725 2.035 ;
        RECT 4.285 1.615 4.455 1.955 ;
        RECT 5.665 1.615 5.835 1.955 ;
        RECT 3.595 1.445 4.455 1.615 ;
        RECT 5.665 1.445 6.970 1.615 ;
        RECT 3.595 0.255 3.765 1.445 ;
        RECT 6.800 0.255 6.970 1.445 ;
        RECT 0.560 1.245 0.730 1.325 ;
        RECT 9.390 1.245 9.560 1.325 ;
        RECT 1.840 1.105 2.170 1.275 ;
        RECT 4.575 1.125 4.745 1.275 ;
        RECT 7.950 1.105 8.280 1.275 ;
        RECT 0.560 1.075 1.670 1.245 ;
        RECT 8.450 1.075 9.560 1.245 ;
        RECT 4.055 0.955 4.405 1.125 ;
        RECT 4.575 0.955 6.065 1.125 ;
        RECT 0.560 0.995 0.730 1.075 ;
        RECT 1.500 0.255 1.670 1.075 ;
        RECT 8.450 0.255 8.620 1.075 ;
        RECT 9.390 0.995 9.560 1.075 ;
        RECT 4.055 0.765 4.225 0.955 ;
        RECT 5.895 0.765 6.065 0.955 ;
        RECT 2.145 0.765 3.320 0.935 ;
        RECT 6.355 0.255 6.525 0.935 ;
        RECT 7.140 0.765 7.975 0.935 ;
        RECT 4.515 0.615 5.605 0.785 ;
        RECT 2.145 0.255 2.315 0.765 ;
        RECT 3.150 0.255 3.320 0.765 ;
        RECT 7.805 0.255 7.975 0.765 ;
        RECT 4.515 0.455 4.685 0.615 ;
        RECT 5.435 0.455 5.605 0.615 ;
        RECT 2.590 0.255 2.760 0.595 ;
        RECT 7.360 0.255 7.530 0.595 ;
        RECT 0.650 0.085 0.820 0.525 ;
        RECT 9.300 0.085 9.470 0.525 ;
        RECT 4.895 0.085 5.225 0.445 ;
        RECT 0.000 -0.085 10.120 0.085 ;
      LAYER met1 ;
        RECT 4.210 1.740 4.530 2.000 ;
        RECT 5.590 1.740 5.910 2.000 ;
        RECT 1.860 1.260 2.150 1.305 ;
        RECT 4.515 1.260 4.805 1.305 ;
        RECT 7.970 1.260 8.260 1.305 ;
        RECT 1.860 1.120 4.850 1.260 ;
        RECT 4.990 1.120 8.260 1.260 ;
        RECT 1.860 1.075 2.150 1.120 ;
        RECT 4.515 1.075 4.805 1.120 ;
        RECT 4.990 0.920 5.130 1.120 ;
        RECT 7.970 1.075 8.260 1.120 ;
        RECT 1.440 0.920 1.730 0.965 ;
        RECT 3.995 0.920 4.285 0.965 ;
        RECT 5.835 0.920 6.125 0.965 ;
        RECT 8.390 0.920 8.680 0.965 ;
        RECT 1.440 0.780 5.130 0.920 ;
        RECT 5.270 0.780 8.680 0.920 ;
        RECT 1.440 0.735 1.730 0.780 ;
        RECT 3.995 0.735 4.285 0.780 ;
        RECT 5.835 0.735 6.125 0.780 ;
        RECT 8.390 0.735 8.680 0.780 ;
        RECT 2.530 0.580 2.820 0.625 ;
        RECT 6.295 0.580 6.585 0.625 ;
        RECT 7.300 0.580 7.590 0.625 ;
        RECT 7.745 0.580 8.035 0.625 ;
        RECT 2.085 0.440 8.035 0.580 ;
        RECT 2.530 0.395 2.820 0.440 ;
        RECT 6.295 0.395 6.585 0.440 ;
        RECT 7.300 0.395 7.590 0.440 ;
        RECT 7.745 0.395 8.035 0.440 ;
      LAYER met2 ;
        RECT 4.210 1.740 4.530 2.000 ;
        RECT 5.590 1.740 5.910 2.000 ;
        RECT 4.300 1.600 4.440 1.740 ;
        RECT 5.680 1.600 5.820 1.740 ;
        RECT 4.300 1.460 5.820 1.600 ;
  END
END sabl_and2_1
END LIBRARY
