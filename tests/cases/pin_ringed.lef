VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO sdc_test_ringed
  CLASS CORE ;
  ORIGIN 0.000000 0.000000 ;
  SIZE 1.920000 BY 3.330000 ;
  SYMMETRY X Y ;
  SITE unit ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.635000 1.130000 0.805000 1.460000 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.595000 1.130000 1.765000 1.460000 ;
    END
  END Y
  OBS
    LAYER met1 ;
      RECT 0.200000 0.900000 0.435000 1.700000 ;
      RECT 1.005000 0.900000 1.200000 1.700000 ;
      RECT 0.200000 0.900000 1.200000 1.040000 ;
      RECT 0.200000 1.550000 1.200000 1.700000 ;
  END
END sdc_test_ringed
END LIBRARY
