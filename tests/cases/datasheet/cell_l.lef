MACRO cell_l
  CLASS CORE ;
  SIZE 6.24 BY 7.56 ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
  END D
  PIN D_N
    DIRECTION INPUT ;
    USE SIGNAL ;
  END D_N
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
  END CLK
  PIN CLK_N
    DIRECTION INPUT ;
    USE SIGNAL ;
  END CLK_N
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
  END Q_N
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
END cell_l
