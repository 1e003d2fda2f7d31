* Behavioural ring, f = f0(band) (1 + 0.4 (vctrl - 0.8)) with the tt band table
.subckt vco vctrl band0 band1 band2 out vreg vss

bcode code vss v = (v(band0, vss) > 0.9) + 2 * (v(band1, vss) > 0.9) + 4 * (v(band2, vss) > 0.9)

* frequency in GHz; f0 at vctrl 0.8 V, control clipped to 0.35 to 1.25 V
bf0 f0 vss v = v(code) < 0.5 ? 0.275 : v(code) < 1.5 ? 0.313 : v(code) < 2.5 ? 0.354 : v(code) < 3.5 ? 0.413 :
+ v(code) < 4.5 ? 0.466 : v(code) < 5.5 ? 0.559 : v(code) < 6.5 ? 0.670 : 0.803
bfreq freq vss v = v(f0) * (1 + 0.4 * (min(max(v(vctrl, vss), 0.35), 1.25) - 0.8))

* Phase in cycles, kept as the offset from a fixed 500 MHz so that the node stays small against reltol.
* The integrator starts at zero; ring_phase (deck parameter, cycles) sets the phase at time zero.
bphase vss phase i = (time > 0) * (v(freq) - 0.5)
cphase phase vss 1n
rphase phase vss 1e15

bout out vss v = v(vreg, vss) * (0.5 + 0.5 * tanh(4 * sin(6.283185307179586 * (500e6 * time + v(phase) + ring_phase))))
.ends vco
