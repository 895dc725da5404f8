VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO cd_tbb_1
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
        RECT 2.475000 1.580000 3.685000 1.750000 ;
        RECT 2.955000 1.210000 3.285000 1.380000 ;
        RECT 2.965000 1.565000 3.275000 1.580000 ;
        RECT 3.035000 1.380000 3.205000 1.565000 ;
    END
  END CLK
  PIN CLKD
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.155000 0.470000 0.875000 0.640000 ;
        RECT 0.875000 0.430000 1.045000 0.760000 ;
        RECT 0.875000 1.950000 1.045000 2.920000 ;
        RECT 1.835000 0.430000 2.005000 0.760000 ;
        RECT 1.835000 2.250000 2.005000 2.920000 ;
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
      RECT 0.555000 1.580000 2.005000 1.750000 ;
      RECT 1.035000 1.210000 1.365000 1.380000 ;
      RECT 1.045000 1.565000 1.355000 1.580000 ;
      RECT 1.115000 1.380000 1.285000 1.565000 ;
      RECT 1.995000 1.210000 2.485000 1.380000 ;
      RECT 2.005000 1.565000 2.075000 1.765000 ;
      RECT 2.075000 1.380000 2.315000 1.395000 ;
      RECT 2.075000 1.395000 2.245000 1.935000 ;
      RECT 2.485000 1.195000 2.555000 1.380000 ;
      RECT 2.555000 1.025000 2.725000 1.380000 ;
      RECT 2.795000 1.950000 2.965000 2.920000 ;
      RECT 3.275000 0.505000 3.445000 1.010000 ;
    LAYER mcon ;
      RECT 0.875000 0.470000 1.045000 0.640000 ;
      RECT 0.875000 1.950000 1.045000 2.120000 ;
      RECT 0.875000 2.690000 1.045000 2.860000 ;
      RECT 1.835000 0.470000 2.005000 0.640000 ;
      RECT 1.835000 2.690000 2.005000 2.860000 ;
      RECT 2.075000 1.765000 2.245000 1.935000 ;
      RECT 2.555000 1.025000 2.725000 1.195000 ;
      RECT 2.795000 1.950000 2.965000 2.120000 ;
      RECT 3.275000 0.840000 3.445000 1.010000 ;
    LAYER met1 ;
      RECT 0.815000 0.440000 1.105000 0.470000 ;
      RECT 0.815000 0.470000 1.775000 0.640000 ;
      RECT 0.815000 0.640000 1.115000 0.655000 ;
      RECT 0.815000 0.655000 1.105000 0.670000 ;
      RECT 0.815000 1.920000 1.105000 2.150000 ;
      RECT 0.815000 2.660000 1.105000 2.690000 ;
      RECT 0.815000 2.690000 1.775000 2.860000 ;
      RECT 0.815000 2.860000 1.105000 2.890000 ;
      RECT 0.875000 0.670000 1.045000 1.920000 ;
      RECT 1.775000 0.440000 2.065000 0.670000 ;
      RECT 1.775000 2.660000 2.065000 2.890000 ;
      RECT 2.015000 1.735000 2.305000 1.950000 ;
      RECT 2.015000 1.950000 2.735000 1.965000 ;
      RECT 2.075000 1.965000 2.735000 2.120000 ;
      RECT 2.495000 0.995000 3.215000 1.010000 ;
      RECT 2.495000 1.010000 2.785000 1.225000 ;
      RECT 2.555000 0.840000 3.215000 0.995000 ;
      RECT 2.735000 1.920000 3.025000 1.965000 ;
      RECT 2.735000 1.965000 3.025000 2.150000 ;
      RECT 3.215000 0.810000 3.505000 0.995000 ;
      RECT 3.215000 0.995000 3.505000 1.040000 ;
  END
END cd_tbb_1
END LIBRARY
