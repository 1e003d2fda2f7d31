
* supply, reference and bias
vsupply vdd 0 {vdd}
vrefsrc vref_src 0 {vref}
rvref vref_src vref 10k
xbias vref vrefb ibias_cp ibias_ota ibias_ldo vlow vmid vhigh vdd 0 bias

* Reference through its buffer. A second reference buffer stands in for the divider's output driver, so
* the phase detector sees real edges on both inputs.
vrefclk ref_src 0 pulse(0 1.8 5n 1n 1n 9n 20n)
rrefclk ref_src ref_in 1k
xrefbuf ref_in ref_clk vdd 0 refbuf
rfbclk fb_src fb_in 1k
xfbbuf fb_in div_out vdd 0 refbuf

* phase detector, pump and filter, presets open
xpfd ref_clk div_out up upb dn dnb vdd 0 pfd
vhold hold 0 0
xcp up upb dn dnb hold ibias_cp cp_out vdd 0 cp
vpreset0 preset0 0 0
vpreset1 preset1 0 0
xlpf cp_out vctrl preset0 preset1 vlow vmid vhigh vdd 0 lpf

* wire loads of the top
cw_ref_clk ref_clk 0 20f
cw_div_out div_out 0 20f
cw_up up 0 10f
cw_upb upb 0 10f
cw_dn dn 0 10f
cw_dnb dnb 0 10f
cw_cp_out cp_out 0 30f
cw_vctrl vctrl 0 30f
cw_vrefb vrefb 0 20f
cw_vlow vlow 0 20f
cw_vmid vmid 0 20f
cw_vhigh vhigh 0 20f
cw_ibias_cp ibias_cp 0 20f
cw_ibias_ota ibias_ota 0 20f
cw_ibias_ldo ibias_ldo 0 20f

.ic v(xpfd.up_q)=0 v(xpfd.dn_q)=0
.save v(ref_in) v(fb_in) v(up) v(dn) v(xlpf.c2top)
.save @c.xlpf.xc1.c1[i] @c.xlpf.xc2a.c1[i] @c.xlpf.xc2b.c1[i] @c.xlpf.xc2c.c1[i] @c.xlpf.xc2d.c1[i]
.save @c.xlpf.xc3.c1[i] @c.xlpf.cw_in[i] @c.xlpf.cw_c2[i] @c.xlpf.cw_vctrl[i] @cw_cp_out[i] @cw_vctrl[i]
