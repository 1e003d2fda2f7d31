
* reference clock through its source impedance
vsupply vdd 0 {vdd}
vrefclk ref_src 0 pulse(0 1.8 5n 1n 1n 9n 20n)
rrefclk ref_src ref_in 1k
xrefbuf ref_in ref_clk vdd 0 refbuf

* loads: phase detector, clock mux on the reference, wires
vlow_in low 0 0
xpfd ref_clk low up upb dn dnb vdd 0 pfd
xmux ref_clk low low low mux_out ack vdd 0 clkmux
cw_ref_clk ref_clk 0 20f
cw_up up 0 10f
cw_upb upb 0 10f
cw_dn dn 0 10f
cw_dnb dnb 0 10f
cw_mux_out mux_out 0 10f

.ic v(xpfd.up_q)=0 v(xpfd.dn_q)=0
.save v(ref_in) v(ref_clk)

.control
set num_threads=1
tran 10p 18n 0 50p
let half = const.vdd_v / 2
meas tran in_rise when v(ref_in)=0.9 rise=1
meas tran out_rise when v(ref_clk)=half rise=1
meas tran in_fall when v(ref_in)=0.9 fall=1
meas tran out_fall when v(ref_clk)=half fall=1
echo "refbuf: $&in_rise $&out_rise $&in_fall $&out_fall"
.endc
.end
