VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO cd_g4_2
  CLASS CORE ;
  ORIGIN 0.000000 0.000000 ;
  SIZE 13.920000 BY 3.330000 ;
  SYMMETRY X Y ;
  SITE unit ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.555000 1.210000 2.245000 1.380000 ;
        RECT 6.315000 1.210000 6.875000 1.380000 ;
        RECT 6.875000 1.130000 7.045000 1.460000 ;
        RECT 7.835000 1.685000 8.005000 2.015000 ;
    END
  END CLK
  PIN G10
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 9.675000 1.580000 10.165000 1.750000 ;
        RECT 10.155000 1.210000 10.485000 1.380000 ;
        RECT 10.165000 1.565000 10.235000 1.750000 ;
        RECT 10.235000 1.380000 10.405000 1.750000 ;
    END
  END G10
  PIN G2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 7.835000 1.130000 8.005000 1.460000 ;
    END
  END G2
  PIN G3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 7.355000 1.130000 7.525000 1.460000 ;
    END
  END G3
  PIN P2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 9.195000 1.210000 9.525000 1.380000 ;
        RECT 9.275000 1.380000 9.445000 1.935000 ;
        RECT 9.275000 1.935000 9.515000 1.950000 ;
        RECT 9.275000 1.950000 10.645000 2.120000 ;
        RECT 10.635000 1.580000 10.965000 1.750000 ;
        RECT 10.645000 1.935000 10.715000 2.120000 ;
        RECT 10.715000 1.750000 10.885000 2.120000 ;
    END
  END P2
  PIN P3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 8.235000 1.210000 8.965000 1.380000 ;
        RECT 8.715000 1.580000 9.045000 1.750000 ;
        RECT 8.725000 1.380000 8.965000 1.395000 ;
        RECT 8.795000 1.395000 8.965000 1.580000 ;
    END
  END P3
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000000 -0.245000 13.920000 0.245000 ;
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
        RECT 0.000000 3.085000 13.920000 3.575000 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 12.395000 0.355000 12.565000 0.840000 ;
        RECT 12.395000 0.840000 12.875000 1.010000 ;
        RECT 12.395000 1.010000 12.565000 1.025000 ;
        RECT 12.395000 2.255000 12.565000 2.690000 ;
        RECT 12.395000 2.690000 12.875000 2.860000 ;
        RECT 12.395000 2.860000 12.565000 2.925000 ;
        RECT 12.875000 0.355000 13.045000 1.025000 ;
        RECT 12.875000 1.580000 13.045000 2.925000 ;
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
      RECT 1.525000 1.935000 1.595000 2.135000 ;
      RECT 1.595000 1.580000 1.765000 2.120000 ;
      RECT 1.765000 1.580000 1.835000 1.765000 ;
      RECT 1.835000 1.580000 2.485000 1.750000 ;
      RECT 2.315000 0.415000 2.485000 0.745000 ;
      RECT 2.315000 1.950000 2.485000 2.890000 ;
      RECT 2.475000 1.210000 2.805000 1.380000 ;
      RECT 2.485000 1.565000 2.725000 1.750000 ;
      RECT 2.555000 1.380000 2.725000 1.565000 ;
      RECT 2.955000 1.580000 3.285000 1.750000 ;
      RECT 3.275000 0.415000 3.445000 1.380000 ;
      RECT 3.275000 1.950000 3.445000 2.890000 ;
      RECT 3.445000 1.195000 3.515000 1.395000 ;
      RECT 3.445000 1.935000 3.515000 2.135000 ;
      RECT 3.515000 1.210000 3.685000 2.120000 ;
      RECT 4.235000 0.470000 4.405000 2.675000 ;
      RECT 4.235000 2.675000 4.475000 2.690000 ;
      RECT 4.235000 2.690000 4.715000 2.860000 ;
      RECT 4.715000 2.625000 4.885000 2.955000 ;
      RECT 4.875000 1.210000 5.205000 1.380000 ;
      RECT 4.955000 1.380000 5.125000 2.120000 ;
      RECT 5.125000 1.935000 5.195000 2.135000 ;
      RECT 5.195000 0.415000 5.365000 0.745000 ;
      RECT 5.195000 1.950000 5.365000 2.490000 ;
      RECT 5.355000 1.580000 5.685000 1.750000 ;
      RECT 6.635000 0.415000 6.805000 0.745000 ;
      RECT 6.635000 1.765000 7.355000 1.935000 ;
      RECT 6.635000 1.935000 7.045000 2.015000 ;
      RECT 6.635000 2.015000 6.875000 2.135000 ;
      RECT 6.635000 2.135000 6.805000 2.860000 ;
      RECT 6.875000 1.685000 7.045000 1.765000 ;
      RECT 7.115000 2.265000 7.285000 2.935000 ;
      RECT 7.355000 1.685000 7.525000 2.015000 ;
      RECT 7.595000 0.495000 7.765000 0.825000 ;
      RECT 8.075000 0.470000 8.245000 0.825000 ;
      RECT 9.035000 0.355000 9.205000 1.025000 ;
      RECT 9.995000 0.355000 10.165000 1.025000 ;
      RECT 10.955000 0.355000 11.125000 1.025000 ;
      RECT 11.435000 0.840000 11.605000 1.380000 ;
      RECT 11.605000 1.195000 11.675000 1.380000 ;
      RECT 11.675000 1.210000 13.365000 1.380000 ;
    LAYER mcon ;
      RECT 1.355000 0.840000 1.525000 1.010000 ;
      RECT 1.595000 1.580000 1.765000 1.750000 ;
      RECT 2.075000 1.210000 2.245000 1.380000 ;
      RECT 2.315000 0.470000 2.485000 0.640000 ;
      RECT 2.315000 1.950000 2.485000 2.120000 ;
      RECT 3.035000 1.580000 3.205000 1.750000 ;
      RECT 3.515000 1.580000 3.685000 1.750000 ;
      RECT 4.235000 0.470000 4.405000 0.640000 ;
      RECT 4.715000 2.690000 4.885000 2.860000 ;
      RECT 5.195000 0.470000 5.365000 0.640000 ;
      RECT 5.195000 2.320000 5.365000 2.490000 ;
      RECT 5.435000 1.580000 5.605000 1.750000 ;
      RECT 6.395000 1.210000 6.565000 1.380000 ;
      RECT 6.635000 0.470000 6.805000 0.640000 ;
      RECT 6.635000 2.690000 6.805000 2.860000 ;
      RECT 7.115000 2.320000 7.285000 2.490000 ;
      RECT 7.595000 0.655000 7.765000 0.825000 ;
      RECT 7.835000 1.765000 8.005000 1.935000 ;
      RECT 8.075000 0.470000 8.245000 0.640000 ;
      RECT 9.035000 0.470000 9.205000 0.640000 ;
      RECT 9.995000 0.840000 10.165000 1.010000 ;
      RECT 10.955000 0.470000 11.125000 0.640000 ;
      RECT 11.435000 0.840000 11.605000 1.010000 ;
      RECT 12.875000 0.840000 13.045000 1.010000 ;
      RECT 12.875000 1.580000 13.045000 1.750000 ;
    LAYER met1 ;
      RECT 0.155000 0.840000 0.805000 1.010000 ;
      RECT 0.155000 1.010000 0.395000 1.025000 ;
      RECT 0.155000 1.025000 0.325000 1.935000 ;
      RECT 0.155000 1.935000 0.395000 1.950000 ;
      RECT 0.155000 1.950000 2.245000 2.120000 ;
      RECT 0.805000 0.825000 1.045000 1.010000 ;
      RECT 0.875000 0.470000 2.255000 0.640000 ;
      RECT 0.875000 0.640000 1.115000 0.655000 ;
      RECT 0.875000 0.655000 1.045000 0.825000 ;
      RECT 1.295000 0.810000 1.585000 1.040000 ;
      RECT 1.355000 1.040000 1.525000 1.550000 ;
      RECT 1.355000 1.550000 1.825000 1.750000 ;
      RECT 1.535000 1.750000 1.825000 1.780000 ;
      RECT 2.015000 1.180000 2.305000 1.210000 ;
      RECT 2.015000 1.210000 6.805000 1.380000 ;
      RECT 2.015000 1.380000 2.305000 1.410000 ;
      RECT 2.245000 1.935000 2.255000 2.120000 ;
      RECT 2.255000 0.440000 2.545000 0.670000 ;
      RECT 2.255000 1.920000 2.545000 2.150000 ;
      RECT 2.315000 1.580000 2.975000 1.750000 ;
      RECT 2.315000 1.750000 2.555000 1.765000 ;
      RECT 2.315000 1.765000 2.485000 1.920000 ;
      RECT 2.975000 1.550000 3.265000 1.780000 ;
      RECT 3.455000 1.550000 3.745000 1.580000 ;
      RECT 3.455000 1.580000 5.375000 1.750000 ;
      RECT 3.455000 1.750000 3.745000 1.780000 ;
      RECT 4.175000 0.440000 4.465000 0.470000 ;
      RECT 4.175000 0.470000 5.135000 0.640000 ;
      RECT 4.175000 0.640000 4.465000 0.670000 ;
      RECT 4.655000 2.660000 4.945000 2.690000 ;
      RECT 4.655000 2.690000 6.575000 2.860000 ;
      RECT 4.655000 2.860000 4.945000 2.890000 ;
      RECT 5.135000 0.440000 5.425000 0.670000 ;
      RECT 5.135000 2.290000 5.425000 2.320000 ;
      RECT 5.135000 2.320000 8.245000 2.490000 ;
      RECT 5.135000 2.490000 5.425000 2.520000 ;
      RECT 5.375000 1.550000 5.665000 1.780000 ;
      RECT 6.335000 1.180000 6.625000 1.210000 ;
      RECT 6.335000 1.380000 6.625000 1.410000 ;
      RECT 6.575000 0.440000 6.865000 0.640000 ;
      RECT 6.575000 0.640000 6.865000 0.670000 ;
      RECT 6.575000 2.660000 6.865000 2.890000 ;
      RECT 6.805000 1.210000 7.045000 1.395000 ;
      RECT 6.865000 0.470000 7.525000 0.640000 ;
      RECT 6.875000 1.395000 7.045000 1.565000 ;
      RECT 6.875000 1.565000 7.115000 1.750000 ;
      RECT 7.055000 2.290000 7.345000 2.320000 ;
      RECT 7.055000 2.490000 7.345000 2.520000 ;
      RECT 7.115000 1.580000 7.775000 1.750000 ;
      RECT 7.525000 0.470000 7.765000 0.625000 ;
      RECT 7.525000 0.625000 7.825000 0.655000 ;
      RECT 7.535000 0.655000 7.825000 0.825000 ;
      RECT 7.535000 0.825000 7.835000 0.840000 ;
      RECT 7.535000 0.840000 11.375000 0.855000 ;
      RECT 7.595000 0.855000 11.375000 1.010000 ;
      RECT 7.775000 1.580000 8.005000 1.735000 ;
      RECT 7.775000 1.735000 8.065000 1.965000 ;
      RECT 8.015000 0.440000 8.305000 0.470000 ;
      RECT 8.015000 0.470000 10.895000 0.640000 ;
      RECT 8.015000 0.640000 8.305000 0.670000 ;
      RECT 8.245000 1.010000 8.555000 1.025000 ;
      RECT 8.245000 2.305000 8.315000 2.490000 ;
      RECT 8.315000 1.025000 8.485000 2.490000 ;
      RECT 8.975000 0.440000 9.265000 0.470000 ;
      RECT 8.975000 0.640000 9.265000 0.670000 ;
      RECT 9.935000 0.810000 10.225000 0.840000 ;
      RECT 9.935000 1.010000 10.225000 1.040000 ;
      RECT 10.895000 0.440000 11.185000 0.670000 ;
      RECT 11.375000 0.810000 11.665000 0.855000 ;
      RECT 11.375000 0.855000 11.665000 1.040000 ;
      RECT 12.815000 0.810000 13.105000 1.040000 ;
      RECT 12.815000 1.550000 13.105000 1.780000 ;
      RECT 12.875000 1.040000 13.045000 1.550000 ;
  END
END cd_g4_2
END LIBRARY
