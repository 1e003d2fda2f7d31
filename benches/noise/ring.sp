* Ring with its regulator, bias and loads, for the noise decks

vsupply vdd 0 {vdd}
vrefsrc vref_src 0 {vref * vref_scale}
rvref vref_src vref 10k
vctl vctrl 0 dc {vctrl_v} ac 1
vband0 band0 0 {band0_v}
vband1 band1 0 {band1_v}
vband2 band2 0 {band2_v}

xbias vref vrefb ibias_cp ibias_ota ibias_ldo vlow vmid vhigh vdd 0 bias
xldo vrefb vdd vdd vdd vreg ibias_ldo vdd 0 ldo
xvco vctrl band0 band1 band2 ring vreg 0 vco
xringbuf ring pll_clk vdd 0 ringbuf

* bias outputs for the pump and its amplifier, loaded as in the loop bench
rcp_load ibias_cp vdd 20k
rota_load ibias_ota vdd 20k

* The divider and mux inputs are their gate capacitance (about 5 fF each, as in the osc bench). The divider
* itself would cost 2.6 times the CPU of the ring run, and behind the ring buffer it does not move the ring's edges.
cw_mmd_in pll_clk 0 5f
cw_mux_in pll_clk 0 5f

* wire loads of the top level
cw_ring ring 0 10f
cw_pll_clk pll_clk 0 30f
cw_vreg vreg 0 50f
cw_vrefb vrefb 0 20f
cw_ibias_ldo ibias_ldo 0 20f
