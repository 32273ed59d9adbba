Sirmix block run: output pair and tank, small signal
.include @HEADER@
.include @NETLIST@
.include @CIRCUIT@/out_pair.sp

* OUTPUT PAIR, TANK AND DRIVER LOAD
XOUT 0 qp qn vb7 gp gn rfp rfn out_pair
XBIAS vdd 0 iref vb7 ibs ibu bias
VDD vdd 0 {vdd}
@DRIVE IREF RREF CLP CLN@

* NET CAPACITANCE
@LOADS GP GN RFP RFN@

XTANK vdd 0 rfp rfn tank

* GATE DRIVE THROUGH THE COUPLING CAPS
VGA ga 0 dc 0 ac 0.5
VGB gb 0 dc 0 ac 0.5 180
RGA ga qp 50
RGB gb qn 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
ac lin 3 @LSB_HZ@ @USB_HZ@
let ratio = mag((v(rfp) - v(rfn)) / (v(gp) - v(gn)))
let h_lsb = ratio[0]
let h_lo = ratio[1]
let h_usb = ratio[2]
let f_lsb = real(frequency[0])
let f_lo = real(frequency[1])
let f_usb = real(frequency[2])
print h_lsb h_lo h_usb f_lsb f_lo f_usb
.endc
.end
