# Fractional-N audio clock PLL on SKY130

This is a fractional-N charge-pump PLL that makes the master clock of an SoC's audio converters. From a 50 MHz
reference it gives 450 to 600 MHz, in particular 491.52 MHz (48 kHz family, N = 9.8304) and 451.584 MHz
(44.1 kHz family, N = 9.03168). It runs from 1.8 V +-5% over -40 to 125 C, and its ring oscillator has its own 1.5 V
regulator. The charge pump is opamp-equalised: an amplifier holds the replica branch's drain at the pump output, so
channel-length modulation leaves UP and DN matched across the control window and pump mismatch does not fold the
MASH 1-1 modulator's noise into the loop band.

Every analog block is a hand-written SPICE subcircuit on the SKY130 kit (`ip/`), the logic is SystemVerilog (`rtl/`),
and the closed loop runs on transistors in ngspice with the logic co-simulated through d_cosim and Verilator. The ring
oscillator and its band bank are drawn (`layout/vco.py`, a gdstk script), and every bench simulates the ring
extracted from that layout; the other blocks are simulated from their schematics.

```
 vref ----> bias ----> ibias, vrefb, vlow / vmid / vhigh (to cp, ldo, lpf presets)
 vrefb ---> ldo -----> vreg 1.5 V (to vco)

 ref_in -> refbuf -+-> pfd -up/dn-> cp -out-> lpf -vctrl-> vco -> ringbuf -+-> clkmux -> outbuf -> clk_out
                   |    ^                                                  |     ^  ^
                   |    +--------------- div_out <---- mmd <---------------+     |  |
                   |                         |          ^ p[2:0]                 |  |
                   +----------------------------------- | ----------------------+  |
                   |                         v          |                          |
                   +-------------------> pll_ctrl ------+--> band, ss, cp_hold, preset, sel, reset
```

## Results

The figures below come from the whole `.ci/run` (`make test`) from a clean clone of commit 6eb85ff with an empty
HOME on the idle 8-core machine. `signoff/vco.toml` (the drawn ring) ended SIGNOFF PASS, and `signoff/pll.toml`
SIGNOFF OPEN: lock and 3 of 3 faults passed, and 40 of 41 spec items, the open one being the pump's own
`pump_dynamic_match` row at ss, which is listed in `signoff/pending`. The last column says where each
figure comes from: the extracted ring (drawn ring and band bank, with the regulator, bias and buffer as schematics),
the schematic, the settling run (transistor reference buffer, PFD, pump, filter and bias around the ring fitted to
the extracted ring), the ten transistor cycles of the whole PLL, the loop model on block characterisation at the
same corner, the logic bench, or the routed logic (`flow` bench, timed at the slow and fast Liberty; its rows are
listed at tt because the bench runs once). The supply rows are a transistor bench (extracted ring, other blocks as
schematics, every block on the rippled supply) closed by the model's loop response. Jitter is an estimate. Limits
are the specification's; `(own)` marks the project's own rows, and the stretch rows gate nothing. The table is
printed by `doc/results_table.py`.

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

A converter team judges the IP by its worse clock. That is 451.584 MHz (N = 9.03168), whose small fraction makes
MASH 1-1 tonal near the loop's peaking: 50.9 ps of jitter at tt against 48.8 ps at 491.52 MHz (model, estimate).
With the pump's sources parked and held still by cascodes and the PFD's reset past the switches' turn-on, the
slope of the charge curve within 0.3 ns of zero is 1.25, 1.79 and 0.55% off its sides' mean at tt, ss and ff (CI's
0.25 ns grid, worst output voltage; 2.71, 3.80 and 1.66% in `make charge-curve` with the fine points and six cycles a
point on commit 8993a22, before the amplifier's PMOS driver, `doc/charge_curve.md`), and the model shows no line at either audio clock, only the bound that its 65536-cycle record
sets, -43.8, -46.1 and -42.5 dBc at tt, ss and ff (model bench in the CI run above; the line at 1.584 MHz was
-28.3 dBc at tt on the pump before the parking). `make spur` puts the transistor settling run's line at -49.2,
-54.2 and -49.4 dBc, with the model following that run to 3.2, 8.5 and 1.7% of its rms (`doc/spur.md`, commit
8993a22, before the amplifier's PMOS driver). The datasheet gives both clocks at every corner.

That CI run took 5312 s (89 minutes) of wall time on the idle 8-core machine: spec 4138 s, faults 917 s. This
machine runs the benches slowly: the model bench took 2367 to 2846 s of CPU a corner in that run, against 1502 to
1737 s in the CI run of 9dc9f87 (3042 s), and the CI run of d66bffa on a faster machine took 2210 s (37 minutes).
That is over the 45 minutes allowed on the slower machine and over the 35 aimed at (`ci_time` in
`signoff/pending`). Sign-off runs one worker a core. The first eight took the model, supply, mux and power benches,
so the loop benches started 1435 to 1998 s in, spent 450 to 1040 s characterising the ring, and ended the spec
phase, the one at tt 13 s inside its 45 minutes. The supply bench had run the same decks at the same corner and
written the same logs, so since that run the two benches run each such deck once between them (`benches/ring_char.sh`). The whole
`.ci/run` of 6ca15ed, with that change, took 5086 s on the same machine (spec 3823 s, faults 985 s) and wrote the
same `spec/values.csv`. The machine ran slower in it (model bench 2683 to 3226 s of CPU a corner); the loop benches
started 1607 to 2329 s in and took 1711 to 2179 s of their 45 minutes, and the power bench 1503 s of its 30. In the
faults phase the filter fault's rerun of the model bench took 911 s (6eb85ff) with its parts one after another
(`blocks_side_by_side` 0) and its noise estimates after them.
The charge curve runs at reltol 1e-5, which the pump without memory needs (at 1e-4 single cycles scattered by 2 to 4
fC), with two cycles a point, and the loop and supply benches take it at one output voltage.

The pump's own rows show what is still open. After a phase step its first cycle is 1.42, 1.06 and 1.68% off its
steady charge at tt, ss and ff, so `pump_memory` is met at every corner since the park sense follows out with an
lvt follower. Its UP and DN slopes sit 1.55 to 2.80% off their DC currents, against the 2% of `pump_dynamic_match`,
which misses at ss on the DN side at the bottom of the window (`pump_step` bench on the schematic). The row is in
`signoff/pending` with the designs tried, among them gain-boosted cascodes that met it at the cost of the DC
mismatch, and what sets the rest (`doc/failures.md`).

## Quick start

The commands below do all the set-up on a fresh machine with the kit in `$PDK_ROOT` (they install the Debian package
gnuplot-nox if it is missing and gdstk from PyPI, and build the C++ tools, the measurement code, the loop model, the
co-simulated logic and the ring's GDS):

| command | what it does |
|---|---|
| `make typical` | the main job: at the typical corner, the split closed loop (settling run, ten transistor cycles, model comparison) and the model bench (lock time, freeze, bandwidth, phase margin, jitter, spurs) side by side, writing `doc/plots/lock_transient.png` and `doc/plots/phase_noise.png`; each bench prints its CPU time as `cpu_s` |
| `make typical RATIO=9.03168` | the same with the loop at another ratio, any from 9.0 to 12.0 (9.8304, 491.52 MHz, by default); the lock plot is then `doc/plots/lock_transient_9p03168.png` |
| `make spur CORNER=ss_125c_1v71` | a 10.4 us settling run at 451.584 MHz (tt by default) and the model from the same start, compared by their output time error cycle by cycle and by the line at 1.584 MHz, outside CI (about 1600 s of CPU a corner); recorded in `doc/spur.md` |
| `make charge-curve CORNER=ss_125c_1v71` | the model bench with the PFD-and-pump charge curve held six cycles a point and with the fine points within 0.3 ns of zero that CI leaves out (tt by default), to check the shorter holds of CI and that the curve has no kink at zero; about 2700 s of CPU for the curve at reltol 1e-5; recorded in `doc/charge_curve.md` |
| `make test` | the tests: unit tests of the measurement code, the model and the logic, the open-items list, and the whole sign-off (what `.ci/run` calls) |
| `make gds` | draws the ring into `build/gds/vco.gds` (no GDS is committed) |
| `make layout-plot` | redraws `doc/plots/layout.png` from that GDS with KLayout's Python module (`$PYTHON_EXE`) |
| `make ring-ratio` | the `osc` bench at every corner on the extracted ring and on its schematic, and their frequency ratio per band (about 6 minutes on six cores), recorded in the datasheet |
| `make loop CORNER=ss_125c_1v71` | the whole closed loop on transistors at one corner (an hour or more of CPU), outside sign-off |
| `make flow` | the logic through the stock OpenROAD flow for sky130hd into `build/flow` (about 10 minutes on two cores), as the `flow` bench runs it; `doc/flow.md` gives its clocks, crossings and results |
| `make crossings` | each block's shortest bench at the four crossings of process, supply, temperature and passives, outside sign-off (about 50 minutes on three cores), recorded in `doc/crossings.md` |

## Sign-off

The project needs the sign-off command `signoff` (on the machine's PATH). It judges the drawn ring alone with
`signoff/vco.toml` (Magic and KLayout DRC, netgen LVS, extraction, and the top band on the extracted ring, at the
corners and row of the locked `signoff/vco.limits.toml`), and the whole PLL with `signoff/pll.toml` (the benches at
the corners and rows of the locked `signoff/pll.limits.toml`, every one on the extracted ring). Only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items,
`signoff/pending`, which CI prints.

## How the loop is verified

The whole transistor loop costs about 1.6 s of CPU per nanosecond of loop, so at every corner two runs stand in for
it in the `loop` bench. The extracted ring is first characterised with its regulator, bias, buffer and divider.
The settling run keeps the reference buffer, PFD, pump with its amplifier, filter and bias on transistors, puts the
ring on its fitted curve (an XSPICE oscillator) and the divider in the co-simulated library with the logic, and starts
in fast relock at the lock voltage with the reference 4 ns early. Its last 64 reference cycles give `lock_phase` and
`lock_freq`, and its step response is compared cycle by cycle with the loop model (`model_match`). Ten reference
cycles of the whole PLL on transistors then start in lock from the settling run's state (filter nodes, modulator
state, divider phase, and the regulator's settled state from the characterisation): every divider period must count
8 + p ring cycles, and each cycle's pump charge, fitted against its phase error, must have the correcting sign and a
slope within 30% of the pump's current.

The `model` bench characterises every block at its corner (`benches/blocks.sh`, and at tt the noise estimates of
`benches/noise.sh`) and runs the event-driven loop model around the Verilated logic (`model/`). The `logic` bench
closes the Verilated `pll_digital` around the same model. The `supply` bench puts 10 mV amplitude (20 mV peak to
peak) of 1 MHz ripple on the supply of every block, in one run the bias, regulator, ring and buffers and in another
the reference buffer, PFD, pump and filter, and closes the loop on what they measure with the model's loop response, the
`power` bench runs every analog block at 600 MHz with a supply meter each, and the `flow` bench takes the logic
through the stock OpenROAD flow and times the routed block at the slow and fast corners.

## Layout of the repository

| folder | contents |
|---|---|
| `ip/` | one subcircuit a file, and the analog top `pll.sp` |
| `layout/` | the ring's layout script, the layout picture's script, and the device-area table |
| `flow/` | the stock OpenROAD flow's configuration, constraints and hooks for `pll_digital`, and the script that runs and judges it |
| `rtl/` | `pll_digital` (registers and control), `pll_ctrl` and its modules, the MASH 1-1 modulator, the co-simulation top |
| `model/` | the event-driven loop model around the Verilated logic, and the logic bench |
| `benches/` | sign-off benches (`osc`, `pump`, `ota`, `band_hold`, `mux`, `loop`, `model`, `logic`, `supply`, `power`, and `ring_top` for the drawn ring), the ring characterisation shared by the loop and supply benches, block characterisation, noise estimates, the crossings, the extracted-to-schematic ring comparison, and design decks (`benches/design`) |
| `meas/` | measurement code (edges, periods, frequency, phase error per reference cycle, the ten-cycle checks) and its tests |
| `tools/` | gm/ID and inverter-delay table generators, and the tables they made |
| `cosim/` | build of the co-simulated logic |
| `signoff/` | sign-off configuration, the locked limits and the open items |
| `doc/` | datasheet, design review, design failures, crossings, noise method, the charge curve's and the spur comparison's recorded runs, plots, and the results-table script |
| `tests/` | logic tests, planted faults (the layout fault among them), test inputs (`tests/cases`) |
