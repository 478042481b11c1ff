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
MACRO access_garbled_path
  CLASS CORE ;
  SIZE 0.460 BY 2.720 ;
  PIN A
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        PATH 0.230 0.900 0.230 ;
    END
  END A
END access_garbled_path
MACRO access_garbled_path_number
  CLASS CORE ;
  SIZE 0.460 BY 2.720 ;
  PIN A
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        PATH 0.230 0.9o0 0.230 1.500 ;
    END
  END A
END access_garbled_path_number
MACRO access_slanted_path
  CLASS CORE ;
  SIZE 0.460 BY 2.720 ;
  PIN A
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        PATH 0.230 0.900 0.460 1.500 ;
    END
  END A
END access_slanted_path
MACRO access_path_before_layer
  CLASS CORE ;
  SIZE 0.460 BY 2.720 ;
  PIN A
    USE SIGNAL ;
    PORT
        PATH 0.230 0.900 0.230 1.500 ;
    END
  END A
END access_path_before_layer
MACRO access_garbled_width
  CLASS CORE ;
  SIZE 0.460 BY 2.720 ;
  PIN A
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        WIDTH 0.170 0.200 ;
        PATH 0.230 0.900 0.230 1.500 ;
    END
  END A
END access_garbled_width
MACRO access_odd_width
  CLASS CORE ;
  SIZE 0.460 BY 2.720 ;
  PIN A
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        WIDTH 0.165 ;
        PATH 0.230 0.900 0.230 1.500 ;
    END
  END A
END access_odd_width
MACRO access_path_without_width
  CLASS CORE ;
  SIZE 0.460 BY 2.720 ;
  PIN A
    USE SIGNAL ;
    PORT
      LAYER nwell ;
        PATH 0.230 0.900 0.230 1.500 ;
      LAYER li1 ;
        RECT 0.145 1.105 0.315 1.275 ;
    END
  END A
END access_path_without_width
MACRO access_garbled_via
  CLASS CORE ;
  SIZE 0.460 BY 2.720 ;
  PIN A
    USE SIGNAL ;
    PORT
      VIA 0.230 L1M1_PR ;
    END
  END A
END access_garbled_via
MACRO access_garbled_via_number
  CLASS CORE ;
  SIZE 0.460 BY 2.720 ;
  PIN A
    USE SIGNAL ;
    PORT
      VIA 0.230 1.1g0 L1M1_PR ;
    END
  END A
END access_garbled_via_number
MACRO access_open_via
  CLASS CORE ;
  SIZE 0.460 BY 2.720 ;
  PIN A
    USE SIGNAL ;
    PORT
      VIA 0.230 1.190 L1M1_PR
    END
  END A
END access_open_via
MACRO access_unknown_via
  CLASS CORE ;
  SIZE 0.460 BY 2.720 ;
  PIN A
    USE SIGNAL ;
    PORT
      VIA 0.230 1.190 L1M1_NONE ;
    END
  END A
END access_unknown_via
MACRO access_zero_width
  CLASS CORE ;
  SIZE 0.460 BY 2.720 ;
  PIN A
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        WIDTH 0.000 ;
        PATH 0.230 0.900 0.230 1.500 ;
    END
  END A
END access_zero_width
MACRO access_iterated_via
  CLASS CORE ;
  SIZE 0.460 BY 2.720 ;
  PIN A
    USE SIGNAL ;
    PORT
      VIA ITERATE 0.230 1.190 L1M1_PR DO 2 BY 1 STEP 0.460 0 ;
    END
  END A
END access_iterated_via
END LIBRARY
