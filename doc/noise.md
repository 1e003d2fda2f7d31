# Noise estimates

The loop model integrates the jitter from the ring's phase noise, the pump's current noise and the reference
buffer's phase noise, and takes all three from the parameter file. ngspice has no periodic noise analysis and its
devices are silent in a transient, so we cannot simulate any of them directly. `benches/noise.sh OUT` estimates
them instead: transient runs give the sensitivities, `.noise` at frozen bias points gives the sources, and the
two are combined by hand. The script runs at the typical corner only, inside the command bench that writes the
parameter file, and appends the optional rows `ring_pn_carrier_hz`, `ring_pn`, `cp_noise` and `ref_pn`, each at
offsets of 1 kHz to 100 MHz, two a decade. Every number it writes is an estimate from the schematic.

## Ring

The ring runs with its regulator (code 7), the bias block and the ring buffer, with the top level's wire loads.
The divider and mux inputs are 5 fF each, as in the `osc` bench, because the divider itself would cost 2.6 times
the CPU of the ring and sits behind the ring buffer. The block characterisation's ring rows (every band at 0.8 V, in the
parameter file) give the band nearest 491.52 MHz (band 3 of the extracted ring at tt). Two 22 ns runs 0.1 V apart around the control voltage guessed from
a gain of 0.55 of the band's frequency per volt give the control voltage for 491.52 MHz by interpolation, and their
slope is the ring gain to vctrl. The carrier is then
measured in the long unkicked run, within about 0.3% of the target.

**Impulse sensitivity.** We inject 24 charge kicks of 4 fC into the stage-1 node, one every four ring cycles, at
phases k/24 after the node's rising crossing of half the regulated swing. Each kick is a 20 ps triangle. The
phase step of a kick is read three cycles later, against an unkicked run of the same deck, less the steps of the
kicks before it. The ISF is kept in rad/C (phase advance over injected charge), so it needs no qmax. The kicked
run drifts from the unkicked one by up to 1% of a cycle, so each kick's phase is taken from the kicked run's own
edge. Six more kicks of 8 fC at every fourth phase check linearity: their rms ISF must be within 10% of the
single kicks' ISF at the same phases.

**Sources.** The unkicked run's last cycle is sampled at 32 evenly spread phases. At each, the five ring nodes
are held by voltage sources at their transient values, and `.noise` reads the short-circuit current noise into the
stage-1 node through a 1 ohm transresistance. Every device's contribution comes out separately, and its flicker
part is the model's 1/f term; the rest is counted as white. Only stage 1's own devices (switching pair, starving
pair and band switches) are summed here, and the five stages are taken as identical and uncorrelated. The
extracted ring numbers its devices afresh (one a finger), so devices are sorted by the nets on their channels:
stage 1's are those on vp1, vn1 or its bank nodes, the control path's those on vbp, vbn or the two resistor
nodes, and the NMOS mirror's those on vbn.

**Combination.** With h the ISF in rad/C, S_w and S_f the white and flicker current densities (A²/Hz, one-sided)
and angle brackets for the mean over the cycle:

| part | L(f), dBc/Hz |
|---|---|
| stages, white | 5 ⟨h² S_w⟩ / (2 (2πf)²) |
| stages, flicker | 5 Σ over devices ⟨h √S_f⟩² / (2 (2πf)²) |
| V-to-I devices (xmin, xrin, xmfl, xrfl, xmpd) | K_vctrl² S_vbn / G² / (2 f²) |
| NMOS mirror (xmpm, xmnd) | K_vbn² S_vbn / (2 f²) |
| regulator and bias (ldo, bias) | K_vreg² S_vreg / (2 f²) |

The cyclostationary noise is handled by taking the ISF and the device noise at the same phases, so the flicker
upconversion comes from the ISF's mean weighted by each device's own noise over the cycle. The slow sources are
read at every eighth bias point and averaged. Devices ahead of the PMOS diode move both bias lines as vctrl does,
so their noise at vbn is referred to vctrl through vctrl's own gain G to vbn. The NMOS mirror moves vbn alone, so
its noise takes the gain to vbn, measured with 5 uA pushed into vbn (about 8 mV). The gain to vreg comes from a
run with the reference voltage 2% high, which moves vreg by 2% (30 mV).

The rows are S_φ/2 of a free-running ring, so they come close to 0 dBc/Hz at 1 kHz, where the small-angle
picture no longer holds and the loop suppresses the ring anyway. Left out are the noise on vctrl itself (filter and pump, which the loop model adds), the ring buffer and
divider, the band-select drivers and the reference voltage's own source.

**Accuracy.** The stage white part rests on the ISF's rms value, which the kick read-out gives to a few percent
(the two runs drift apart numerically by about 0.1 ps a cycle, against steps of up to 7 ps), and on frozen bias
points, which ignore the capacitive currents of the switching nodes. We expect it to hold within about 3 dB. The
stage flicker part rests on the ISF's mean, about a tenth of its rms, so it is the difference of two lobes and
the least certain part, within perhaps 6 dB. The slow sources, which dominate at the typical corner, follow the
kit's flicker model and two measured gains, which are secants over 8 and 30 mV. We expect them, and the total,
to hold within about 3 dB. For scale, the ring PLL of "A system-on-chip 1.5 GHz phase locked loop realized using
40 nm CMOS technology" (section 3) measures -81 dBc/Hz at 1 MHz and 13 ps rms at 500 MHz.

## Pump

The pump, its amplifier and the bias block run with the output held by a voltage source at the lock voltage (the
ring's control voltage for 491.52 MHz, 0.73 V on the extracted ring at tt), and the current into that source is read through a 1 ohm
transresistance. `.noise` runs with UP and DN both high, then both low,
and the two densities are weighted by the PFD reset overlap (`pfd_reset_s` from the parameter file if it is
there, else 290 ps) over the 20 ns reference period. Only the pump's and the bias block's devices are summed.
Every noise deck sets the default sparse solver, because KLU breaks `.noise`.

## Reference buffer

A DC sweep finds the input level that puts `ref_clk` at half supply, and `.noise` there gives the output noise.
A 50 MHz transient through the 1 kohm source, with 1 ns input edges and the PFD as load, gives the output edge
slope at half supply. Each rising edge samples the output noise, so the noise above 25 MHz folds into the band,
and we add the output noise integrated from 1 kHz to 100 GHz as a white floor of 2σ²/fref. The phase noise is
then L(f) = (2π fref)² (S_v(f) + 2σ²/fref) / slope² / 2. The DC gain at the threshold is higher than any edge
sees, so this is an upper bound.

## Checks

The script stops with a non-zero exit when an ngspice run fails or reports an error, when a measure is missing,
when the kicked run gains or loses an edge, when the linearity check fails, or when any device's noise density is
negative or not a number (the kit gives a fully-on `nfet_g5v0d10v5` negative thermal noise, and none is used
here, but the check covers every device). It prints its figures as `name = number`, including `noise_cpu_s` and
each part's CPU time.
