VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO cd_aoi22_2
  CLASS CORE ;
  ORIGIN 0.000000 0.000000 ;
  SIZE 11.040000 BY 3.330000 ;
  SYMMETRY X Y ;
  SITE unit ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 6.395000 1.130000 6.565000 1.460000 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 6.875000 1.130000 7.045000 1.460000 ;
    END
  END A2
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 7.835000 1.130000 8.005000 1.460000 ;
    END
  END B1
  PIN B2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 7.275000 1.210000 7.605000 1.380000 ;
    END
  END B2
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.555000 1.210000 1.525000 1.380000 ;
        RECT 1.525000 1.210000 1.595000 1.395000 ;
        RECT 1.595000 1.210000 1.765000 1.750000 ;
        RECT 5.835000 1.210000 6.165000 1.380000 ;
        RECT 5.915000 1.380000 6.085000 1.565000 ;
        RECT 7.835000 1.685000 8.005000 2.015000 ;
    END
  END CLK
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000000 -0.245000 11.040000 0.245000 ;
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
        RECT 0.000000 3.085000 11.040000 3.575000 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 9.515000 0.355000 9.685000 0.470000 ;
        RECT 9.515000 0.470000 9.995000 0.640000 ;
        RECT 9.515000 0.640000 9.685000 0.840000 ;
        RECT 9.515000 0.840000 9.995000 1.025000 ;
        RECT 9.515000 2.255000 9.685000 2.690000 ;
        RECT 9.515000 2.690000 9.995000 2.860000 ;
        RECT 9.515000 2.860000 9.685000 2.925000 ;
        RECT 9.755000 1.025000 9.925000 1.750000 ;
        RECT 9.925000 1.565000 9.995000 1.765000 ;
        RECT 9.995000 0.355000 10.165000 1.025000 ;
        RECT 9.995000 1.580000 10.165000 2.925000 ;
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
      RECT 2.315000 1.580000 3.285000 1.750000 ;
      RECT 2.315000 1.750000 2.555000 1.765000 ;
      RECT 2.315000 1.765000 2.485000 2.890000 ;
      RECT 2.475000 1.210000 2.805000 1.380000 ;
      RECT 3.275000 0.415000 3.445000 1.380000 ;
      RECT 3.275000 1.950000 3.445000 2.890000 ;
      RECT 3.445000 1.195000 3.515000 1.395000 ;
      RECT 3.445000 1.935000 3.515000 2.135000 ;
      RECT 3.515000 1.210000 3.685000 2.120000 ;
      RECT 3.685000 1.565000 3.755000 1.765000 ;
      RECT 3.755000 1.580000 5.205000 1.750000 ;
      RECT 3.995000 1.025000 4.165000 1.380000 ;
      RECT 4.165000 1.195000 4.235000 1.380000 ;
      RECT 4.235000 1.210000 4.725000 1.380000 ;
      RECT 4.235000 1.950000 4.405000 2.955000 ;
      RECT 4.405000 1.950000 4.475000 2.135000 ;
      RECT 4.475000 1.950000 5.605000 2.120000 ;
      RECT 4.715000 0.415000 4.885000 0.825000 ;
      RECT 4.955000 1.025000 5.125000 1.195000 ;
      RECT 4.955000 1.195000 5.195000 1.380000 ;
      RECT 5.195000 1.210000 5.365000 1.380000 ;
      RECT 5.365000 1.210000 5.435000 1.395000 ;
      RECT 5.365000 1.935000 5.675000 1.950000 ;
      RECT 5.435000 1.210000 5.605000 1.750000 ;
      RECT 5.435000 1.750000 5.675000 1.765000 ;
      RECT 5.435000 1.765000 6.875000 1.935000 ;
      RECT 6.155000 0.415000 6.325000 0.745000 ;
      RECT 6.395000 1.685000 6.565000 1.765000 ;
      RECT 6.395000 1.935000 6.565000 2.015000 ;
      RECT 6.635000 2.320000 6.805000 3.015000 ;
      RECT 6.875000 1.685000 7.045000 2.015000 ;
      RECT 7.115000 2.345000 7.285000 2.690000 ;
      RECT 7.115000 2.690000 7.595000 2.860000 ;
      RECT 7.115000 2.860000 7.285000 3.015000 ;
      RECT 7.595000 0.470000 7.765000 0.640000 ;
      RECT 7.595000 0.640000 7.835000 0.655000 ;
      RECT 7.595000 0.655000 8.245000 0.825000 ;
      RECT 7.595000 2.345000 7.765000 3.015000 ;
      RECT 8.075000 0.495000 8.245000 0.655000 ;
      RECT 8.245000 0.655000 8.485000 0.840000 ;
      RECT 8.315000 0.840000 8.485000 1.195000 ;
      RECT 8.315000 1.195000 8.555000 1.380000 ;
      RECT 8.555000 1.210000 9.525000 1.380000 ;
      RECT 9.205000 1.380000 9.445000 1.395000 ;
      RECT 9.275000 1.395000 9.445000 1.935000 ;
      RECT 10.155000 1.210000 10.485000 1.380000 ;
    LAYER mcon ;
      RECT 1.355000 0.840000 1.525000 1.010000 ;
      RECT 1.355000 1.950000 1.525000 2.120000 ;
      RECT 1.595000 1.580000 1.765000 1.750000 ;
      RECT 2.555000 1.210000 2.725000 1.380000 ;
      RECT 3.995000 1.025000 4.165000 1.195000 ;
      RECT 4.715000 0.655000 4.885000 0.825000 ;
      RECT 4.955000 1.025000 5.125000 1.195000 ;
      RECT 5.915000 1.395000 6.085000 1.565000 ;
      RECT 6.155000 0.470000 6.325000 0.640000 ;
      RECT 6.635000 2.320000 6.805000 2.490000 ;
      RECT 7.595000 0.470000 7.765000 0.640000 ;
      RECT 7.835000 1.765000 8.005000 1.935000 ;
      RECT 9.275000 1.765000 9.445000 1.935000 ;
      RECT 10.235000 1.210000 10.405000 1.380000 ;
    LAYER met1 ;
      RECT 0.155000 0.470000 1.765000 0.640000 ;
      RECT 0.155000 0.640000 0.395000 0.655000 ;
      RECT 0.155000 0.655000 0.325000 1.565000 ;
      RECT 0.155000 1.565000 0.395000 1.580000 ;
      RECT 0.155000 1.580000 0.565000 1.750000 ;
      RECT 0.565000 1.580000 0.805000 1.765000 ;
      RECT 0.635000 1.765000 0.805000 2.305000 ;
      RECT 0.635000 2.305000 0.875000 2.320000 ;
      RECT 0.635000 2.320000 9.205000 2.490000 ;
      RECT 1.115000 1.210000 2.495000 1.380000 ;
      RECT 1.115000 1.380000 1.355000 1.395000 ;
      RECT 1.115000 1.395000 1.285000 1.920000 ;
      RECT 1.115000 1.920000 1.585000 2.120000 ;
      RECT 1.285000 1.195000 1.595000 1.210000 ;
      RECT 1.295000 0.810000 1.585000 1.040000 ;
      RECT 1.295000 2.120000 1.585000 2.150000 ;
      RECT 1.355000 1.040000 1.525000 1.195000 ;
      RECT 1.535000 1.550000 1.825000 1.580000 ;
      RECT 1.535000 1.580000 7.775000 1.750000 ;
      RECT 1.535000 1.750000 1.825000 1.780000 ;
      RECT 1.765000 0.470000 1.835000 0.655000 ;
      RECT 1.835000 0.470000 2.005000 0.825000 ;
      RECT 1.835000 0.825000 2.075000 1.010000 ;
      RECT 2.075000 0.840000 3.935000 1.010000 ;
      RECT 2.495000 1.180000 2.785000 1.410000 ;
      RECT 3.935000 0.840000 4.165000 0.995000 ;
      RECT 3.935000 0.995000 4.225000 1.225000 ;
      RECT 4.655000 0.625000 4.895000 0.855000 ;
      RECT 4.715000 0.855000 4.895000 1.010000 ;
      RECT 4.895000 0.625000 4.945000 0.995000 ;
      RECT 4.895000 0.995000 5.185000 1.225000 ;
      RECT 4.945000 0.840000 5.125000 0.995000 ;
      RECT 5.855000 1.365000 6.145000 1.580000 ;
      RECT 6.095000 0.440000 6.385000 0.470000 ;
      RECT 6.095000 0.470000 7.535000 0.640000 ;
      RECT 6.095000 0.640000 6.385000 0.670000 ;
      RECT 6.575000 2.290000 6.865000 2.320000 ;
      RECT 6.575000 2.490000 6.865000 2.520000 ;
      RECT 7.535000 0.440000 7.825000 0.670000 ;
      RECT 7.775000 1.580000 8.005000 1.965000 ;
      RECT 8.005000 1.735000 8.065000 1.965000 ;
      RECT 9.205000 2.305000 9.275000 2.490000 ;
      RECT 9.215000 1.735000 9.515000 1.765000 ;
      RECT 9.215000 1.765000 9.505000 1.965000 ;
      RECT 9.275000 1.580000 10.165000 1.735000 ;
      RECT 9.275000 1.965000 9.445000 2.490000 ;
      RECT 9.515000 1.735000 10.165000 1.750000 ;
      RECT 10.165000 1.565000 10.405000 1.750000 ;
      RECT 10.175000 1.180000 10.465000 1.410000 ;
      RECT 10.235000 1.410000 10.405000 1.565000 ;
  END
END cd_aoi22_2
END LIBRARY
