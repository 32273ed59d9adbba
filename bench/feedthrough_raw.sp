Sirmix untrimmed feedthrough bench: LO feedthrough at code 64
.include ../circuit/sirmix.sp

.param vdd=1.2
.param code=64
.param lo7=1.0

* DEVICE
XDUT vdd 0 ifp ifn lop lon rfp rfn iref tr6 tr5 tr4 tr3 tr2 tr1 tr0 sirmix
VDD vdd 0 {vdd}

* IF: -20 dBm from a floating 100 ohm differential source
VIF ifa ifb dc 0 sin(0 89.4m 10meg)
RIFA ifa ifp 50
RIFB ifb ifn 50

* LO: 7 dBm from 100 ohm differential, 2.0 V peak differential open-circuit
VLOP loa 0 dc 0 sin(0 {lo7} 2.39g 0 0 0)
VLON lob 0 dc 0 sin(0 {lo7} 2.39g 0 0 180)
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
save v(rfp) v(rfn)

* LO FEEDTHROUGH
tran 0.5p 130n 0 5p
wrdata feedthrough.txt v(rfp) v(rfn)
.endc
.end
