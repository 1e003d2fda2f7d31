* Charge pump UP and DN current match over the output range
.param uphigh=1 dnhigh=0

vsup vdd 0 {vdd}
rvref vref vrefin 10k
vvref vrefin 0 {vref}
xbias vref vrefb ibias ibias_ota ibias_ldo vlow vmid vhigh vdd 0 bias
* unused sinks draw from the supply
vota ibias_ota vdd 0
vldo ibias_ldo vdd 0

vup up 0 {vdd*uphigh}
vupb upb 0 {vdd*(1-uphigh)}
vdn dn 0 {vdd*dnhigh}
vdnb dnb 0 {vdd*(1-dnhigh)}
vhold hold 0 0
vout out 0 0.8

xpump up upb dn dnb hold ibias out vdd 0 cp

.control
set num_threads=1

* the replica loop defeats Newton at most sweep points, so give up early and let gmin stepping take over
option itl2=10

* UP alone, current into vout
dc vout 0.35 1.25 0.01
let iup = i(vout)
let vo = v(out)

* DN alone, current out of vout
alterparam uphigh=0
alterparam dnhigh=1
reset
dc vout 0.35 1.25 0.01
let idn = -i(vout)

let iup = dc1.iup
let mismatch = 100 * abs(iup - idn) / ((iup + idn) / 2)
let mid = 45
let worst = vecmax(mismatch)
let iup_ua = iup[mid] * 1e6
let idn_ua = idn[mid] * 1e6
echo "mismatch_pct = $&worst"
echo "iup_ua = $&iup_ua"
echo "idn_ua = $&idn_ua"
.endc
.end
