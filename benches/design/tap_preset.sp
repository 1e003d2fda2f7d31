* Loop-filter preset settling from the bias taps
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.temp 27
.param vdd=1.8 vref=1.2
.include "../../ip/bias.sp"
.include ../../ip/lpf.sp
vsup vdd 0 {vdd}
vr vrefsrc 0 {vref}
rs vrefsrc vref 10k
xb vref vrefb icp iota ildo vlow vmid vhigh vdd 0 bias
vcp icp 0 0.9
vota iota 0 0.9
vldo ildo 0 0.9
rlad vrefb 0 1.2Meg
xf in vctrl p0 p1 vlow vmid vhigh vdd 0 lpf
* 01 vlow, 10 vmid, 11 vhigh: vhigh at 20u, vlow at 24u, vmid at 28u, off at 32u
vp0 p0 0 pwl(0 0 20u 0 20.01u {vdd} 28u {vdd} 28.01u 0 40u 0)
vp1 p1 0 pwl(0 0 20u 0 20.01u {vdd} 24u {vdd} 24.01u 0 28u 0 28.01u {vdd} 32u {vdd} 32.01u 0)
.ic v(xf.c2top)=0.35 v(in)=0.35 v(vctrl)=0.35
.control
set num_threads=1
tran 5n 33u
meas tran vh_ref find v(vhigh) at=19.9u
meas tran vh_c2 find v(xf.c2top) at=20.21u
meas tran vh_vc find v(vctrl) at=20.21u
meas tran vl_ref find v(vlow) at=23.9u
meas tran vl_c2 find v(xf.c2top) at=24.21u
meas tran vl_vc find v(vctrl) at=24.21u
meas tran vm_ref find v(vmid) at=27.9u
meas tran vm_c2 find v(xf.c2top) at=28.21u
meas tran vm_vc find v(vctrl) at=28.21u
meas tran vm_end find v(vmid) at=31.9u
wrdata preset_tt.txt v(xf.c2top) v(vctrl) v(vlow) v(vmid) v(vhigh)
.endc
.end
