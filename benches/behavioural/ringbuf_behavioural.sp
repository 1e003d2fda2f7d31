* Behavioural ring buffer, 0.75 V threshold, 50 ps output time constant
.subckt ringbuf in out vdd vss
bswitch switch vss v = v(vdd, vss) * (0.5 + 0.5 * tanh((v(in, vss) - 0.75) / 0.02))
rslew switch edge 1k
cslew edge vss 50f
bout out vss v = v(edge, vss)
.ends ringbuf
