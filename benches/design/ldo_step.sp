* Regulator load step, 0.1 to 3 mA in 10 ns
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
vs0 s0 0 {vdd}
vs1 s1 0 {vdd}
vs2 s2 0 {vdd}
iload vreg 0 pwl(0 0.1m 2u 0.1m 2.01u 3m 4u 3m 4.01u 0.1m 6u 0.1m)
.control
set num_threads=1
tran 1n 6u
meas tran vpre find v(vreg) at=1.9u
meas tran vmin min v(vreg) from=2u to=3.5u
meas tran vhi find v(vreg) at=3.9u
meas tran vmax max v(vreg) from=4u to=5.5u
meas tran vend find v(vreg) at=5.9u
wrdata step_tt.txt v(vreg)
.endc
.end
