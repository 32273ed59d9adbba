Sirmix start-up bench: supply current, VBS and VB7 settling after VDD and IREF ramp up together
.include ../circuit/sirmix.sp

.param vdd=1.2
.param code=64
.param tramp=100n

* DEVICE
XDUT vdd 0 ifp ifn lop lon rfp rfn iref tr6 tr5 tr4 tr3 tr2 tr1 tr0 sirmix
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

.control
set wr_singlescale
set wr_vecnames
save v(vdd) i(vdd) v(xdut.xtop.ibs) v(xdut.xtop.vb7) v(xdut.xtop.if_outp) v(xdut.xtop.if_outn)

* Nothing oscillates at RF with the LO off, so a few ns of maximum step resolve the bias settling.
* VBS is the slow node, since it charges the two LO coupling caps through the gate resistors. The run is made
* several times longer than that, so the mean of the last 200 ns is the steady state.
tran 1n 10u 0 2n
* the .param tramp above, which the control section cannot read
let tramp = 100n

* FINAL VALUES: the mean of the last 200 ns
let isup = -i(vdd)
let vbs = v(xdut.xtop.ibs)
let vb7 = v(xdut.xtop.vb7)
let ifcm = (v(xdut.xtop.if_outp) + v(xdut.xtop.if_outn))/2
meas tran isup_fin avg isup from=9.8u to=10u
meas tran vbs_fin avg vbs from=9.8u to=10u
meas tran vb7_fin avg vb7 from=9.8u to=10u
meas tran ifcm_fin avg ifcm from=9.8u to=10u

* SETTLING
* A sample is out of band when it is more than 1 % of the final value away from it. The settle time is that of the first
* sample after the last one out of band (at most one step late), counted from the end of the ramp and never below 0.
* A quantity still out of band at the last sample never settled: the run fails.
let n = length(time)
let idx = vector(n)

let x = isup
let fin = isup_fin
let last = vecmax(idx*(abs(x - fin) gt 0.01*abs(fin)))
if last >= n - 1
  echo "Error: the supply current never settles into its 1 % band"
  let last = n - 2
  let fin = -1
end
let settle_supply_us = max(time[last + 1] - tramp, 0)/1u
if fin < 0
  let settle_supply_us = 1e3
end

let x = vbs
let fin = vbs_fin
let last = vecmax(idx*(abs(x - fin) gt 0.01*abs(fin)))
if last >= n - 1
  echo "Error: VBS never settles into its 1 % band"
  let last = n - 2
  let fin = -1
end
let settle_vbs_us = max(time[last + 1] - tramp, 0)/1u
if fin < 0
  let settle_vbs_us = 1e3
end

let x = vb7
let fin = vb7_fin
let last = vecmax(idx*(abs(x - fin) gt 0.01*abs(fin)))
if last >= n - 1
  echo "Error: VB7 never settles into its 1 % band"
  let last = n - 2
  let fin = -1
end
let settle_vb7_us = max(time[last + 1] - tramp, 0)/1u
if fin < 0
  let settle_vb7_us = 1e3
end

let x = ifcm
let fin = ifcm_fin
let last = vecmax(idx*(abs(x - fin) gt 0.01*abs(fin)))
if last >= n - 1
  echo "Error: the IF output common mode never settles into its 1 % band"
  let last = n - 2
  let fin = -1
end
let settle_ifcm_us = max(time[last + 1] - tramp, 0)/1u
if fin < 0
  let settle_ifcm_us = 1e3
end

let settle_us = max(max(settle_supply_us, settle_vbs_us), settle_vb7_us)
let supply_ma = isup_fin*1e3
let vbs_v = vbs_fin
let vb7_v = vb7_fin
let ifcm_v = ifcm_fin
print supply_ma vbs_v vb7_v ifcm_v
print settle_supply_us settle_vbs_us settle_vb7_us settle_ifcm_us
print settle_us

wrdata startup.txt isup vbs vb7 ifcm
.endc
.end
