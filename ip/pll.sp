* Fractional-N audio clock PLL, analog top
.subckt pll vdd vss vref ref_in clk_out ref_clk div_out vctrl band0 band1 band2 ss0 ss1 ss2 p0 p1 p2 hold
+ preset0 preset1 sel mux_reset ack

* Bias and ring supply
xbias vref vrefb ibias_cp ibias_ota ibias_ldo vlow vmid vhigh vdd vss bias
xldo vrefb ss0 ss1 ss2 vreg ibias_ldo vdd vss ldo

* Reference path and phase detector
xrefbuf ref_in ref_clk vdd vss refbuf
xpfd ref_clk div_out up upb dn dnb vdd vss pfd

* Pump and filter (the pump drives lpf.in, never the ring's vctrl)
xcp up upb dn dnb hold ibias_cp cp_out vdd vss cp
xlpf cp_out vctrl preset0 preset1 vlow vmid vhigh vdd vss lpf

* Ring, its buffer and the divider
xvco vctrl band0 band1 band2 ring vreg vss vco
xringbuf ring pll_clk vdd vss ringbuf
xmmd pll_clk p0 p1 p2 div_out vdd vss mmd

* Output clock
xmux ref_clk pll_clk sel mux_reset mux_out ack vdd vss clkmux
xoutbuf mux_out clk_out vdd vss outbuf

* Top-level wire loads
cw_ref_clk ref_clk vss 20f
cw_div_out div_out vss 20f
cw_up up vss 10f
cw_upb upb vss 10f
cw_dn dn vss 10f
cw_dnb dnb vss 10f
cw_cp_out cp_out vss 30f
cw_vctrl vctrl vss 30f
cw_ring ring vss 10f
cw_pll_clk pll_clk vss 30f
cw_mux_out mux_out vss 10f
cw_vreg vreg vss 50f
cw_vrefb vrefb vss 20f
cw_vlow vlow vss 20f
cw_vmid vmid vss 20f
cw_vhigh vhigh vss 20f
cw_ibias_cp ibias_cp vss 20f
cw_ibias_ota ibias_ota vss 20f
cw_ibias_ldo ibias_ldo vss 20f
.ends pll
