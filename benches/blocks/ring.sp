
* supply, reference, bias and the regulator at code 7
vsupply vdd 0 {vdd}
vrefsrc vref_src 0 {vref}
rvref vref_src vref 10k
xbias vref vrefb ibias_cp ibias_ota ibias_ldo vlow vmid vhigh vdd 0 bias
xldo vrefb vdd vdd vdd vreg ibias_ldo vdd 0 ldo

* ring and ring buffer
vctl vctrl 0 {vctrl}
vb0 band0 0 0
vb1 band1 0 0
vb2 band2 0 0
xvco vctrl band0 band1 band2 ring vreg 0 vco
xringbuf ring pll_clk vdd 0 ringbuf

* The divider's and the clock mux's inputs stand as 5 fF each. With the divider itself on pll_clk the ring
* read within 0.01% at tt (band 3, vctrl 0.8 V) and the run took three times the CPU.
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

* ring kicked off its metastable point
.ic v(xvco.r1)=0 v(xvco.r2)=1.5
.save v(pll_clk) v(vreg)
