#==============================================================================
# access_broken.lef : macros that must fail to read
#==============================================================================
VERSION 5.7 ;
MACRO access_garbled_rect
  CLASS CORE ;
  SIZE 0.460 BY 2.720 ;
  PIN A
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.105 0.3l5 1.275 ;
    END
  END A
END access_garbled_rect
MACRO access_short_rect
  CLASS CORE ;
  SIZE 0.460 BY 2.720 ;
  PIN A
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.105 0.315 ;
    END
  END A
END access_short_rect
MACRO access_open_rect
  CLASS CORE ;
  SIZE 0.460 BY 2.720 ;
  PIN A
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.105 0.315 1.275
    END
  END A
END access_open_rect
MACRO access_garbled_polygon
  CLASS CORE ;
  SIZE 0.460 BY 2.720 ;
  PIN A
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 0.145 1.105 0.315 1.105 0.315 1.275 0.145 ;
    END
  END A
END access_garbled_polygon
MACRO access_no_li1
  CLASS CORE ;
  SIZE 0.460 BY 2.720 ;
  PIN A
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.085 1.045 0.375 1.335 ;
    END
  END A
END access_no_li1
MACRO access_no_size
  CLASS CORE ;
  PIN A
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.105 0.315 1.275 ;
    END
  END A
END access_no_size
END LIBRARY
