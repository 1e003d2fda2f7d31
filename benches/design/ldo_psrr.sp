* Regulator supply rejection at 1 MHz, 0.3 to 2 mA
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.temp 27
.param vdd=1.8 vref=1.2
.include "../../ip/bias.sp"
.include "../../ip/ldo.sp"
vsup vdd 0 dc {vdd} ac 1
vr vrefsrc 0 {vref}
rs vrefsrc vref 10k
xb vref vrefb icp iota ildo vlow vmid vhigh vdd 0 bias
vcp icp 0 0.9
vota iota 0 0.9
xl vrefb s0 s1 s2 vreg ildo vdd 0 ldo
vs0 s0 0 {vdd}
vs1 s1 0 {vdd}
vs2 s2 0 {vdd}
iload vreg 0 1m
.control
set num_threads=1
foreach load 0.3m 1m 2m
  alter iload dc=$load
  ac dec 20 1k 100Meg
  meas ac psrr_1meg find vdb(vreg) at=1e6
  meas ac psrr_vrefb find vdb(vrefb) at=1e6
  meas ac psrr_peak max vdb(vreg)
  echo "load $load"
  print psrr_1meg psrr_vrefb psrr_peak
end
.endc
.end
