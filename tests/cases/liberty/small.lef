# LEF size test macros
VERSION 5.6 ;
MACRO GOODx1_small
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 0.216 BY 0.27 ;
  PIN A
    DIRECTION INPUT ;
  END A
END GOODx1_small
MACRO NOSIZEx1_small
  CLASS CORE ;
  # SIZE 0.1 BY 0.27 ;
END NOSIZEx1_small
MACRO BADSIZEx1_small
  CLASS CORE ;
  SIZE 0.1 0.27 ;
END BADSIZEx1_small
MACRO ZEROx1_small
  CLASS CORE ;
  SIZE 0 BY 0.27 ;
END ZEROx1_small
END LIBRARY
