.subckt comparator VDD VSS INP INN EN CK SWAP OUT

* CONTROL BUFFERS
XEN1 ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XEN2 ENB EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XSW1 SWB SWAP VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XSW2 SWB SWAP VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* SWITCH GATES
* GS = EN and not SWAP, GX = EN and SWAP. The drivers take their supply from ENH, so they are dead while idle and
* XGS3 and XGX3 hold both gates at VSS. A stacked gate here left its middle node between two off devices while idle.
XEH1 ENH ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XEH2 ENH ENB VDD VDD sg13_lv_pmos w=1u l=0.13u $ supply of the switch gate drivers
XGS1 GS SWAP ENH VDD sg13_lv_pmos w=0.6u l=0.13u
XGS2 GS SWAP VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XGS3 GS ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XGX1 GX SWB ENH VDD sg13_lv_pmos w=0.6u l=0.13u
XGX2 GX SWB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XGX3 GX ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* CLOCK GATE
XCK1 CKB EN CKN VSS sg13_lv_nmos w=0.4u l=0.13u $ EN on top, so a running CK draws nothing while idle
XCK2 CKN CK VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XCK7 CKN ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ holds the stack's middle while idle, as a running CK does
XCK3 CKB CK VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XCK4 CKB EN VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XCK5 CKI CKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCK6 CKI CKB VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* INPUT SWAP
* The IF output is the drain, the shared middle diffusion of the two fingers, to keep the idle load small.
* Each strobe kicks charge back through these switches, and their resistance mismatch turns it into an offset that
* differs between the two swap states, which the chopping leaves. The 0.5 um channel has a lower threshold than
* 0.26 um, so it keeps the resistance at ss_cold and halves that residual.
XS1 INP GS LP VSS sg13_lv_nmos w=3u l=0.5u ng=2 $ 2 fF of idle load each, 0.7 to 3 kohm on
XS2 INN GS LN VSS sg13_lv_nmos w=3u l=0.5u ng=2
XS3 INP GX LN VSS sg13_lv_nmos w=3u l=0.5u ng=2
XS4 INN GX LP VSS sg13_lv_nmos w=3u l=0.5u ng=2
XCL1 LP ENB VSS VSS sg13_lv_nmos w=2u l=0.13u $ holds the input pair off while idle, and shunts what the open switches pass
XCL2 LN ENB VSS VSS sg13_lv_nmos w=2u l=0.13u

* INTEGRATOR
* Double-tail first stage. The pair discharges D1 and D2 from VDD until the latch decides, and then XMU opens the
* tail, so the D nodes stop near the trip level and hold their difference.
XM1 D1 LP TAIL VSS sg13_lv_nmos w=8u l=0.25u ng=2 $ NMOS for the 0.38 to 0.50 V common mode, deep in weak inversion for gm/I; the chopping cancels its 4 mV offset sigma
XM2 D2 LN TAIL VSS sg13_lv_nmos w=8u l=0.25u ng=2
XMT TAIL CKI TM VSS sg13_lv_nmos w=0.5u l=0.13u
XMU TM UND TR VSS sg13_lv_nmos w=0.5u l=0.13u
XRT TR VSS VSS rppd w=0.5u l=28u b=0 $ 15 kohm, so that ss_cold decides within 12 ns
XTC TAIL EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ holds the tail while idle, at VDD since the pair leaks 170 nA at ff_hot_lowv with it at VSS
XPC1 D1 CKI VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XPC2 D2 CKI VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XCD1 D1 VSS cap_cmim w=5u l=5u $ 37 fF, for the decision noise at ff_hot_lowv, which decides earliest
XCD2 D2 VSS cap_cmim w=5u l=5u

* LATCH
* PMOS inputs from the D nodes, so the latch draws no current while they fall, and the first to pass a threshold
* below VDD wins. A NOR latch on the D nodes drew 3 uA of crossover current at ff_cold while they fell. The feedback
* device sits on the VDD side, so XP and XN return to VDD in every reset whatever the last decision was.
XRS1 OUTP CKB VSS VSS sg13_lv_nmos w=0.15u l=0.3u $ weak, since the pull-ups still conduct until the D nodes have recharged
XLP1 XP OUTN VDD VDD sg13_lv_pmos w=1u l=0.13u
XLU1 OUTP D1 XP VDD sg13_lv_pmos w=1u l=0.13u $ short channel for the highest threshold, so the D nodes integrate longest
XLN1 OUTP OUTN VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XRS2 OUTN CKB VSS VSS sg13_lv_nmos w=0.15u l=0.3u
XLP2 XN OUTP VDD VDD sg13_lv_pmos w=1u l=0.13u
XLU2 OUTN D2 XN VDD sg13_lv_pmos w=1u l=0.13u
XLN2 OUTN OUTP VSS VSS sg13_lv_nmos w=0.4u l=0.13u

* TAIL CUT
* UND is precharged in reset and pulled low by the first latch output to rise.
XUP UND CKI VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ minimum, it drives one gate
XUN1 UND OUTP VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XUN2 UND OUTN VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* SR LATCH
* Two inverters stand between each latch output and the set-reset latch. With one, the held state changed the
* load and the leakage at the buffer outputs, which reached OUTP and OUTN while both were still rising together,
* and the decision leaned on the last one. Both set-reset inputs sit low in reset, so the decision holds through the
* reset phase. The first inverters pull down into CKB, so OPB and ONB stay high in reset whatever OUTP and OUTN do.
* With them on VSS the operating points at tt and at the ss corners went to gmin stepping.
XBP1 OPB OUTP CKB VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum here and below, for the supply power at 32 MHz
XBP2 OPB OUTP VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XBP3 OPH OPB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XBP4 OPH OPB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XBN1 ONB OUTN CKB VSS sg13_lv_nmos w=0.15u l=0.13u
XBN2 ONB OUTN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XBN3 ONH ONB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XBN4 ONH ONB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XSR1 QB OPH VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XSR2 QB Q VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XSR3 QBM Q VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XSR4 QB OPH QBM VDD sg13_lv_pmos w=0.3u l=0.13u
XSR5 Q ONH VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XSR6 Q QB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XSR7 QM QB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XSR8 Q ONH QM VDD sg13_lv_pmos w=0.3u l=0.13u

* IDLE STATE
* EN low clears the set-reset latch, so OUT is 0 while idle and an operating point finds no metastable latch.
XSR10 Q ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ outruns the two pull-ups in series if EN falls with Q high

* OUTPUT
XOB1 OUT QB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XOB2 OUT QB VDD VDD sg13_lv_pmos w=0.6u l=0.13u

.ends comparator
