# Hand-written LEF of deliberately broken cells for the OpenROAD placement check tests.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

# width 1.00 um: not a whole number of 0.48 um sites
MACRO sdc_test_badwidth
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.00 BY 3.33 ;
  SYMMETRY X Y ;
  SITE unit ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.155 1.580 0.325 1.750 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.245 1.000 0.245 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.085 1.000 3.575 ;
    END
  END VPWR
END sdc_test_badwidth

# VPB declared USE SIGNAL, VGND missing altogether
MACRO sdc_test_badpower
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 0.96 BY 3.33 ;
  SYMMETRY X Y ;
  SITE unit ;
  PIN VPB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.205 0.250 3.455 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.085 0.960 3.575 ;
    END
  END VPWR
END sdc_test_badpower

# a good cell, so a LEF of ours that is right passes
MACRO sdc_test_good
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 0.96 BY 3.33 ;
  SYMMETRY X Y ;
  SITE unit ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.245 0.960 0.245 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.125 0.250 0.125 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.205 0.250 3.455 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.085 0.960 3.575 ;
    END
  END VPWR
END sdc_test_good

END LIBRARY
