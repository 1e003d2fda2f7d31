
* supply, reference and bias
vsupply vdd 0 {vdd}
vrefsrc vref_src 0 {vref}
rvref vref_src vref 10k
xbias vref vrefb ibias_cp ibias_ota ibias_ldo vlow vmid vhigh vdd 0 bias

* regulator at code 6, stepped to 7 at 100 ns; vss0_dc raises ss0 for the operating point at code 7
vss0 ss0 ss0_dc pwl(0 0 100n 0 100.1n {vdd})
vss0_dc ss0_dc 0 0
vss1 ss1 0 {vdd}
vss2 ss2 0 {vdd}
xldo vrefb ss0 ss1 ss2 vreg ibias_ldo vdd 0 ldo

* ring on its lowest band at the bottom of the control window
vctl vctrl 0 0.35
vb0 band0 0 0
vb1 band1 0 0
vb2 band2 0 0
xvco vctrl band0 band1 band2 ring vreg 0 vco
xringbuf ring pll_clk vdd 0 ringbuf
cw_div_in pll_clk 0 5f
cw_mux_in pll_clk 0 5f

* wire loads of the top
cw_ring ring 0 10f
cw_pll_clk pll_clk 0 30f
cw_vctrl vctrl 0 30f
cw_vreg vreg 0 50f
cw_vrefb vrefb 0 20f
cw_vlow vlow 0 20f
cw_vmid vmid 0 20f
cw_vhigh vhigh 0 20f
cw_ibias_cp ibias_cp 0 20f
cw_ibias_ota ibias_ota 0 20f
cw_ibias_ldo ibias_ldo 0 20f

.ic v(xvco.r1)=0 v(xvco.r2)=1.5
.save v(vreg) v(pll_clk)

.control
set num_threads=1

* code 7 at the operating point, the final value
alter vss0_dc dc = $&vdd_v
op
let final = v(vreg)
setplot const
let final = op1.final
let inner = 0.99 * final
let outer = 0.993 * final
alter vss0_dc dc = 0

* The step takes microseconds, so the run stops once vreg is past 99.3% of its final value; vreg rises
* without overshoot, because the tap filter's 150 kHz pole is far below the regulator's loop. The ring is only
* the load here, so the truncation error sets the time step up to 250 ps; against 100 ps the settling time
* moves by 0.3% (tt).
stop when v(vreg) > $&outer
tran 250p 6u 0 250p
meas tran v6 avg v(vreg) from=60n to=100n
meas tran settled when v(vreg)=$&inner rise=last
echo "regulator: $&final $&v6 $&settled"
.endc
.end
