* Reference buffer fed through its source resistance, loaded by the PFD

vsupply vdd 0 {vdd}
vclock clock 0 dc 0 ac 1 pulse(0 {vdd} 5n 1n 1n 9n 20n)
rclock clock ref_in 1k
xrefbuf ref_in ref_clk vdd 0 refbuf

* PFD with its feedback input low, so its reference flop holds after the first edge
xpfd ref_clk fb up upb dn dnb vdd 0 pfd
vfb fb 0 0
cw_ref_clk ref_clk 0 20f
* clock mux reference input, its gate capacitance
cw_mux_ref ref_clk 0 5f
