#==============================================================================
# access_via.lef : pins and obstructions drawn as placed vias
#==============================================================================
VERSION 5.8 ;
VIA access_via_own DEFAULT
  LAYER mcon ;
    RECT -0.085 -0.085 0.085 0.085 ;
  LAYER li1 ;
    RECT -0.085 -0.085 0.085 0.085 ;
  LAYER met1 ;
    RECT -0.145 -0.115 0.145 0.115 ;
END access_via_own
VIA access_via_generated
  VIARULE M1M2_PR ;
  CUTSIZE 0.15 0.15 ;
  LAYERS met1 via met2 ;
  CUTSPACING 0.17 0.17 ;
  ENCLOSURE 0.085 0.055 0.055 0.085 ;
END access_via_generated
MACRO access_via_pin
  CLASS CORE ;
  SIZE 0.460 BY 2.720 ;
  PIN A
    USE SIGNAL ;
    PORT
      VIA 0.230 1.190 L1M1_PR ;
    END
  END A
END access_via_pin
MACRO access_via_off
  CLASS CORE ;
  SIZE 0.460 BY 2.720 ;
  PIN A
    USE SIGNAL ;
    PORT
      VIA 0.235 1.190 L1M1_PR ;
    END
  END A
END access_via_off
MACRO access_via_mask
  CLASS CORE ;
  SIZE 0.460 BY 2.720 ;
  PIN A
    USE SIGNAL ;
    PORT
      VIA MASK 011 0.230 1.190 L1M1_PR_R ;
    END
  END A
END access_via_mask
MACRO access_via_own
  CLASS CORE ;
  SIZE 0.460 BY 2.720 ;
  PIN A
    USE SIGNAL ;
    PORT
      VIA 0.230 1.190 access_via_own ;
    END
  END A
END access_via_own
MACRO access_obs_via
  CLASS CORE ;
  SIZE 0.920 BY 2.720 ;
  PIN A
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.105 0.315 1.275 ;
    END
  END A
  PIN B
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.105 0.775 1.275 ;
    END
  END B
  OBS
      VIA 0.460 1.190 M1M2_PR ;
  END
END access_obs_via
MACRO access_via_generated
  CLASS CORE ;
  SIZE 0.460 BY 2.720 ;
  PIN A
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.105 0.315 1.275 ;
    END
  END A
  OBS
      VIA 0.230 1.190 access_via_generated ;
  END
END access_via_generated
END LIBRARY
