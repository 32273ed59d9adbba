.subckt comparator VDD VSS INP INN EN CK SWAP OUT

* CONTROL BUFFERS
XEN1 ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XEN2 ENB EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XSW1 SWB SWAP VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XSW2 SWB SWAP VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* SWITCH GATES
* GS = EN and not SWAP, GX = EN and SWAP
XGS1 GS ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XGS2 GS SWAP VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XGS3 GSM ENB VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XGS4 GS SWAP GSM VDD sg13_lv_pmos w=0.6u l=0.13u
XGX1 GX ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XGX2 GX SWB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XGX3 GXM ENB VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XGX4 GX SWB GXM VDD sg13_lv_pmos w=0.6u l=0.13u

* CLOCK GATE
XCK1 CKB EN CKN VSS sg13_lv_nmos w=0.4u l=0.13u $ EN on top, so a running CK draws nothing while idle
XCK2 CKN CK VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XCK3 CKB CK VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XCK4 CKB EN VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XCK5 CKI CKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCK6 CKI CKB VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* INPUT SWAP
* The IF output is the drain, the shared middle diffusion of the two fingers, to keep the idle load small.
XS1 INP GS LP VSS sg13_lv_nmos w=3u l=0.26u ng=2 $ 2 fF of idle load each, 0.9 to 3.6 kohm on, under the IF stage's own noise over the window
XS2 INN GS LN VSS sg13_lv_nmos w=3u l=0.26u ng=2
XS3 INP GX LN VSS sg13_lv_nmos w=3u l=0.26u ng=2
XS4 INN GX LP VSS sg13_lv_nmos w=3u l=0.26u ng=2
XCL1 LP ENB VSS VSS sg13_lv_nmos w=2u l=0.13u $ holds the input pair off while idle, and shunts what the open switches pass
XCL2 LN ENB VSS VSS sg13_lv_nmos w=2u l=0.13u

* INTEGRATOR
* Double-tail first stage. The pair discharges D1 and D2 from VDD until XLI1 or XLI2 lets its output go.
XM1 D1 LP TAIL VSS sg13_lv_nmos w=8u l=1u ng=2 $ NMOS for the 0.38 to 0.50 V common mode, 8 um2 for a 2 mV offset sigma
XM2 D2 LN TAIL VSS sg13_lv_nmos w=8u l=1u ng=2
XMT TAIL CKI TR VSS sg13_lv_nmos w=0.5u l=0.13u
XRT TR VSS VSS rppd w=0.5u l=46u b=0 $ 24 kohm, about 4 uA a side over the corners since the tail sits near 0.2 V
XPC1 D1 CKI VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XPC2 D2 CKI VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XCD1 D1 VSS cap_cmim w=2u l=2u $ 6 fF beside about 24 fF of devices, an integration window of 4.5 to 8.5 ns
XCD2 D2 VSS cap_cmim w=2u l=2u

* LATCH
XLT T2 CKB TL VDD sg13_lv_pmos w=0.3u l=0.13u
XLL TL VSS VDD VDD sg13_lv_pmos w=0.15u l=4u $ limits the current that XLI1 and XLI2 carry while they hold the outputs low
XLP1 OUTP OUTN T2 VDD sg13_lv_pmos w=0.5u l=0.13u
XLP2 OUTN OUTP T2 VDD sg13_lv_pmos w=0.5u l=0.13u
XLN1 OUTP OUTN VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XLN2 OUTN OUTP VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XLI1 OUTP D1 VSS VSS sg13_lv_nmos w=0.4u l=0.3u $ its threshold sets the trip level of D1, so it is sized for matching
XLI2 OUTN D2 VSS VSS sg13_lv_nmos w=0.4u l=0.3u

* SR LATCH
* The latch outputs are buffered before the set-reset latch. Driven directly, the held state changed the gate load on
* OUTP and OUTN, and the next decision leaned towards the last one. Both buffers sit high in reset, so the decision
* holds through the reset phase.
XBP1 OPB OUTP VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XBP2 OPB OUTP VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XBN1 ONB OUTN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XBN2 ONB OUTN VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XSR1 Q OPB VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XSR2 Q QB VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XSR3 Q OPB QM VSS sg13_lv_nmos w=0.6u l=0.13u
XSR4 QM QB VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XSR5 QB ONB VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XSR6 QB Q VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XSR7 QB ONB QBM VSS sg13_lv_nmos w=0.6u l=0.13u
XSR8 QBM Q VSS VSS sg13_lv_nmos w=0.6u l=0.13u

* OUTPUT
XOB1 OUT QB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XOB2 OUT QB VDD VDD sg13_lv_pmos w=0.6u l=0.13u

.ends comparator
