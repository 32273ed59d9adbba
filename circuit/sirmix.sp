.include sirmix_fb.sp

.subckt sirmix VDD VSS IFP IFN LOP LON RFP RFN IREF TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
XTOP VDD VSS IFP IFN IFP IFN LOP LON RFP RFN IREF TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 sirmix_fb
.ends sirmix
