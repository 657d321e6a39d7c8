MACRO cell_b
  CLASS CORE ;
  SIZE 22.08 BY 7.56 ;
  PIN IREF
    DIRECTION INOUT ;
    USE ANALOG ;
  END IREF
  PIN SLEEP
    DIRECTION INPUT ;
    USE SIGNAL ;
  END SLEEP
  PIN VRFP
    DIRECTION OUTPUT ;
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
END cell_b
