Sirmix two-tone bench: IF tones at 10 and 12 MHz, upper sideband and third-order lines at the RF output
.include ../circuit/sirmix.sp

.param vdd=1.2
.param code=64
.param level_dbm=-30 $ available power per tone from the 100 ohm source
.param step_ps=5
.param tone=sqrt(8*100*1e-3*10^(level_dbm/10))
.csparam tone_peak_v={tone}
.csparam level_set={level_dbm}
.csparam step_set={step_ps*1e-12}

* DEVICE
XDUT vdd 0 ifp ifn lop lon rfp rfn iref tr6 tr5 tr4 tr3 tr2 tr1 tr0 cal_sel cc6 cc5 cc4 cc3 cc2 cc1 cc0 cmp_en cmp_ck swap cmp sirmix
.include cal_idle.sp
VDD vdd 0 {vdd}

* IF: two equal tones in series in one floating 100 ohm differential source
VIF1 ifa ifm dc 0 sin(0 {tone} 10meg)
VIF2 ifm ifb dc 0 sin(0 {tone} 12meg)
RIFA ifa ifp 50
RIFB ifb ifn 50

* LO: 7 dBm from 100 ohm differential, 2.0 V peak differential open-circuit
VLOP loa 0 dc 0 sin(0 1.0 2.39g 0 0 0)
VLON lob 0 dc 0 sin(0 1.0 2.39g 0 0 180)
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
save v(rfp) v(rfn) v(ifp) v(ifn)

* TWO TONES
* 550 ns of settling, since the bias nodes drift into the third-order lines for several hundred nanoseconds after
* the LO starts, and a 500 ns window, which holds whole cycles of every tone, product and the LO.
let first_step = step_set / 10
tran $&first_step 1050n 0 $&step_set
wrdata rf.txt v(rfp) v(rfn) v(ifp) v(ifn)

setplot const
let level_dbm = level_set
let step_ps = step_set * 1e12
print level_dbm step_ps tone_peak_v
.endc
.end
