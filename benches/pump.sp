* Charge pump UP and DN current match over the output range
.param uphigh=1 dnhigh=0

vsup vdd 0 {vdd}
ibias ibias 0 10u

vup up 0 {vdd*uphigh}
vupb upb 0 {vdd*(1-uphigh)}
vdn dn 0 {vdd*dnhigh}
vdnb dnb 0 {vdd*(1-dnhigh)}
vhold hold 0 0
vout out 0 0.8

xpump up upb dn dnb hold ibias out vdd 0 cp

.control
set num_threads=1

* UP alone, current into vout
dc vout 0.35 1.25 0.005
let iup = i(vout)
let vo = v(out)

* DN alone, current out of vout
alterparam uphigh=0
alterparam dnhigh=1
reset
dc vout 0.35 1.25 0.005
let idn = -i(vout)

let iup = dc1.iup
let mismatch = 100 * abs(iup - idn) / ((iup + idn) / 2)
let mid = 90
let worst = vecmax(mismatch)
let iup_ua = iup[mid] * 1e6
let idn_ua = idn[mid] * 1e6
echo "mismatch_pct = $&worst"
echo "iup_ua = $&iup_ua"
echo "idn_ua = $&idn_ua"
.endc
.end
