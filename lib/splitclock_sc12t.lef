VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

SITE sc12t
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.460 BY 4.080 ;
END sc12t

MACRO splitclock_sc12t__buf_1
  CLASS CORE ;
  FOREIGN splitclock_sc12t__buf_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.760 BY 4.080 ;
  SYMMETRY X Y ;
  SITE sc12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.375 1.365 0.545 1.955 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.215 0.430 2.385 1.100 ;
        RECT 2.215 2.635 2.385 3.645 ;
        RECT 2.215 0.680 2.385 3.225 ;
    END
  END X
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 2.760 4.320 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.760 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 2.760 4.080 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 2.760 2.040 ;
    END
  END VNB
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 2.760 0.085 ;
      RECT 0.000 3.995 2.760 4.165 ;
      RECT 0.375 0.000 0.545 0.815 ;
      RECT 0.375 2.980 0.545 4.080 ;
      RECT 0.835 0.485 1.005 0.815 ;
      RECT 0.835 0.680 1.005 3.225 ;
      RECT 0.835 1.445 1.925 1.615 ;
      RECT 0.835 2.980 1.005 3.650 ;
      RECT 1.755 0.000 1.925 1.100 ;
      RECT 1.755 1.365 1.925 1.695 ;
      RECT 1.755 2.635 1.925 4.080 ;
  END
END splitclock_sc12t__buf_1

MACRO splitclock_sc12t__buf_2
  CLASS CORE ;
  FOREIGN splitclock_sc12t__buf_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.220 BY 4.080 ;
  SYMMETRY X Y ;
  SITE sc12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.375 1.365 0.545 1.955 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.215 0.430 2.385 1.100 ;
        RECT 2.215 2.635 2.385 3.645 ;
        RECT 2.215 0.680 2.385 3.225 ;
    END
  END X
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 3.220 4.320 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.220 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 3.220 4.080 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 3.220 2.040 ;
    END
  END VNB
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 3.220 0.085 ;
      RECT 0.000 3.995 3.220 4.165 ;
      RECT 0.375 0.000 0.545 0.815 ;
      RECT 0.375 2.980 0.545 4.080 ;
      RECT 0.835 0.485 1.005 0.815 ;
      RECT 0.835 0.680 1.005 3.225 ;
      RECT 0.835 1.445 1.925 1.615 ;
      RECT 0.835 2.980 1.005 3.650 ;
      RECT 1.755 0.000 1.925 1.100 ;
      RECT 1.755 1.365 1.925 1.695 ;
      RECT 1.755 2.635 1.925 4.080 ;
      RECT 2.675 0.000 2.845 1.100 ;
      RECT 2.675 2.635 2.845 4.080 ;
  END
END splitclock_sc12t__buf_2

MACRO splitclock_sc12t__conb_1
  CLASS CORE ;
  FOREIGN splitclock_sc12t__conb_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 4.080 ;
  SYMMETRY X Y ;
  SITE sc12t ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.835 3.265 1.005 3.595 ;
        RECT 1.295 1.365 1.465 1.695 ;
        RECT 0.835 2.125 1.005 3.515 ;
        RECT 0.835 2.125 1.465 2.295 ;
        RECT 1.295 1.445 1.465 2.295 ;
    END
  END HI
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.835 0.485 1.005 0.815 ;
        RECT 0.375 1.365 0.545 1.695 ;
        RECT 0.835 0.565 1.005 1.615 ;
        RECT 0.375 1.445 1.005 1.615 ;
    END
  END LO
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 1.840 4.320 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.840 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 1.840 4.080 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.840 2.040 ;
    END
  END VNB
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 1.840 0.085 ;
      RECT 0.000 3.995 1.840 4.165 ;
      RECT 0.375 3.265 0.545 4.080 ;
      RECT 1.295 0.000 1.465 0.815 ;
  END
END splitclock_sc12t__conb_1

MACRO splitclock_sc12t__decap_4
  CLASS CORE SPACER ;
  FOREIGN splitclock_sc12t__decap_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 4.080 ;
  SYMMETRY X Y ;
  SITE sc12t ;
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 1.840 4.320 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.840 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 1.840 4.080 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.840 2.040 ;
    END
  END VNB
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 1.840 0.085 ;
      RECT 0.000 3.995 1.840 4.165 ;
      RECT 0.375 0.000 0.545 1.100 ;
      RECT 0.375 0.680 0.545 2.295 ;
      RECT 0.375 2.045 0.545 2.375 ;
      RECT 0.375 2.635 0.545 4.080 ;
      RECT 0.835 0.000 1.005 1.100 ;
      RECT 0.835 1.365 1.005 1.695 ;
      RECT 0.835 1.445 1.005 3.225 ;
      RECT 0.835 2.635 1.005 4.080 ;
      RECT 1.295 0.000 1.465 1.100 ;
      RECT 1.295 2.635 1.465 4.080 ;
  END
END splitclock_sc12t__decap_4

MACRO splitclock_sc12t__decap_8
  CLASS CORE SPACER ;
  FOREIGN splitclock_sc12t__decap_8 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.680 BY 4.080 ;
  SYMMETRY X Y ;
  SITE sc12t ;
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 3.680 4.320 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.680 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 3.680 4.080 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 3.680 2.040 ;
    END
  END VNB
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 3.680 0.085 ;
      RECT 0.000 3.995 3.680 4.165 ;
      RECT 0.375 0.000 0.545 1.100 ;
      RECT 0.375 0.680 0.545 2.295 ;
      RECT 0.375 2.045 0.545 2.375 ;
      RECT 0.375 2.635 0.545 4.080 ;
      RECT 0.835 0.000 1.005 1.100 ;
      RECT 0.835 1.365 1.005 1.695 ;
      RECT 0.835 1.445 1.005 3.225 ;
      RECT 0.835 2.635 1.005 4.080 ;
      RECT 1.295 0.000 1.465 1.100 ;
      RECT 1.295 2.635 1.465 4.080 ;
      RECT 1.755 0.000 1.925 1.100 ;
      RECT 1.755 2.635 1.925 4.080 ;
      RECT 2.215 0.000 2.385 1.100 ;
      RECT 2.215 2.635 2.385 4.080 ;
      RECT 2.675 0.000 2.845 1.100 ;
      RECT 2.675 2.635 2.845 4.080 ;
      RECT 3.135 0.000 3.305 1.100 ;
      RECT 3.135 2.635 3.305 4.080 ;
  END
END splitclock_sc12t__decap_8

MACRO splitclock_sc12t__dscrl_and2_1
  CLASS CORE ;
  FOREIGN splitclock_sc12t__dscrl_and2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.520 BY 4.080 ;
  SYMMETRY X Y ;
  SITE sc12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.215 2.805 3.305 2.975 ;
        RECT 2.300 2.805 2.630 2.975 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.375 2.465 1.005 2.635 ;
        RECT 0.480 2.465 0.810 2.635 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.675 3.485 3.305 3.655 ;
        RECT 2.730 3.485 3.060 3.655 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.835 1.445 1.925 1.615 ;
        RECT 0.910 1.445 1.240 1.615 ;
    END
  END B_N
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.595 2.125 4.685 2.295 ;
        RECT 4.440 0.765 4.610 0.935 ;
        RECT 4.440 0.485 4.610 0.815 ;
    END
  END X
  PIN X_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.675 1.445 3.765 1.615 ;
        RECT 3.530 0.765 3.700 0.935 ;
        RECT 3.530 0.485 3.700 0.815 ;
    END
  END X_N
  PIN PCH
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER met2 ;
        RECT 0.070 3.090 5.450 3.370 ;
        RECT 1.610 3.100 1.930 3.360 ;
    END
  END PCH
  PIN PCL
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER met2 ;
        RECT 0.070 0.710 5.450 0.990 ;
        RECT 3.910 0.720 4.230 0.980 ;
    END
  END PCL
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 5.520 4.320 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 5.520 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 5.520 4.080 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 5.520 2.040 ;
    END
  END VNB
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 5.520 0.085 ;
      RECT 0.000 3.995 5.520 4.165 ;
      RECT 0.345 0.430 0.515 1.100 ;
      RECT 0.345 0.765 0.515 0.935 ;
      RECT 0.345 1.785 4.370 1.955 ;
      RECT 0.775 0.000 0.945 1.100 ;
      RECT 1.230 0.485 1.400 0.815 ;
      RECT 1.230 0.765 1.400 0.935 ;
      RECT 1.230 3.485 1.425 3.655 ;
      RECT 1.255 3.265 1.425 3.595 ;
      RECT 1.390 2.465 1.720 2.635 ;
      RECT 1.470 2.465 4.850 2.635 ;
      RECT 1.685 0.000 1.855 0.815 ;
      RECT 1.685 3.265 1.855 3.595 ;
      RECT 1.685 3.485 1.855 3.655 ;
      RECT 1.820 1.785 2.150 1.955 ;
      RECT 2.115 3.265 2.285 3.595 ;
      RECT 2.115 3.485 2.310 3.655 ;
      RECT 2.140 0.485 2.310 0.815 ;
      RECT 2.140 0.765 2.310 0.935 ;
      RECT 2.595 0.430 2.765 1.100 ;
      RECT 3.050 0.000 3.220 0.815 ;
      RECT 3.210 1.785 3.540 1.955 ;
      RECT 3.690 2.465 4.020 2.635 ;
      RECT 3.985 0.435 4.155 1.445 ;
      RECT 3.985 0.765 4.155 0.935 ;
      RECT 4.120 1.785 4.450 1.955 ;
      RECT 4.600 2.465 4.930 2.635 ;
      RECT 4.895 0.000 5.065 0.815 ;
    LAYER met1 ;
      RECT 0.285 0.735 0.575 0.965 ;
      RECT 0.315 1.725 0.545 2.015 ;
      RECT 0.360 0.850 0.500 1.870 ;
      RECT 1.170 0.735 1.460 0.965 ;
      RECT 1.170 3.455 1.460 3.685 ;
      RECT 1.200 1.725 1.430 2.015 ;
      RECT 1.245 0.850 1.385 3.570 ;
      RECT 1.625 3.230 1.915 3.570 ;
      RECT 1.625 3.455 1.915 3.685 ;
      RECT 1.640 3.070 1.900 3.390 ;
      RECT 2.080 0.735 2.370 0.965 ;
      RECT 2.080 3.455 2.370 3.685 ;
      RECT 2.110 2.405 2.340 2.695 ;
      RECT 2.155 0.850 2.295 3.570 ;
      RECT 3.470 0.735 3.760 0.965 ;
      RECT 3.500 1.385 3.730 1.675 ;
      RECT 3.545 0.850 3.685 1.530 ;
      RECT 3.925 0.735 4.215 0.965 ;
      RECT 3.940 0.690 4.200 1.010 ;
      RECT 4.380 0.735 4.670 0.965 ;
      RECT 4.410 2.065 4.640 2.355 ;
      RECT 4.455 0.850 4.595 2.210 ;
  END
END splitclock_sc12t__dscrl_and2_1

MACRO splitclock_sc12t__dscrl_buf_1
  CLASS CORE ;
  FOREIGN splitclock_sc12t__dscrl_buf_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.600 BY 4.080 ;
  SYMMETRY X Y ;
  SITE sc12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.755 1.445 2.385 1.615 ;
        RECT 1.955 1.365 2.125 1.695 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.375 1.445 1.005 1.615 ;
        RECT 0.565 1.365 0.735 1.695 ;
    END
  END A_N
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.595 0.425 3.765 1.615 ;
        RECT 3.595 0.485 3.765 0.815 ;
    END
  END X
  PIN X_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.675 0.425 2.845 1.615 ;
        RECT 2.675 0.485 2.845 0.815 ;
    END
  END X_N
  PIN PCH
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER met2 ;
        RECT 0.070 3.090 4.530 3.370 ;
        RECT 1.185 3.100 1.505 3.360 ;
    END
  END PCH
  PIN PCL
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER met2 ;
        RECT 0.070 0.710 4.530 0.990 ;
        RECT 3.060 0.720 3.380 0.980 ;
    END
  END PCL
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 4.600 4.320 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 4.600 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 4.600 4.080 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 4.600 2.040 ;
    END
  END VNB
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 4.600 0.085 ;
      RECT 0.000 3.995 4.600 4.165 ;
      RECT 0.345 0.000 0.515 1.100 ;
      RECT 0.805 0.485 0.975 0.815 ;
      RECT 0.805 0.765 0.975 0.935 ;
      RECT 0.805 2.805 0.975 3.655 ;
      RECT 0.805 2.805 3.525 2.975 ;
      RECT 0.805 3.265 0.975 3.595 ;
      RECT 1.045 2.045 1.215 2.375 ;
      RECT 1.045 2.125 4.005 2.295 ;
      RECT 1.260 0.000 1.430 0.815 ;
      RECT 1.260 3.265 1.430 3.595 ;
      RECT 1.260 3.485 1.430 3.655 ;
      RECT 1.475 2.725 1.645 3.055 ;
      RECT 1.715 0.485 1.885 0.815 ;
      RECT 1.715 0.765 1.885 0.935 ;
      RECT 1.715 3.265 1.885 3.595 ;
      RECT 1.715 3.485 1.885 3.655 ;
      RECT 2.195 0.000 2.365 0.815 ;
      RECT 2.435 2.725 2.605 3.055 ;
      RECT 2.915 2.045 3.085 2.375 ;
      RECT 3.135 0.435 3.305 1.445 ;
      RECT 3.355 2.725 3.525 3.055 ;
      RECT 3.835 2.045 4.005 2.375 ;
      RECT 4.065 0.000 4.235 0.815 ;
    LAYER met1 ;
      RECT 0.745 0.735 1.035 0.965 ;
      RECT 0.745 2.775 1.035 3.005 ;
      RECT 0.820 0.850 0.960 2.890 ;
      RECT 1.200 3.230 1.490 3.570 ;
      RECT 1.200 3.455 1.490 3.685 ;
      RECT 1.215 3.070 1.475 3.390 ;
      RECT 1.655 0.735 1.945 0.965 ;
      RECT 1.655 2.095 1.945 2.325 ;
      RECT 1.655 3.455 1.945 3.685 ;
      RECT 1.730 0.850 1.870 3.570 ;
      RECT 3.075 0.735 3.365 0.965 ;
      RECT 3.090 0.690 3.350 1.010 ;
  END
END splitclock_sc12t__dscrl_buf_1

MACRO splitclock_sc12t__dscrl_buf_lvt_1
  CLASS CORE ;
  FOREIGN splitclock_sc12t__dscrl_buf_lvt_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.600 BY 4.080 ;
  SYMMETRY X Y ;
  SITE sc12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.755 1.445 2.385 1.615 ;
        RECT 1.955 1.365 2.125 1.695 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.375 1.445 1.005 1.615 ;
        RECT 0.565 1.365 0.735 1.695 ;
    END
  END A_N
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.595 0.425 3.765 1.615 ;
        RECT 3.595 0.485 3.765 0.815 ;
    END
  END X
  PIN X_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.675 0.425 2.845 1.615 ;
        RECT 2.675 0.485 2.845 0.815 ;
    END
  END X_N
  PIN PCH
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER met2 ;
        RECT 0.070 3.090 4.530 3.370 ;
        RECT 1.185 3.100 1.505 3.360 ;
    END
  END PCH
  PIN PCL
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER met2 ;
        RECT 0.070 0.710 4.530 0.990 ;
        RECT 3.060 0.720 3.380 0.980 ;
    END
  END PCL
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 4.600 4.320 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 4.600 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 4.600 4.080 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 4.600 2.040 ;
    END
  END VNB
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 4.600 0.085 ;
      RECT 0.000 3.995 4.600 4.165 ;
      RECT 0.345 0.000 0.515 1.100 ;
      RECT 0.630 2.805 0.800 3.655 ;
      RECT 0.630 2.805 3.525 2.975 ;
      RECT 0.630 3.265 0.800 3.595 ;
      RECT 0.805 0.485 0.975 0.815 ;
      RECT 0.805 0.765 0.975 0.935 ;
      RECT 0.945 2.125 4.005 2.295 ;
      RECT 1.045 2.045 1.215 2.375 ;
      RECT 1.260 0.000 1.430 0.815 ;
      RECT 1.260 3.265 1.430 3.595 ;
      RECT 1.260 3.485 1.430 3.655 ;
      RECT 1.475 2.725 1.645 3.055 ;
      RECT 1.715 0.485 1.885 0.815 ;
      RECT 1.715 0.765 1.885 0.935 ;
      RECT 1.715 3.485 2.060 3.655 ;
      RECT 1.890 3.265 2.060 3.595 ;
      RECT 2.195 0.000 2.365 0.815 ;
      RECT 2.435 2.725 2.605 3.055 ;
      RECT 2.915 2.045 3.085 2.375 ;
      RECT 3.135 0.435 3.305 1.445 ;
      RECT 3.355 2.725 3.525 3.055 ;
      RECT 3.835 2.045 4.005 2.375 ;
      RECT 4.065 0.000 4.235 0.815 ;
    LAYER met1 ;
      RECT 0.745 0.735 1.035 0.965 ;
      RECT 0.745 2.775 1.035 3.005 ;
      RECT 0.820 0.850 0.960 2.890 ;
      RECT 1.200 3.230 1.490 3.570 ;
      RECT 1.200 3.455 1.490 3.685 ;
      RECT 1.215 3.070 1.475 3.390 ;
      RECT 1.655 0.735 1.945 0.965 ;
      RECT 1.655 2.095 1.945 2.325 ;
      RECT 1.655 3.455 1.945 3.685 ;
      RECT 1.730 0.850 1.870 3.570 ;
      RECT 3.075 0.735 3.365 0.965 ;
      RECT 3.090 0.690 3.350 1.010 ;
  END
END splitclock_sc12t__dscrl_buf_lvt_1

MACRO splitclock_sc12t__fill_1
  CLASS CORE SPACER ;
  FOREIGN splitclock_sc12t__fill_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460 BY 4.080 ;
  SYMMETRY X Y ;
  SITE sc12t ;
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 0.460 4.320 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.460 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 0.460 4.080 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 0.460 2.040 ;
    END
  END VNB
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 0.460 0.085 ;
      RECT 0.000 3.995 0.460 4.165 ;
  END
END splitclock_sc12t__fill_1

MACRO splitclock_sc12t__fill_2
  CLASS CORE SPACER ;
  FOREIGN splitclock_sc12t__fill_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.920 BY 4.080 ;
  SYMMETRY X Y ;
  SITE sc12t ;
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 0.920 4.320 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.920 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 0.920 4.080 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 0.920 2.040 ;
    END
  END VNB
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 0.920 0.085 ;
      RECT 0.000 3.995 0.920 4.165 ;
  END
END splitclock_sc12t__fill_2

MACRO splitclock_sc12t__fill_4
  CLASS CORE SPACER ;
  FOREIGN splitclock_sc12t__fill_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 4.080 ;
  SYMMETRY X Y ;
  SITE sc12t ;
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 1.840 4.320 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.840 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 1.840 4.080 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.840 2.040 ;
    END
  END VNB
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 1.840 0.085 ;
      RECT 0.000 3.995 1.840 4.165 ;
  END
END splitclock_sc12t__fill_4

MACRO splitclock_sc12t__inv_1
  CLASS CORE ;
  FOREIGN splitclock_sc12t__inv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 4.080 ;
  SYMMETRY X Y ;
  SITE sc12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.375 1.365 0.545 1.955 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.835 0.430 1.005 1.100 ;
        RECT 0.835 2.635 1.005 3.645 ;
        RECT 0.835 0.680 1.005 3.225 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 1.380 4.320 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 1.380 4.080 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.380 2.040 ;
    END
  END VNB
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 1.380 0.085 ;
      RECT 0.000 3.995 1.380 4.165 ;
      RECT 0.375 0.000 0.545 1.100 ;
      RECT 0.375 2.635 0.545 4.080 ;
  END
END splitclock_sc12t__inv_1

MACRO splitclock_sc12t__inv_2
  CLASS CORE ;
  FOREIGN splitclock_sc12t__inv_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 4.080 ;
  SYMMETRY X Y ;
  SITE sc12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.375 1.365 0.545 1.955 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.835 0.430 1.005 1.100 ;
        RECT 0.835 2.635 1.005 3.645 ;
        RECT 0.835 0.680 1.005 3.225 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 1.840 4.320 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.840 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 1.840 4.080 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.840 2.040 ;
    END
  END VNB
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 1.840 0.085 ;
      RECT 0.000 3.995 1.840 4.165 ;
      RECT 0.375 0.000 0.545 1.100 ;
      RECT 0.375 2.635 0.545 4.080 ;
      RECT 1.295 0.000 1.465 1.100 ;
      RECT 1.295 2.635 1.465 4.080 ;
  END
END splitclock_sc12t__inv_2

MACRO splitclock_sc12t__inv_4
  CLASS CORE ;
  FOREIGN splitclock_sc12t__inv_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.760 BY 4.080 ;
  SYMMETRY X Y ;
  SITE sc12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.375 1.365 0.545 1.955 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.835 0.430 1.005 1.100 ;
        RECT 1.755 0.430 1.925 1.100 ;
        RECT 0.835 2.635 1.005 3.645 ;
        RECT 1.755 2.635 1.925 3.645 ;
        RECT 0.835 0.680 1.005 3.225 ;
        RECT 1.755 0.680 1.925 3.225 ;
        RECT 0.835 2.125 1.925 2.295 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 2.760 4.320 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.760 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 2.760 4.080 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 2.760 2.040 ;
    END
  END VNB
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 2.760 0.085 ;
      RECT 0.000 3.995 2.760 4.165 ;
      RECT 0.375 0.000 0.545 1.100 ;
      RECT 0.375 2.635 0.545 4.080 ;
      RECT 1.295 0.000 1.465 1.100 ;
      RECT 1.295 2.635 1.465 4.080 ;
      RECT 2.215 0.000 2.385 1.100 ;
      RECT 2.215 2.635 2.385 4.080 ;
  END
END splitclock_sc12t__inv_4

MACRO splitclock_sc12t__tap_1
  CLASS CORE WELLTAP ;
  FOREIGN splitclock_sc12t__tap_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.920 BY 4.080 ;
  SYMMETRY X Y ;
  SITE sc12t ;
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 0.920 4.320 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.920 0.240 ;
    END
  END VGND
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 0.920 0.085 ;
      RECT 0.000 3.995 0.920 4.165 ;
      RECT 0.375 0.000 0.545 0.965 ;
      RECT 0.375 3.115 0.545 4.080 ;
  END
END splitclock_sc12t__tap_1

END LIBRARY
