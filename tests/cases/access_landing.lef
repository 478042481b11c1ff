#==============================================================================
# access_landing.lef : one-site pins on and beside the landing at (0.23, 1.19)
#==============================================================================
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
PROPERTYDEFINITIONS
  MACRO access_kind STRING ;
END PROPERTYDEFINITIONS
MACRO access_exact
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460 BY 2.720 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.105 0.315 1.275 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.460 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 0.460 2.960 ;
    END
  END VPWR
END access_exact
MACRO access_off_x
  CLASS CORE ;
  SIZE 0.460 BY 2.720 ;
  PIN A
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.150 1.105 0.320 1.275 ;
    END
  END A
END access_off_x
MACRO access_off_y
  CLASS CORE ;
  SIZE 0.460 BY 2.720 ;
  PIN A
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.110 0.315 1.280 ;
    END
  END A
END access_off_y
MACRO access_none
  CLASS CORE ;
  SIZE 0.460 BY 2.720 ;
  PIN A
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.280 0.600 0.420 1.000 ;
    END
  END A
END access_none
MACRO access_halves
  CLASS CORE ;
  SIZE 0.460 BY 2.720 ;
  PIN A
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.105 0.230 1.275 ;
    END
    PORT
      LAYER li1 ;
        RECT 0.230 1.105 0.315 1.275 ;
    END
  END A
END access_halves
MACRO access_outside
  CLASS CORE ;
  SIZE 0.460 BY 2.720 ;
  PIN A
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.105 0.775 1.275 ;
    END
  END A
END access_outside
MACRO access_origin
  CLASS CORE ;
  ORIGIN 0.100 0.000 ;
  SIZE 0.460 BY 2.720 ;
  PIN A
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.045 1.105 0.215 1.275 ;
    END
  END A
END access_origin
MACRO access_no_use
  CLASS CORE ;
  SIZE 0.460 BY 2.720 ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.105 0.315 1.275 ;
    END
  END A
  PIN VPWR
    DIRECTION INOUT ;
    PORT
      LAYER li1 ;
        RECT 0.000 2.635 0.460 2.805 ;
    END
  END VPWR
END access_no_use
END LIBRARY
