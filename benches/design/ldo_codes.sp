* Regulator output against the soft-start code, 0.3 mA
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.temp 27
.param vdd=1.8 vref=1.2
.include "../../ip/bias.sp"
.include "../../ip/ldo.sp"
vsup vdd 0 {vdd}
vr vrefsrc 0 {vref}
rs vrefsrc vref 10k
xb vref vrefb icp iota ildo vlow vmid vhigh vdd 0 bias
vcp icp 0 0.9
vota iota 0 0.9
xl vrefb s0 s1 s2 vreg ildo vdd 0 ldo
vs0 s0 0 0
vs1 s1 0 0
vs2 s2 0 0
iload vreg 0 0.3m
.control
set num_threads=1
* code levels are fixed at 1.8 V; change them with .param vdd
let code = 0
while code < 8
  let bit0 = 1.8 * (code % 2)
  let bit1 = 1.8 * (floor(code / 2) % 2)
  let bit2 = 1.8 * floor(code / 4)
  alter vs0 dc = $&bit0
  alter vs1 dc = $&bit1
  alter vs2 dc = $&bit2
  op
  let error_pct = 100 * (v(vreg) / ((code + 1) / 8 * 1.5) - 1)
  echo "code $&code"
  print v(vreg) v(xl.vsel) error_pct
  let code = code + 1
end
.endc
.end
