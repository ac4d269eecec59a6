MACRO test_inv
  PIN A
    DIRECTION INPUT ;
  END A
  PIN Y
    DIRECTION OUTPUT ;
  END Y
  PIN VPWR
    DIRECTION INOUT ;
  END VPWR
END test_inv
MACRO test_dff
  PIN CLK
    DIRECTION INPUT ;
  END CLK
  PIN D
    DIRECTION INPUT ;
  END D
  PIN Q
    DIRECTION OUTPUT ;
  END Q
END test_dff
MACRO test_tri
  PIN A
    DIRECTION INOUT ;
  END A
END test_tri
