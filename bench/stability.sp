Sirmix stability bench: phase margin of the IF stage feedback loops, inputs open, differential and common mode
.include ../circuit/sirmix_fb.sp

.param vdd=1.2
.param code=64

* DEVICE
* sirmix_fb brings the feedback-resistor ends FBP/FBN out, so that the loop can be broken between FBP and IFP (FBN and IFN).
XDUT vdd 0 ifp ifn fbp fbn lop lon rfp rfn iref tr6 tr5 tr4 tr3 tr2 tr1 tr0 cal_sel cc6 cc5 cc4 cc3 cc2 cc1 cc0 cmp_en cmp_ck swap cmp sirmix_fb
.include cal_idle.sp
VDD vdd 0 {vdd}

* LOOP BREAK (Tian's method)
* VZ in series between the feedback end (FB) and the IF pair gate (IF): 0 V at DC, so the operating point is that of the closed loop.
* IZ injects into the IF side of the break; with VZ at AC 0 both sides are one node, so every load stays where it is.
* The IF pins carry nothing else: no IF source, inputs open.
VZP ifp fbp dc 0 ac 0
VZN ifn fbn dc 0 ac 0
IZP 0 ifp dc 0 ac 0
IZN 0 ifn dc 0 ac 0

* LO: sources as in the mixer bench, off (DC 0 through 50 ohm)
VLOP loa 0 dc 0
VLON lob 0 dc 0
RLOA loa lop 50
RLOB lob lon 50

* REFERENCE CURRENT
IREF 0 iref 20u
RREF iref 0 5meg

* TRIM WORD
.include trim_word.sp

* DRIVER LOAD
CLP rfp 0 150f
CLN rfn 0 150f

.control
set wr_singlescale
set wr_vecnames
save v(ifp) v(ifn) v(fbp) v(fbn) i(vzp) i(vzn)

* Return ratios, with the loop direction IF gate -> IF_OUT -> RF -> FB -> IF gate:
*   voltage run (VZ on): Tv = -v(FB)/v(IF)
*   current run (IZ on): Ti = i(FB side)/i(IF side), where i(VZ) is the current from the IF side through VZ into the FB side
*   T = (Tv*Ti - 1)/(Tv + Ti + 2), Tian's and Middlebrook's combination; T > 0 at low frequency for negative feedback.
* Differential: P and N injected with opposite signs (N at 180 degrees), differences taken. Common mode: same sign, sums taken.
* Checked against an ideal loop with finite loading on both sides of the break, where it agrees to 1e-13.

* DIFFERENTIAL, VOLTAGE INJECTION
alter @vzp[acmag] = 1
alter @vzn[acmag] = 1
alter @vzn[acphase] = 180
ac dec 50 1k 100g
set dmv = $curplot
let tv = -(v(fbp) - v(fbn))/(v(ifp) - v(ifn))

* DIFFERENTIAL, CURRENT INJECTION
alter @vzp[acmag] = 0
alter @vzn[acmag] = 0
alter @vzn[acphase] = 0
alter @izp[acmag] = 1
alter @izn[acmag] = 1
alter @izn[acphase] = 180
ac dec 50 1k 100g
set dmi = $curplot
let ifb = i(vzp) - i(vzn)
let ti = ifb/(2 - ifb)
let tv = {$dmv}.tv
let t_dm = (tv*ti - 1)/(tv + ti + 2)

* COMMON MODE, VOLTAGE INJECTION
alter @izp[acmag] = 0
alter @izn[acmag] = 0
alter @izn[acphase] = 0
alter @vzp[acmag] = 1
alter @vzn[acmag] = 1
ac dec 50 1k 100g
set cmv = $curplot
let tv = -(v(fbp) + v(fbn))/(v(ifp) + v(ifn))

* COMMON MODE, CURRENT INJECTION
alter @vzp[acmag] = 0
alter @vzn[acmag] = 0
alter @izp[acmag] = 1
alter @izn[acmag] = 1
ac dec 50 1k 100g
set cmi = $curplot
let ifb = i(vzp) + i(vzn)
let ti = ifb/(2 - ifb)
let tv = {$cmv}.tv
let t_cm = (tv*ti - 1)/(tv + ti + 2)

* PHASE MARGIN
* Every 0 dB crossing of |T| is interpolated on log frequency and the worst margin is kept. With no crossing the loop counts
* as unconditionally stable (180 degrees) only where |T| stays under 1 over the whole sweep.
let f = real({$dmi}.frequency)
let lf = log10(f)
let n = length(f)
let t_dm = {$dmi}.t_dm
let margins = vector(2)
let unity = vector(2)
let crossings = vector(2)
let low_gain = vector(2)
let mode = 0
foreach name dm cm
  let t = t_$name
  let tdb = db(t)
  let tph = cph(t)*180/pi
  let k = 0
  let count = 0
  let pm = 1e9
  let ugf = 0
  while k < n - 1
    if tdb[k]*tdb[k+1] < 0
      let a = tdb[k]/(tdb[k] - tdb[k+1])
      let pmk = 180 + tph[k] + a*(tph[k+1] - tph[k])
      let count = count + 1
      if pmk < pm
        let pm = pmk
        let ugf = 10^(lf[k] + a*(lf[k+1] - lf[k]))
      end
    end
    let k = k + 1
  end
  if count = 0
    let pm = 180
    if vecmax(abs(t)) ge 1
      echo "Error: the $name loop gain is above 1 over the whole sweep, so it has no phase margin"
    end
  end
  if real(t[0]) < 0
    echo "Error: the $name return ratio is negative at 1 kHz (positive feedback)"
  end
  let margins[mode] = pm
  let crossings[mode] = count
  let unity[mode] = ugf
  let low_gain[mode] = tdb[0]
  let mode = mode + 1
end

let lf_gain_dm_db = low_gain[0]
let lf_gain_cm_db = low_gain[1]
let ugf_dm_hz = unity[0]
let ugf_cm_hz = unity[1]
let ncross_dm = crossings[0]
let ncross_cm = crossings[1]
let pm_dm_deg = margins[0]
let pm_cm_deg = margins[1]
let pm_deg = min(pm_dm_deg, pm_cm_deg)
print lf_gain_dm_db lf_gain_cm_db
print ugf_dm_hz ugf_cm_hz
print ncross_dm ncross_cm
print pm_dm_deg pm_cm_deg
print pm_deg

let mag_dm_db = db(t_dm)
let ph_dm_deg = cph(t_dm)*180/pi
let mag_cm_db = db(t_cm)
let ph_cm_deg = cph(t_cm)*180/pi
wrdata loopgain.txt mag_dm_db ph_dm_deg mag_cm_db ph_cm_deg
.endc
.end
