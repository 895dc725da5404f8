VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO cd_buf_2
  CLASS CORE ;
  ORIGIN 0.000000 0.000000 ;
  SIZE 8.160000 BY 3.330000 ;
  SYMMETRY X Y ;
  SITE unit ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.955000 1.130000 5.125000 1.380000 ;
        RECT 4.955000 1.380000 5.125000 1.460000 ;
        RECT 5.125000 1.210000 5.365000 1.380000 ;
        RECT 5.365000 1.210000 5.435000 1.395000 ;
        RECT 5.435000 1.210000 5.605000 1.750000 ;
    END
  END A
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.555000 1.210000 2.245000 1.380000 ;
        RECT 3.915000 1.210000 4.245000 1.380000 ;
        RECT 5.835000 1.580000 6.165000 1.750000 ;
        RECT 5.915000 1.210000 6.085000 1.580000 ;
    END
  END CLK
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000000 -0.245000 8.160000 0.245000 ;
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
        RECT 0.000000 3.085000 8.160000 3.575000 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 6.635000 0.355000 6.805000 0.470000 ;
        RECT 6.635000 0.470000 7.115000 0.640000 ;
        RECT 6.635000 0.640000 6.805000 1.025000 ;
        RECT 6.635000 2.255000 6.805000 2.320000 ;
        RECT 6.635000 2.320000 7.045000 2.490000 ;
        RECT 6.635000 2.490000 6.805000 2.925000 ;
        RECT 7.045000 2.305000 7.115000 2.490000 ;
        RECT 7.115000 0.355000 7.285000 1.025000 ;
        RECT 7.115000 1.580000 7.285000 2.925000 ;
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
      RECT 1.115000 1.950000 1.285000 2.120000 ;
      RECT 1.285000 1.950000 1.525000 2.135000 ;
      RECT 1.355000 0.415000 1.525000 0.745000 ;
      RECT 1.355000 2.135000 1.525000 2.890000 ;
      RECT 1.525000 1.935000 1.595000 2.135000 ;
      RECT 1.595000 1.580000 1.765000 2.120000 ;
      RECT 1.765000 1.580000 1.835000 1.765000 ;
      RECT 1.835000 1.580000 2.245000 1.750000 ;
      RECT 2.315000 2.320000 2.485000 2.955000 ;
      RECT 2.475000 1.210000 2.805000 1.380000 ;
      RECT 2.555000 1.380000 2.725000 2.120000 ;
      RECT 2.725000 1.935000 2.795000 2.135000 ;
      RECT 2.795000 0.415000 2.965000 1.010000 ;
      RECT 2.795000 1.950000 2.965000 2.490000 ;
      RECT 2.955000 1.580000 3.285000 1.750000 ;
      RECT 3.515000 1.765000 4.955000 1.935000 ;
      RECT 4.235000 0.415000 4.405000 0.655000 ;
      RECT 4.235000 0.655000 4.715000 0.825000 ;
      RECT 4.235000 2.255000 4.405000 2.925000 ;
      RECT 4.395000 1.580000 4.725000 1.765000 ;
      RECT 4.715000 0.495000 4.885000 0.825000 ;
      RECT 4.715000 2.265000 4.885000 2.935000 ;
      RECT 4.955000 1.685000 5.125000 2.015000 ;
      RECT 5.195000 2.265000 5.365000 2.320000 ;
      RECT 5.195000 2.320000 5.675000 2.490000 ;
      RECT 5.195000 2.490000 5.365000 2.935000 ;
      RECT 5.675000 2.255000 5.845000 2.925000 ;
      RECT 6.315000 1.210000 6.565000 1.380000 ;
      RECT 6.395000 1.380000 6.565000 1.935000 ;
      RECT 6.565000 1.210000 6.635000 1.395000 ;
      RECT 6.635000 1.210000 7.605000 1.380000 ;
    LAYER mcon ;
      RECT 1.115000 1.950000 1.285000 2.120000 ;
      RECT 1.355000 0.470000 1.525000 0.640000 ;
      RECT 2.075000 1.210000 2.245000 1.380000 ;
      RECT 2.075000 1.580000 2.245000 1.750000 ;
      RECT 2.315000 2.320000 2.485000 2.490000 ;
      RECT 2.795000 0.840000 2.965000 1.010000 ;
      RECT 2.795000 2.320000 2.965000 2.490000 ;
      RECT 3.035000 1.580000 3.205000 1.750000 ;
      RECT 3.515000 1.765000 3.685000 1.935000 ;
      RECT 3.995000 1.210000 4.165000 1.380000 ;
      RECT 4.235000 2.690000 4.405000 2.860000 ;
      RECT 4.715000 0.655000 4.885000 0.825000 ;
      RECT 4.715000 2.320000 4.885000 2.490000 ;
      RECT 5.195000 2.690000 5.365000 2.860000 ;
      RECT 5.915000 1.210000 6.085000 1.380000 ;
      RECT 6.395000 1.210000 6.565000 1.380000 ;
      RECT 6.395000 1.765000 6.565000 1.935000 ;
      RECT 7.115000 0.840000 7.285000 1.010000 ;
      RECT 7.115000 1.580000 7.285000 1.750000 ;
    LAYER met1 ;
      RECT 1.055000 1.920000 1.345000 2.150000 ;
      RECT 1.115000 0.470000 1.585000 0.670000 ;
      RECT 1.115000 0.670000 1.285000 1.920000 ;
      RECT 1.295000 0.440000 1.585000 0.470000 ;
      RECT 1.595000 0.840000 2.735000 1.010000 ;
      RECT 1.595000 1.010000 1.835000 1.025000 ;
      RECT 1.595000 1.025000 1.765000 1.935000 ;
      RECT 1.595000 1.935000 1.835000 1.950000 ;
      RECT 1.595000 1.950000 3.455000 2.120000 ;
      RECT 2.015000 1.180000 2.305000 1.210000 ;
      RECT 2.015000 1.210000 5.855000 1.380000 ;
      RECT 2.015000 1.380000 2.305000 1.410000 ;
      RECT 2.015000 1.550000 2.305000 1.580000 ;
      RECT 2.015000 1.580000 2.975000 1.750000 ;
      RECT 2.015000 1.750000 2.305000 1.780000 ;
      RECT 2.245000 2.120000 2.555000 2.135000 ;
      RECT 2.255000 2.290000 2.545000 2.520000 ;
      RECT 2.315000 2.135000 2.485000 2.290000 ;
      RECT 2.735000 0.810000 3.025000 1.040000 ;
      RECT 2.735000 2.290000 3.025000 2.320000 ;
      RECT 2.735000 2.320000 6.325000 2.490000 ;
      RECT 2.735000 2.490000 3.025000 2.520000 ;
      RECT 2.975000 1.550000 3.265000 1.780000 ;
      RECT 3.455000 1.735000 3.745000 1.965000 ;
      RECT 3.455000 1.965000 3.685000 2.120000 ;
      RECT 3.935000 1.180000 4.225000 1.210000 ;
      RECT 3.935000 1.380000 4.225000 1.410000 ;
      RECT 4.175000 2.660000 4.465000 2.690000 ;
      RECT 4.175000 2.690000 5.135000 2.860000 ;
      RECT 4.175000 2.860000 4.465000 2.890000 ;
      RECT 4.655000 0.625000 4.945000 0.855000 ;
      RECT 4.655000 2.290000 4.945000 2.320000 ;
      RECT 4.655000 2.490000 4.945000 2.520000 ;
      RECT 4.715000 0.855000 4.945000 1.010000 ;
      RECT 4.945000 0.840000 6.325000 1.010000 ;
      RECT 5.135000 2.660000 5.425000 2.890000 ;
      RECT 5.855000 1.180000 6.145000 1.410000 ;
      RECT 6.325000 0.840000 6.565000 1.025000 ;
      RECT 6.325000 2.305000 6.395000 2.490000 ;
      RECT 6.335000 1.180000 6.625000 1.410000 ;
      RECT 6.335000 1.735000 6.625000 1.965000 ;
      RECT 6.395000 1.025000 6.565000 1.180000 ;
      RECT 6.395000 1.965000 6.565000 2.490000 ;
      RECT 7.055000 0.810000 7.345000 1.040000 ;
      RECT 7.055000 1.550000 7.345000 1.780000 ;
      RECT 7.115000 1.040000 7.285000 1.550000 ;
  END
END cd_buf_2
END LIBRARY
