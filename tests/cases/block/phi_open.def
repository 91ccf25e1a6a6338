VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN case ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 20160 10080 ) ;
ROW ROW_0 EcSite 0 0 N DO 42 BY 1 STEP 480 0 ;
ROW ROW_1 EcSite 0 5040 FS DO 42 BY 1 STEP 480 0 ;
COMPONENTS 4 ;
    - flop ec_sdfrq_dr + PLACED ( 0 0 ) N ;
    - first tsel_pbuf + PLACED ( 0 5040 ) FS ;
    - second tsel_nbuf + PLACED ( 4800 5040 ) FS ;
    - tap ec_tap + PLACED ( 9600 5040 ) FS ;
END COMPONENTS
NETS 1 ;
    - PHI ( PIN PHI ) ( first PHI ) + USE CLOCK ;
END NETS
END DESIGN
