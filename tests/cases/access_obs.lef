#==============================================================================
# access_obs.lef : met1 and li1 obstructions
#==============================================================================
VERSION 5.7 ;
MACRO access_obs_met1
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
      LAYER li1 ;
        RECT 0.600 0.300 0.800 2.000 ;
      LAYER met1 ;
        RECT 0.100 0.300 1.100 0.530 ;
        RECT 0.200 1.500 0.660 1.900 ;
  END
END access_obs_met1
MACRO access_obs_li1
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
      LAYER li1 ;
        RECT 0.600 0.300 0.800 2.000 ;
  END
END access_obs_li1
MACRO access_obs_overlap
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
        RECT 0.000 0.500 1.000 1.500 ;
        RECT 0.500 0.500 1.300 1.500 ;
  END
END access_obs_overlap
END LIBRARY
