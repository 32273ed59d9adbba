Sirmix comparator noise estimate: decision noise of the IF stage and the comparator at IF_OUT from .noise over the integration window
.option sparse
.include ../circuit/core.sp
.include ../circuit/bias.sp
.include ../circuit/trim_dac.sp
.include ../circuit/comparator.sp

.param vdd=1.2
.param half=15.625n

* IF STAGE WITH ITS BIAS AND TRIM DAC
XCORE vdd 0 ifp ifn ifp ifn lop lon ibs vb7 ifop ifon rfp rfn core
XBIAS vdd 0 iref vb7 ibs ibu bias
XDAC vdd 0 ifop ifon ibu tr6 tr5 tr4 tr3 tr2 tr1 tr0 cal_sel cc6 cc5 cc4 cc3 cc2 cc1 cc0 trim_dac
VDD vdd 0 {vdd}
VRFP vdd rfp 0
VRFN vdd rfn 0
XW1 ifp 0 cparasitic c=12f
XW2 ifn 0 cparasitic c=12f
XW7 ifop 0 cparasitic c=17f
XW8 ifon 0 cparasitic c=17f

* IF SOURCE, LO OFF, REFERENCE AND CODE 64
VIF ifa ifb dc 0 ac 1
RIFA ifa ifp 50
RIFB ifb ifn 50
RLOP lop 0 50
RLON lon 0 50
IREF 0 iref 20u
RREF iref 0 5meg
VT6 tr6 0 {vdd}
RT5 tr5 0 1k
RT4 tr4 0 1k
RT3 tr3 0 1k
RT2 tr2 0 1k
RT1 tr1 0 1k
RT0 tr0 0 1k
RCALSEL cal_sel 0 1k
RCC6 cc6 0 1k
RCC5 cc5 0 1k
RCC4 cc4 0 1k
RCC3 cc3 0 1k
RCC2 cc2 0 1k
RCC1 cc1 0 1k
RCC0 cc0 0 1k

* COMPARATOR ON THE IF STAGE
XCMP vddc 0 ifop ifon en ck 0 out comparator
VDDC vddc 0 {vdd}
COUT out 0 2f

* COMPARATOR ALONE
* A second copy at the same common mode from noiseless sources, for its own share.
XALONE vdda 0 ipa ina en ck 0 outa comparator
VDDA vdda 0 {vdd}
VIPA ipa 0 dc 0.45 ac 1
VINA ina 0 dc 0.45
COUTA outa 0 2f

* CONTROL INPUTS
* The clock runs in the transient that finds the window. Its DC level holds both copies in evaluation for .noise.
VCK ckb 0 dc {vdd} pulse(0 {vdd} {half} 200p 200p {half - 200p} {2*half})
RCK ckb ck 1k
VEN enb 0 dc {vdd}
REN enb en 1k

* INTEGRATOR HOLD
* For .noise the integration nodes are held at their mid-window level and their currents are read as voltages by
* H1 to H4. The tail-cut gates are held high, as they are until the latch decides. The hold resistors are open in
* the transient and noiseless.
VH1 hold1 0 dc 0.9
VH2 hold2 0 dc 0.9
VS1 hold1 s1 0
VS2 hold2 s2 0
RH1 s1 xcmp.d1 1e12 noisy=0
RH2 s2 xcmp.d2 1e12 noisy=0
H1 n1 0 VS1 1
H2 n2 0 VS2 1
VH3 hold3 0 dc 0.9
VH4 hold4 0 dc 0.9
VS3 hold3 s3 0
VS4 hold4 s4 0
RH3 s3 xalone.d1 1e12 noisy=0
RH4 s4 xalone.d2 1e12 noisy=0
H3 n3 0 VS3 1
H4 n4 0 VS4 1
VHU holdu 0 dc {vdd}
RHU1 holdu xcmp.und 1e12 noisy=0
RHU2 holdu xalone.und 1e12 noisy=0

.control
save v(ck) v(ifop) v(ifon) v(xcmp.d1) v(xcmp.d2) v(xcmp.outp) v(xcmp.outn) v(xcmp.und) v(vdd) i(vs1) i(vs2) i(vs3) i(vs4)
save v(n1) v(n2) v(n3) v(n4)

* INTEGRATION WINDOW
* From the clock edge at which the integration nodes have left the supply by 20 mV to the first of two edges at
* the second strobe: the latch outputs split by 0.1 V, or the tail cut stops the integration. The hold level is
* the integration nodes' mean between the two.
tran 50p 62.5n 0 200p
let supply = v(vdd)[0]
let half_supply = supply/2
let dcm = (v(xcmp.d1) + v(xcmp.d2))/2
let split = abs(v(xcmp.outp) - v(xcmp.outn))
let start_level = supply - 20m
meas tran window_start when dcm=$&start_level fall=1 td=40n
meas tran window_split when split=0.1 rise=1 td=40n
meas tran window_cut when v(xcmp.und)=$&half_supply fall=1 td=40n
let window_end = min(window_split, window_cut)
meas tran dcm_end find dcm at=$&window_end
set last = $curplot
setplot const
let supply = {$last}.supply
let window = {$last}.window_end - {$last}.window_start
let hold = (supply - 20m + {$last}.dcm_end)/2
destroy $last
if window lt 1n
  echo "Error: no integration window found"
  quit
end
alter vh1 dc = $&hold
alter vh2 dc = $&hold
alter vh3 dc = $&hold
alter vh4 dc = $&hold
alter rh1 resistance = 1m
alter rh2 resistance = 1m
alter rh3 resistance = 1m
alter rh4 resistance = 1m
alter vhu dc = $&supply
alter rhu1 resistance = 1m
alter rhu2 resistance = 1m

* TRANSCONDUCTANCE
save all
* From the IF_OUT differential to the held current difference at 1 MHz, and the copy's from its own input.
op
let cm = (v(ifop) + v(ifon))/2
set last = $curplot
setplot const
let cm = {$last}.cm
destroy $last
alter vipa dc = $&cm
alter vina dc = $&cm
ac lin 1 1meg 1meg
let g_if = abs((v(n1) - v(n2))/(v(ifop) - v(ifon)))
let g_alone = abs(v(n3) - v(n4))
set last = $curplot
setplot const
let g_if = {$last}.g_if
let g_alone = {$last}.g_alone
destroy $last

* NOISE OVER THE WINDOW
* The held current is integrated over the window, which weights its spectrum by sinc^2. Noise below 1 MHz is common
* to the two chopped searches and cancels with the offset, so the sum starts there.
noise v(n1,n2) vif dec 40 1meg 20g
setplot previous
set spectrum = $curplot
let f = frequency
let n = length(f)
let x = pi*f*window
let weighted = onoise_spectrum^2*(sin(x)/x)^2
let slice = (weighted[1,n-1] + weighted[0,n-2])/2*(f[1,n-1] - f[0,n-2])
let var_total = mean(slice)*(n-1)/g_if^2
set last = $curplot
setplot const
let var_total = {$last}.var_total
destroy $last

noise v(n3,n4) vipa dec 40 1meg 20g
setplot previous
let f = frequency
let n = length(f)
let x = pi*f*window
let weighted = onoise_spectrum^2*(sin(x)/x)^2
let slice = (weighted[1,n-1] + weighted[0,n-2])/2*(f[1,n-1] - f[0,n-2])
let var_alone = mean(slice)*(n-1)/g_alone^2
set last = $curplot
setplot const
let var_alone = {$last}.var_alone
destroy $last

* FIGURES
* A .noise estimate. The mean of the two chopped searches halves the variance of one decision.
let noise_window_ns = window*1e9
let noise_hold_v = hold
let noise_comparator_uv = sqrt(var_alone)*1e6
let noise_decision_mv = sqrt(var_total)*1e3
let var_if = var_total - var_alone
if var_if lt 0
  let var_if = 0
end
let noise_if_mv = sqrt(var_if)*1e3
let noise_averaged_mv = sqrt(var_total/2)*1e3
print noise_window_ns noise_hold_v g_if g_alone
print noise_comparator_uv noise_if_mv noise_decision_mv noise_averaged_mv
.endc
.end
