* Behavioural tri-state PFD, 300 ps reset path
.subckt pfd ref fb up upb dn dnb vdd vss
ain [ref fb] [dref dfb] pfd_in
.model pfd_in adc_bridge(in_low = 0.9 in_high = 0.9 rise_delay = 20p fall_delay = 20p)

aone one pfd_one
.model pfd_one d_pullup(load = 0)

* flip-flops; reset 270 + 20 + 10 ps after the later one sets
aup one dref NULL reset qup qupb pfd_ff
adn one dfb NULL reset qdn qdnb pfd_ff
.model pfd_ff d_dff(clk_delay = 10p set_delay = 10p reset_delay = 20p ic = 0 rise_delay = 10p fall_delay = 10p)
areset [qup qdn] reset pfd_and
.model pfd_and d_and(rise_delay = 270p fall_delay = 10p)

aout [qup qupb qdn qdnb] [up upb dn dnb] pfd_out
.model pfd_out dac_bridge(out_low = 0 out_high = {vdd} out_undef = {vdd/2} t_rise = 50p t_fall = 50p)
.ends pfd
