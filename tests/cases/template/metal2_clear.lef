VERSION 5.7 ;
MACRO case
  CLASS CORE ;
  SIZE 0.96 BY 5.04 ;
  SITE EcSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.135 1.200 0.345 2.000 ;
    END
  END A
  OBS
    LAYER Metal2 ;
      RECT 0.550 1.000 0.750 2.500 ;
  END
END case

END LIBRARY
