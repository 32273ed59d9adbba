Sirmix calibration bench: power-up with the LO off and the logic's two chopped searches through d_cosim
.include ../circuit/sirmix.sp

.param vdd=1.2
.param tramp=100n
.param release=110n
.param clock_hz=32meg
.param max_step_ps=500
.csparam max_step={max_step_ps*1e-12}
.csparam cal_supply={vdd}
.csparam cal_clock={clock_hz}
.csparam release_time={release}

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

* TRIM PINS
* Unused with CAL_SEL high, and tied low.
RT6 tr6 0 1k
RT5 tr5 0 1k
RT4 tr4 0 1k
RT3 tr3 0 1k
RT2 tr2 0 1k
RT1 tr1 0 1k
RT0 tr0 0 1k

* DRIVER LOAD
CLP rfp 0 150f
CLN rfn 0 150f

* LOGIC, ITS PINS AND THE DECISION NOISE
.include cal_logic.sp

.control
* XSPICE would tighten trtol from 7 to 1 for the whole circuit, so it keeps the value of every other bench. The
* 500 ps maximum step is what resolves the latch: at 5 ns a step could cross its regeneration and flip a decision.
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(xdut.xtop.if_outp) v(xdut.xtop.if_outn) v(cal_done) v(cal_oor) v(cmp) v(swap)
save v(cc6) v(cc5) v(cc4) v(cc3) v(cc2) v(cc1) v(cc0)

* CALIBRATION
* The run pauses when CAL_DONE rises and goes on for four clocks at the code found, with the noise source off, or
* fails if CAL_DONE has not risen five microseconds after the reset release.
let half = cal_supply / 2
let limit = release_time + 5u
stop when v(cal_done) > $&half
tran 10p $&limit 0 $&max_step
delete all
let last = length(time) - 1
if v(cal_done)[last] > half
  let done_time = time[last]
  let done_us = (done_time - release_time) / 1u
else
  echo Error: CAL_DONE did not rise within 5 us of the reset release
  let done_time = time[last]
  let done_us = 1e3
end
let pause = done_time + 4 / cal_clock
alter @vnoise[trrandom] = [ 2 1u 0 0 0 ]
stop when time > $&pause
resume
delete all

* CODE AND FLAGS
let last = length(time) - 1
let code_found = 0
foreach bit 6 5 4 3 2 1 0
  let code_found = code_found + 2^$bit * (v(cc$bit)[last] gt half)
end
let oor = v(cal_oor)[last] gt half
let diff = v(xdut.xtop.if_outp) - v(xdut.xtop.if_outn)
let window_from = time[last] - 2 / cal_clock
let window_to = time[last]
meas tran residual_v avg diff from=$&window_from to=$&window_to
let residual_mv = residual_v * 1e3
print code_found done_us oor residual_mv

* TRACE
let code_trace = 0 * time
foreach bit 6 5 4 3 2 1 0
  let code_trace = code_trace + 2^$bit * (v(cc$bit) gt half)
end
wrdata calibration.txt diff code_trace v(cmp) v(swap) v(cal_done)
.endc
.end
