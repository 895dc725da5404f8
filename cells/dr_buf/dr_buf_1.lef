VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dr_buf_1
  CLASS CORE ;
  ORIGIN 0.000000 0.000000 ;
  SIZE 5.760000 BY 3.330000 ;
  SYMMETRY X Y ;
  SITE unit ;
  PIN A_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.035000 1.130000 3.205000 1.460000 ;
    END
  END A_F
  PIN A_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.475000 1.130000 4.645000 1.460000 ;
    END
  END A_T
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.435000 1.210000 3.995000 1.380000 ;
        RECT 3.995000 1.130000 4.165000 1.460000 ;
        RECT 4.475000 1.685000 4.645000 1.765000 ;
        RECT 4.475000 1.765000 4.645000 2.015000 ;
        RECT 4.645000 1.765000 4.955000 1.935000 ;
        RECT 4.955000 1.580000 5.125000 1.935000 ;
    END
  END CLK
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000000 -0.245000 5.760000 0.245000 ;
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
        RECT 0.000000 3.085000 5.760000 3.575000 ;
    END
  END VPWR
  PIN Y_F
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.355000 0.415000 1.525000 1.380000 ;
        RECT 1.355000 1.950000 1.525000 2.925000 ;
        RECT 1.525000 1.195000 1.595000 1.395000 ;
        RECT 1.525000 1.935000 1.835000 1.950000 ;
        RECT 1.525000 1.950000 1.595000 2.255000 ;
        RECT 1.595000 1.210000 1.765000 1.935000 ;
        RECT 1.595000 1.950000 3.035000 2.120000 ;
        RECT 3.035000 1.685000 3.205000 2.120000 ;
    END
  END Y_F
  PIN Y_T
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.155000 0.840000 0.325000 1.750000 ;
        RECT 0.325000 0.745000 0.395000 1.025000 ;
        RECT 0.325000 1.565000 0.395000 1.765000 ;
        RECT 0.395000 0.415000 0.565000 1.010000 ;
        RECT 0.395000 1.580000 0.565000 2.925000 ;
        RECT 3.515000 1.580000 3.685000 1.750000 ;
        RECT 3.515000 1.750000 3.755000 1.765000 ;
        RECT 3.515000 1.765000 3.995000 1.935000 ;
        RECT 3.995000 1.685000 4.165000 2.120000 ;
    END
  END Y_T
  OBS
    LAYER li1 ;
      RECT 0.555000 1.210000 0.885000 1.380000 ;
      RECT 1.035000 1.580000 1.365000 1.750000 ;
      RECT 2.555000 0.655000 2.795000 0.840000 ;
      RECT 2.555000 0.840000 2.725000 1.750000 ;
      RECT 2.795000 0.495000 2.965000 0.825000 ;
      RECT 2.795000 2.320000 2.965000 2.955000 ;
      RECT 3.755000 2.625000 3.925000 2.955000 ;
      RECT 4.715000 0.495000 4.885000 0.825000 ;
      RECT 4.715000 2.320000 4.885000 2.955000 ;
      RECT 4.885000 0.655000 5.125000 0.840000 ;
      RECT 4.955000 0.840000 5.125000 1.195000 ;
      RECT 4.955000 1.195000 5.195000 1.380000 ;
      RECT 5.195000 1.210000 5.605000 1.380000 ;
      RECT 5.365000 1.380000 5.605000 1.395000 ;
      RECT 5.435000 1.395000 5.605000 2.860000 ;
    LAYER mcon ;
      RECT 0.395000 0.840000 0.565000 1.010000 ;
      RECT 0.635000 1.210000 0.805000 1.380000 ;
      RECT 1.115000 1.580000 1.285000 1.750000 ;
      RECT 2.555000 1.580000 2.725000 1.750000 ;
      RECT 2.795000 2.320000 2.965000 2.490000 ;
      RECT 3.515000 1.580000 3.685000 1.750000 ;
      RECT 3.755000 2.690000 3.925000 2.860000 ;
      RECT 3.995000 1.210000 4.165000 1.380000 ;
      RECT 4.475000 1.765000 4.645000 1.935000 ;
      RECT 4.715000 2.320000 4.885000 2.490000 ;
      RECT 5.435000 2.690000 5.605000 2.860000 ;
    LAYER met1 ;
      RECT 0.335000 0.810000 0.625000 1.010000 ;
      RECT 0.335000 1.010000 0.625000 1.040000 ;
      RECT 0.575000 1.180000 0.865000 1.410000 ;
      RECT 0.625000 0.840000 3.445000 1.010000 ;
      RECT 0.635000 1.410000 0.805000 2.120000 ;
      RECT 0.805000 1.935000 0.875000 2.120000 ;
      RECT 0.875000 1.950000 2.245000 2.120000 ;
      RECT 1.055000 1.550000 1.345000 1.580000 ;
      RECT 1.055000 1.580000 2.495000 1.750000 ;
      RECT 1.055000 1.750000 1.345000 1.780000 ;
      RECT 2.245000 1.950000 2.315000 2.135000 ;
      RECT 2.315000 1.950000 2.485000 2.675000 ;
      RECT 2.315000 2.675000 2.555000 2.690000 ;
      RECT 2.315000 2.690000 5.375000 2.860000 ;
      RECT 2.495000 1.550000 2.785000 1.580000 ;
      RECT 2.495000 1.580000 2.795000 1.780000 ;
      RECT 2.735000 2.290000 3.025000 2.305000 ;
      RECT 2.735000 2.305000 3.035000 2.320000 ;
      RECT 2.735000 2.320000 4.655000 2.490000 ;
      RECT 2.735000 2.490000 3.025000 2.520000 ;
      RECT 2.795000 1.580000 2.965000 2.290000 ;
      RECT 3.445000 0.840000 3.515000 1.025000 ;
      RECT 3.455000 1.550000 3.745000 1.780000 ;
      RECT 3.515000 0.840000 3.685000 1.550000 ;
      RECT 3.695000 2.660000 3.985000 2.690000 ;
      RECT 3.695000 2.860000 3.985000 2.890000 ;
      RECT 3.935000 1.180000 4.225000 1.410000 ;
      RECT 3.995000 1.410000 4.165000 1.750000 ;
      RECT 4.165000 1.565000 4.235000 1.750000 ;
      RECT 4.235000 1.580000 4.645000 1.735000 ;
      RECT 4.235000 1.735000 4.705000 1.750000 ;
      RECT 4.415000 1.750000 4.705000 1.965000 ;
      RECT 4.655000 2.290000 4.945000 2.520000 ;
      RECT 5.375000 2.660000 5.665000 2.890000 ;
  END
END dr_buf_1
END LIBRARY
