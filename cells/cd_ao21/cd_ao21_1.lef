VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO cd_ao21_1
  CLASS CORE ;
  ORIGIN 0.000000 0.000000 ;
  SIZE 8.640000 BY 3.330000 ;
  SYMMETRY X Y ;
  SITE unit ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.835000 1.210000 6.165000 1.380000 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.435000 1.130000 5.605000 1.460000 ;
    END
  END A2
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 7.755000 1.210000 8.085000 1.380000 ;
    END
  END B1
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.555000 1.210000 2.005000 1.380000 ;
        RECT 2.005000 1.210000 2.075000 1.395000 ;
        RECT 2.075000 1.210000 2.245000 1.565000 ;
        RECT 2.075000 1.565000 2.315000 1.750000 ;
        RECT 2.315000 1.580000 2.725000 1.750000 ;
        RECT 4.875000 1.580000 5.205000 1.750000 ;
    END
  END CLK
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000000 -0.245000 8.640000 0.245000 ;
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
        RECT 0.000000 3.085000 8.640000 3.575000 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.995000 0.470000 4.235000 0.640000 ;
        RECT 3.995000 0.840000 4.235000 1.025000 ;
        RECT 3.995000 1.025000 4.165000 1.750000 ;
        RECT 4.165000 1.565000 4.235000 1.765000 ;
        RECT 4.235000 0.355000 4.405000 1.025000 ;
        RECT 4.235000 1.580000 4.405000 2.925000 ;
    END
  END X
  OBS
    LAYER li1 ;
      RECT 0.155000 0.840000 0.325000 1.750000 ;
      RECT 0.325000 0.745000 0.395000 1.025000 ;
      RECT 0.325000 1.565000 0.395000 1.765000 ;
      RECT 0.395000 0.415000 0.565000 1.010000 ;
      RECT 0.395000 1.580000 1.365000 1.750000 ;
      RECT 0.395000 1.750000 0.635000 1.765000 ;
      RECT 0.395000 1.765000 0.565000 2.890000 ;
      RECT 1.355000 0.415000 1.525000 1.010000 ;
      RECT 1.355000 1.950000 1.525000 2.890000 ;
      RECT 1.525000 1.950000 1.595000 2.135000 ;
      RECT 1.595000 1.950000 2.965000 2.120000 ;
      RECT 2.315000 0.415000 2.485000 1.010000 ;
      RECT 2.315000 2.320000 2.485000 2.890000 ;
      RECT 2.475000 1.210000 3.685000 1.380000 ;
      RECT 2.955000 1.580000 3.285000 1.750000 ;
      RECT 2.965000 1.935000 3.035000 2.120000 ;
      RECT 3.035000 1.750000 3.205000 2.120000 ;
      RECT 3.205000 1.195000 3.515000 1.210000 ;
      RECT 3.275000 0.415000 3.445000 1.195000 ;
      RECT 3.275000 2.320000 3.445000 2.890000 ;
      RECT 3.445000 1.380000 3.685000 1.395000 ;
      RECT 3.445000 2.305000 3.515000 2.560000 ;
      RECT 3.515000 1.395000 3.685000 2.490000 ;
      RECT 4.395000 1.210000 4.885000 1.380000 ;
      RECT 4.885000 1.195000 4.955000 1.380000 ;
      RECT 4.955000 1.025000 5.125000 1.380000 ;
      RECT 5.195000 0.415000 5.365000 0.825000 ;
      RECT 5.435000 1.685000 5.605000 1.765000 ;
      RECT 5.435000 1.765000 6.805000 1.935000 ;
      RECT 5.435000 1.935000 5.605000 2.015000 ;
      RECT 5.675000 2.265000 5.845000 2.935000 ;
      RECT 6.395000 1.210000 6.635000 1.395000 ;
      RECT 6.395000 1.395000 6.565000 1.565000 ;
      RECT 6.635000 1.210000 7.125000 1.380000 ;
      RECT 6.805000 1.750000 6.875000 1.950000 ;
      RECT 6.875000 1.580000 7.045000 2.120000 ;
      RECT 7.045000 1.935000 7.115000 2.120000 ;
      RECT 7.115000 0.415000 7.285000 1.010000 ;
      RECT 7.115000 1.950000 7.525000 2.120000 ;
      RECT 7.275000 1.580000 8.245000 1.750000 ;
      RECT 7.525000 1.950000 7.595000 2.135000 ;
      RECT 7.595000 1.950000 7.765000 2.955000 ;
      RECT 8.005000 1.750000 8.315000 1.765000 ;
      RECT 8.075000 0.355000 8.245000 0.840000 ;
      RECT 8.075000 0.840000 8.485000 1.025000 ;
      RECT 8.075000 1.765000 8.245000 2.490000 ;
      RECT 8.245000 1.565000 8.315000 1.750000 ;
      RECT 8.315000 1.025000 8.485000 1.750000 ;
    LAYER mcon ;
      RECT 1.355000 0.840000 1.525000 1.010000 ;
      RECT 1.355000 1.950000 1.525000 2.120000 ;
      RECT 2.315000 0.840000 2.485000 1.010000 ;
      RECT 2.315000 2.320000 2.485000 2.490000 ;
      RECT 2.555000 1.580000 2.725000 1.750000 ;
      RECT 4.955000 1.025000 5.125000 1.195000 ;
      RECT 4.955000 1.580000 5.125000 1.750000 ;
      RECT 5.195000 0.655000 5.365000 0.825000 ;
      RECT 5.675000 2.320000 5.845000 2.490000 ;
      RECT 6.395000 1.395000 6.565000 1.565000 ;
      RECT 6.875000 1.580000 7.045000 1.750000 ;
      RECT 7.115000 0.840000 7.285000 1.010000 ;
      RECT 8.075000 0.470000 8.245000 0.640000 ;
      RECT 8.075000 2.320000 8.245000 2.490000 ;
    LAYER met1 ;
      RECT 1.295000 0.810000 1.585000 1.040000 ;
      RECT 1.295000 1.920000 1.585000 2.150000 ;
      RECT 1.355000 1.040000 1.525000 1.920000 ;
      RECT 2.075000 1.210000 2.245000 1.935000 ;
      RECT 2.075000 1.935000 2.315000 1.950000 ;
      RECT 2.075000 1.950000 5.365000 2.120000 ;
      RECT 2.245000 1.195000 2.315000 1.395000 ;
      RECT 2.245000 2.120000 2.555000 2.135000 ;
      RECT 2.255000 0.810000 2.545000 1.040000 ;
      RECT 2.255000 2.290000 2.545000 2.520000 ;
      RECT 2.315000 1.040000 2.485000 1.380000 ;
      RECT 2.315000 2.135000 2.485000 2.290000 ;
      RECT 2.495000 1.550000 2.785000 1.580000 ;
      RECT 2.495000 1.580000 4.895000 1.750000 ;
      RECT 2.495000 1.750000 2.785000 1.780000 ;
      RECT 4.895000 0.995000 5.185000 1.225000 ;
      RECT 4.895000 1.550000 5.185000 1.780000 ;
      RECT 4.955000 0.840000 5.125000 0.995000 ;
      RECT 5.125000 0.825000 5.135000 0.995000 ;
      RECT 5.135000 0.625000 8.015000 0.640000 ;
      RECT 5.135000 0.640000 5.185000 0.995000 ;
      RECT 5.185000 0.640000 5.435000 0.655000 ;
      RECT 5.185000 0.655000 5.425000 0.855000 ;
      RECT 5.185000 0.855000 5.365000 1.010000 ;
      RECT 5.195000 0.470000 8.015000 0.625000 ;
      RECT 5.365000 1.935000 5.435000 2.120000 ;
      RECT 5.435000 1.580000 5.675000 1.765000 ;
      RECT 5.435000 1.765000 5.605000 2.120000 ;
      RECT 5.615000 2.290000 5.905000 2.320000 ;
      RECT 5.615000 2.320000 8.015000 2.490000 ;
      RECT 5.615000 2.490000 5.905000 2.520000 ;
      RECT 5.675000 1.580000 6.335000 1.750000 ;
      RECT 6.335000 1.365000 6.625000 1.595000 ;
      RECT 6.335000 1.595000 6.565000 1.750000 ;
      RECT 6.815000 1.550000 7.285000 1.750000 ;
      RECT 6.815000 1.750000 7.105000 1.780000 ;
      RECT 7.055000 0.810000 7.345000 1.040000 ;
      RECT 7.115000 1.040000 7.285000 1.550000 ;
      RECT 8.015000 0.440000 8.305000 0.625000 ;
      RECT 8.015000 0.625000 8.305000 0.670000 ;
      RECT 8.015000 2.290000 8.305000 2.520000 ;
  END
END cd_ao21_1
END LIBRARY
