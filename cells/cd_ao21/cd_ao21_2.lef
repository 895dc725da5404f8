VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO cd_ao21_2
  CLASS CORE ;
  ORIGIN 0.000000 0.000000 ;
  SIZE 9.120000 BY 3.330000 ;
  SYMMETRY X Y ;
  SITE unit ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 6.315000 1.210000 6.645000 1.380000 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.915000 1.130000 6.085000 1.460000 ;
    END
  END A2
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 8.235000 1.210000 8.565000 1.380000 ;
    END
  END B1
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.555000 1.210000 1.765000 1.380000 ;
        RECT 5.355000 1.210000 5.685000 1.380000 ;
    END
  END CLK
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000000 -0.245000 9.120000 0.245000 ;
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
        RECT 0.000000 3.085000 9.120000 3.575000 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.995000 1.580000 4.235000 1.765000 ;
        RECT 3.995000 1.765000 4.165000 1.935000 ;
        RECT 4.235000 1.580000 4.645000 1.750000 ;
        RECT 4.715000 0.355000 4.885000 1.025000 ;
        RECT 4.715000 2.255000 4.885000 2.925000 ;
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
      RECT 2.075000 0.840000 2.245000 1.750000 ;
      RECT 2.245000 0.745000 2.315000 1.025000 ;
      RECT 2.245000 1.565000 2.315000 1.765000 ;
      RECT 2.315000 0.415000 2.485000 1.010000 ;
      RECT 2.315000 1.580000 2.485000 2.890000 ;
      RECT 2.475000 1.210000 3.445000 1.380000 ;
      RECT 2.795000 1.580000 3.285000 1.750000 ;
      RECT 2.795000 1.750000 2.965000 2.120000 ;
      RECT 3.205000 1.195000 3.515000 1.210000 ;
      RECT 3.275000 0.415000 3.445000 1.195000 ;
      RECT 3.275000 1.950000 3.445000 2.890000 ;
      RECT 3.445000 1.210000 3.515000 1.395000 ;
      RECT 3.445000 1.935000 3.515000 2.135000 ;
      RECT 3.515000 1.210000 3.685000 2.120000 ;
      RECT 4.395000 1.210000 4.885000 1.380000 ;
      RECT 4.875000 1.580000 5.365000 1.750000 ;
      RECT 4.885000 1.210000 5.125000 1.395000 ;
      RECT 4.955000 1.395000 5.125000 1.565000 ;
      RECT 4.955000 1.565000 5.195000 1.580000 ;
      RECT 5.365000 1.580000 5.605000 1.765000 ;
      RECT 5.435000 1.765000 5.605000 1.935000 ;
      RECT 5.675000 0.415000 5.845000 0.745000 ;
      RECT 5.915000 1.685000 6.085000 2.015000 ;
      RECT 6.085000 1.765000 7.525000 1.935000 ;
      RECT 6.155000 2.265000 6.325000 2.320000 ;
      RECT 6.155000 2.320000 6.325000 2.935000 ;
      RECT 6.325000 2.320000 6.805000 2.490000 ;
      RECT 6.565000 2.305000 6.875000 2.320000 ;
      RECT 6.635000 2.135000 8.005000 2.305000 ;
      RECT 7.115000 1.025000 7.285000 1.380000 ;
      RECT 7.285000 1.210000 7.605000 1.380000 ;
      RECT 7.595000 0.415000 7.765000 1.010000 ;
      RECT 7.755000 1.580000 8.005000 1.750000 ;
      RECT 7.765000 2.120000 8.005000 2.135000 ;
      RECT 7.835000 1.750000 8.005000 2.120000 ;
      RECT 8.005000 1.580000 8.075000 1.765000 ;
      RECT 8.075000 1.580000 8.725000 1.750000 ;
      RECT 8.075000 2.505000 8.245000 2.955000 ;
      RECT 8.555000 0.355000 8.725000 0.840000 ;
      RECT 8.555000 0.840000 8.965000 1.025000 ;
      RECT 8.725000 1.565000 8.965000 1.750000 ;
      RECT 8.795000 1.025000 8.965000 1.565000 ;
    LAYER mcon ;
      RECT 1.355000 0.840000 1.525000 1.010000 ;
      RECT 1.355000 1.950000 1.525000 2.120000 ;
      RECT 1.595000 1.210000 1.765000 1.380000 ;
      RECT 2.315000 0.840000 2.485000 1.010000 ;
      RECT 2.795000 1.950000 2.965000 2.120000 ;
      RECT 3.995000 1.765000 4.165000 1.935000 ;
      RECT 4.715000 0.470000 4.885000 0.640000 ;
      RECT 4.715000 2.320000 4.885000 2.490000 ;
      RECT 5.435000 1.210000 5.605000 1.380000 ;
      RECT 5.435000 1.765000 5.605000 1.935000 ;
      RECT 5.675000 0.470000 5.845000 0.640000 ;
      RECT 6.155000 2.320000 6.325000 2.490000 ;
      RECT 7.115000 1.025000 7.285000 1.195000 ;
      RECT 7.355000 1.765000 7.525000 1.935000 ;
      RECT 7.595000 0.840000 7.765000 1.010000 ;
      RECT 8.075000 2.505000 8.245000 2.675000 ;
      RECT 8.555000 0.470000 8.725000 0.640000 ;
    LAYER met1 ;
      RECT 0.155000 0.470000 4.655000 0.640000 ;
      RECT 0.155000 0.640000 0.395000 0.655000 ;
      RECT 0.155000 0.655000 0.325000 1.565000 ;
      RECT 0.155000 1.565000 0.395000 1.580000 ;
      RECT 0.155000 1.580000 0.565000 1.750000 ;
      RECT 0.565000 1.580000 0.805000 1.765000 ;
      RECT 0.635000 1.765000 0.805000 2.305000 ;
      RECT 0.635000 2.305000 0.875000 2.320000 ;
      RECT 0.635000 2.320000 4.655000 2.490000 ;
      RECT 1.115000 0.840000 1.585000 1.040000 ;
      RECT 1.115000 1.040000 1.285000 1.920000 ;
      RECT 1.115000 1.920000 1.585000 1.950000 ;
      RECT 1.115000 1.950000 2.735000 2.120000 ;
      RECT 1.295000 0.810000 1.585000 0.840000 ;
      RECT 1.295000 2.120000 1.585000 2.150000 ;
      RECT 1.535000 1.180000 1.825000 1.210000 ;
      RECT 1.535000 1.210000 5.375000 1.380000 ;
      RECT 1.535000 1.380000 1.825000 1.410000 ;
      RECT 2.255000 0.810000 2.545000 1.010000 ;
      RECT 2.255000 1.010000 2.545000 1.040000 ;
      RECT 2.545000 0.840000 7.055000 1.010000 ;
      RECT 2.735000 1.920000 3.025000 2.150000 ;
      RECT 3.925000 2.305000 4.235000 2.320000 ;
      RECT 3.935000 1.735000 4.225000 1.965000 ;
      RECT 3.995000 1.965000 4.165000 2.305000 ;
      RECT 4.655000 0.440000 4.945000 0.670000 ;
      RECT 4.655000 2.290000 4.945000 2.520000 ;
      RECT 5.375000 1.180000 5.665000 1.410000 ;
      RECT 5.375000 1.735000 5.665000 1.965000 ;
      RECT 5.435000 1.965000 5.665000 2.120000 ;
      RECT 5.615000 0.440000 5.905000 0.470000 ;
      RECT 5.615000 0.470000 8.495000 0.640000 ;
      RECT 5.615000 0.640000 5.905000 0.670000 ;
      RECT 5.665000 1.950000 6.085000 2.120000 ;
      RECT 6.085000 1.950000 6.325000 2.135000 ;
      RECT 6.095000 2.290000 6.385000 2.520000 ;
      RECT 6.155000 2.135000 6.325000 2.290000 ;
      RECT 7.055000 0.840000 7.285000 0.995000 ;
      RECT 7.055000 0.995000 7.345000 1.225000 ;
      RECT 7.295000 1.735000 7.595000 1.765000 ;
      RECT 7.295000 1.765000 7.585000 1.935000 ;
      RECT 7.295000 1.935000 7.595000 1.965000 ;
      RECT 7.355000 1.580000 7.525000 1.735000 ;
      RECT 7.355000 1.965000 8.005000 2.120000 ;
      RECT 7.525000 1.565000 7.595000 1.735000 ;
      RECT 7.535000 0.810000 7.825000 1.040000 ;
      RECT 7.595000 1.040000 7.765000 1.750000 ;
      RECT 7.595000 1.950000 8.075000 1.965000 ;
      RECT 8.005000 1.965000 8.075000 2.135000 ;
      RECT 8.015000 2.475000 8.305000 2.705000 ;
      RECT 8.075000 1.950000 8.245000 2.475000 ;
      RECT 8.495000 0.440000 8.785000 0.670000 ;
  END
END cd_ao21_2
END LIBRARY
