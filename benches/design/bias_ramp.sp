* Bias and regulator from a 10 us supply ramp
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.temp 27
.param vdd=1.8 vref=1.2
.include "../../ip/bias.sp"
.include "../../ip/ldo.sp"
vsup vdd 0 pwl(0 0 10u {vdd})
vr vrefsrc 0 {vref}
rs vrefsrc vref 10k
xb vref vrefb icp iota ildo vlow vmid vhigh vdd 0 bias
vcp icp 0 0.9
vota iota 0 0.9
xl vrefb s0 s1 s2 vreg ildo vdd 0 ldo
vs0 s0 0 pwl(0 0 10u {vdd})
vs1 s1 0 pwl(0 0 10u {vdd})
vs2 s2 0 pwl(0 0 10u {vdd})
rload vreg 0 1.5k
.control
set num_threads=1
tran 20n 30u uic
meas tran vrefb_end find v(vrefb) at=30u
meas tran vlow_end find v(vlow) at=30u
meas tran vmid_end find v(vmid) at=30u
meas tran vhigh_end find v(vhigh) at=30u
meas tran vreg_end find v(vreg) at=30u
meas tran icp_end find i(vcp) at=30u
meas tran t_vreg when v(vreg)=1.45 rise=1
meas tran t_vrefb when v(vrefb)=1.18 rise=1
wrdata ramp_tt.txt v(vdd) v(vrefb) v(vlow) v(vmid) v(vhigh) v(vreg) v(xb.t_top) v(xb.t_08) v(xb.t_035) v(xb.l_1) v(xb.l_g)
.endc
.end
