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

* The output is ramped at 1 mV/ms in place of a DC sweep, because Newton fails at every DC sweep point
* of this bench and gmin stepping then costs about 0.3 s a point. At this rate the replica loop (3 MHz)
* is settled, and the 10 pF on the replica node draws 10 pA, 0.00002% of the pump current.
vout out 0 pwl(0 0.35 10m 0.35 910m 1.25)

xpump up upb dn dnb hold ibias out vdd 0 cp

.control
set num_threads=1

* UP alone, current into vout
tran 10m 910m 10m
linearize i(vout) v(out)
let iup = i(vout)
let vo = v(out)

* DN alone, current out of vout
alterparam uphigh=0
alterparam dnhigh=1
reset
tran 10m 910m 10m
linearize i(vout)
let idn = -i(vout)

* 91 points, 0.35 to 1.25 V
let iup = tran2.iup
let vo = tran2.vo
let grid = 0.35 + 0.01 * vector(91)
if length(vo) ne 91 | length(idn) ne 91
  echo "error: the ramp was not sampled at 91 points"
else
  if vecmax(abs(vo - grid)) gt 1e-6
    echo "error: the ramp was sampled off the output grid"
  end
end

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
