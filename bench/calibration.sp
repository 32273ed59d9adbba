Sirmix calibration bench: power-up with the LO off, the logic's two chopped searches through d_cosim, and the operating-point code
.include ../circuit/sirmix.sp

.param vdd=1.2
.param code=64
.param tramp=100n
.param release=200n
.param clock_hz=32meg
.param max_step_ps=5000
.csparam max_step={max_step_ps*1e-12}
.csparam cal_supply={vdd}
.csparam cal_ramp={tramp}
.csparam cal_clock={clock_hz}
.csparam release_time={release}
.csparam release_edge={release + 1n}

* DEVICE
XDUT vdd 0 ifp ifn lop lon rfp rfn iref tr6 tr5 tr4 tr3 tr2 tr1 tr0 cal_sel cc6 cc5 cc4 cc3 cc2 cc1 cc0 cmp_en cmp_ck swap cmp sirmix
VDD vdd 0 pwl(0 0 {tramp} {vdd})

* IF: at rest, from a floating 100 ohm source
* The transistors are silent in a transient, so the decision noise is added at the pins (see cal_logic.sp).
VIF ifa ifc dc 0
RIFA ifa ifp 50
RIFB ifb ifn 50

* LO: off (DC 0 through 50 ohm)
VLOP loa 0 dc 0
VLON lob 0 dc 0
RLOA loa lop 50
RLOB lob lon 50

* REFERENCE CURRENT, ramped with VDD
IREF 0 iref pwl(0 0 {tramp} 20u)
RREF iref 0 5meg

* TRIM WORD
* The pin word is used only by the operating points that find the reference code.
.include trim_word.sp

* DRIVER LOAD
CLP rfp 0 150f
CLN rfn 0 150f

* LOGIC, ITS PINS AND THE DECISION NOISE
.include cal_logic.sp

.control
* XSPICE would tighten trtol from 7 to 1 for the whole circuit, which triples the run for no gain at the LO-off
* nodes, so it keeps the value of every other bench.
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(xdut.xtop.if_outp) v(xdut.xtop.if_outn) v(vdd) v(cal_done) v(cal_oor) v(cmp) v(cmp_en) v(swap)
save v(cc6) v(cc5) v(cc4) v(cc3) v(cc2) v(cc1) v(cc0)

.include cal_transient.sp

* FIGURES
let code_error_lsb = abs(code_found - code_reference)
print code_reference code_found code_error_lsb done_us oor lsb_out_mv residual_lsb reference_32_mv reference_96_mv
.endc
.end
