# Expected abstract of strap_met1_met2: its size and every rectangle agree with its GDS as gdstk reads it; the writer's first line is left out
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO strap_met1_met2
  CLASS BLOCK ;
  FOREIGN strap_met1_met2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 10.000 BY 0.500 ;
  SYMMETRY X Y ;
  PIN A
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.000 0.500 0.500 ;
        RECT 9.500 0.000 10.000 0.500 ;
      LAYER met2 ;
        RECT 0.000 0.000 0.500 0.500 ;
        RECT 9.500 0.000 10.000 0.500 ;
    END
  END A
  OBS
    LAYER met1 ;
      RECT 0.500 0.000 9.500 0.500 ;
    LAYER via ;
      RECT 0.175 0.175 0.325 0.325 ;
      RECT 9.675 0.175 9.825 0.325 ;
    LAYER met2 ;
      RECT 0.500 0.000 9.500 0.500 ;
  END
END strap_met1_met2

END LIBRARY
