
* supply, reference and bias with its tap buffers
vsupply vdd 0 {vdd}
vrefsrc vref_src 0 {vref}
rvref vref_src vref 10k
xbias vref vrefb ibias_cp ibias_ota ibias_ldo vlow vmid vhigh vdd 0 bias

* preset 01 (vlow) until 500 ns, then 10 (vmid)
vpreset0 preset0 0 pwl(0 {vdd} 500n {vdd} 500.1n 0)
vpreset1 preset1 0 pwl(0 0 500n 0 500.1n {vdd})
xlpf cp_out vctrl preset0 preset1 vlow vmid vhigh vdd 0 lpf

* wire loads of the top
cw_cp_out cp_out 0 30f
cw_vctrl vctrl 0 30f
cw_vrefb vrefb 0 20f
cw_vlow vlow 0 20f
cw_vmid vmid 0 20f
cw_vhigh vhigh 0 20f
cw_ibias_cp ibias_cp 0 20f
cw_ibias_ota ibias_ota 0 20f
cw_ibias_ldo ibias_ldo 0 20f

.ic v(cp_out)=0.35 v(xlpf.c2top)=0.35 v(vctrl)=0.35
.save v(vlow) v(vmid) v(vhigh) v(xlpf.c2top) v(vctrl)

.control
set num_threads=1
tran 1n 1.5u 0 1n
meas tran vlow_v find v(vlow) at=499n
meas tran vmid_v find v(vmid) at=499n
meas tran vhigh_v find v(vhigh) at=499n
meas tran c2_from find v(xlpf.c2top) at=500n
meas tran c2_to find v(xlpf.c2top) at=1.5u
meas tran vctrl_from find v(vctrl) at=500n
meas tran vctrl_to find v(vctrl) at=1.5u
let c2_tau = c2_from + 0.632 * (c2_to - c2_from)
let c2_one = c2_from + 0.99 * (c2_to - c2_from)
let vctrl_tau = vctrl_from + 0.632 * (vctrl_to - vctrl_from)
meas tran c2_t63 when v(xlpf.c2top)=c2_tau rise=1 td=500n
meas tran c2_t99 when v(xlpf.c2top)=c2_one rise=1 td=500n
meas tran vctrl_t63 when v(vctrl)=vctrl_tau rise=1 td=500n
echo "taps: $&vlow_v $&vmid_v $&vhigh_v"
echo "preset: $&c2_from $&c2_to $&c2_t63 $&c2_t99 $&vctrl_t63"
.endc
.end
