VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO xor2_top_band
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 12.48 BY 3.78 ;
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.035 3.1 8.295 3.26 ;
        RECT 8.045 2.74 8.275 3.1 ;
        RECT 8.045 3.26 8.275 3.38 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.525 2.74 8.755 3.38 ;
        RECT 8.755 3.1 8.805 3.26 ;
    END
  END B
END xor2_top_band

END LIBRARY
