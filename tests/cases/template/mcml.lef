VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO egstm_tcase_mcml
  CLASS BLOCK ;
  FOREIGN egstm_tcase_mcml ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.840 BY 3.780 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.380 0.500 0.580 0.900 ;
    END
  END A
  PIN AN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.340 0.500 1.540 0.900 ;
    END
  END AN
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.780 2.000 3.100 2.200 ;
        RECT 2.780 2.200 2.980 3.000 ;
    END
  END Y
  PIN YN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.260 1.500 3.460 2.200 ;
    END
  END YN
  PIN TAIL
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 1.160 3.840 1.360 ;
        RECT 2.300 0.800 2.500 1.800 ;
    END
  END TAIL
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    NETEXPR "VDD VDD!" ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 3.840 4.000 ;
        RECT 0.330 2.235 0.590 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    NETEXPR "VSS VSS!" ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 3.840 0.220 ;
        RECT 1.330 0.220 1.590 1.000 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.000 1.000 2.200 1.500 ;
  END
END egstm_tcase_mcml

END LIBRARY
