VERSION 5.7 ;
MACRO isr_case
  CLASS BLOCK ;
  SIZE 10.000 BY 10.000 ;
  PIN pad
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 0.000 1.000 1.000 ;
    END
  END pad
  PIN vdd33
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 2.000 0.000 3.000 1.000 ;
    END
  END vdd33
  PIN iovss
    DIRECTION INOUT ;
    PORT
      LAYER Metal2 ;
        RECT 4.000 0.000 5.000 1.000 ;
    END
END isr_case
END LIBRARY
