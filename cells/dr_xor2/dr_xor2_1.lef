VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dr_xor2_1
  CLASS CORE ;
  ORIGIN 0.000000 0.000000 ;
  SIZE 9.600000 BY 3.330000 ;
  SYMMETRY X Y ;
  SITE unit ;
  PIN A_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.915000 1.580000 4.245000 1.750000 ;
        RECT 3.995000 0.840000 4.165000 1.580000 ;
        RECT 4.165000 0.825000 4.235000 1.025000 ;
        RECT 4.235000 0.470000 4.405000 1.010000 ;
        RECT 6.795000 1.580000 7.125000 1.750000 ;
        RECT 6.875000 0.470000 7.045000 1.580000 ;
    END
  END A_F
  PIN A_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.075000 1.210000 2.725000 1.380000 ;
        RECT 2.725000 1.195000 2.795000 1.380000 ;
        RECT 2.795000 0.840000 2.965000 1.380000 ;
        RECT 5.355000 1.210000 5.685000 1.380000 ;
        RECT 5.435000 0.840000 5.605000 1.210000 ;
    END
  END A_T
  PIN B_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.955000 1.580000 3.285000 1.750000 ;
        RECT 3.035000 1.750000 3.205000 2.305000 ;
        RECT 3.035000 2.305000 3.275000 2.320000 ;
        RECT 3.035000 2.320000 6.325000 2.490000 ;
        RECT 6.315000 1.210000 6.645000 1.380000 ;
        RECT 6.325000 2.305000 6.395000 2.490000 ;
        RECT 6.395000 1.380000 6.565000 2.490000 ;
    END
  END B_F
  PIN B_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.435000 1.210000 3.765000 1.380000 ;
        RECT 3.515000 1.380000 3.685000 1.935000 ;
        RECT 3.515000 1.935000 3.755000 1.950000 ;
        RECT 3.515000 1.950000 5.845000 2.120000 ;
        RECT 5.835000 1.580000 6.165000 1.750000 ;
        RECT 5.845000 1.935000 5.915000 2.120000 ;
        RECT 5.915000 1.750000 6.085000 2.120000 ;
    END
  END B_T
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.515000 1.210000 1.845000 1.380000 ;
        RECT 1.595000 1.380000 1.765000 1.750000 ;
        RECT 4.395000 1.210000 4.725000 1.380000 ;
        RECT 4.475000 1.380000 4.645000 1.565000 ;
        RECT 4.475000 1.565000 4.715000 1.580000 ;
        RECT 4.475000 1.580000 5.205000 1.750000 ;
        RECT 7.275000 1.210000 7.605000 1.380000 ;
        RECT 7.355000 1.380000 7.525000 1.750000 ;
    END
  END CLK
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000000 -0.245000 9.600000 0.245000 ;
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
        RECT 0.000000 3.085000 9.600000 3.575000 ;
    END
  END VPWR
  PIN Y_F
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 7.755000 1.580000 8.085000 1.750000 ;
        RECT 8.555000 0.415000 8.725000 1.010000 ;
        RECT 8.555000 2.320000 8.725000 2.955000 ;
        RECT 8.725000 0.470000 8.795000 0.655000 ;
        RECT 8.795000 0.470000 9.445000 0.640000 ;
    END
  END Y_F
  PIN Y_T
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.395000 0.415000 0.565000 1.010000 ;
        RECT 0.395000 2.320000 0.565000 2.955000 ;
        RECT 1.035000 1.580000 1.365000 1.750000 ;
        RECT 2.315000 2.320000 2.485000 2.955000 ;
        RECT 2.485000 2.675000 2.555000 2.860000 ;
        RECT 2.555000 2.690000 3.205000 2.860000 ;
    END
  END Y_T
  OBS
    LAYER li1 ;
      RECT 0.555000 1.210000 0.805000 1.380000 ;
      RECT 0.635000 1.380000 0.805000 1.935000 ;
      RECT 0.635000 1.935000 0.875000 1.950000 ;
      RECT 0.635000 1.950000 2.005000 2.120000 ;
      RECT 0.805000 1.195000 0.875000 1.395000 ;
      RECT 0.875000 1.025000 1.045000 1.380000 ;
      RECT 1.285000 2.120000 1.595000 2.135000 ;
      RECT 1.355000 2.135000 1.525000 2.955000 ;
      RECT 1.835000 0.355000 2.005000 0.840000 ;
      RECT 1.835000 0.840000 2.315000 1.010000 ;
      RECT 1.835000 1.010000 2.005000 1.025000 ;
      RECT 1.995000 1.580000 2.325000 1.750000 ;
      RECT 2.005000 1.935000 2.075000 2.120000 ;
      RECT 2.075000 1.750000 2.245000 2.120000 ;
      RECT 2.315000 0.355000 2.485000 1.025000 ;
      RECT 3.275000 0.355000 3.445000 1.025000 ;
      RECT 5.915000 0.840000 6.155000 1.010000 ;
      RECT 6.155000 0.355000 6.325000 1.025000 ;
      RECT 7.595000 1.950000 7.765000 2.955000 ;
      RECT 7.765000 1.950000 7.835000 2.135000 ;
      RECT 7.835000 1.950000 8.485000 2.120000 ;
      RECT 8.075000 1.025000 8.245000 1.380000 ;
      RECT 8.245000 1.195000 8.315000 1.380000 ;
      RECT 8.245000 1.380000 8.555000 1.395000 ;
      RECT 8.245000 1.935000 8.485000 1.950000 ;
      RECT 8.315000 1.210000 8.725000 1.380000 ;
      RECT 8.315000 1.395000 8.485000 1.935000 ;
      RECT 8.715000 1.580000 9.045000 1.750000 ;
      RECT 8.725000 1.210000 8.965000 1.395000 ;
      RECT 8.795000 1.395000 8.965000 1.580000 ;
    LAYER mcon ;
      RECT 0.395000 0.840000 0.565000 1.010000 ;
      RECT 0.395000 2.320000 0.565000 2.490000 ;
      RECT 0.875000 1.025000 1.045000 1.195000 ;
      RECT 1.115000 1.580000 1.285000 1.750000 ;
      RECT 1.595000 1.580000 1.765000 1.750000 ;
      RECT 2.315000 2.320000 2.485000 2.490000 ;
      RECT 2.795000 0.840000 2.965000 1.010000 ;
      RECT 3.275000 0.470000 3.445000 0.640000 ;
      RECT 4.235000 0.470000 4.405000 0.640000 ;
      RECT 4.955000 1.580000 5.125000 1.750000 ;
      RECT 5.435000 0.840000 5.605000 1.010000 ;
      RECT 5.915000 0.840000 6.085000 1.010000 ;
      RECT 6.875000 0.470000 7.045000 0.640000 ;
      RECT 7.355000 1.580000 7.525000 1.750000 ;
      RECT 7.835000 1.580000 8.005000 1.750000 ;
      RECT 8.075000 1.025000 8.245000 1.195000 ;
      RECT 8.555000 0.840000 8.725000 1.010000 ;
      RECT 8.555000 2.320000 8.725000 2.490000 ;
    LAYER met1 ;
      RECT 0.335000 0.810000 0.625000 1.040000 ;
      RECT 0.335000 2.290000 0.625000 2.305000 ;
      RECT 0.335000 2.305000 0.635000 2.320000 ;
      RECT 0.335000 2.320000 2.255000 2.490000 ;
      RECT 0.335000 2.490000 0.625000 2.520000 ;
      RECT 0.395000 1.040000 0.565000 1.565000 ;
      RECT 0.395000 1.565000 0.635000 1.580000 ;
      RECT 0.395000 1.580000 1.055000 1.750000 ;
      RECT 0.395000 1.750000 0.635000 1.765000 ;
      RECT 0.395000 1.765000 0.565000 2.290000 ;
      RECT 0.815000 0.995000 2.485000 1.010000 ;
      RECT 0.815000 1.010000 1.105000 1.225000 ;
      RECT 0.875000 0.840000 2.245000 0.995000 ;
      RECT 1.055000 1.550000 1.345000 1.780000 ;
      RECT 1.535000 1.550000 1.825000 1.580000 ;
      RECT 1.535000 1.580000 7.295000 1.750000 ;
      RECT 1.535000 1.750000 1.825000 1.780000 ;
      RECT 2.245000 0.825000 2.315000 0.995000 ;
      RECT 2.255000 2.290000 2.545000 2.520000 ;
      RECT 2.315000 0.470000 3.215000 0.640000 ;
      RECT 2.315000 0.640000 2.555000 0.655000 ;
      RECT 2.315000 0.655000 2.485000 0.995000 ;
      RECT 2.735000 0.810000 3.025000 0.840000 ;
      RECT 2.735000 0.840000 5.375000 1.010000 ;
      RECT 2.735000 1.010000 3.025000 1.040000 ;
      RECT 3.215000 0.440000 3.505000 0.670000 ;
      RECT 4.175000 0.440000 4.465000 0.470000 ;
      RECT 4.175000 0.470000 6.815000 0.640000 ;
      RECT 4.175000 0.640000 4.465000 0.670000 ;
      RECT 4.895000 1.550000 5.185000 1.580000 ;
      RECT 4.895000 1.750000 5.185000 1.780000 ;
      RECT 5.375000 0.810000 5.665000 1.040000 ;
      RECT 5.855000 0.810000 6.145000 1.010000 ;
      RECT 5.855000 1.010000 6.145000 1.040000 ;
      RECT 6.145000 0.840000 8.015000 1.010000 ;
      RECT 6.815000 0.440000 7.105000 0.670000 ;
      RECT 7.295000 1.550000 7.585000 1.780000 ;
      RECT 7.775000 1.550000 8.065000 1.580000 ;
      RECT 7.775000 1.580000 8.485000 1.750000 ;
      RECT 7.775000 1.750000 8.065000 1.780000 ;
      RECT 8.015000 0.840000 8.245000 0.995000 ;
      RECT 8.015000 0.995000 8.305000 1.225000 ;
      RECT 8.485000 1.565000 8.555000 1.765000 ;
      RECT 8.495000 0.810000 8.785000 1.040000 ;
      RECT 8.495000 2.290000 8.785000 2.520000 ;
      RECT 8.555000 1.040000 8.725000 2.290000 ;
  END
END dr_xor2_1
END LIBRARY
