#==============================================================================
# access_path.lef : pins and obstructions drawn as PATH
#==============================================================================
VERSION 5.8 ;
MACRO access_path_pin
  CLASS CORE ;
  SIZE 0.460 BY 2.720 ;
  PIN A
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        PATH 0.230 0.900 0.230 1.500 ;
    END
  END A
END access_path_pin
MACRO access_path_end
  CLASS CORE ;
  SIZE 0.460 BY 2.720 ;
  PIN A
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        PATH 0.230 1.190 0.230 1.400 ;
    END
  END A
END access_path_end
MACRO access_path_short
  CLASS CORE ;
  SIZE 0.460 BY 2.720 ;
  PIN A
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        PATH 0.230 1.195 0.230 1.400 ;
    END
  END A
END access_path_short
MACRO access_path_narrow
  CLASS CORE ;
  SIZE 0.460 BY 2.720 ;
  PIN A
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        WIDTH 0.160 ;
        PATH 0.230 0.900 0.230 1.500 ;
    END
  END A
END access_path_narrow
MACRO access_path_width_reset
  CLASS CORE ;
  SIZE 0.460 BY 2.720 ;
  PIN A
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        WIDTH 0.160 ;
      LAYER li1 ;
        PATH 0.230 0.900 0.230 1.500 ;
    END
  END A
END access_path_width_reset
MACRO access_path_point
  CLASS CORE ;
  SIZE 0.460 BY 2.720 ;
  PIN A
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        PATH MASK 1 0.230 1.190 ;
    END
  END A
END access_path_point
MACRO access_obs_path
  CLASS CORE ;
  SIZE 1.380 BY 2.720 ;
  PIN A
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 2.125 0.315 2.295 ;
    END
  END A
  OBS
      LAYER met1 ;
        PATH 0.100 0.500 1.000 0.500 ;
  END
END access_obs_path
MACRO access_obs_path_bend
  CLASS CORE ;
  SIZE 1.380 BY 2.720 ;
  PIN A
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 2.125 0.315 2.295 ;
    END
  END A
  OBS
      LAYER met1 ;
        WIDTH 0.200 ;
        PATH 0.200 0.500 1.000 0.500 1.000 1.500 ;
  END
END access_obs_path_bend
MACRO access_obs_path_near
  CLASS CORE ;
  SIZE 1.380 BY 2.720 ;
  PIN A
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.105 0.315 1.275 ;
    END
  END A
  OBS
      LAYER met1 ;
        PATH 0.230 1.500 0.800 1.500 ;
  END
END access_obs_path_near
MACRO access_obs_path_clear
  CLASS CORE ;
  SIZE 1.380 BY 2.720 ;
  PIN A
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.105 0.315 1.275 ;
    END
  END A
  OBS
      LAYER met1 ;
        PATH 0.230 1.520 0.800 1.520 ;
  END
END access_obs_path_clear
END LIBRARY
