VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dr_ao21_1
  CLASS CORE ;
  ORIGIN 0.000000 0.000000 ;
  SIZE 7.200000 BY 3.330000 ;
  SYMMETRY X Y ;
  SITE unit ;
  PIN A1_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.395000 1.210000 4.725000 1.380000 ;
    END
  END A1_F
  PIN A1_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.595000 1.130000 1.765000 1.460000 ;
    END
  END A1_T
  PIN A2_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.955000 1.130000 5.125000 1.460000 ;
    END
  END A2_F
  PIN A2_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.075000 1.130000 2.245000 1.460000 ;
    END
  END A2_T
  PIN B1_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.515000 1.580000 4.245000 1.750000 ;
        RECT 5.435000 1.130000 5.605000 1.460000 ;
    END
  END B1_F
  PIN B1_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.475000 1.210000 2.805000 1.380000 ;
        RECT 2.555000 1.380000 2.725000 2.120000 ;
    END
  END B1_T
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.035000 1.580000 1.365000 1.750000 ;
        RECT 1.115000 1.025000 1.285000 1.580000 ;
        RECT 2.955000 1.580000 3.285000 1.750000 ;
        RECT 3.035000 1.210000 3.205000 1.580000 ;
        RECT 3.035000 1.750000 3.205000 2.120000 ;
        RECT 3.205000 1.210000 3.275000 1.395000 ;
        RECT 3.275000 1.210000 3.765000 1.380000 ;
        RECT 5.835000 1.210000 6.165000 1.380000 ;
        RECT 5.915000 1.025000 6.085000 1.210000 ;
    END
  END CLK
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000000 -0.245000 7.200000 0.245000 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000000 0.000000 0.250000 0.250000 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000000 3.080000 0.250000 3.330000 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000000 3.085000 7.200000 3.575000 ;
    END
  END VPWR
  PIN Y_F
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.715000 2.320000 4.885000 2.955000 ;
        RECT 5.435000 1.685000 5.605000 1.950000 ;
        RECT 5.435000 1.950000 6.565000 2.120000 ;
        RECT 5.435000 2.120000 5.675000 2.135000 ;
        RECT 5.435000 2.135000 5.605000 2.305000 ;
        RECT 6.565000 1.950000 6.805000 2.135000 ;
        RECT 6.635000 0.415000 6.805000 1.380000 ;
        RECT 6.635000 2.135000 6.805000 2.955000 ;
        RECT 6.805000 1.195000 6.875000 1.395000 ;
        RECT 6.805000 1.935000 6.875000 2.135000 ;
        RECT 6.875000 1.210000 7.045000 2.120000 ;
    END
  END Y_F
  PIN Y_T
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.155000 0.840000 0.325000 1.935000 ;
        RECT 0.155000 1.935000 0.395000 1.950000 ;
        RECT 0.155000 1.950000 1.595000 2.120000 ;
        RECT 0.325000 0.745000 0.395000 1.025000 ;
        RECT 0.325000 2.120000 0.635000 2.135000 ;
        RECT 0.395000 0.415000 0.565000 1.010000 ;
        RECT 0.395000 2.135000 0.565000 2.955000 ;
        RECT 1.595000 1.685000 1.765000 2.120000 ;
        RECT 2.315000 2.625000 2.485000 2.955000 ;
    END
  END Y_T
  OBS
    LAYER li1 ;
      RECT 0.555000 1.210000 0.885000 1.380000 ;
      RECT 0.635000 1.380000 0.805000 1.750000 ;
      RECT 1.355000 2.320000 1.525000 2.955000 ;
      RECT 2.075000 1.685000 2.245000 2.015000 ;
      RECT 2.315000 0.495000 2.485000 0.825000 ;
      RECT 2.485000 0.655000 2.725000 0.840000 ;
      RECT 2.555000 0.840000 2.725000 1.010000 ;
      RECT 4.235000 1.950000 4.645000 2.120000 ;
      RECT 4.235000 2.120000 4.475000 2.135000 ;
      RECT 4.235000 2.135000 4.405000 2.860000 ;
      RECT 4.405000 1.935000 4.715000 1.950000 ;
      RECT 4.475000 1.765000 4.955000 1.935000 ;
      RECT 4.715000 0.470000 4.885000 0.825000 ;
      RECT 4.955000 1.685000 5.125000 2.015000 ;
      RECT 5.675000 2.625000 5.845000 2.955000 ;
      RECT 6.315000 1.580000 6.645000 1.750000 ;
    LAYER mcon ;
      RECT 0.395000 2.690000 0.565000 2.860000 ;
      RECT 0.635000 1.580000 0.805000 1.750000 ;
      RECT 1.115000 1.025000 1.285000 1.195000 ;
      RECT 1.355000 2.320000 1.525000 2.490000 ;
      RECT 2.075000 1.765000 2.245000 1.935000 ;
      RECT 2.315000 2.690000 2.485000 2.860000 ;
      RECT 2.555000 0.840000 2.725000 1.010000 ;
      RECT 3.035000 1.210000 3.205000 1.380000 ;
      RECT 3.995000 1.580000 4.165000 1.750000 ;
      RECT 4.235000 2.690000 4.405000 2.860000 ;
      RECT 4.715000 0.470000 4.885000 0.640000 ;
      RECT 4.715000 2.320000 4.885000 2.490000 ;
      RECT 5.435000 1.210000 5.605000 1.380000 ;
      RECT 5.435000 2.135000 5.605000 2.305000 ;
      RECT 5.675000 2.690000 5.845000 2.860000 ;
      RECT 5.915000 1.025000 6.085000 1.195000 ;
      RECT 6.395000 1.580000 6.565000 1.750000 ;
    LAYER met1 ;
      RECT 0.335000 2.660000 0.625000 2.690000 ;
      RECT 0.335000 2.690000 2.255000 2.860000 ;
      RECT 0.335000 2.860000 0.625000 2.890000 ;
      RECT 0.575000 1.550000 0.865000 1.580000 ;
      RECT 0.575000 1.580000 2.485000 1.750000 ;
      RECT 0.575000 1.750000 0.865000 1.780000 ;
      RECT 1.055000 0.995000 2.245000 1.010000 ;
      RECT 1.055000 1.010000 1.345000 1.225000 ;
      RECT 1.115000 0.840000 2.005000 0.995000 ;
      RECT 1.285000 1.750000 1.595000 1.765000 ;
      RECT 1.295000 2.290000 1.585000 2.520000 ;
      RECT 1.355000 1.765000 1.525000 2.290000 ;
      RECT 2.005000 0.825000 2.075000 0.995000 ;
      RECT 2.015000 1.750000 2.305000 1.965000 ;
      RECT 2.075000 0.470000 2.965000 0.640000 ;
      RECT 2.075000 0.640000 2.315000 0.655000 ;
      RECT 2.075000 0.655000 2.245000 0.995000 ;
      RECT 2.255000 2.660000 2.545000 2.890000 ;
      RECT 2.485000 1.565000 2.555000 1.750000 ;
      RECT 2.495000 0.810000 2.785000 1.040000 ;
      RECT 2.555000 1.040000 2.725000 1.750000 ;
      RECT 2.965000 0.470000 3.035000 0.655000 ;
      RECT 2.975000 1.180000 3.265000 1.410000 ;
      RECT 3.035000 0.470000 3.205000 0.825000 ;
      RECT 3.035000 0.825000 3.275000 1.010000 ;
      RECT 3.035000 1.010000 3.275000 1.025000 ;
      RECT 3.035000 1.025000 3.205000 1.180000 ;
      RECT 3.275000 0.840000 5.855000 1.010000 ;
      RECT 3.935000 1.550000 4.225000 1.580000 ;
      RECT 3.935000 1.580000 4.225000 1.780000 ;
      RECT 4.175000 2.660000 4.465000 2.690000 ;
      RECT 4.175000 2.690000 6.325000 2.860000 ;
      RECT 4.175000 2.860000 4.465000 2.890000 ;
      RECT 4.225000 1.580000 5.365000 1.750000 ;
      RECT 4.655000 0.440000 4.945000 0.640000 ;
      RECT 4.655000 0.640000 4.945000 0.670000 ;
      RECT 4.655000 2.290000 4.945000 2.320000 ;
      RECT 4.655000 2.320000 4.945000 2.520000 ;
      RECT 4.945000 0.470000 6.325000 0.640000 ;
      RECT 4.945000 2.320000 5.375000 2.490000 ;
      RECT 5.365000 1.565000 5.605000 1.750000 ;
      RECT 5.375000 1.180000 5.665000 1.410000 ;
      RECT 5.375000 2.105000 5.665000 2.335000 ;
      RECT 5.375000 2.335000 5.605000 2.490000 ;
      RECT 5.435000 1.410000 5.605000 1.565000 ;
      RECT 5.615000 2.660000 5.905000 2.690000 ;
      RECT 5.615000 2.860000 5.905000 2.890000 ;
      RECT 5.855000 0.840000 6.085000 0.995000 ;
      RECT 5.855000 0.995000 6.145000 1.225000 ;
      RECT 6.325000 0.470000 6.395000 0.655000 ;
      RECT 6.325000 2.675000 6.395000 2.860000 ;
      RECT 6.335000 1.550000 6.625000 1.780000 ;
      RECT 6.395000 0.470000 6.565000 1.550000 ;
      RECT 6.395000 1.780000 6.565000 2.860000 ;
  END
END dr_ao21_1
END LIBRARY
