VERSION 5.8 ;
DESIGN cal_sar ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 142000 145000 ) ;
ROW ROW_0 CoreSite 20160 22680 N DO 212 BY 1 STEP 480 0 ;
ROW ROW_1 CoreSite 20160 26460 FS DO 212 BY 1 STEP 480 0 ;
ROW ROW_2 CoreSite 20160 30240 N DO 212 BY 1 STEP 480 0 ;
END DESIGN
