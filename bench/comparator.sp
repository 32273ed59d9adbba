Sirmix comparator bench: trip points in both swap states, chopped residual, hysteresis, resolution time, settling, power, idle current and idle load of the calibration comparator on the IF stage
.include ../circuit/core.sp
.include ../circuit/bias.sp
.include ../circuit/trim_dac.sp
.include ../circuit/comparator.sp

.param vdd=1.2
.param half=15.625n
.option noinit

* IF STAGE WITH ITS BIAS AND TRIM DAC
* FBP and FBN are tied to the IF pins as in the top level, and the LO is off.
XCORE vdd 0 ifp ifn ifp ifn lop lon ibs vb7 ifop ifon rfp rfn core
XBIAS vdd 0 iref vb7 ibs ibu bias
XDAC vdd 0 ifop ifon ibu tr6 tr5 tr4 tr3 tr2 tr1 tr0 cal_sel cc6 cc5 cc4 cc3 cc2 cc1 cc0 trim_dac
VDD vdd 0 {vdd}
VRFP vdd rfp 0
VRFN vdd rfn 0
XW1 ifp 0 cparasitic c=12f
XW2 ifn 0 cparasitic c=12f
XW7 ifop 0 cparasitic c=17f
XW8 ifon 0 cparasitic c=17f

* COMPARATOR
* Its own supply, so that every current figure is the comparator's alone. VSP and VSN read its input current.
XCMP vddc 0 cinp cinn en ck swap out comparator
VDDC vddc 0 {vdd}
VSP ifop cinp 0
VSN ifon cinn 0
COUT out 0 2f

* COMMON-MODE PROBE
* AC only, for the idle load and the path to the latch inputs.
IACP 0 ifop dc 0 ac 1u
IACN 0 ifon dc 0 ac 1u

* IF SOURCE
* Floating in 100 ohm. ESEARCH follows the search integrator below, VIF holds the centre of a search or the trip
* level found, VPRE adds the preset steps of the fine searches and VSTEP the steps of the resolution run.
VIF ifa ifs dc 0
ESEARCH ifs ifm level 0 1
VPRE ifm ifn2 dc 0 pulse(0 0 0 10p 10p {period - 20p} {pair})
VSTEP ifn2 ifb dc 0 pwl(0 0 1 0)
RIFA ifa ifp 50
RIFB ifb ifn 50

* SEARCHES
* Binary searches inside one transient each, in a 2 ns window after a calibration clock edge. Both move the pins up
* when the decision says IF_OUT lies above the trip point (IF_OUT falls as the pins rise), and down otherwise. The
* windows are pulses, so that their edges are time steps and every step comes out exact.
* The coarse search decides at every strobe from the second on, by 8 mV / 2^k at the pins. The first strobe after
* the operating point only settles the latch.
* A fine search pairs its strobes. The first of each pair is preset 2 mV at IF_OUT to one side of the trip point, so
* the decision before each search decision has a known sign, and the level moves after the second, by the voltage
* on FSPAN halved at each step. With SWAP high, OUT high means IF_OUT lies below the trip point. A 10 mV preset left
* 30 uV of IF stage settling at the next strobe, which read as hysteresis.
* The pair period is a parameter of its own, because a B source took {2*period} as text and divided by 2 alone.
.param period={2*half}
.param pair={4*half}
.param span=8m
BSEARCH 0 level i = v(search_on) * (v(out) > {vdd/2} ? 1 : -1) * {span/2n} * pow(2, 1 - floor(time/{period})) * v(window)
BFINE 0 level i = v(fine_on) * ((v(out) > {vdd/2}) != (v(swap) > {vdd/2}) ? 1 : -1) * v(fspan)/2e-9 * pow(0.5, floor(time/{pair})) * v(fwindow)
CSEARCH level 0 1
RSEARCH level 0 1e12
VWINDOW window 0 pulse(0 1 {2*period} 10p 10p 1.99n {period})
VFWINDOW fwindow 0 pulse(0 1 {pair} 10p 10p 1.99n {pair})
VSEARCH search_on 0 dc 1
VFINE fine_on 0 dc 0
VFSPAN fspan 0 dc 0

* LO OFF AND REFERENCE
RLOP lop 0 50
RLON lon 0 50
IREF 0 iref 20u
RREF iref 0 5meg

* TRIM WORD AND CALIBRATION PINS
* Code 64 through the TRIM pins. TRIM6 is a PWL so that the settling run can step the code by 64.
VT6 tb6 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
RT6 tb6 tr6 1k
RT5 tr5 0 1k
RT4 tr4 0 1k
RT3 tr3 0 1k
RT2 tr2 0 1k
RT1 tr1 0 1k
RT0 tr0 0 1k
RCALSEL cal_sel 0 1k
RCC6 cc6 0 1k
RCC5 cc5 0 1k
RCC4 cc4 0 1k
RCC3 cc3 0 1k
RCC2 cc2 0 1k
RCC1 cc1 0 1k
RCC0 cc0 0 1k

* CONTROL INPUTS
* CK rises half a period after each calibration clock edge, which is where the code and the input change.
VCK ckb 0 pulse(0 {vdd} {half} 200p 200p {half - 200p} {2*half})
RCK ckb ck 1k
VEN enb 0 dc {vdd}
REN enb en 1k
VSWAP swb 0 dc 0 pwl(0 0 1 0)
RSWAP swb swap 1k

.control
* Gear integration, since a trapezoidal run stopped on a time step too small at one ff_cold sample, and no RF tone
* is simulated here.
option method=gear
save v(ifop) v(ifon) v(ck) v(out) v(xcmp.lp) v(xcmp.ln) v(level) i(vddc) v(vdd)

* IF STAGE OFFSET
* Two operating points give the pin level that nulls IF_OUT, where the search starts, so that its span holds the
* comparator alone.
op
let null_diff = v(ifop) - v(ifon)
set last = $curplot
setplot const
let null_diff = {$last}.null_diff
destroy $last
alter vif dc = 1m
op
let null_slope = (v(ifop) - v(ifon) - null_diff)/1m
set last = $curplot
setplot const
let null_slope = {$last}.null_slope
destroy $last
if abs(null_slope) lt 0.5
  echo "Error: no gain from the IF pins to IF_OUT"
  quit
end
let null_level = -null_diff/null_slope
alter vif dc = $&null_level

* COARSE SEARCH
* SWAP low. Seven decisions leave the level within 63 uV at the pins of the trip point, which centres the fine
* searches, and the first step gives the gain from the pins.
tran 50p 265.6n 0 200p
let supply = v(vdd)[0]
let hv = supply/2
let if_diff = v(ifop) - v(ifon)
meas tran start_diff avg if_diff from=44n to=46n
meas tran step_diff avg if_diff from=75n to=77n
meas tran step_level avg v(level) from=75n to=77n
meas tran coarse_level avg v(level) from=255n to=264n
meas tran cm avg v(ifop) from=13n to=15n
set last = $curplot
setplot const
let supply = {$last}.supply
let hv = supply/2
let gain = ({$last}.step_diff - {$last}.start_diff)/{$last}.step_level
let coarse_level = {$last}.coarse_level
let cm = {$last}.cm
destroy $last
if abs(gain) lt 0.5
  echo "Error: no gain from the IF pins to IF_OUT"
  quit
end
if abs(coarse_level) gt 7.9m
  echo "Error: the trip point lies outside the coarse search span"
  quit
end

* FINE SEARCHES
* Six decisions each over 0.5 mV at IF_OUT, in both swap states and after a decision of either sign. With SWAP high
* the trip point lies near the mirror of the coarse one, and the preset changes side. The trip point is the IF_OUT
* differential at the level left by the last decision, read just before the next strobe.
alter vsearch dc = 0
alter vfine dc = 1
let fine_span = 0.5m/abs(gain)
alter vfspan dc = $&fine_span
let trips = vector(4)
let levels = vector(4)
let case = 0
foreach swapped 0 1
  let side = 1 - 2*$swapped
  let centre = null_level + side*coarse_level
  alter vif dc = $&centre
  let swap_level = $swapped*supply
  alter @vswap[pwl] = [ 0 $&swap_level 1 $&swap_level ]
  foreach previous 1 -1
    let preset = $previous*side*2m/gain
    alter @vpre[pulse] = [ 0 $&preset 0 10p 10p 31.23n 62.5n ]
    set index = "$&case"
    tran 50p 437.5n 0 200p
    let if_diff = v(ifop) - v(ifon)
    meas tran fine_trip avg if_diff from=419n to=421.8n
    meas tran fine_level avg v(level) from=419n to=421.8n
    set last = $curplot
    setplot const
    let trips[$index] = {$last}.fine_trip
    let levels[$index] = {$last}.fine_level
    destroy $last
    if abs(levels[$index]) gt 0.95*fine_span
      echo "Error: a trip point lies outside the fine search span"
      quit
    end
    let case = case + 1
  end
end
alter vfine dc = 0
alter @vpre[pulse] = [ 0 0 0 10p 10p 31.23n 62.5n ]

* TRIP POINTS
* At IF_OUT. The residual is what the mean of the two chopped searches keeps, and the hysteresis is the larger
* move of the trip point with the sign of the previous decision.
let trip_low_after_high_mv = trips[0]*1e3
let trip_low_after_low_mv = trips[1]*1e3
let trip_high_after_high_mv = trips[2]*1e3
let trip_high_after_low_mv = trips[3]*1e3
let trip_low_mv = (trips[0] + trips[1])/2*1e3
let trip_high_mv = (trips[2] + trips[3])/2*1e3
let residual_mv = (trip_low_mv + trip_high_mv)/2
let moves = vector(2)
let moves[0] = abs(trips[0] - trips[1])*1e3
let moves[1] = abs(trips[2] - trips[3])*1e3
let hysteresis_mv = vecmax(moves)
let trip_level = coarse_level + (levels[0] + levels[1])/2

* RESOLUTION, POWER AND SETTLING
* The first strobe after the operating point only settles the latch, 0.77 mV below the trip point. IF_OUT then sits
* 77 uV above, below and above it, with each step half a clock before its strobe, so the output flips at each. Then at one clock edge the code steps by 64 and the
* swap toggles. At the next strobe the latch input differential must follow -IF_OUT within 0.1 LSB. The IF output's
* own residual is taken against its value one clock later, which makes it a lower bound.
let trip_level = trip_level + null_level
alter vif dc = $&trip_level
let dv = 77u/gain
let dvm = -dv
let dvfar = -10*dv
alter @vstep[pwl] = [ 0 $&dvfar 31.25n $&dvfar 31.35n $&dv 62.5n $&dv 62.6n $&dvm 93.75n $&dvm 93.85n $&dv ]
alter @vt6[pwl] = [ 0 $&supply 125n $&supply 125.1n 0 ]
alter @vswap[pwl] = [ 0 0 125n 0 125.1n $&supply ]
tran 50p 187.5n 0 200p
meas tran level1 find v(out) at=30.5n
meas tran level2 find v(out) at=61.75n
meas tran level3 find v(out) at=93n
meas tran level4 find v(out) at=124.25n
meas tran resolve2 trig v(ck) val=$&hv rise=2 targ v(out) val=$&hv rise=1 td=31.25n
meas tran resolve3 trig v(ck) val=$&hv rise=3 targ v(out) val=$&hv fall=1 td=62.5n
meas tran resolve4 trig v(ck) val=$&hv rise=4 targ v(out) val=$&hv rise=1 td=93.75n
meas tran supply_current avg i(vddc) from=31.25n to=125n
let if_diff = v(ifop) - v(ifon)
let latch_in = v(xcmp.lp) - v(xcmp.ln)
meas tran code_before avg if_diff from=120n to=124n
meas tran code_after avg if_diff from=183n to=187n
let tracking = latch_in + if_diff
meas tran path_error avg tracking from=140n to=140.5n
meas tran first avg if_diff from=140n to=140.5n
meas tran final avg if_diff from=171.3n to=171.8n
set last = $curplot
setplot const
let wrong = ({$last}.level1 gt hv) + ({$last}.level2 lt hv) + ({$last}.level3 gt hv) + ({$last}.level4 lt hv)
if wrong gt 0
  echo "Error: a decision at 77 uV from the trip point came out wrong"
  quit
end
let times = vector(3)
let times[0] = {$last}.resolve2
let times[1] = {$last}.resolve3
let times[2] = {$last}.resolve4
let resolution_ns = vecmax(times)*1e9
let power_uw = -{$last}.supply_current*supply*1e6
let lsb_out_mv = abs({$last}.code_after - {$last}.code_before)/64*1e3
let settle_lsb = abs({$last}.path_error)/(lsb_out_mv*1e-3)
let if_settle_lsb = abs({$last}.first - {$last}.final)/(lsb_out_mv*1e-3)
destroy $last

* IDLE CURRENT
* EN low with the clock still running. A transient, since a failed operating point would hide a latch left half-way.
* The magnitude is printed, because at -20 C the leakage lies within the transient's residue of either sign.
alter @vstep[pwl] = [ 0 0 1 0 ]
alter @vt6[pwl] = [ 0 $&supply 1 $&supply ]
alter @vswap[pwl] = [ 0 0 1 0 ]
alter ven dc = 0
tran 50p 62.5n 0 200p
meas tran idle_current avg i(vddc) from=20n to=62.5n
set last = $curplot
setplot const
let idle_na = abs({$last}.idle_current)*1e9
destroy $last

* IDLE LOAD
* Common-mode drive at the IF outputs, read at 10 MHz for the load and at 2 f_LO for the path to the latch inputs.
save i(vsp) i(vsn) v(ifop) v(ifon) v(xcmp.lp) v(xcmp.ln)
ac lin 1 10meg 10meg
let load_p = abs(imag(i(vsp)/v(ifop)))/(2*pi*10meg)*1e15
let load_n = abs(imag(i(vsn)/v(ifon)))/(2*pi*10meg)*1e15
set last = $curplot
setplot const
let idle_load_p_ff = {$last}.load_p
let idle_load_n_ff = {$last}.load_n
destroy $last
ac lin 1 4.78g 4.78g
let feeds = vector(2)
let feeds[0] = abs(v(xcmp.lp)/v(ifop))
let feeds[1] = abs(v(xcmp.ln)/v(ifon))
set last = $curplot
setplot const
let idle_feed_db = db(vecmax({$last}.feeds))
destroy $last
let loads = vector(2)
let loads[0] = idle_load_p_ff
let loads[1] = idle_load_n_ff
let idle_load_ff = vecmax(loads)
let idle_imbalance_ff = abs(idle_load_p_ff - idle_load_n_ff)

* FIGURES
let cm_v = cm
let if_gain = gain
print cm_v if_gain lsb_out_mv
print trip_low_after_high_mv trip_low_after_low_mv trip_high_after_high_mv trip_high_after_low_mv
print trip_low_mv trip_high_mv residual_mv hysteresis_mv
print resolution_ns settle_lsb if_settle_lsb power_uw idle_na idle_load_p_ff idle_load_n_ff idle_load_ff idle_imbalance_ff idle_feed_db
.endc
.end
