VERSION 5.7 ;
MACRO box
  CLASS BLOCK ;
  ORIGIN 1.000 2.000 ;
  SIZE 10.000 BY 20.000 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 -2.000 0.400 0.000 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 4.000 10.000 5.000 11.000 ;
        RECT 5.000 10.000 7.000 12.000 ;
      LAYER met3 ;
        RECT 100.000 100.000 101.000 101.000 ;
    END
  END Y
  OBS
      LAYER met1 ;
        RECT -1.000 -2.000 9.000 18.000 ;
  END
END box
END LIBRARY
