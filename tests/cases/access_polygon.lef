#==============================================================================
# access_polygon.lef : an L-shaped pin and a masked rectangle
#==============================================================================
VERSION 5.7 ;
MACRO access_ell
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 2.720 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 0.145 0.425 1.535 0.425 1.535 0.595
          0.315 0.595 0.315 1.615
          0.145 1.615 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT MASK 1 1.525 1.105 1.695 1.275 ;
    END
  END B
END access_ell
END LIBRARY
