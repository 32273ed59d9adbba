.include core.sp
.include bias.sp
.include trim_dac.sp
.include tank.sp

.subckt sirmix_fb VDD VSS IFP IFN FBP FBN LOP LON RFP RFN IREF TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
XCORE VDD VSS IFP IFN FBP FBN LOP LON IBS VB7 IF_OUTP IF_OUTN RFP RFN core
XBIAS VDD VSS IREF VB7 IBS IBU bias
XDAC VDD VSS IF_OUTP IF_OUTN IBU TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 trim_dac
XTANK VDD VSS RFP RFN tank

* WIRE LOADS
XW1 IFP VSS cparasitic c=20f $ pin to the IF pair
XW2 IFN VSS cparasitic c=20f
XW3 LOP VSS cparasitic c=20f $ pin to the LO coupling caps
XW4 LON VSS cparasitic c=20f
XW5 RFP VSS cparasitic c=25f $ core to the tank and the pins
XW6 RFN VSS cparasitic c=25f
XW7 IF_OUTP VSS cparasitic c=10f $ DAC to the core
XW8 IF_OUTN VSS cparasitic c=10f
.ends sirmix_fb
