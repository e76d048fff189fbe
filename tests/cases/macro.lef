VERSION 5.7 ;
MACRO tiny
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  SIZE 40.000 BY 30.000 ;
  PIN a
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 10.000 5.000 10.400 ;
    END
  END a
  PIN y
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met4 ;
        RECT 12.000 20.000 12.800 30.000 ;
    END
  END y
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met4 ;
        RECT 30.000 0.000 34.000 3.000 ;
    END
  END vss
  OBS
      LAYER met3 ;
        RECT 5.500 0.000 40.000 30.000 ;
  END
END tiny
END LIBRARY
