* Behavioural divider, modulus 8 + p, XSPICE gates
.subckt mmd in p0 p1 p2 out vdd vss
ain [in p0 p1 p2] [clock d_p0 d_p1 d_p2] mmd_in
.model mmd_in adc_bridge(in_low = 0.9 in_high = 0.9 rise_delay = 20p fall_delay = 20p)

* Count register. Counts 0 to 7 + m, m being p latched when the output falls.
* The loop bench needs a known first output edge, so the count starts at 4 with m = 1:
* the first output comes on the fifth input edge.
acount0 next0 clock NULL NULL count0 count0_n mmd_ff0
acount1 next1 clock NULL NULL count1 count1_n mmd_ff0
acount2 next2 clock NULL NULL count2 count2_n mmd_ff1
acount3 next3 clock NULL NULL count3 count3_n mmd_ff0

* count + 1
acarry01 [count0 count1] carry01 mmd_and
acarry012 [count0 count1 count2] carry012 mmd_and
asum1 [count1 count0] sum1 mmd_xor
asum2 [count2 carry01] sum2 mmd_xor
asum3 [count3 carry012] sum3 mmd_xor

* terminal count: count + 1 = 8 + m
aequal0 [count0_n modulus0] equal0 mmd_xnor
aequal1 [sum1 modulus1] equal1 mmd_xnor
aequal2 [sum2 modulus2] equal2 mmd_xnor
aterminal [sum3 equal0 equal1 equal2] terminal mmd_and
aterminal_n terminal terminal_n mmd_inv

anext0 [count0_n terminal_n] next0 mmd_and
anext1 [sum1 terminal_n] next1 mmd_and
anext2 [sum2 terminal_n] next2 mmd_and
anext3 [sum3 terminal_n] next3 mmd_and

* output high for counts 0 to 3
ahigh [next2 next3] high mmd_nor
aout_ff high clock NULL NULL dout dout_n mmd_ff0

* modulus latch, p read once a cycle, four input edges after the output edge
amodulus0 d_p0 dout_n NULL NULL modulus0 modulus0_n mmd_ff1
amodulus1 d_p1 dout_n NULL NULL modulus1 modulus1_n mmd_ff0
amodulus2 d_p2 dout_n NULL NULL modulus2 modulus2_n mmd_ff0

aout [dout] [out] mmd_out
.model mmd_out dac_bridge(out_low = 0 out_high = {vdd} out_undef = {vdd/2} t_rise = 50p t_fall = 50p)

.model mmd_ff0 d_dff(clk_delay = 10p set_delay = 10p reset_delay = 10p ic = 0 rise_delay = 10p fall_delay = 10p)
.model mmd_ff1 d_dff(clk_delay = 10p set_delay = 10p reset_delay = 10p ic = 1 rise_delay = 10p fall_delay = 10p)
.model mmd_and d_and(rise_delay = 1p fall_delay = 1p)
.model mmd_xor d_xor(rise_delay = 1p fall_delay = 1p)
.model mmd_xnor d_xnor(rise_delay = 1p fall_delay = 1p)
.model mmd_nor d_nor(rise_delay = 1p fall_delay = 1p)
.model mmd_inv d_inverter(rise_delay = 1p fall_delay = 1p)
.ends mmd
