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
        RECT 0.135 1.900 0.345 2.300 ;
    END
  END A

END case

END LIBRARY
