VERSION 5.7 ;
MACRO half
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  SIZE 10.000 BY 4.000 ;
  PIN a
    DIRECTION INPUT ;
    PORT
      LAYER met2 ;
        RECT 0.000 0.000 1.000 1.000 ;
    END
  END a
  PIN b
    DIRECTION INPUT ;
    PORT
      LAYER met3 ;
        RECT 9.900 3.000 10.000 4.000 ;
    END
  END b
  OBS
      LAYER met2 ;
        RECT 0.000 2.000 10.000 4.000 ;
      LAYER met3 ;
        RECT 0.000 0.000 10.000 4.000 ;
  END
END half
END LIBRARY
