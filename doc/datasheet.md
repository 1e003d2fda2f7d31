# Datasheet: fractional-N audio clock PLL, SKY130

The PLL multiplies a 50 MHz reference by N = 9.0 to 12.0 (24-bit fraction, MASH 1-1) to give 450 to 600 MHz. Its
ring oscillator runs from its own 1.5 V regulator, and everything else from 1.8 V. This sheet gives what has been
simulated so far. Every figure names the run that made it and says where it comes from: the schematic (every
analog block as transistors, with junction areas and estimated wire loads), the settling run (transistor reference
buffer, PFD, pump, filter and bias around a ring fitted to its transistor characterisation), or the loop model
(fed by block characterisation of the schematic at the same corner). Nothing is drawn yet, so no figure is from an
extracted layout. Random jitter is an estimate from the ring's impulse sensitivity and device noise, never the
jitter of a noiseless run.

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

The whole `.ci/run` (`make test`, then `signoff run signoff/pll.toml`) from a clean clone of commit e002387 with an
empty HOME made these figures; it ended SIGNOFF OPEN (lock and faults PASS, spec OPEN with every failing item on
the pending list). Oscillator, pump, amplifier, band-hold and mux rows are from the schematic; lock_phase and
lock_freq from the settling run; the ten-cycle rows from the whole PLL on transistors; the model rows from the loop
model on the block characterisation of the schematic at the same corner (jitter is an estimate); the logic rows
from the logic bench. The mismatch rows draw 10 fixed-seed samples at each corner and temperature. `(own)` marks
the project's own rows.

| row | limit | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|---|
| tuning_low | <= 450 MHz | 278.0 | 221.2 | 354.0 |
| tuning_high | >= 600 MHz | 1218.3 | 963.9 | 1519.2 |
| band_overlap | >= 8% | 21.09 | 18.94 | 22.04 |
| regulator_low | >= 1.45 V | 1.489 | 1.504 | 1.473 |
| regulator_high | <= 1.55 V | 1.499 | 1.515 | 1.483 |
| pump_mismatch | <= 3% | 0.000146 (-40 C) / 0.0793 (125 C) | 0.000158 (-40 C) / 0.0132 (125 C) | 0.000187 (-40 C) / 0.486 (125 C) |
| pump_mismatch_mc | <= 3% | 1.955 (-40 C) / 1.423 (125 C) | 1.992 (-40 C) / 1.509 (125 C) | 1.829 (-40 C) / 1.714 (125 C) |
| ota_gain | >= 60 dB (own) | 102.8 (-40 C) / 84.70 (125 C) | 100.2 (-40 C) / 82.15 (125 C) | 103.2 (-40 C) / 86.71 (125 C) |
| hold_vctrl_low | >= 0.35 V (own) | 0.604 | 0.622 | 0.588 |
| hold_vctrl_high | <= 1.25 V (own) | 1.108 | 1.051 | 1.173 |
| mux_min_phase | >= 0.5 ns | 0.803 | 0.78 | 0.814 |
| lock_phase | <= 200 ps | 95.60 | 90.60 | 57.08 |
| lock_freq | <= 200 ppm | 23.77 | 64.19 | 23.97 |
| model_match | <= 20% | 0.92 | 4.97 | 1.41 |
| ten_cycle_count | 0 (own) | 0 | 0 | 0 |
| ten_cycle_charge | 0.7 to 1.3 (own) | 0.997 | 1.003 | 0.959 |
| loop_bandwidth | 0.8 to 1.25 MHz, tt | 1.026 |  |  |
| phase_margin | >= 45 deg | 55.76 | 55.24 | 55.13 |
| lock_time | <= 30 us | 17.81 | 17.83 | 19.49 |
| freeze_edges | <= 4 | 4 | 4 | 4 |
| jitter_rms | <= 60 ps, tt | 47.11 |  |  |
| jitter_rms_stretch | <= 45 ps, tt (stretch) | 47.11 |  |  |
| spur_stretch | <= -35 dBc (stretch) | -27.40 | -30.47 | -26.77 |
| logic_failures | 0 | 0 |  |  |
| logic_scenarios | >= 6 | 8 |  |  |
| logic_reset | 0 | 0 |  |  |

The three planted faults all failed their rows in that run (replica UP source drawn short: pump_mismatch; R2 drawn
in the narrow resistor: loop_bandwidth; ss dropped before the mux's ack: logic_failures). Not yet measured:
supply-induced jitter, power and the logic's flow figures, which need the supply and power benches and the flow.


## The closed loop at every corner

The `loop` bench runs at every corner, on the schematic. It characterises the ring with its regulator, bias, buffer
and divider (bands at 0.8 V, then five points around the lock voltage on the band nearest 491.52 MHz), runs the
settling run on the fitted ring with the logic in fast relock and the reference 4 ns early at the first divider edge
that the pump acts on, then ten reference cycles of the whole PLL on transistors started in lock from the settling
run's state, and compares the settling run's step response with the loop model started from the same state. The
figures are from the whole CI run of commit e002387 named above.

| figure | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 | run |
|---|---|---|---|---|
| band, lock vctrl (V), ring gain (MHz/V) | 2, 0.896, 277 | 4, 0.735, 279 | 1, 0.751, 354 | ring characterisation |
| first-cycle frequency error (ppm) | 0.6 | -2.3 | 1.6 | settling run |
| lock_phase: worst 32-cycle mean phase error (ps) | 95.6 | 90.6 | 57.1 | settling run |
| lock_freq (ppm) | 23.8 | 64.2 | 24.0 | settling run |
| model_match: worst model minus settling run over 64 cycles, share of the 4 ns step (%) | 0.92 | 4.97 | 1.41 | model and settling run |
| ten_cycle_count: periods off 8 + p, of 10 | 0 | 0 | 0 | ten transistor cycles |
| ten_cycle_charge: charge slope over the pump's current | 0.997 | 1.003 | 0.959 | ten transistor cycles |
| pump current at the lock voltage (uA) | 52.1 | 45.7 | 59.2 | block characterisation |
| bench CPU (s) | 1112 | 1022 | 1204 | |

The judged window's mean phase error carries the modulator's own pattern, about 50 to 100 ps over 32 cycles. Before
the pump's sources were parked, the ten cycles fitted 1.36, 1.39 and 1.35 times the pump's current and ff held a
static phase offset of about 200 ps (262 ps against the 200 ps limit), from the pump's charge at zero phase; both are
recorded in `doc/failures.md`.

The whole transistor loop (`make loop CORNER=...`, outside CI, reltol 3e-3) starts from the same fast-relock state
and runs 3 us:

| figure | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| lock_phase: worst 32-cycle mean phase error (ps) | 141.9 | 36.7 | 31.4 |
| lock_freq (ppm) | 27.0 | 100.1 | 24.5 |
| first-cycle frequency error (ppm) | 2935 | 6736 | 1927 |
| model against the whole loop over 64 cycles from the step (% of the step) | 3.66 | 4.20 | 3.85 |
| CPU (s) | 3227 | 2948 | 3823 |

These runs were made with `make loop CORNER=...` on commit a111a84, each in a clone of its own, three at once on a
shared machine. The circuits, logic and benches of that commit are those of the CI run above; the later commits
change the model's code (with identical figures), add the filter fault, and change documents, the open-items list
and the column of a plot file. Their first-cycle frequency error is larger than the settling run's because the
transistor ring starts from `.ic` and runs off its fitted curve for the first cycles; at tt the phase error is
inside the modulator's pattern of about 2 ns either way within about 15 reference cycles.

## Loop dynamics, start-up and noise (model)

The `model` bench characterises every block at its corner on the schematic (`benches/blocks.sh`: pump currents
and leakage, the PFD-and-pump charge per cycle against phase error at five output voltages, the filter, presets,
the ring over every band, the divider and reference buffer delays, one ring-loaded regulator step), adds the noise
estimates at tt (`benches/noise.sh`, `doc/noise.md`), and runs the event-driven loop model around the Verilated
logic. The figures are from the whole CI run of commit e002387 named above.

| figure | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 | limit |
|---|---|---|---|---|
| loop_bandwidth at 491.52 MHz (MHz) | 1.026 | 1.062 | 1.236 | 0.8 to 1.25 at tt |
| crossover over N = 9.0 to 12.0 (MHz) | 0.98 to 1.18 | 0.81 to 1.08 | 1.14 to 1.26 | |
| phase_margin, worst over N = 9.0 to 12.0 (deg) | 55.8 (N = 10.03) | 55.2 (N = 9.52) | 55.1 (N = 10.82) | at least 45 |
| lock_time, worst over N = 9.00 to 12.00 and both audio ratios (us) | 17.8 (N = 11.66) | 17.8 (N = 10.23) | 19.5 (N = 9.17) | at most 30 |
| freeze_edges, worst over 64 stopping phases | 4 | 4 | 4 | at most 4 |
| jitter_rms, 10 kHz to 25 MHz at 491.52 MHz (ps, estimate) | 47.1 | | | at most 60 at tt (stretch 45) |
| of which modulator and pump nonlinearity (ps) | 39.1 | 36.8 | 53.9 | |
| of which ring (ps, estimate) | 26.2 | | | |
| of which reference, pump and filter (ps, estimate) | 2.4 | | | |
| spur_stretch: largest fractional spur (dBc) | -27.4 | -30.5 | -26.8 | stretch -35 |
| bench CPU (s) | 614 | 408 | 476 | |

Freeze is met with no margin: three missed edges when the reference stops high, four when it stops low. The spur is
one line 1.584 MHz from 451.584 MHz at every corner. `doc/plots/phase_noise.png` shows the phase noise by source at
tt, from the model (the ring, pump and reference parts are estimates). The model's linear loop takes the pump's gain
from its transient charge per cycle, not from its DC current.

Before the retune, the ring's measured gain (0.5 to 0.65 of the band's frequency per volt against 0.4 planned) put
the crossover at 1.39 MHz and the margin at 48.8 degrees at tt. R2 went from 6.5 to 4.35 kohm; the attempts are
recorded in `doc/failures.md`.


## Logic

The `logic` bench closes the Verilated `pll_digital` around the loop model, with the APB bus, the reference and
divider edges from the model and a model of the clock mux, on the project's own parameter files of round numbers
(`tests/cases/model`, `tests/cases/logic`). It ran 175 checks over 8 scenarios with no failure: register access,
cold start and lock at 491.52 and 451.584 MHz and at N = 9.0 and 12.0, a target outside every band (search fails,
no lock), loss and return of lock, loss and return of the reference (cp_hold within 4 edges), a ratio change through
relock with fast relock and a refused fast relock, a refused out-of-range enable, and disable while locked (sel,
ack, then ss, then the mux reset, and no output phase under 0.5 ns). The Icarus reset test of `pll_digital` finds no
unknown output. The unit tests of the modules run in `tests/rtl` (160 passed).


## Crossings

Each block's shortest bench ran once, outside CI, at four crossings of process, supply, temperature and passives
(`make crossings`); `doc/crossings.md` records the run, its figures and the revision of the blocks it used. No row
that gates sign-off was missed there; the spur stretch goal was.

## Blocks

| block | design | figures (schematic) and the run that made them |
|---|---|---|
| `bias` | Iref = vref / 120 kohm through an opamp, three 10 uA sinks, vrefb buffer, class-AB tap buffers for 0.35, 0.8 and 1.25 V, start-up kick | vrefb 1.195 V, taps 0.349, 0.796, 1.244 V, ibias 10.35 uA at tt; Iref -10% to +19% over the corners (resistor spread and tempco); vrefb rejection 51 dB at 1 MHz at tt, 40.0 dB worst (ff 125 C 1.71 V); supply-ramp start-up at every corner (design decks in `benches/design`); presets settle to 1% in 190, 273 and 136 ns at tt, ss and ff (vlow to vmid, block characterisation of the `model` bench) |
| `ldo` | PMOS pass 960/0.3 um, lvt PMOS-pair amplifier, NMOS driver, mirror ratio 10, 120 pF output MIM, target (ss + 1) / 8 of 1.5 V from a ladder on vrefb | vreg 1.486 to 1.499 V at 0.1 to 3 mA (tt), phase margin 47 degrees or more at every corner, supply rejection at 1 MHz 48 to 51 dB at tt and 33.6 dB worst at 1.71 V with 2 mA (below the 40 dB budget); soft-start codes 0 to 3 miss their targets (design decks `ldo_loop.sp`, `ldo_psrr.sp`, `ldo_codes.sp`); one ring-loaded soft-start step settles to 1% in 3.1, 4.0 and 2.3 us at tt, ss and ff (block characterisation) |
| `vco` | five current-starved stages on vreg, lvt switching pairs at minimum length, starving devices 100/0.5 and 50/0.5, V-to-I with a floor that is nearly flat in temperature, 22/44/88 fF MIM bank on every stage behind transmission gates | see the `osc` rows; gain 0.47 to 0.66 of the band's frequency per volt at tt (0.4 planned), ring power 1.49 mW at 600 MHz (scratch run, vreg at 1.49 V) |
| `ringbuf` | two inverters on vdd | duty cycle 48.7 to 53.0% over the corners (`osc` bench) |
| `cp`, `cp_ota` | 52 uA, UP 40/2 and DN 20/3 sources with a replica branch, drain-side transmission-gate switches, each source or sink parked while off on a node that the replica holds at the output voltage, rail-to-rail folded-cascode amplifier with a 50 uA output stage, 10 kohm and 20 pF on the replica node | see the `pump` rows; amplifier gain 82 dB or more over common mode 0.3 to 1.3 V at tt, ss and ff at -40 and 125 C; replica-loop phase margin 63.2 degrees or more over every corner, temperature end, switch state and output voltage (`benches/design/replica_loop.sp`); charge against phase 0.94 to 1.03 of the DC current and charge at zero phase within 5 fC over 0.35 to 1.25 V at every corner (block characterisation; 1.33 times and up to 33 fC before the parking) |
| `lpf` | C1 5.1 pF, R2 4.35 kohm with C2 123 pF, R3 4 kohm with C3 2 pF, transmission-gate presets on vctrl and the C2 node | zero 300 kHz, C1 pole 7.4 MHz, R3 C3 pole 19 MHz; values at the corner read by the block characterisation (tt: 5.18 pF, 4.35 kohm, 123.3 pF, 4.01 kohm, 2.07 pF with wiring); presets: see `bias` |
| `refbuf` | two inverters | edges 116/98 ps at tt, 137/123 ps at ss; duty 49.9 to 50.3% |
| `pfd` | two static resettable flip-flops, NAND reset with two inverters, complementary outputs aligned by weak cross-coupled pairs | reset pulse 288, 343 and 257 ps at tt, ss and ff (403 ps at ss -40 C 1.71 V), no dead zone, up/upb aligned within 6 ps (design decks) |
| `mmd`, `div23_tspc`, `div23` | three 2/3 cells, the first in TSPC, p registered inside the divider | divides up to 3.1 GHz at tt, 2.4 GHz at ss_125c_1v71, 4.0 GHz at ff_m40c_1v89 (modulus 15); a new p sets the period two periods after the output edge that follows it; 0.22 mW at 600 MHz (design decks) |
| `clkmux` | glitch-free mux, two falling-edge flip-flops a side with asynchronous clear, each side waits for the other side's first flip-flop | see the `mux` row |
| `outbuf` | inverter chain | edges 178/139 ps at tt into 200 fF and a flip-flop clock pin |

## Open items

Every row not yet met, every part of the specification not yet built, and the design items still open are listed
in `signoff/pending` with their reasons; CI prints the list.
