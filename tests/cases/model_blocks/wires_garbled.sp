.subckt sirmix_fb VDD VSS IFP IFN RFP RFN
XW1 IFP VSS cparasitic c=12f
XW5 RFP RFN cparasitic c=20f
.ends sirmix_fb
