# Datasheet: fractional-N audio clock PLL, SKY130

The PLL multiplies a 50 MHz reference by N = 9.0 to 12.0 (24-bit fraction, MASH 1-1) to give 450 to 600 MHz. Its
ring oscillator runs from its own 1.5 V regulator, and everything else from 1.8 V. This sheet gives what has been
simulated so far. Every figure names the run that made it and says where it comes from: all figures here are from
schematic netlists with junction areas and estimated wire loads. Nothing is drawn yet, so no figure is from an
extracted layout, and none is from the loop model, which is not built yet.

## Pins

| pin | direction | description |
|---|---|---|
| `ref_in` | in | 50 MHz reference, 1.8 V CMOS |
| `vref` | in | chip reference voltage, 1.2 V, through its source resistance (about 10 kohm) |
| `clk_out` | out | output clock (reference until lock, then the loop clock), drives 200 fF and a flip-flop clock pin |
| `vdd`, `vss` | supply | 1.71 to 1.89 V |
| `band[2:0]`, `ss[2:0]`, `p[2:0]`, `hold`, `preset[1:0]`, `sel`, `mux_reset` | in | from `pll_ctrl` |
| `ref_clk`, `div_out`, `ack` | out | to `pll_ctrl` |
| `vctrl` | analog | control voltage, for test |

## Results against the specification

The whole `.ci/run` (`make test`, then `signoff run signoff/pll.toml`) from a clean clone of commit 713614d with an
empty HOME made these figures, on schematic netlists; it ended SIGNOFF OPEN, and a row from another run says so. The mismatch row draws 10 fixed-seed samples at each corner and temperature.

| row | limit | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 | bench |
|---|---|---|---|---|---|
| tuning_low (MHz) | <= 450 | 278.0 | 221.2 | 354.0 | `osc` |
| tuning_high (MHz) | >= 600 | 1218 | 964 | 1519 | `osc` |
| band_overlap (%) | >= 8 | 21.1 | 18.9 | 22.0 | `osc` |
| regulator_low (V) | >= 1.45 | 1.489 | 1.504 | 1.473 | `osc` |
| regulator_high (V) | <= 1.55 | 1.499 | 1.515 | 1.483 | `osc` |
| pump_mismatch (%), -40 / 125 C | <= 3 | 0.0001 / 0.079 | 0.0001 / 0.013 | 0.0002 / 0.49 | `pump` |
| pump_mismatch_mc (%), worst of 10, -40 / 125 C | <= 3 | 1.96 / 1.42 | 2.00 / 1.51 | 1.83 / 1.72 | `pump` |
| mux_min_phase (ns) | >= 0.5 | 0.804 | 0.781 | 0.813 | `mux` |
| ota_gain (dB), own row, -40 / 125 C | >= 60 | 102.8 / 84.7 | 100.2 / 82.1 | 103.2 / 86.7 | `ota` |
| hold_vctrl_low / high (V), own rows | 0.35 to 1.25 | 0.604 / 1.108 | 0.622 / 1.051 | 0.588 / 1.173 | `band_hold` |
| lock_phase_tt, worst window mean of the last 64 reference cycles | <= 200 ps | 132.2 | 195.6 (earlier run) | open | `loop` |
| lock_freq_tt, last 64 reference cycles | <= 200 ppm | 109.8 | 50.7 (earlier run) | open | `loop` |

The transistor loop (`loop` bench) characterises the ring at its corner, picks the band and vctrl for
491.52 MHz, starts pll_ctrl in fast relock with the divider and ring set by `.ic` and the first reference edge about
4 ns ahead of the first divider edge, and runs 3.0 us with the modulator co-simulated through d_cosim and
Verilator. At tt it picked band 2 at 0.913 V; the first phase error was 3.76 ns and the first-cycle frequency error
-2.5%, because the regulator rises from its operating point during the first 150 ns. The run took 4700 s of CPU. An earlier sign-off run of the same bench at ss_125c_1v71,
before the bench was limited to the typical corner, gave 195.6 ps and 50.7 ppm in 4185 s; the slow and fast corners
are open until the loop model splits the run. `doc/plots/lock_transient.png` shows that tt run (phase error per
reference cycle and vctrl): the loop settles within about 0.3 us and vctrl near 0.895 V, and the per-cycle phase
error swings by about one ring period, as the MASH 1-1 output moves the divider edge.

The `osc` bench sweeps every band at vctrl 0.35, 0.575, 0.8, 1.025 and 1.25 V with the regulator and bias in
the deck; `doc/plots/tuning.png` shows the tt curves. The `pump` bench sweeps the output from 0.35 to 1.25 V with
UP alone and DN alone, the pump biased from the `bias` block. The `band_hold` rows pick the band for 491.52 and
451.584 MHz at one temperature end and hold it to the other, both ways.

Not yet measured: jitter (integrated and supply-induced), fractional spurs, lock time, freeze, power and the logic's
flow figures. These need the loop model, the supply and power benches and the flow, which are later work.

## Blocks

| block | design | figures (schematic) and the run that made them |
|---|---|---|
| `bias` | Iref = vref / 120 kohm through an opamp, three 10 uA sinks, vrefb buffer, class-AB tap buffers for 0.35, 0.8 and 1.25 V, start-up kick | vrefb 1.195 V, taps 0.349, 0.796, 1.244 V, ibias 10.35 uA at tt; Iref -10% to +19% over the corners (resistor spread and tempco); vrefb rejection 51 dB at 1 MHz at tt, 40.0 dB worst (ff 125 C 1.71 V); supply-ramp start-up at every corner (design decks in `benches/reg_scratch`) |
| `ldo` | PMOS pass 960/0.3 um, lvt PMOS-pair amplifier, NMOS driver, mirror ratio 10, 120 pF output MIM, target (ss + 1) / 8 of 1.5 V from a ladder on vrefb | vreg 1.486 to 1.499 V at 0.1 to 3 mA (tt), phase margin 47 degrees or more at every corner, supply rejection at 1 MHz 48 to 51 dB at tt and 33.6 dB worst at 1.71 V with 2 mA (below the 40 dB budget); soft-start codes 0 to 3 miss their targets (design decks `ldo_loop.sp`, `ldo_psrr.sp`, `ldo_codes.sp`) |
| `vco` | five current-starved stages on vreg, lvt switching pairs at minimum length, starving devices 100/0.5 and 50/0.5, V-to-I with a floor that is nearly flat in temperature, 22/44/88 fF MIM bank on every stage behind transmission gates | see the `osc` rows; gain 0.47 to 0.66 of the band's frequency per volt at tt (0.4 planned), ring power 1.49 mW at 600 MHz (scratch run, vreg at 1.49 V) |
| `ringbuf` | two inverters on vdd | duty cycle 48.7 to 53.0% over the corners (`osc` bench) |
| `cp`, `cp_ota` | 50 uA, UP 40/2 and DN 20/3 sources with a replica branch, drain-side transmission-gate switches, rail-to-rail folded-cascode amplifier with a 50 uA output stage | see the `pump` rows; amplifier gain 82 dB or more over common mode 0.3 to 1.3 V at tt, ss and ff at -40 and 125 C, replica-loop phase margin 68.9 degrees or more over 108 cases (design decks); charge a cycle with both switches on for 300 ps: +33 to -23 fC over 0.35 to 1.25 V (design transient) |
| `lpf` | C1 5.1 pF, R2 6.5 kohm with C2 123 pF, R3 4 kohm with C3 2 pF, transmission-gate presets on vctrl and the C2 node | zero 200 kHz, 60 degrees of filter phase at 1 MHz for Kvco 200 MHz/V (AC run of the filter); preset to 1% within 0.2 us from stiff taps, but not from the bias tap buffers (open, see `doc/failures.md`) |
| `refbuf` | two inverters | edges 116/98 ps at tt, 137/123 ps at ss; duty 49.9 to 50.3% |
| `pfd` | two static resettable flip-flops, NAND reset with two inverters, complementary outputs aligned by weak cross-coupled pairs | reset pulse 288, 343 and 257 ps at tt, ss and ff (403 ps at ss -40 C 1.71 V), no dead zone, up/upb aligned within 6 ps (design decks) |
| `mmd`, `div23_tspc`, `div23` | three 2/3 cells, the first in TSPC, p registered inside the divider | divides up to 3.1 GHz at tt, 2.4 GHz at ss_125c_1v71, 4.0 GHz at ff_m40c_1v89 (modulus 15); a new p sets the period two periods after the output edge that follows it; 0.22 mW at 600 MHz (design decks) |
| `clkmux` | glitch-free mux, two falling-edge flip-flops a side with asynchronous clear, each side waits for the other side's first flip-flop | see the `mux` row |
| `outbuf` | inverter chain | edges 178/139 ps at tt into 200 fF and a flip-flop clock pin |

## Open items

Every row not yet met, and every part of the specification not yet built, is listed in `signoff/pending` with its
reason.
