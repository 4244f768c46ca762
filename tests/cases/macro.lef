VERSION 5.7 ;
MACRO small
  CLASS BLOCK ;
  ORIGIN 0.000 2.000 ;
  SIZE 10.500 BY 20.250 ;
  PIN a
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 1.000 -2.000 2.000 -1.000 ;
        RECT 1.000 -1.000 1.500 3.000 ;
    END
  END a
  PIN y
    DIRECTION OUTPUT ;
    PORT
      LAYER met3 ;
        RECT 8.000 -2.000 9.000 -1.000 ;
    END
  END y
  OBS
      LAYER met1 ;
        RECT 0.000 -2.000 10.500 18.250 ;
  END
END small
END LIBRARY
