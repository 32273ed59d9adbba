Sirmix device noise check: one rppd against 4kTR and one biased NMOS against 4kT gamma gm in .noise
.option sparse

.param vdd=1.2

* RESISTOR
* 10 uA sets the operating point that gives the resistance, and the AC current is the noise input.
IR 0 rn dc 10u ac 1
XR rn 0 0 rppd w=1u l=11.4u b=0

* NMOS
* One finger pair of the IF device. The drain load is noiseless, so the output carries the drain current noise alone.
VG g 0 dc 0.48 ac 1
VD d0 0 {vdd}
RL d0 d 1k noisy=0
XM d g 0 0 sg13_lv_nmos w=10u l=0.26u ng=2

.control
save all

* OPERATING POINTS
op
let rppd_ohms = v(rn) / 10u
let nmos_id = -i(vd)
set last = $curplot
setplot const
let rppd_ohms = {$last}.rppd_ohms
let nmos_id = {$last}.nmos_id
destroy $last

alter vg dc = 0.481
op
let id_plus = -i(vd)
set last = $curplot
setplot const
let id_plus = {$last}.id_plus
destroy $last

alter vg dc = 0.479
op
let id_minus = -i(vd)
set last = $curplot
setplot const
let id_minus = {$last}.id_minus
destroy $last
alter vg dc = 0.48
let nmos_gm = (id_plus - id_minus) / 2m

* RESISTOR NOISE
* KLU breaks .noise, so the sparse solver is named above.
noise v(rn) ir lin 1 10meg 10meg 1
let rppd_noise = onoise_spectrum
set last = $curplot
setplot const
let rppd_noise = {$last}.rppd_noise
destroy $last

* NMOS CHANNEL NOISE
noise v(d) vg lin 1 100meg 100meg 1
let nmos_channel_noise = onoise_n.xm.nsg13_lv_nmos_idid
let nmos_total_noise = onoise_spectrum
set last = $curplot
setplot const
let nmos_channel_noise = {$last}.nmos_channel_noise
let nmos_total_noise = {$last}.nmos_total_noise
destroy $last

ac lin 1 100meg 100meg
let nmos_gain = mag(v(d))
set last = $curplot
setplot const
let nmos_gain = {$last}.nmos_gain
destroy $last

setplot const
print rppd_ohms rppd_noise nmos_id nmos_gm nmos_gain nmos_channel_noise nmos_total_noise
.endc
.end
