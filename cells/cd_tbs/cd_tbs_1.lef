VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO cd_tbs_1
  CLASS CORE ;
  ORIGIN 0.000000 0.000000 ;
  SIZE 1.920000 BY 3.330000 ;
  SYMMETRY X Y ;
  SITE unit ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.035000 1.580000 1.365000 1.750000 ;
    END
  END CLK
  PIN CLKD
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.155000 0.470000 0.395000 0.840000 ;
        RECT 0.155000 0.840000 0.325000 1.750000 ;
        RECT 0.325000 1.565000 0.395000 1.765000 ;
        RECT 0.395000 0.415000 0.565000 0.745000 ;
        RECT 0.395000 1.580000 0.565000 2.890000 ;
    END
  END CLKD
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000000 -0.245000 1.920000 0.245000 ;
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
        RECT 0.000000 3.085000 1.920000 3.575000 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.555000 1.210000 1.525000 1.380000 ;
      RECT 1.285000 1.195000 1.595000 1.210000 ;
      RECT 1.355000 0.415000 1.525000 1.195000 ;
      RECT 1.355000 1.950000 1.525000 2.890000 ;
      RECT 1.525000 1.210000 1.595000 1.395000 ;
      RECT 1.525000 1.935000 1.595000 2.135000 ;
      RECT 1.595000 1.210000 1.765000 2.120000 ;
  END
END cd_tbs_1
END LIBRARY
