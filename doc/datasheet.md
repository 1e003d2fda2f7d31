# Datasheet: fractional-N audio clock PLL, SKY130

The PLL multiplies a 50 MHz reference by N = 9.0 to 12.0 (24-bit fraction, MASH 1-1) to give 450 to 600 MHz. Its
ring oscillator runs from its own 1.5 V regulator, and everything else from 1.8 V. This sheet gives what has been
simulated so far. Every figure names the run that made it and says where it comes from: the extracted ring (the
drawn ring oscillator and band bank, extracted with its wiring capacitance, beside the schematics of the other
blocks), the schematic (every other analog block as transistors, with junction areas and estimated wire loads), the
settling run (transistor reference buffer, PFD, pump, filter and bias around a ring fitted to the extracted ring's
transistor characterisation), or the loop model (fed by block characterisation at the same corner, with the
extracted ring). Only the ring is drawn among the analog blocks; the logic is routed by the stock OpenROAD flow.
Random jitter is an estimate from the ring's impulse sensitivity and device noise, never the jitter of a noiseless
run.

## Pins

| pin | direction | description |
|---|---|---|
| `ref_in` | in | 50 MHz reference, 1.8 V CMOS |
| `vref` | in | chip reference voltage, 1.2 V, through its source resistance (about 10 kohm) |
| `clk_out` | out | output clock (reference until lock, then the loop clock), drives 200 fF and a flip-flop clock pin |
| `vdd`, `vss` | supply | 1.71 to 1.89 V |
| `band[2:0]`, `ss[2:0]`, `p[2:0]`, `hold`, `preset[1:0]`, `sel`, `mux_reset` | in | from `pll_digital` |
| `ref_clk`, `div_out`, `ack` | out | to `pll_digital` |
| `vctrl` | analog | control voltage, for test |

The digital top `pll_digital` holds the APB3 registers (CTRL, NINT, NFRAC, BAND, STATUS) and `pll_ctrl`, clocked by
the bus clock, the reference and the divider output, with a two-flop synchroniser on every reset release.

## Results against the specification

The whole `.ci/run` (`make test`: `signoff run signoff/vco.toml`, then `signoff run -j 8 signoff/pll.toml`, one
worker a core) from a clean clone of commit 6eb85ff with an empty HOME made these figures, in 5312 s on the idle
8-core machine; that of 6ca15ed, whose loop and supply benches run each ring characterisation deck once between
them, wrote the same `spec/values.csv` in 5086 s (bench CPU figures below are those of 6eb85ff). The ring's configuration ended SIGNOFF PASS and the PLL's SIGNOFF OPEN (lock and 3 of 3 faults
passed, 40 of 41 spec items; the pump's own `pump_dynamic_match` row is open at ss in `signoff/pending`). Sections below that name an
earlier run keep its figures. The last column says
where each figure comes from: the extracted ring (the `osc`, `band_hold` and `ring` benches, with the regulator,
bias and buffer as schematics), the schematic (pump, amplifier and mux benches), the settling run, the ten
transistor cycles of the whole PLL on the extracted ring, the loop model on the block characterisation at the same
corner (jitter is an estimate), the logic bench, the supply and power benches (extracted ring, other blocks as
schematics; the supply bench closed by the model's loop response), or the routed logic of the `flow` bench (its
rows are listed at tt because the bench runs once; it times the slow and fast Liberty). `pump_mismatch_mc` draws
10 fixed-seed samples at each corner and temperature and gives the worst, and `pump_mismatch_3sigma` gives the mean
plus three standard deviations of 30. The table is printed by `doc/results_table.py` from the run's
`spec/values.csv` files. `(own)` marks the project's own rows, and the stretch rows gate nothing.

| row | limit | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 | from |
|---|---|---|---|---|---|
| tuning_low | <= 450 MHz | 276.9 | 229.6 | 335.8 | extracted ring |
| tuning_high | >= 600 MHz | 1106 | 881.8 | 1366 | extracted ring |
| band_overlap | >= 8% | 23.21 | 17.92 | 28.76 | extracted ring |
| regulator_low | >= 1.45 V | 1.489 | 1.505 | 1.473 | extracted ring |
| regulator_high | <= 1.55 V | 1.5 | 1.517 | 1.483 | extracted ring |
| pump_mismatch | <= 3% | 0.001024 (-40 C) / 0.00109 (125 C) | 0.002372 (-40 C) / 0.0001079 (125 C) | 0.0005539 (-40 C) / 0.002427 (125 C) | schematic |
| pump_mismatch_mc | <= 3% | 1.2 (-40 C) / 0.9133 (125 C) | 1.221 (-40 C) / 0.9208 (125 C) | 1.17 (-40 C) / 0.8995 (125 C) | schematic |
| pump_mismatch_3sigma | <= 3% | 1.36 (-40 C) / 1.025 (125 C) | 1.399 (-40 C) / 1.034 (125 C) | 1.328 (-40 C) / 1.02 (125 C) | schematic |
| jitter_rms | <= 60 ps (tt) | 48.83 |  |  | model |
| jitter_rms_stretch | <= 45 ps (tt, stretch) | 48.83 |  |  | model |
| jitter_rms_44k1 | <= 60 ps (tt) | 50.89 |  |  | model |
| spur_stretch | <= -35 dBc (stretch) | -43.8 | -46.14 | -42.48 | model |
| supply_jitter | <= 120 ps | 20.96 | 30.53 | 27.29 | extracted ring and schematics, model's loop |
| loop_bandwidth | 0.8 to 1.25 MHz (tt) | 0.9867 |  |  | model |
| phase_margin | >= 45 deg | 54.65 | 55.68 | 52.83 | model |
| lock_time | <= 30 us | 17.83 | 17.81 | 19.49 | model |
| freeze_edges | <= 4 | 4 | 4 | 4 | model |
| mux_min_phase | >= 0.5 ns | 0.803 | 0.78 | 0.8137 | schematic |
| power | <= 12 mW (tt) | 4.714 |  |  | extracted ring and schematics |
| lock_phase_tt | <= 200 ps (tt) | 61.23 |  |  | settling run |
| lock_freq_tt | <= 200 ppm (tt) | 12.84 |  |  | settling run |
| lock_phase | <= 200 ps | 61.23 | 23.66 | 64.91 | settling run |
| lock_freq | <= 200 ppm | 12.84 | 58.32 | 32.84 | settling run |
| model_match | <= 20% | 0.25 | 0.29 | 0.11 | model against settling run |
| logic_failures | <= 0 (tt) | 0 |  |  | logic bench |
| logic_scenarios | >= 6 (tt) | 8 |  |  | logic bench |
| logic_reset | <= 0 (tt) | 0 |  |  | logic bench |
| flow_setup | >= 0 ns (tt) | 0.1236 |  |  | routed logic, slow and fast Liberty |
| flow_hold | >= 0 ns (tt) | 0.1052 |  |  | routed logic, slow and fast Liberty |
| flow_violations | <= 0 (tt) | 0 |  |  | routed logic, slow and fast Liberty |
| flow_loop_clock | <= 8 ns (tt) | 8 |  |  | routed logic, slow and fast Liberty |
| flow_ref_clock | <= 20 ns (tt) | 20 |  |  | routed logic, slow and fast Liberty |
| flow_bus_clock | <= 10 ns (tt) | 10 |  |  | routed logic, slow and fast Liberty |
| ota_gain | >= 60 dB (own) | 96.14 (-40 C) / 93 (125 C) | 90.83 (-40 C) / 90.53 (125 C) | 98.02 (-40 C) / 93.29 (125 C) | schematic |
| ota_saturation | >= 50 mV (own) | 122.1 (-40 C) / 135.6 (125 C) | 94.64 (-40 C) / 150.1 (125 C) | 113.3 (-40 C) / 100.5 (125 C) | schematic |
| replica_margin | >= 45 deg (own) | 68.92 (-40 C) / 63 (125 C) | 71.1 (-40 C) / 64.92 (125 C) | 66.32 (-40 C) / 60.38 (125 C) | schematic |
| pump_memory | <= 2% (own) | 1.419 | 1.061 | 1.679 | schematic (PFD, pump and filter) |
| pump_dynamic_match | <= 2% (own) | 1.894 | 2.804 | 1.552 | schematic (PFD, pump and filter) |
| supply_jitter_pump | <= 30 ps (own) | 5.772 | 4.178 | 7.282 | extracted ring and schematics, model's loop |
| hold_vctrl_low | >= 0.35 V (own) | 0.6331 | 0.7685 | 0.6826 | extracted ring |
| hold_vctrl_high | <= 1.25 V (own) | 0.9435 | 0.9323 | 1.144 | extracted ring |
| ten_cycle_count | <= 0 (own) | 0 | 0 | 0 | ten transistor cycles |
| ten_cycle_charge | 0.7 to 1.3 of Icp (own) | 0.975 | 0.9752 | 0.9742 | ten transistor cycles |
| ring_top | >= 600 MHz | 1107 | 883.8 | 1366 | extracted ring |

The four planted faults all failed their checks in that run (bank plates drawn without their link: LVS of the
drawn ring; replica UP source drawn short: pump_mismatch; R2 drawn in the narrow resistor: loop_bandwidth; ss
dropped before the mux's ack: logic_failures). The stretch goals for jitter and spurs are missed, with three
attempts each recorded in `doc/failures.md`.

The release runs below were made on the design before the steady-state charge curve and the two new rows, and have
not been repeated since. `signoff run signoff/vco.toml --release` (signoff 1.6c, on commit 5bd5482, whose ring, layout script and
configuration are those of the CI run) ended SIGNOFF PASS: lock, LVS, extraction, DRC, the `ring_top` row at every
corner and the layout fault passed, with no mismatch simulated. `signoff run signoff/pll.toml --release` (signoff
1.6c) on a clone of commit b32f8b4 ended SIGNOFF PASS after 3770 s: lock, spec 34 of 34 and faults 3 of 3, with the
same figures as the CI run. It ran at the lowest priority beside that CI run for its first 34 minutes.

## The drawn ring

![Layout of the vco cell](plots/layout.png)

The ring oscillator, its band bank, the V-to-I converter with its mirrors and the band-bit inverters are drawn in
`layout/vco.py`, a gdstk script that writes `build/gds/vco.gds`. The cell is 64.0 by 44.9 um (2873 um2). From the
bottom up it holds the bias block with both resistors, the NMOS row in a p-tap ring, a channel with one metal2 track
for each ring node, and the PMOS row in an n-well with an n-tap ring. The five stages are copies of one stage
11 um apart. Each ring node has its own full-length track, and every stage's input and bank wires run up to the top
track whichever track they join, so the nodes carry 18.4 to 20.0 fF of wiring each (r5 also drives the output
inverter). The tracks are ordered r1, r3, r5, r2, r4, so neighbours are two stages apart. Each stage's three MIM
plates (22, 44 and 88 fF) sit over its own PMOS on a vss metal3 sheet, and the starving devices are five fingers
each. The bias PMOS pair is interleaved (xmpd xmpm xmpm xmpd).

`signoff run signoff/vco.toml` in CI signs the cell off: Magic's full rules and the kit's KLayout deck find no error,
netgen matches the layout to `ip/vco.sp` (87 devices and 44 nets on each side in netgen's count; the extracted
netlist has 134 devices, one for each finger), and the extraction gives 644 fF of wiring capacitance in all. Its row `ring_top` (band 7 at 1.25 V, with the regulator, bias, ring
buffer and divider input on the same supply) is met at every corner. The planted fault, in which the smallest bank
plates are drawn without their metal4 link, fails LVS.

The extracted ring replaces the schematic in every bench of `signoff/pll.toml`. Against the schematic without wire
loads, the extracted ring runs at 0.79 to 0.88 of the schematic's frequency. The ratio is lowest on band 7, where
the wiring is the largest share of the load, and highest on band 0, where the bank plates dominate
(`make ring-ratio` on commit a1fcdcb, whose ring, regulator, bias and `osc` bench are those of the CI run above: the
`osc` bench at every corner on both netlists, the ratio at 0.8 V with its least and greatest over the five control
points from 0.35 to 1.25 V):

| band | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| 0 | 0.870 (0.867 to 0.875) | 0.875 (0.873 to 0.880) | 0.866 (0.862 to 0.871) |
| 1 | 0.866 (0.863 to 0.872) | 0.871 (0.868 to 0.876) | 0.864 (0.859 to 0.869) |
| 2 | 0.849 (0.846 to 0.853) | 0.854 (0.851 to 0.858) | 0.845 (0.842 to 0.850) |
| 3 | 0.848 (0.845 to 0.854) | 0.850 (0.848 to 0.856) | 0.847 (0.842 to 0.854) |
| 4 | 0.822 (0.821 to 0.825) | 0.825 (0.824 to 0.828) | 0.820 (0.818 to 0.824) |
| 5 | 0.812 (0.811 to 0.815) | 0.815 (0.815 to 0.818) | 0.811 (0.810 to 0.815) |
| 6 | 0.798 (0.798 to 0.800) | 0.801 (0.801 to 0.803) | 0.797 (0.796 to 0.800) |
| 7 | 0.794 (0.794 to 0.796) | 0.799 (0.799 to 0.802) | 0.794 (0.794 to 0.797) |

### Area

The drawn ring's area comes from the layout. The other blocks are not drawn, so their figure is the sum of their
device areas (channel and contacted diffusion for MOS, plates for MIM, bodies for resistors), printed by
`layout/device_area.py`; wells, spacing and wiring come on top. The filter's C2 and the regulator's output capacitor
set the analog total. The logic's row is the routed core of the `flow` bench in the CI run named above.

| Block | Area (um2) | From |
|---|---:|---|
| bias | 16,731 | devices |
| ldo | 65,342 | devices |
| refbuf | 7 | devices |
| pfd | 68 | devices |
| cp | 27,124 | devices |
| lpf | 65,216 | devices |
| vco | 2,873 | drawn |
| ringbuf | 10 | devices |
| mmd | 112 | devices |
| clkmux | 73 | devices |
| outbuf | 15 | devices |
| analog total | 177,570 | |
| `pll_digital` | 41,017 | routed core (`flow` bench) |
| total | 218,587 | |

The ring's figure is sign-off's `vco.area_um2` (2873.2 um2). With the device areas of the other analog blocks and
the logic's routed core (203.8 by 201.3 um, 46% of it cells) the PLL comes to at least 0.219 mm2 before the analog
blocks' wells, spacing and wiring.


## The closed loop at every corner

The `loop` bench runs at every corner on the extracted ring. It characterises the ring with its regulator, bias,
buffer and divider (bands at 0.8 V, then five points around the lock voltage on the band nearest 491.52 MHz), runs
the settling run on the fitted ring with the logic in fast relock and the reference 4 ns early at the first divider
edge that the pump acts on, then ten reference cycles of the whole PLL on transistors (the extracted ring among
them) started in lock from the settling run's state, and compares the settling run's step response with the loop
model started from the same state. The model's pump comes from the bench's own block characterisation, whose
steady-state charge curve is taken at the model bench's grid voltage nearest the lock voltage (0.8 V at every
corner). The figures are from the CI run named above.

| figure | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 | run |
|---|---|---|---|---|
| band, lock vctrl (V), ring gain (MHz/V) | 3, 0.732, 329 | 4, 0.798, 237 | 1, 0.816, 372 | ring characterisation |
| first-cycle frequency error (ppm) | 3.3 | 2.1 | 0.03 | settling run |
| lock_phase: worst 32-cycle mean phase error (ps) | 61.2 | 23.7 | 64.9 | settling run |
| lock_freq (ppm) | 12.8 | 58.3 | 32.8 | settling run |
| model_match: worst model minus settling run over 64 cycles, share of the 4 ns step (%) | 0.25 | 0.29 | 0.11 | model and settling run |
| ten_cycle_count: periods off 8 + p, of 10 | 0 | 0 | 0 | ten transistor cycles |
| ten_cycle_charge: charge slope over the pump's current | 0.975 | 0.975 | 0.974 | ten transistor cycles |
| pump DC current at 0.8 V (uA) | 49.5 | 43.8 | 56.1 | block characterisation |
| bench CPU (s) | 2204 | 2157 | 2430 | |

The judged window's mean phase error carries the modulator's own pattern, about 20 to 100 ps over 32 cycles.
With the pump with cascodes the model follows the settling run to 0.1 to 0.3% of the step, as on the pump without
memory before it, against 1.7 to 2.1% on the pump before that. Before the pump's sources were parked, the ten cycles fitted 1.36, 1.39 and 1.35 times the pump's current and ff
held a static phase offset of about 200 ps, from the pump's charge at zero phase; both are recorded in
`doc/failures.md`.

The whole transistor loop (`make loop CORNER=...`, outside CI, reltol 3e-3) starts from the same fast-relock state
and runs 3 us with every block on transistors. At tt it ran on the extracted ring, from a clone of commit 270e301
with the vco's layout key added to `benches/whole_loop.toml` (the circuits are those of the CI run above), beside
the other runs of this work on a shared machine:

| figure | tt_27c_1v80 |
|---|---|
| lock_phase: worst 32-cycle mean phase error (ps) | 69.0 |
| lock_freq (ppm) | 19.7 |
| first-cycle frequency error (ppm) | 5082 |
| model against the whole loop over 64 cycles from the step (% of the step) | 4.51 |
| CPU (s) | 3962 |

Its first-cycle frequency error is larger than the settling run's because the transistor ring starts from `.ic` and
runs off its fitted curve for the first cycles. At ss and ff the whole loop was last run on the schematic ring with
estimated wire loads, the earlier floor current and R2 of 4.35 kohm (commit a111a84: lock_phase 36.7 and 31.4 ps,
lock_freq 100.1 and 24.5 ppm, the model within 4.20 and 3.85% of it); it has not been repeated on the drawn ring.

## The closed loop at other ratios

The loop bench takes its ratio from PLL_RATIO (`make typical RATIO=...`), any from 9.0 to 12.0. At an integer ratio
the modulator is idle, so the ten transistor cycles get their phase spread from a fixed pattern of reference edge
displacements of up to 500 ps instead, with the charge fit's sign and slope window unchanged. The first two columns
are `make typical RATIO=9.03168` and `make typical RATIO=12.0` on clean clones of commit 20ad26a (the loop and
model benches side by side, two such runs at once on the 8-core machine). The others are `PLL_RATIO=... signoff sim
signoff/pll.toml loop` on working trees on top of 81d6209 before the bench's charge curve was final (the nine-point
curve at 9.0 tt and 12.0 ff, the steady-state curve at five voltages at 9.0 ff), beside other runs.

| figure | 9.03168, tt | 12.0, tt | 9.0, tt | 12.0, ff | 9.0, ff |
|---|---|---|---|---|---|
| band, lock vctrl (V) | 2, 0.816 | 4, 0.822 | | | |
| lock_phase (ps) | 81.9 | 33.2 | 58.0 | 47.4 | 60.9 |
| lock_freq (ppm) | 27.5 | 5.5 | 7.7 | 1.2 | 0.8 |
| model_match (%) | 3.43 | 3.28 | 5.21 | 2.43 | 2.53 |
| ten_cycle_count | 0 | 0 | 0 | 0 | 0 |
| ten_cycle_charge (of Icp) | 0.971 | 1.056 | 1.062 | 1.001 | 1.048 |
| phase spread over the ten cycles (ps) | 2709 | 1050 | 1049 | 1051 | 1028 |
| bench CPU (s) | 978 | 957 | 628 | 768 | 1241 |

`doc/plots/lock_transient_9p03168.png` shows the settling run at 451.584 MHz.

## Loop dynamics, start-up and noise (model)

The `model` bench characterises every block at its corner, the extracted ring among them (`benches/blocks.sh`:
pump currents and leakage, the PFD-and-pump charge per cycle against phase error in steady state at five output
voltages, the filter, presets, the ring over every band, the divider and reference buffer delays, one ring-loaded
regulator step), adds the noise estimates at tt (`benches/noise.sh`,
`doc/noise.md`), and runs the event-driven loop model around the Verilated logic at both audio clocks. The figures
are from the CI run named above.

| figure | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 | limit |
|---|---|---|---|---|
| loop_bandwidth (crossover) at 491.52 MHz (MHz) | 0.987 | 0.757 | 1.047 | 0.8 to 1.25 at tt |
| crossover over N = 9.0 to 12.0 (MHz) | 0.82 to 1.01 | 0.64 to 0.85 | 0.99 to 1.13 | |
| closed loop -3 dB, peaking at 491.52 MHz (MHz, dB) | 1.65, 2.18 | 1.25, 2.11 | 1.72, 2.60 | |
| closed loop -3 dB, peaking at 451.584 MHz (MHz, dB) | 1.48, 2.32 | 1.09, 2.28 | 1.69, 2.63 | |
| phase_margin, worst over N = 9.0 to 12.0 (deg) | 54.7 (N = 11.11) | 55.7 (N = 10.76) | 52.8 (N = 11.62) | at least 45 |
| lock_time, worst over N = 9.00 to 12.00 and both audio ratios (us) | 17.8 (N = 11.59) | 17.8 (N = 9.05) | 19.5 (N = 9.07) | at most 30 |
| freeze_edges, worst over 64 stopping phases | 4 | 4 | 4 | at most 4 |
| band at 491.52 and at 451.584 MHz | 3, 2 | 4, 3 | 1, 0 | |
| jitter_rms, 10 kHz to 25 MHz at 491.52 MHz (ps, estimate) | 48.8 | | | at most 60 at tt (stretch 45) |
| of which modulator and pump nonlinearity (ps) | 39.1 | 27.7 | 46.3 | |
| of which ring (ps, estimate) | 29.0 | | | |
| of which reference, pump and filter (ps, estimate) | 3.3 | | | |
| jitter_rms_44k1, 10 kHz to 25 MHz at 451.584 MHz (ps, estimate) | 50.9 | | | at most 60 at tt |
| of which modulator and pump nonlinearity (ps) | 37.9 | 24.9 | 49.7 | |
| of which ring (ps, estimate) | 33.8 | | | |
| of which reference, pump and filter (ps, estimate) | 3.2 | | | |
| largest spur at 491.52 MHz (dBc) | below -44.3 (no line) | below -46.1 (no line) | below -44.0 (no line) | |
| largest spur at 451.584 MHz (dBc) | below -43.8 (no line) | below -46.3 (no line) | below -42.5 (no line) | |
| spur_stretch: the worse of the two (dBc) | -43.8 | -46.1 | -42.5 | stretch -35 |
| bench CPU (s) | 2846 | 2367 | 2714 | |

The worse clock is 451.584 MHz at tt, by 2.1 ps of jitter; neither clock shows a fractional line now. Its ring part
is taken from the ring's noise at 491.52 MHz, on band 3, since the noise estimate measures that band alone. At
451.584 MHz the ring runs on band 2 and slower, and most of its noise comes through gains that scale with its
frequency, so the figure errs high by up to about 0.7 dB of ring noise. Where no line stands out (491.52 MHz) the
spur figure is the smallest line the run could have found, an upper bound; it sits near -43 dBc with 65536 cycles,
so it cannot show the -45 dBc goal. The loop bandwidth row keeps the
open-loop crossover, as the plan defines it; the closed loop's -3 dB frequency is 1.6 to 1.7 times higher, with
about 2 dB of peaking.

Freeze is met with no margin: three missed edges when the reference stops high, four when it stops low. `doc/plots/phase_noise.png` shows the phase noise by source at
tt at both audio clocks, from the model (the ring, pump and reference parts are estimates). The ring's phase noise is -87.9 dBc/Hz at
1 MHz (estimate, extracted ring). The model's linear loop takes the pump's gain from its steady-state charge per
cycle, not from its DC current. On the pump before, whose curve was 1.45 times steeper near zero phase, the
crossover was 1.114 MHz and the jitter 53.1 ps at tt (57.7 ps at 451.584 MHz); the pump without memory gave 0.96
of its DC current per unit of phase, so the crossover fell to 0.985 MHz, and the pump with cascodes gives 0.98 (0.987
MHz). The in-band part is 3.3 ps, against 2.5 ps with a reset of 0.29 ns, because the pump's on-state noise is
weighted by a 1.4 ns reset.

On the schematic ring with estimated wire loads the crossover was 1.03 MHz at tt and the jitter 47.1 ps (modulator
39.1 ps). The extracted ring locks 491.52 MHz on band 3 at 0.73 V with a gain of 329 MHz/V, which put the
crossover at 1.18 MHz and the modulator's jitter at 45.5 ps; R2 went from 4.35 to 3.8 kohm. The earlier retune
from 6.5 kohm and these attempts are recorded in `doc/failures.md`.


## The pump's charge curve and memory

The model takes the charge that the PFD and pump put into the filter in one reference cycle from a curve measured
on transistors (reference buffers, PFD, pump with its amplifier, filter and bias, with the top's wire loads). Each
output voltage gets two runs that start at zero phase and step outwards 0.25 ns at a time to 3.5 ns, 29 points in
all, each held for two cycles at reltol 1e-5. The bench fails if a point's last two cycles differ by more than 1%
or 1 fC. `make charge-curve` adds points 25 to 50 ps apart within 0.3 ns and holds every point for six cycles.
`doc/charge_curve.md` gives the method and the runs behind it. The `pump_step` bench steps the phase across the
window (to 1, 3 and 8 ns of either sign, at 0.35, 0.8 and 1.25 V) and judges the first cycle after each step and
the slopes between 0.3 and 8 ns against the DC currents.

The pump parks each source, while its switch is off, on a node of its own that a native follower holds at the
output: the follower's gate follows out through 3 pF behind a sense stage, and a slow copy of the amplifier sets
its DC level. In the sense stage out drives, through 1 pF, an lvt PMOS follower in its own nwell, which has no body
effect, and a native diode on its source lifts the movement by about a tenth, so park follows out by 0.81 to 0.87
where the native sense follower before it gave 0.62 to 0.69 (AC runs of the first build of this stage). A cascode
under each source holds the source's drain still, so only the cascode's drain and two 8/4 um switches follow out
during a pulse. The PFD's reset lasts 1.1 to 1.8 ns in lock, past the
switches' turn-on, so at zero phase both pulses have settled. The slope within 0.3 ns of zero still sits 0.5 to
1.8% off its sides' mean on CI's grid, and sat 1.7 to 3.8% off in `make charge-curve` on commit 8993a22, before the
amplifier's PMOS driver (`doc/charge_curve.md`). The
figures below are from the model and `pump_step` benches of the CI run named above, on the schematic.

| figure | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| PFD reset at 0.8 V, both pulses high (ps) | 1403 | 1788 | 1087 |
| UP charge slope over the UP DC current, 0.5 to 3.5 ns, 0.8 V | 0.975 | 0.975 | 0.979 |
| DN charge slope over the DN DC current, 0.5 to 3.5 ns, 0.8 V | 0.974 | 0.970 | 0.976 |
| largest deviation of the slope within 0.3 ns of zero from the sides' mean, five voltages (%) | 1.25 | 1.79 | 0.55 |
| charge at zero phase, 0.35 / 0.55 / 0.8 / 1.05 / 1.25 V (fC) | 2.2 / 1.3 / 0.4 / 0.3 / 1.0 | 2.5 / 1.7 / 0.2 / 0.6 / 1.1 | 2.5 / 1.5 / 0.5 / -0.1 / 1.1 |
| largest change between a point's last two cycles, of the tolerance | 0.12 | 0.19 | 0.17 |
| first cycle after a step against the hold's steady charge, worst (%), `pump_memory` | 1.42 | 1.06 | 1.68 |
| slope error against DC and between UP and DN, worst (%), `pump_dynamic_match` | 1.89 | 2.80 | 1.55 |
| charge curve CPU, model bench (s) | 2016 | 1878 | 2102 |

The cascodes brought the slopes from 2 to 5% under the DC current to 1 to 3%, and the park sense brought the memory
under 2% at every corner (it was 2.8% at ss behind the native sense follower). `pump_dynamic_match` still misses at
ss, on the DN slope at 0.35 V: at the end of an 8 ns DN pulse out has fallen to 0.27 V, where the sink and its
cascode keep only millivolts over vdsat at ss, and even at 0.8 V both slopes sit 1.5% under DC, the switched node's
charge over C1. The row stays open (`signoff/pending`), and the designs tried are in `doc/failures.md`. The park
sense moved the slope at zero at ss from 1.71% (model bench, `signoff sim` on 02d0991) to 2.15% off its sides'
mean (CI run of 9dc9f87), with the sides' slopes at 0.8 V unchanged within 0.001, and with the amplifier's PMOS
driver it reads 1.79%; the cause is not yet separated. The pump before the parking node had 18 to 40% of memory and slopes up to 23%
off, and its slope within 0.1 ns of zero was 1.35 to 1.56 times the DC current.

## The model against transistors at 451.584 MHz

A line under about -30 dBc sits below the modulator's own noise in any transistor record that can be afforded, so
`make spur` compares the model with a 10.4 us settling run at 451.584 MHz cycle by cycle, from the same start
state with the same modulator sequence (`doc/spur.md`). The output time error is taken at each reference edge from
the ring's edges, and the first 150 cycles are left out as settling. The runs below are `make spur CORNER=...` on
commit 8993a22 (the pump with its park sense), outside CI, the three corners at once on an otherwise idle machine.
The model reads a curve taken at the three grid voltages around the lock voltage and at the lock voltage itself.

| figure | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| output time error rms, settling run and model (ps) | 41.5, 41.4 | 24.4, 24.4 | 53.0, 53.0 |
| rms of the difference, share of the settling run's rms (%) | 3.2 | 8.5 | 1.7 |
| the same with the 1.584 MHz line removed from both (%) | 3.1 | 8.4 | 1.5 |
| line at 1.584 MHz, settling run (dBc) | -49.2 | -54.2 | -49.4 |
| line at 1.584 MHz, model on the same start (dBc) | -49.3 | -53.1 | -49.3 |
| charge slope beyond 0.3 ns, UP and DN, settling run (uA) | 48.4, 48.1 | 42.7, 42.9 | 54.9, 54.7 |
| charge slope within 0.3 ns of zero, settling run and curve (uA) | 48.8, 48.7 | 43.9, 43.5 | 55.1, 55.0 |
| bench CPU (s), of which the settling run | 1634, 1374 | 1599, 1356 | 1708, 1392 |

The settling run's charge against phase is one slope through zero at every corner, and the curve follows it within
0.4 uA, so the model's spur figure measures the pump. The model follows the run within the 10% aimed at
everywhere. On the pump before the cascodes ss missed with 13.5%, from a slow difference (a swing of about 5 ps
with a period near 6 us) that taking the curve at the lock voltage did not remove (13.2%) and the cascode pump did
(`doc/spur.md`).

## Supply ripple

The `supply` bench puts 10 mV amplitude (20 mV peak to peak) of 1 MHz ripple on the 1.8 V supply of every block,
as the specification's row reads it, at each corner. Two transistor runs share the ripple source's phase. The
first holds the bias block (vref reaching it through its 10 kohm source resistance), the regulator, the extracted
ring, the ring buffer, the divider, the reference buffer, the clock mux and the output buffer, with the ring held
open at its lock voltage for 491.52 MHz on the band that band search picks. It shares the loop bench's ring
characterisation (`benches/ring_char.sh`), runs one ripple period after a 200 ns lead at 50 points a ring cycle,
and fits each part's time deviation at 1 MHz as a complex amplitude: the ring's edges at the ring buffer output,
the output path (ring buffer to `clk_out`), the divider and the reference buffer. The second holds the reference
buffer, PFD, pump with its amplifier, filter and bias, with both PFD inputs in phase through the same buffer cell
and the filter at the lock voltage, and fits the net charge of each reference cycle into the filter at 1 MHz
(one period after a 300 ns lead, reltol 1e-5). The loop model then closes the loop at the same corner
(`pllmodel supply`): the ring part is multiplied by 1 / (1 + G), the divider and reference parts by G / (1 + G),
the pump's charge Q a cycle acts as the reference Q / Icp early and is multiplied by G / (1 + G), and the output
path is added as it is. Twice the magnitude of the sum is the peak-to-peak jitter, and twice that of the pump's
term alone is the own row `supply_jitter_pump` (30 ps, a quarter of the specification's limit).

In lock the PFD's reset holds both pump switches on for 1.1 to 1.8 ns every cycle, so a ripple that moves the UP
and DN currents unequally nets a charge every cycle. The replica amplifier's output stage is a PMOS driver on vdd,
as the UP sources are, so `gate_up` follows the supply above the replica loop's bandwidth and the UP source's vgs
stays still: at 1 MHz the UP source alone moves by 21, 23 and 19 uA per volt of vdd at tt, ss and ff against 21,
22 and 19 uA/V for the DN sink, and with both on the net current moves by 1.4, 3.2 and 0.8 uA/V (AC run of the
pump with its bias, output at 0.8 V). The supply benches of the CI run named above gave these figures (schematics,
with the extracted ring in the ring run):

| figure | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| supply_jitter, peak to peak (ps) | 21.0 | 30.5 | 27.3 |
| supply_jitter_pump, peak to peak (ps) | 5.8 | 4.2 | 7.3 |
| pump charge a cycle at 1 MHz (fC), as a time at the PFD (ps) | 0.130, 2.71 | 0.103, 2.42 | 0.170, 3.11 |
| ring part open loop / closed loop (ps) | 8.70 / 9.39 | 9.92 / 11.72 | 10.76 / 11.41 |
| output path / divider / reference buffer (ps) | 3.73 / 3.28 / 0.14 | 4.46 / 4.51 / 0.23 | 2.77 / 1.87 / 0.15 |
| abs(1 / (1 + G)) and abs(G / (1 + G)) at 1 MHz, crossover (MHz) | 1.08, 1.07, 0.99 | 1.18, 0.86, 0.76 | 1.06, 1.17, 1.09 |
| regulator rejection at 1 MHz (dB), vreg ripple (mV) | 42.3, 0.077 | 38.1, 0.124 | 40.7, 0.092 |
| bench CPU (s) | 1939 | 1813 | 2167 |

The ring run keeps ngspice's default reltol of 1e-3, which reads low: in a trial of an
earlier version of the ripple deck at tt, outside CI, reltol 1e-4 gave 20.2 ps against 16.3 ps for the ring and
output paths at 2.4 times the CPU. The bench's cost is listed in `signoff/pending`.

## Power

The `power` bench runs every analog block of `ip/pll.sp` at 600 MHz (N = 12) at tt, with the ring extracted and the
other blocks as schematics: the ring on the band nearest 600 MHz at 0.8 V, its control voltage found by a short
search and held, the reference at 50 MHz, the divider at modulus 12, the PFD and pump working near lock (their
edges aligned at the start), the clock mux on the loop clock and the output buffer driving 200 fF and a flip-flop
clock pin. Each block has its own supply meter, and the ring's share is its current from vreg counted at 1.8 V.
The power is averaged over four reference periods. The figures are from the power bench of the CI run named above, schematic.

| block | power (mW) | plan (mW) |
|---|---|---|
| ring (`vco`, its current from vreg at 1.8 V) | 1.886 | 1.8 |
| regulator (`ldo`, its own share) | 0.520 | 0.4 |
| divider (`mmd`) | 0.217 | 1.0 |
| ring buffer (`ringbuf`) | 0.131 | 0.5 |
| output buffer and mux (`outbuf`, `clkmux`) | 0.485 + 0.109 | 1.3 |
| pump with its amplifiers, cascode bias and park follower (`cp`) | 0.951 | |
| bias (`bias`) | 0.348 | |
| PFD (`pfd`) | 0.058 | |
| reference buffer (`refbuf`) | 0.008 | |
| filter (`lpf`, preset logic) | 0.000 | |
| pump, amplifier, bias, PFD and reference buffer together | 1.365 | 0.8 |
| power.total_mw | 4.714 | about 6, limit 12 |

The ring ran at 600.05 MHz on band 4 at 0.8195 V. The divider edge came 27 ps before the reference at the PFD, and
the UP and DN pulses were 1400 and 1426 ps (the PFD's reset), so the pump ran as in lock. The bench took 472 s of
CPU. The pump's share doubled against the plan: the park follower (120 uA) with its servo amplifier (a second
`cp_ota`) and their bias add about 245 uA, and the cascodes' two 10 uA bias diodes and the 30 uA park sense another
50 uA, which the plan's 0.8 mW for the pump, PFD and bias did not count.

The logic is not in this bench. Its power from the routed block (`flow` bench, OpenSTA at the typical Liberty,
inputs toggling once in ten cycles) is 3.11 mW at the signed-off periods (divider clock at 8 ns) and
2.15 mW with the divider clock at 20 ns as in lock, which brings the whole PLL to about 6.9 mW at
600 MHz. The regulator's own share is over the plan's 0.4 mW (gate driver and diode 136 uA, bleed and feedback
84 uA, amplifier tail 61 uA, device currents averaged over 30 to 40 ns of a ring-only run of the power bench's
decks at the same band and control voltage, schematic regulator, outside CI), as its design comments set, and the row still has wide margin.

## Logic

The `logic` bench closes the Verilated `pll_digital` around the loop model, with the APB bus, the reference and
divider edges from the model and a model of the clock mux, on the project's own parameter files of round numbers
(`tests/cases/model`, `tests/cases/logic`). It ran 175 checks over 8 scenarios with no failure: register access,
cold start and lock at 491.52 and 451.584 MHz and at N = 9.0 and 12.0, a target outside every band (search fails,
no lock), loss and return of lock, loss and return of the reference (cp_hold within 4 edges), a ratio change through
relock with fast relock and a refused fast relock, a refused out-of-range enable, and disable while locked (sel,
ack, then ss, then the mux reset, and no output phase under 0.5 ns). The Icarus reset test of `pll_digital` finds no
unknown output. The unit tests of the modules run in `tests/rtl` (160 passed).

The `flow` bench takes `pll_digital` through the stock OpenROAD flow for sky130hd (`flow/run.sh`, its own
configuration and constraints, two cores) and judges the routed block at the slow (ss, 1.60 V, -40 C) and fast
(ff, 1.95 V, -40 C) Liberty with a 5% derate, one corner at a time. The clocks, every crossing with its scheme and
constraint, and the floorplan are in `doc/flow.md`. The figures are from the CI run named above.

| figure | value |
|---|---|
| flow_setup: worst setup slack, recovery included (ns) | 0.124 (slow), 1.380 (fast) |
| flow_hold: worst hold slack, removal included (ns) | 0.187 (slow), 0.105 (fast) |
| flow_violations: detailed-route DRC and antenna violations | 0 and 0 |
| flow_loop_clock, flow_ref_clock, flow_bus_clock: periods read back from the constraints (ns) | 8, 20, 10 |
| the flow's own last setup and hold slack (ns) | 0.124, 0.098 |
| cells (fill and well taps left out), their area | 1,834, 19,035 um2 |
| core | 203.8 by 201.3 um (41,017 um2) |
| power at `tt_025C_1v80`, signed-off periods / divider clock at 20 ns (mW) | 3.11 / 2.15 |
| flow wall time, bench CPU | 679 s, 1023 s |

The flow's `make lvs` fails as installed (its netlist reader refuses the platform's `conb_1` resistors), so the
routed block is judged by the flow's detailed-route DRC, its antenna check and the timing above, not by LVS.


## Crossings

Each block's shortest bench ran once, outside CI, at four crossings of process, supply, temperature and passives
(`make crossings` on the extracted ring, in a clean clone of commit d034899); `doc/crossings.md` records the run,
its figures and the revision of the blocks it used. No row that gates sign-off was missed there; the spur stretch
goal was, at -28.3 to -33.9 dBc. The thinnest margin is the phase margin at ss_125c_1v71_rc_low, 46.2 degrees
against 45 (loop model), where the passives' low corner meets slow transistors hot.

## Blocks

| block | design | figures (schematic unless said) and the run that made them |
|---|---|---|
| `bias` | Iref = vref / 120 kohm through an opamp, three 10 uA sinks, vrefb buffer, class-AB tap buffers for 0.35, 0.8 and 1.25 V, start-up kick | vrefb 1.195 V, taps 0.349, 0.796, 1.244 V, ibias 10.35 uA at tt; Iref -10% to +19% over the corners (resistor spread and tempco); vrefb rejection 51 dB at 1 MHz at tt, 40.0 dB worst (ff 125 C 1.71 V); supply-ramp start-up at every corner (design decks in `benches/design`); presets settle to 1% in 190, 273 and 136 ns at tt, ss and ff (vlow to vmid, block characterisation of the `model` bench) |
| `ldo` | PMOS pass 960/0.3 um, lvt PMOS-pair amplifier, NMOS driver, mirror ratio 10, 120 pF output MIM, target (ss + 1) / 8 of 1.5 V from a ladder on vrefb | vreg 1.486 to 1.499 V at 0.1 to 3 mA (tt), phase margin 47 degrees or more at every corner, supply rejection at 1 MHz 48 to 51 dB at tt and 33.6 dB worst at 1.71 V with 2 mA (design deck); with the ring as load in the `supply` bench 42.3, 38.1 and 40.7 dB at tt, ss and ff, which leaves supply_jitter at a quarter of its limit; soft-start codes 0 to 3 miss their targets (design decks `ldo_loop.sp`, `ldo_psrr.sp`, `ldo_codes.sp`); one ring-loaded soft-start step settles to 1% in 3.1, 4.0 and 2.3 us at tt, ss and ff (block characterisation) |
| `vco` (drawn) | five current-starved stages on vreg, lvt switching pairs at minimum length, starving devices 100/0.5 and 50/0.5 in five fingers, V-to-I with a degenerated floor device (62 uA within 3% from -40 to 125 C), 22/44/88 fF MIM bank on every stage behind transmission gates | see the `osc` rows and the drawn ring; gain at 0.8 V 0.48 (band 7) to 0.66 (band 0) of the band's frequency per volt at tt (`osc` bench, extracted ring) |
| `ringbuf` | two inverters on vdd | duty cycle 49.0 to 52.6% over the corners (`osc` bench, extracted ring) |
| `cp`, `cp_ota` | 50 uA; UP 168/2.8 and DN 224/4.2 um sources with a replica branch, 470 and 940 um2 each, with a cascode under each (PMOS 48/0.5 um in its own nwell, NMOS 24/0.5 um) biased from 10 uA diodes of its own type and length with 1 pF; 8/4 um transmission-gate switches on the output, parking and replica paths, out on the inner stripe; while off, each source or sink is parked on its own node, held at the output by a native follower (60/0.9 um, 120 uA) whose gate follows out through 3 pF behind a sense stage (out drives through 1 pF an lvt PMOS follower of 4/1 um at 30 uA in its own nwell, lifted by a 4/0.9 um native diode at 10 uA) and whose DC level a second `cp_ota` sets through 370 kohm, reading out through 1 Mohm, with 2 pF on the node; the amplifier holds the replica at out filtered through 2.6 Mohm and 4 pF (10 us); rail-to-rail folded-cascode amplifier with lvt cascodes and a 50 uA output stage whose PMOS driver sits on vdd, so that `gate_up` follows the supply, 10 kohm and 20 pF on the replica node | see the `pump` rows; amplifier gain 90.5 dB or more and every device but the input pairs and their tails 94.6 mV or more over vdsat over common mode 0.3 to 1.3 V at every corner and both temperature ends (rows `ota_gain` and `ota_saturation`); replica-loop margin by injection at the amplifier's output 60.4 degrees or more over every switch state, output voltage, corner and temperature end (row `replica_margin`); mean plus three sigma of the mismatch over 30 samples 1.36, 1.40 and 1.33% at tt, ss and ff (`pump` bench); memory 1.06 to 1.68% and slopes 1.55 to 2.80% off DC (see the charge curve and memory); 0.95 mW at 600 MHz (`power` bench, tt) (CI run named above) |
| `lpf` | C1 5.1 pF, R2 3.8 kohm with C2 123 pF, R3 4 kohm with C3 2 pF, transmission-gate presets on vctrl and the C2 node | zero 340 kHz, C1 pole 8.5 MHz, R3 C3 pole 19 MHz; values at the corner read by the block characterisation (tt: 5.18 pF, 3.85 kohm, 123.3 pF, 4.01 kohm, 2.07 pF with wiring); presets: see `bias` |
| `refbuf` | two inverters | edges 116/98 ps at tt, 137/123 ps at ss; duty 49.9 to 50.3% |
| `pfd` | two static resettable flip-flops, NAND reset with two inverters 1 um long and two more, complementary outputs aligned by weak cross-coupled pairs | reset 1.40, 1.79 and 1.09 ns at tt, ss and ff in lock at 0.8 V (block characterisation of the `model` bench), past the 16/8 um switches' turn-on, about 0.45 ns at tt; no dead zone, up/upb aligned within 6 ps (design decks on the PFD before its reset was lengthened) |
| `mmd`, `div23_tspc`, `div23` | three 2/3 cells, the first in TSPC, p registered inside the divider | divides up to 3.1 GHz at tt, 2.4 GHz at ss_125c_1v71, 4.0 GHz at ff_m40c_1v89 (modulus 15); a new p sets the period two periods after the output edge that follows it; 0.22 mW at 600 MHz (design decks) |
| `clkmux` | glitch-free mux, two falling-edge flip-flops a side with asynchronous clear, each side waits for the other side's first flip-flop | see the `mux` row |
| `outbuf` | inverter chain | edges 178/139 ps at tt into 200 fF and a flip-flop clock pin |

## Open items

Every row not yet met, every part of the specification not yet built, and the design items still open are listed
in `signoff/pending` with their reasons; CI prints the list.
