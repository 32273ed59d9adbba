.subckt bias VDD VSS IREF VB7 IBS IBU

* REFERENCE
XMN0 IREF IREF VSS VSS sg13_lv_nmos w=8u l=2u $ 20 uA diode, 16 um2 for the trim unit's fixed share

* NMOS MIRRORS
XMN1 PD IREF VSS VSS sg13_lv_nmos w=8u l=2u $ 20 uA into the PMOS diode
XMN2 VB7 IREF VSS VSS sg13_lv_nmos w=2u l=2u $ 5 uA through the level-shift resistor

* PMOS MIRRORS
XMP0 PD PD VDD VDD sg13_lv_pmos w=8u l=1u $ 20 uA diode
XMP1 REP PD VDD VDD sg13_lv_pmos w=20u l=1u ng=2 $ 50 uA, replica plus level shift
XMP2 IBS PD VDD VDD sg13_lv_pmos w=0.8u l=1u $ 2 uA into the switch replica, charges VBS in 1 us, its compliance clamps VBS under VDD
XMP3 IBU PD VDD VDD sg13_lv_pmos w=1.73u l=1u $ 4.3 uA, the fixed share of the trim unit bias

* OUTPUT PAIR REPLICA
* The replica drain sits 0.15 V above its gate to come closer to the VDS = VDD of the output pair, without starving the PMOS source at 1.08 V.
XM7R REP VB7 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ one finger of the output device, 45 uA for 0.42 mA
XRLS REP VB7 VSS rppd w=0.5u l=57u b=0 $ 30 kohm level shift at 5 uA
XCB VB7 VSS cap_cmim w=25.8u l=25.8u $ 1 pF, quiet bias line

.ends bias
