VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE sg13g2_ioSite
    CLASS PAD ;
    SYMMETRY R90 ;
    SIZE 1 BY 120 ;
END sg13g2_ioSite

MACRO sg13g2_IOPadOut16mA
    CLASS PAD OUTPUT ;
    ORIGIN 0 0 ;
    SIZE 40 BY 120 ;
    SITE sg13g2_ioSite ;
  PIN iovss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 0 50 40 60 ;
    END
    PORT
      LAYER Metal3 ;
        RECT 0 5 40 20 ;
      LAYER Metal4 ;
        RECT 40 20 0 5 ;
    END
  END iovss
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0 100 40 ;
    END
  END vdd
  PIN pad
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 5 0 35 2 ;
      LAYER Metal3 ;
        RECT 5 0 35 2 ;
    END
  END pad
  OBS
    LAYER Metal1 ;
      RECT 0 0 40 120 ;
  END
END sg13g2_IOPadOut16mA

END LIBRARY
