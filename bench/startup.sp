Sirmix start-up bench: supply current, VBS, VB7, IF common mode and DAC unit gate settling after VDD and IREF ramp up together, then a kick at RF
.include ../circuit/sirmix.sp

.param vdd=1.2
.param code=64
.param tramp=100n

* DEVICE
XDUT vdd 0 ifp ifn lop lon rfp rfn iref tr6 tr5 tr4 tr3 tr2 tr1 tr0 cal_sel cc6 cc5 cc4 cc3 cc2 cc1 cc0 cmp_en cmp_ck swap cmp sirmix
.include cal_idle.sp
VDD vdd 0 pwl(0 0 {tramp} {vdd})

* IF: floating 100 ohm differential source, at 0 V
VIF ifa ifb dc 0
RIFA ifa ifp 50
RIFB ifb ifn 50

* LO: sources as in the mixer bench, off (DC 0 through 50 ohm)
VLOP loa 0 dc 0
VLON lob 0 dc 0
RLOA loa lop 50
RLOB lob lon 50

* REFERENCE CURRENT, ramped with VDD
IREF 0 iref pwl(0 0 {tramp} 20u)
RREF iref 0 5meg

* TRIM WORD
* Code 64, driven from logic on the same supply, so each bit that is high ramps with VDD.
VT6 tb6 0 pwl(0 0 {tramp} {vdd*floor(code/64)})
VT5 tb5 0 pwl(0 0 {tramp} {vdd*(floor(code/32)-2*floor(code/64))})
VT4 tb4 0 pwl(0 0 {tramp} {vdd*(floor(code/16)-2*floor(code/32))})
VT3 tb3 0 pwl(0 0 {tramp} {vdd*(floor(code/8)-2*floor(code/16))})
VT2 tb2 0 pwl(0 0 {tramp} {vdd*(floor(code/4)-2*floor(code/8))})
VT1 tb1 0 pwl(0 0 {tramp} {vdd*(floor(code/2)-2*floor(code/4))})
VT0 tb0 0 pwl(0 0 {tramp} {vdd*(code-2*floor(code/2))})
RT6 tb6 tr6 1k
RT5 tb5 tr5 1k
RT4 tb4 tr4 1k
RT3 tb3 tr3 1k
RT2 tb2 tr2 1k
RT1 tb1 tr1 1k
RT0 tb0 tr0 1k

* DRIVER LOAD
CLP rfp 0 150f
CLN rfn 0 150f

* RF KICK
* Idle during the start-up run (its pulse starts at 1 s), and moved into the kick run by alter.
IKICK rfn rfp dc 0 pulse(0 200u 1 20p 20p 20p 2)

.control
set wr_singlescale
set wr_vecnames
save v(vdd) i(vdd) v(xdut.xtop.ibu) v(xdut.xtop.ibs) v(xdut.xtop.vb7) v(xdut.xtop.if_outp) v(xdut.xtop.if_outn) v(rfp) v(rfn)
save v(tb6) v(tb5) v(tb4) v(tb3) v(tb2) v(tb1) v(tb0)

* The 2 ns maximum step resolves the bias settling but says nothing about the RF nodes, which the kick run below covers.
* VBS is the slow node, since it charges the two LO coupling caps through the gate resistors. The run is made
* several times longer than that, so the mean of the last 200 ns is the steady state.
tran 1n 10u 0 2n
set startplot = $curplot
* the .param tramp above, which the control section cannot read
let tramp = 100n

* FINAL VALUES: the mean of the last 200 ns
let supply = -i(vdd)
let vbs = v(xdut.xtop.ibs)
let vb7 = v(xdut.xtop.vb7)
let ifcm = (v(xdut.xtop.if_outp) + v(xdut.xtop.if_outn))/2
let ug = v(xdut.xtop.ibu)
meas tran supply_fin avg supply from=9.8u to=10u
meas tran vbs_fin avg vbs from=9.8u to=10u
meas tran vb7_fin avg vb7 from=9.8u to=10u
meas tran ifcm_fin avg ifcm from=9.8u to=10u
meas tran ug_fin avg ug from=9.8u to=10u

* SETTLING
* A sample is out of band when it is more than 1 % of the final value away from it. The settle time is that of the first
* sample after the last one out of band (at most one step late), counted from the end of the ramp and never below 0.
* A quantity still out of band at the last sample never settled: the run fails.
let n = length(time)
let idx = vector(n)

foreach name supply vbs vb7 ifcm ug
  let x = $name
  let fin = {$name}_fin
  let last = vecmax(idx*(abs(x - fin) gt 0.01*abs(fin)))
  if last >= n - 1
    echo "Error: $name never settles into its 1 % band"
    let settle_{$name}_us = 1e3
  else
    let settle_{$name}_us = max(time[last + 1] - tramp, 0)/1u
  end
end

* UG to 0.1 mV, well inside a tenth of the least LSB at IF_OUT, which the calibration hold-off must outlast
let last = vecmax(idx*(abs(ug - ug_fin) gt 0.1m))
if last >= n - 1
  echo "Error: ug never settles to 0.1 mV"
  let settle_ug_fine_us = 1e3
else
  let settle_ug_fine_us = max(time[last + 1] - tramp, 0)/1u
end

let settle_us = max(max(max(settle_supply_us, settle_vbs_us), max(settle_vb7_us, settle_ifcm_us)), settle_ug_us)
let supply_ma = supply_fin*1e3
let vbs_v = vbs_fin
let vb7_v = vb7_fin
let ifcm_v = ifcm_fin
let ug_v = ug_fin
print supply_ma vbs_v vb7_v ifcm_v ug_v
print settle_supply_us settle_vbs_us settle_vb7_us settle_ifcm_us settle_ug_us settle_ug_fine_us
print settle_us

wrdata startup.txt supply vbs vb7 ifcm ug

* KICK RUN
* A second transient at the 5 ps step of the RF benches, from the operating point with each supply source held at its
* final value. That operating point must be the state that the start-up run settled into, within the same 1 % band.
let level = v(vdd)[n - 1]
alter @vdd[pwl] = [ 0 $&level 1 $&level ]
alter @iref[pwl] = [ 0 20u 1 20u ]
foreach bit 6 5 4 3 2 1 0
  let level = v(tb$bit)[n - 1]
  alter @vt$bit[pwl] = [ 0 $&level 1 $&level ]
end
alter @ikick[pulse] = [ 0 200u 0.5n 20p 20p 20p 2 ]
tran 1p 5n 0 5p

let start_supply = -i(vdd)[0]
let start_ug = v(xdut.xtop.ibu)[0]
let start_vbs = v(xdut.xtop.ibs)[0]
let start_vb7 = v(xdut.xtop.vb7)[0]
let start_ifcm = (v(xdut.xtop.if_outp)[0] + v(xdut.xtop.if_outn)[0])/2
foreach name supply vbs vb7 ifcm ug
  let final = {$startplot}.{$name}_fin
  if abs(start_$name - final) gt 0.01*abs(final)
    echo "Error: the kick run starts away from the settled $name"
  end
end

* RING DECAY
* The AC rms of v(rfp) - v(rfn) over two 2.4 GHz cycles, just after the 60 ps kick and 3 ns later.
* The tank alone (Q = 10) decays by about 20 dB in 3 ns. A sustained ring reads near 0 dB and a growing one above it.
let vrf = v(rfp) - v(rfn)
meas tran early_avg avg vrf from=0.75n to=1.583333n
meas tran early_rms rms vrf from=0.75n to=1.583333n
meas tran late_avg avg vrf from=3.75n to=4.583333n
meas tran late_rms rms vrf from=3.75n to=4.583333n
let kick_early_mv = sqrt(max(early_rms^2 - early_avg^2, 0))*1e3
let kick_late_mv = sqrt(max(late_rms^2 - late_avg^2, 0))*1e3
if kick_early_mv lt 2
  echo "Error: the kick left under 2 mV rms at RF, too little to judge a ring"
  let kick_early_mv = 2
end
let kick_decay_db = 20*log10(max(kick_late_mv, 1e-9)/kick_early_mv)
print kick_early_mv kick_late_mv
print kick_decay_db
.endc
.end
