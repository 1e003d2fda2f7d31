* Behavioural clock mux, no synchroniser
.subckt clkmux ref pll sel reset out ack vdd vss
bselect select vss v = u2((v(sel, vss) - 0.4 * v(vdd, vss)) / (0.2 * v(vdd, vss)))
bclear clear vss v = u2((v(reset, vss) - 0.4 * v(vdd, vss)) / (0.2 * v(vdd, vss)))
bout out vss v = (1 - v(clear)) * (v(select) * v(pll, vss) + (1 - v(select)) * v(ref, vss))
back ack vss v = v(vdd, vss) * (1 - v(clear)) * v(select)
.ends clkmux
