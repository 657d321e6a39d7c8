MACRO cell_a
  CLASS CORE ;
  SIZE 1.92 BY 7.56 ;
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
  END A_N
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
  END X
  PIN X_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
  END X_N
  PIN VRFP
    DIRECTION INOUT ;
    USE ANALOG ;
  END VRFP
  PIN VRFN
    DIRECTION INOUT ;
    USE ANALOG ;
  END VRFN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
  END VSS
END cell_a
