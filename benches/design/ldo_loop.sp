* Regulator loop gain and phase margin, 0.1 to 3 mA
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.temp 27
.param vdd=1.8 vref=1.2
.include "../../ip/bias.sp"
.include "ldo_open.sp"
vsup vdd 0 {vdd}
vr vrefsrc 0 {vref}
rs vrefsrc vref 10k
xb vref vrefb icp iota ildo vlow vmid vhigh vdd 0 bias
vcp icp 0 0.9
vota iota 0 0.9
xl vrefb s0 s1 s2 vreg ildo vdd 0 ldo_open
vs0 s0 0 {vdd}
vs1 s1 0 {vdd}
vs2 s2 0 {vdd}
iload vreg 0 1m
.control
set num_threads=1
foreach load 0.1m 0.3m 1m 2m 3m
  alter iload dc=$load
  ac dec 40 1k 2G
  let gain = -v(xl.fbd)/v(xl.fb)
  let gain_db = db(gain)
  let phase = 180/pi*cph(gain)
  meas ac crossover when gain_db=0 fall=1
  meas ac phase_x find phase when gain_db=0 fall=1
  meas ac gain_1meg find gain_db at=1e6
  let margin = 180 + phase_x
  echo "load $load"
  print crossover margin gain_1meg
end
.endc
.end
