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

MACRO splitclock_sc12t__dscrl_xor2_1
  CLASS CORE ;
  FOREIGN splitclock_sc12t__dscrl_xor2_1 ;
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
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.755 1.445 2.385 1.615 ;
        RECT 1.955 1.365 2.125 1.695 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.375 1.445 1.005 1.615 ;
        RECT 0.565 1.365 0.735 1.695 ;
    END
  END B_N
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
END splitclock_sc12t__dscrl_xor2_1

MACRO splitclock_sc12t__dscrl_maj3_1
  CLASS CORE ;
  FOREIGN splitclock_sc12t__dscrl_maj3_1 ;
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
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.755 1.445 2.385 1.615 ;
        RECT 1.955 1.365 2.125 1.695 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.375 1.445 1.005 1.615 ;
        RECT 0.565 1.365 0.735 1.695 ;
    END
  END B_N
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.755 1.445 2.385 1.615 ;
        RECT 1.955 1.365 2.125 1.695 ;
    END
  END C
  PIN C_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.375 1.445 1.005 1.615 ;
        RECT 0.565 1.365 0.735 1.695 ;
    END
  END C_N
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
END splitclock_sc12t__dscrl_maj3_1

END LIBRARY
