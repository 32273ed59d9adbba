.subckt sirmix_fb VDD VSS IFP IFN RFP RFN
XCORE VDD VSS IFP IFN RFP RFN core
XW1 IFP VSS cparasitic c=12f $ pin wiring
XW5 RFP VSS cparasitic c=20f
XW6 RFN VSS cparasitic c=20f
.ends sirmix_fb
