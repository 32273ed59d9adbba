.include sirmix_fb.sp

.subckt sirmix VDD VSS IFP IFN LOP LON RFP RFN IREF TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ CAL_SEL CAL_CODE6 CAL_CODE5 CAL_CODE4 CAL_CODE3 CAL_CODE2 CAL_CODE1 CAL_CODE0 CMP_EN CMP_CK SWAP CMP
XTOP VDD VSS IFP IFN IFP IFN LOP LON RFP RFN IREF TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ CAL_SEL CAL_CODE6 CAL_CODE5 CAL_CODE4 CAL_CODE3 CAL_CODE2 CAL_CODE1 CAL_CODE0 CMP_EN CMP_CK SWAP CMP sirmix_fb
.ends sirmix
