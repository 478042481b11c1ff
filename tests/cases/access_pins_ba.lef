#==============================================================================
# access_pins_ba.lef : pin B ahead of pin A, one and five points
#==============================================================================
VERSION 5.7 ;
MACRO access_pair
  CLASS CORE ;
  SIZE 1.380 BY 2.720 ;
  PIN B
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 0.425 1.235 1.955 ;
    END
  END B
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.105 0.315 1.275 ;
    END
  END A
END access_pair
END LIBRARY
