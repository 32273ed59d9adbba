Sirmix core bench: IF stage differential gain at 10 MHz with the LO off
.include ../circuit/core.sp

.param vdd=1.2

* DEVICE
* FBP and FBN are tied to the IF pins as in the top level, so the IF pair biases itself.
XDUT vdd 0 ifp ifn ifp ifn lop lon ibs vb7 ifop ifon rfp rfn core
VDD vdd 0 {vdd}

* IF: differential drive through coupling caps, which leave the self-bias alone
VIFA ifa 0 dc 0 ac 0.5
VIFB ifb 0 dc 0 ac 0.5 180
CIFA ifa ifp 1u
CIFB ifb ifn 1u

* LO: off (DC 0 through 50 ohm)
RLOP lop 0 50
RLON lon 0 50

* BIAS
* The 20 uA reference is mirrored into IBS by PMOS devices of the bias block's sizes.
IREF pd 0 20u
XMP0 pd pd vdd vdd sg13_lv_pmos w=8u l=1u
XMP2 ibs pd vdd vdd sg13_lv_pmos w=0.8u l=1u
VB7 vb7 0 0.61

* OUTPUT DRAINS at VDD, as through the tank inductors
VRFP vdd rfp 0
VRFN vdd rfn 0

.control
set wr_singlescale
op
ac lin 1 10meg 10meg
let gain = mag(v(ifop) - v(ifon)) / mag(v(ifp) - v(ifn))
echo "if_gain = $&gain"
.endc
.end
