VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO cd_tbl_1
  CLASS CORE ;
  ORIGIN 0.000000 0.000000 ;
  SIZE 3.840000 BY 3.330000 ;
  SYMMETRY X Y ;
  SITE unit ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.555000 1.210000 0.885000 1.380000 ;
    END
  END CLK
  PIN CLKD
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.075000 0.470000 2.315000 0.640000 ;
        RECT 2.075000 2.690000 2.315000 2.860000 ;
        RECT 2.315000 0.415000 2.485000 1.010000 ;
        RECT 2.315000 1.950000 2.485000 2.890000 ;
    END
  END CLKD
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000000 -0.245000 3.840000 0.245000 ;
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
        RECT 0.000000 3.085000 3.840000 3.575000 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.155000 0.840000 0.325000 1.750000 ;
      RECT 0.325000 0.745000 0.395000 1.025000 ;
      RECT 0.325000 1.565000 0.395000 1.765000 ;
      RECT 0.395000 0.415000 0.565000 1.010000 ;
      RECT 0.395000 1.580000 1.365000 1.750000 ;
      RECT 0.395000 1.750000 0.635000 1.765000 ;
      RECT 0.395000 1.765000 0.565000 2.890000 ;
      RECT 1.355000 0.415000 1.525000 1.380000 ;
      RECT 1.355000 1.950000 1.525000 2.890000 ;
      RECT 1.525000 1.195000 1.595000 1.395000 ;
      RECT 1.525000 1.935000 1.595000 2.135000 ;
      RECT 1.595000 1.210000 1.765000 2.120000 ;
      RECT 1.765000 1.565000 1.835000 1.765000 ;
      RECT 1.835000 1.580000 3.285000 1.750000 ;
      RECT 2.475000 1.210000 3.445000 1.380000 ;
      RECT 3.205000 1.195000 3.515000 1.210000 ;
      RECT 3.275000 0.415000 3.445000 1.195000 ;
      RECT 3.275000 1.950000 3.445000 2.890000 ;
      RECT 3.445000 1.210000 3.515000 1.395000 ;
      RECT 3.445000 1.935000 3.515000 2.135000 ;
      RECT 3.515000 1.210000 3.685000 2.120000 ;
    LAYER mcon ;
      RECT 2.315000 0.840000 2.485000 1.010000 ;
      RECT 2.315000 1.950000 2.485000 2.120000 ;
    LAYER met1 ;
      RECT 2.255000 0.810000 2.545000 1.040000 ;
      RECT 2.255000 1.920000 2.545000 2.150000 ;
      RECT 2.315000 1.040000 2.485000 1.920000 ;
  END
END cd_tbl_1
END LIBRARY
