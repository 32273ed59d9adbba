Sirmix noise estimate: RF output noise at 2.40 GHz with the LO off and the quad held in one phase
.option sparse
.include ../circuit/sirmix.sp

.param vdd=1.2
.param code=64

* DEVICE
XDUT vdd 0 ifp ifn lop lon rfp rfn iref tr6 tr5 tr4 tr3 tr2 tr1 tr0 cal_sel cc6 cc5 cc4 cc3 cc2 cc1 cc0 cmp_en cmp_ck swap cmp sirmix
.include cal_idle.sp
VDD vdd 0 {vdd}

* IF: floating 100 ohm differential source, which is the noise input
VIF ifa ifb dc 0 ac 1
RIFA ifa ifp 50
RIFB ifb ifn 50

* LO: off (DC 0 through 50 ohm), so the gates see the LO source impedance through the coupling caps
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

* PHASE HOLD
* Equal currents into LGP and out of LGN cross the 20 kohm gate bias resistors and cancel at IBS, so VBS stays put.
* Current sources add no noise and no load at the gates.
ILGP 0 xdut.xtop.xcore.lgp dc 0
ILGN xdut.xtop.xcore.lgn 0 dc 0

.control
save all

* IF STAGE NOISE, LO OFF
* KLU breaks .noise, so the sparse solver is named above.
noise v(xdut.xtop.if_outp, xdut.xtop.if_outn) vif lin 1 10meg 10meg 1
let if_noise = onoise_spectrum
let if_input_noise = inoise_spectrum
set last = $curplot
setplot const
let if_noise = {$last}.if_noise
let if_input_noise = {$last}.if_input_noise
destroy $last

* GATE LIFT
* A trial current gives the bias resistor's value, then the lift is set to 0.97 V, the LO's peak at the gates.
op
let vbs_rest_v = v(xdut.xtop.ibs)
set last = $curplot
setplot const
let vbs_rest_v = {$last}.vbs_rest_v
destroy $last

alter ilgp dc = 40u
alter ilgn dc = 40u
op
let lift = v(xdut.xtop.xcore.lgp) - v(xdut.xtop.xcore.lgn)
set last = $curplot
setplot const
let lift_current = 40u * 2 * 0.97 / {$last}.lift
destroy $last
alter ilgp dc = $&lift_current
alter ilgn dc = $&lift_current
op
let lgp_v = v(xdut.xtop.xcore.lgp)
let lgn_v = v(xdut.xtop.xcore.lgn)
let vbs_v = v(xdut.xtop.ibs)
let quad_in_v = v(xdut.xtop.if_outp)
let rf_v = v(rfp)
set last = $curplot
setplot const
let lgp_v = {$last}.lgp_v
let lgn_v = {$last}.lgn_v
let vbs_v = {$last}.vbs_v
let quad_in_v = {$last}.quad_in_v
let rf_v = {$last}.rf_v
destroy $last

* RF OUTPUT NOISE
noise v(rfp, rfn) vif lin 1 2.4g 2.4g 1
let rf_noise = onoise_spectrum
echo noise_listing_begin
print all
echo noise_listing_end
set last = $curplot
setplot const
let rf_noise = {$last}.rf_noise
destroy $last

setplot const
print if_noise if_input_noise lift_current vbs_rest_v lgp_v lgn_v vbs_v quad_in_v rf_v rf_noise
.endc
.end
