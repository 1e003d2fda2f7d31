
* supply, reference and bias
vsupply vdd 0 {vdd}
vrefsrc vref_src 0 {vref}
rvref vref_src vref 10k
xbias vref vrefb ibias_cp ibias_ota ibias_ldo vlow vmid vhigh vdd 0 bias
cw_ibias_cp ibias_cp 0 20f
cw_ibias_ota ibias_ota 0 20f
cw_ibias_ldo ibias_ldo 0 20f

* pump with its output held
vup up 0 {vdd}
vupb upb 0 0
vdn dn 0 0
vdnb dnb 0 {vdd}
vhold hold 0 0
vout out 0 0.8
xcp up upb dn dnb hold ibias_cp out vdd 0 cp

.control
set num_threads=1

* Newton stalls on the replica loop at most points, so a low iteration limit hands them to gmin stepping.
option itl2=10

* UP alone, current into out
dc vout 0.35 1.25 0.075
let up_a = i(vout)

* DN alone, current drawn from out
alter vup dc = 0
alter vupb dc = $&const.vdd_v
alter vdn dc = $&const.vdd_v
alter vdnb dc = 0
dc vout 0.35 1.25 0.075
let dn_a = -i(vout)

* both off and hold asserted, net current into out
alter vdn dc = 0
alter vdnb dc = $&const.vdd_v
alter vhold dc = $&const.vdd_v
dc vout 0.35 1.25 0.075
let leak_a = i(vout)

let up_a = dc1.up_a
let dn_a = dc2.dn_a
set wr_singlescale
set wr_vecnames
set numdgt=7
wrdata pump.txt up_a dn_a leak_a
.endc
.end
