VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO cd_g4_2
  CLASS CORE ;
  ORIGIN 0.000000 0.000000 ;
  SIZE 13.440000 BY 3.330000 ;
  SYMMETRY X Y ;
  SITE unit ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.555000 1.210000 0.885000 1.380000 ;
        RECT 0.635000 1.380000 0.805000 1.935000 ;
        RECT 0.635000 1.935000 0.875000 2.120000 ;
        RECT 0.875000 1.950000 1.045000 2.120000 ;
        RECT 5.835000 1.210000 6.395000 1.380000 ;
        RECT 5.915000 1.380000 6.155000 1.395000 ;
        RECT 5.915000 1.395000 6.085000 1.565000 ;
        RECT 6.395000 1.130000 6.565000 1.460000 ;
        RECT 7.355000 1.685000 7.525000 2.015000 ;
    END
  END CLK
  PIN G10
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 9.195000 1.580000 9.685000 1.750000 ;
        RECT 9.675000 1.210000 10.005000 1.380000 ;
        RECT 9.685000 1.565000 9.755000 1.750000 ;
        RECT 9.755000 1.380000 9.925000 1.750000 ;
    END
  END G10
  PIN G2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 7.355000 1.130000 7.525000 1.460000 ;
    END
  END G2
  PIN G3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 6.875000 1.130000 7.045000 1.460000 ;
    END
  END G3
  PIN P2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 8.715000 1.210000 9.045000 1.380000 ;
        RECT 8.795000 1.380000 8.965000 1.935000 ;
        RECT 8.795000 1.935000 9.035000 1.950000 ;
        RECT 8.795000 1.950000 10.165000 2.120000 ;
        RECT 10.155000 1.580000 10.485000 1.750000 ;
        RECT 10.165000 1.935000 10.235000 2.120000 ;
        RECT 10.235000 1.750000 10.405000 2.120000 ;
    END
  END P2
  PIN P3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 7.755000 1.210000 8.485000 1.380000 ;
        RECT 8.235000 1.580000 8.565000 1.750000 ;
        RECT 8.245000 1.380000 8.485000 1.395000 ;
        RECT 8.315000 1.395000 8.485000 1.580000 ;
    END
  END P3
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000000 -0.245000 13.440000 0.245000 ;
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
        RECT 0.000000 3.085000 13.440000 3.575000 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 11.915000 0.355000 12.085000 0.470000 ;
        RECT 11.915000 0.470000 12.395000 0.640000 ;
        RECT 11.915000 0.640000 12.085000 0.840000 ;
        RECT 11.915000 0.840000 12.395000 1.025000 ;
        RECT 11.915000 2.255000 12.085000 2.320000 ;
        RECT 11.915000 2.320000 12.325000 2.490000 ;
        RECT 11.915000 2.490000 12.085000 2.925000 ;
        RECT 12.155000 1.025000 12.325000 1.750000 ;
        RECT 12.325000 1.565000 12.395000 1.765000 ;
        RECT 12.325000 2.305000 12.395000 2.490000 ;
        RECT 12.395000 0.355000 12.565000 1.025000 ;
        RECT 12.395000 1.580000 12.565000 2.925000 ;
    END
  END X
  OBS
    LAYER li1 ;
      RECT 0.155000 0.840000 0.325000 1.750000 ;
      RECT 0.325000 0.745000 0.395000 1.025000 ;
      RECT 0.395000 0.415000 0.565000 1.010000 ;
      RECT 0.395000 2.320000 0.565000 2.890000 ;
      RECT 1.035000 1.580000 1.365000 1.750000 ;
      RECT 1.355000 0.415000 1.525000 1.380000 ;
      RECT 1.355000 1.950000 1.525000 2.890000 ;
      RECT 1.525000 1.195000 1.595000 1.380000 ;
      RECT 1.525000 1.380000 1.835000 1.395000 ;
      RECT 1.525000 1.935000 1.595000 2.135000 ;
      RECT 1.595000 1.210000 2.805000 1.380000 ;
      RECT 1.595000 1.395000 1.765000 2.120000 ;
      RECT 2.315000 0.415000 2.485000 1.010000 ;
      RECT 2.315000 1.580000 3.285000 1.750000 ;
      RECT 2.315000 1.750000 2.555000 1.765000 ;
      RECT 2.315000 1.765000 2.485000 2.890000 ;
      RECT 3.275000 0.415000 3.445000 1.380000 ;
      RECT 3.275000 1.950000 3.445000 2.890000 ;
      RECT 3.445000 1.195000 3.515000 1.395000 ;
      RECT 3.445000 1.935000 3.515000 2.135000 ;
      RECT 3.515000 1.210000 3.685000 2.120000 ;
      RECT 3.685000 1.565000 3.755000 1.765000 ;
      RECT 3.755000 1.580000 5.205000 1.750000 ;
      RECT 4.235000 2.625000 4.405000 2.955000 ;
      RECT 4.395000 1.210000 4.725000 1.380000 ;
      RECT 4.715000 0.415000 4.885000 0.825000 ;
      RECT 4.955000 1.025000 5.125000 1.195000 ;
      RECT 4.955000 1.195000 5.195000 1.380000 ;
      RECT 5.195000 1.210000 5.365000 1.380000 ;
      RECT 5.365000 1.210000 5.435000 1.395000 ;
      RECT 5.435000 1.210000 5.605000 1.750000 ;
      RECT 5.435000 1.750000 5.675000 1.765000 ;
      RECT 5.435000 1.765000 6.875000 1.935000 ;
      RECT 6.085000 1.935000 6.565000 1.950000 ;
      RECT 6.155000 0.415000 6.325000 0.825000 ;
      RECT 6.155000 1.950000 6.565000 2.015000 ;
      RECT 6.155000 2.015000 6.395000 2.135000 ;
      RECT 6.155000 2.135000 6.325000 2.860000 ;
      RECT 6.395000 1.685000 6.565000 1.765000 ;
      RECT 6.635000 2.265000 6.805000 2.935000 ;
      RECT 6.875000 1.685000 7.045000 2.015000 ;
      RECT 7.115000 0.495000 7.285000 0.825000 ;
      RECT 7.595000 0.470000 7.765000 0.825000 ;
      RECT 8.555000 0.355000 8.725000 1.025000 ;
      RECT 9.515000 0.355000 9.685000 1.025000 ;
      RECT 10.475000 0.355000 10.645000 1.025000 ;
      RECT 10.955000 0.840000 11.125000 1.380000 ;
      RECT 11.125000 1.195000 11.195000 1.380000 ;
      RECT 11.195000 1.210000 11.925000 1.380000 ;
      RECT 12.555000 1.210000 12.885000 1.380000 ;
    LAYER mcon ;
      RECT 0.155000 1.580000 0.325000 1.750000 ;
      RECT 0.395000 2.320000 0.565000 2.490000 ;
      RECT 0.875000 1.950000 1.045000 2.120000 ;
      RECT 1.115000 1.580000 1.285000 1.750000 ;
      RECT 2.315000 0.840000 2.485000 1.010000 ;
      RECT 2.315000 1.580000 2.485000 1.750000 ;
      RECT 4.235000 2.690000 4.405000 2.860000 ;
      RECT 4.475000 1.210000 4.645000 1.380000 ;
      RECT 4.715000 0.655000 4.885000 0.825000 ;
      RECT 4.955000 1.025000 5.125000 1.195000 ;
      RECT 5.915000 1.395000 6.085000 1.565000 ;
      RECT 6.155000 0.655000 6.325000 0.825000 ;
      RECT 6.155000 2.690000 6.325000 2.860000 ;
      RECT 6.635000 2.320000 6.805000 2.490000 ;
      RECT 7.115000 0.655000 7.285000 0.825000 ;
      RECT 7.355000 1.765000 7.525000 1.935000 ;
      RECT 7.595000 0.470000 7.765000 0.640000 ;
      RECT 8.555000 0.470000 8.725000 0.640000 ;
      RECT 9.515000 0.840000 9.685000 1.010000 ;
      RECT 10.475000 0.470000 10.645000 0.640000 ;
      RECT 10.955000 0.840000 11.125000 1.010000 ;
      RECT 12.635000 1.210000 12.805000 1.380000 ;
    LAYER met1 ;
      RECT 0.095000 1.550000 0.385000 1.580000 ;
      RECT 0.095000 1.580000 1.055000 1.750000 ;
      RECT 0.095000 1.750000 0.635000 1.765000 ;
      RECT 0.095000 1.765000 0.565000 1.780000 ;
      RECT 0.335000 2.290000 0.625000 2.520000 ;
      RECT 0.395000 1.780000 0.565000 2.290000 ;
      RECT 0.815000 1.920000 1.105000 1.950000 ;
      RECT 0.815000 1.950000 1.105000 2.150000 ;
      RECT 1.055000 1.550000 1.345000 1.780000 ;
      RECT 1.105000 1.950000 5.845000 2.120000 ;
      RECT 2.255000 0.810000 2.545000 1.040000 ;
      RECT 2.255000 1.550000 2.545000 1.780000 ;
      RECT 2.315000 1.040000 2.485000 1.550000 ;
      RECT 4.175000 2.660000 4.465000 2.690000 ;
      RECT 4.175000 2.690000 6.095000 2.860000 ;
      RECT 4.175000 2.860000 4.465000 2.890000 ;
      RECT 4.415000 1.180000 4.705000 1.410000 ;
      RECT 4.475000 1.410000 4.645000 1.565000 ;
      RECT 4.475000 1.565000 4.715000 1.580000 ;
      RECT 4.475000 1.580000 5.365000 1.750000 ;
      RECT 4.655000 0.625000 4.895000 0.855000 ;
      RECT 4.715000 0.855000 4.895000 1.010000 ;
      RECT 4.895000 0.625000 4.945000 0.995000 ;
      RECT 4.895000 0.995000 5.185000 1.225000 ;
      RECT 4.945000 0.840000 5.125000 0.995000 ;
      RECT 5.365000 1.565000 5.435000 1.750000 ;
      RECT 5.435000 0.840000 12.565000 1.010000 ;
      RECT 5.435000 1.010000 5.675000 1.025000 ;
      RECT 5.435000 1.025000 5.605000 1.750000 ;
      RECT 5.845000 1.935000 6.085000 2.120000 ;
      RECT 5.855000 1.365000 5.915000 1.595000 ;
      RECT 5.915000 1.365000 6.145000 1.750000 ;
      RECT 5.915000 1.750000 6.155000 1.765000 ;
      RECT 5.915000 1.765000 6.085000 1.935000 ;
      RECT 6.095000 0.625000 6.385000 0.840000 ;
      RECT 6.095000 2.660000 6.385000 2.890000 ;
      RECT 6.145000 1.580000 7.295000 1.750000 ;
      RECT 6.575000 2.290000 6.865000 2.320000 ;
      RECT 6.575000 2.320000 6.865000 2.520000 ;
      RECT 6.865000 2.320000 8.005000 2.490000 ;
      RECT 7.055000 0.625000 7.345000 0.840000 ;
      RECT 7.295000 1.580000 7.525000 1.965000 ;
      RECT 7.525000 1.735000 7.585000 1.965000 ;
      RECT 7.535000 0.440000 7.825000 0.470000 ;
      RECT 7.535000 0.470000 10.415000 0.640000 ;
      RECT 7.535000 0.640000 7.825000 0.670000 ;
      RECT 7.765000 1.010000 8.075000 1.025000 ;
      RECT 7.765000 2.305000 8.005000 2.320000 ;
      RECT 7.835000 1.025000 8.005000 2.305000 ;
      RECT 8.495000 0.440000 8.785000 0.470000 ;
      RECT 8.495000 0.640000 8.785000 0.670000 ;
      RECT 9.455000 0.810000 9.745000 0.840000 ;
      RECT 9.455000 1.010000 9.745000 1.040000 ;
      RECT 10.415000 0.440000 10.705000 0.670000 ;
      RECT 10.895000 0.810000 11.185000 0.840000 ;
      RECT 10.895000 1.010000 11.185000 1.040000 ;
      RECT 12.565000 0.840000 12.805000 1.025000 ;
      RECT 12.575000 1.180000 12.865000 1.410000 ;
      RECT 12.635000 1.025000 12.805000 1.180000 ;
  END
END cd_g4_2
END LIBRARY
