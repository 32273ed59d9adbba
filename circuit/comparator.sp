.subckt comparator VDD VSS INP INN EN CK SWAP OUT

* ENABLE
* Every gate below either drives a node straight to a rail or is in series with one device only, so that with all
* pins low no node is left between two off devices and an operating point needs no gmin stepping.
XEN1 ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ also sinks the clock gate's pull-down
XEN2 ENB EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XEN3 ENH ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XEN4 ENH ENB VDD VDD sg13_lv_pmos w=1u l=0.13u $ supply of the switch gate drivers

* SWITCH GATES
* GS = EN and not SWAP, GX = EN and SWAP. The drivers take their supply from ENH, so they are dead while idle and
* XGS3 and XGX3 hold both gates at VSS.
XSW1 SWB SWAP VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XSW2 SWB SWAP VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XGS1 GS SWAP ENH VDD sg13_lv_pmos w=0.6u l=0.13u
XGS2 GS SWAP VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XGS3 GS ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XGX1 GX SWB ENH VDD sg13_lv_pmos w=0.6u l=0.13u
XGX2 GX SWB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XGX3 GX ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* CLOCK GATE
* XCK3 discharges CKB into ENB, which sits at VDD while idle, so a running CK neither moves CKB nor draws current.
XCK1 CKB CK VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XCK2 CKB EN VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XCK3 CKB CK ENB VSS sg13_lv_nmos w=0.4u l=0.13u
XCK4 CKI CKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCK5 CKI CKB VDD VDD sg13_lv_pmos w=0.6u l=0.13u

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
* Double-tail first stage. The pair discharges D1 and D2 from VDD until the latch decides, and then the tail cut
* opens, so the D nodes stop near the trip level and hold their difference. XTC holds the tail at VDD while idle,
* not at VSS, because 16 um of pair at VGS = 0 and full VDS leaked 170 nA at ff_hot_lowv.
XM1 D1 LP TAIL VSS sg13_lv_nmos w=8u l=0.25u ng=2 $ NMOS for the 0.38 to 0.50 V common mode, deep in weak inversion for gm/I; the chopping cancels its 4 mV offset sigma
XM2 D2 LN TAIL VSS sg13_lv_nmos w=8u l=0.25u ng=2
XMT TAIL CKI TM VSS sg13_lv_nmos w=0.5u l=0.13u
XTC TAIL ENH VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ ties the tail while idle, when the pair and XMT are both off
XRT TR VSS VSS rppd w=0.5u l=28u b=0 $ 15 kohm, so that ss_cold decides within 12 ns
XPC1 D1 CKI VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XPC2 D2 CKI VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XCD1 D1 VSS cap_cmim w=5u l=5u $ 37 fF, for the decision noise at ff_hot_lowv, which decides earliest
XCD2 D2 VSS cap_cmim w=5u l=5u

* TAIL CUT
* OPB and ONB are both high until the first latch output rises, and either one falling opens the tail.
XTU1 TM OPB TU VSS sg13_lv_nmos w=1u l=0.13u $ two in series for the on-resistance of one 0.5 um device
XTU2 TU ONB TR VSS sg13_lv_nmos w=1u l=0.13u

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

* SR LATCH
* Two inverters stand between each latch output and the set-reset latch. With one, the held state changed the
* load and the leakage at the buffer outputs, which reached OUTP and OUTN while both were still rising together,
* and the decision leaned on the last one. Both set-reset inputs sit low in reset, so the decision holds through the
* reset phase.
* The first inverters pull down into CKB, so OPB and ONB stay high in reset whatever OUTP and OUTN do. This keeps
* the loop from the latch through the tail cut back to the D nodes open in an operating point, which otherwise
* sent the idle comparator to gmin stepping at the ss corners.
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
XSR3 QBM OPH VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XSR4 QB Q QBM VDD sg13_lv_pmos w=0.3u l=0.13u
XSR5 Q ONH VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XSR6 Q QB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XSR7 QM ONH VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XSR8 Q QB QM VDD sg13_lv_pmos w=0.3u l=0.13u

* IDLE STATE
* EN low clears the set-reset latch, so Q is 0 while idle and an operating point finds no metastable latch. XSR9
* outruns the two pull-ups in series if EN falls with Q high.
XSR9 Q ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* OUTPUT
* The latch node stays off the pin. With OUT on Q itself, a mismatch run of the comparator bench stopped on a
* time step too small.
XOB1 OUT QB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XOB2 OUT QB VDD VDD sg13_lv_pmos w=0.6u l=0.13u

.ends comparator
