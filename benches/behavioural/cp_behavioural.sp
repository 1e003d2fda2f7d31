* Behavioural pump, 50 uA each way
.subckt cp up upb dn dnb hold ibias out vdd vss

* switch states, 0 to 1 across each edge
bup_on up_on vss v = u2(0.5 + (v(up, vss) - v(upb, vss)) / (2 * v(vdd, vss)))
bdn_on dn_on vss v = u2(0.5 + (v(dn, vss) - v(dnb, vss)) / (2 * v(vdd, vss)))
bheld held vss v = u2((v(hold, vss) - 0.4 * v(vdd, vss)) / (0.2 * v(vdd, vss)))

* output current; each side fades out within 100 mV of its rail
bpump vss out i = 50u * (1 - v(held)) * (v(up_on) * u2((v(vdd, out)) / 0.1) - v(dn_on) * u2(v(out, vss) / 0.1))

* diode load for the bias sink
rbias vdd ibias 60k
.ends cp
