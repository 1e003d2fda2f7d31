
* 500 MHz at the ring's swing into the ring buffer, through a source impedance
vsupply vdd 0 {vdd}
vclk clk_src 0 pulse(0 1.5 0.2n 100p 100p 0.9n 2n)
rclk clk_src ring 1k
cw_ring ring 0 10f
xringbuf ring pll_clk vdd 0 ringbuf
cw_pll_clk pll_clk 0 30f

* divider at modulus 9 (p = 1), loaded by the phase detector
vp0 p0 0 {vdd}
vp1 p1 0 0
vp2 p2 0 0
xmmd pll_clk p0 p1 p2 div_out vdd 0 mmd
cw_div_out div_out 0 20f
vlow_in low 0 0
xpfd low div_out up upb dn dnb vdd 0 pfd
cw_up up 0 10f
cw_upb upb 0 10f
cw_dn dn 0 10f
cw_dnb dnb 0 10f

* Divider state at t = 0: out rises on the 7th rising edge of pll_clk, then on every 9th.
.ic v(xmmd.x1.qb)=0 v(xmmd.x2.qc)=0 v(xmmd.x3.qc)=0
.ic v(xmmd.x1.mb)={vdd} v(xmmd.x1.sb)={vdd} v(xmmd.x2.mc)={vdd} v(xmmd.x2.sc)={vdd} v(xmmd.x3.mc)={vdd} v(xmmd.x3.sc)={vdd}
.ic v(xmmd.r0c)=0 v(xmmd.r1c)={vdd} v(xmmd.r2c)={vdd}
.ic v(xpfd.up_q)=0 v(xpfd.dn_q)=0
.save v(pll_clk) v(div_out)

.control
set num_threads=1
tran 10p 32n 0 50p
let half = const.vdd_v / 2
meas tran clk7 when v(pll_clk)=half rise=7
meas tran out1 when v(div_out)=half rise=1
meas tran clk16 when v(pll_clk)=half rise=16
meas tran out2 when v(div_out)=half rise=2
echo "divider: $&clk7 $&out1 $&clk16 $&out2"
.endc
.end
