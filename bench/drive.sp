.param lo7=1.0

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
