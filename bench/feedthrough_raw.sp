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
VT6 tb6 0 {vdd*floor(code/64)}
VT5 tb5 0 {vdd*(floor(code/32)-2*floor(code/64))}
VT4 tb4 0 {vdd*(floor(code/16)-2*floor(code/32))}
VT3 tb3 0 {vdd*(floor(code/8)-2*floor(code/16))}
VT2 tb2 0 {vdd*(floor(code/4)-2*floor(code/8))}
VT1 tb1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VT0 tb0 0 {vdd*(code-2*floor(code/2))}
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
save v(rfp) v(rfn)

* LO FEEDTHROUGH
tran 1p 130n 0 10p
wrdata feedthrough.txt v(rfp) v(rfn)
.endc
.end
