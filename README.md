# Fractional-N audio clock PLL on SKY130

This is a fractional-N charge-pump PLL that makes the master clock of an SoC's audio converters. From a 50 MHz
reference it gives 450 to 600 MHz, in particular 491.52 MHz (48 kHz family, N = 9.8304) and 451.584 MHz
(44.1 kHz family, N = 9.03168). It runs from 1.8 V +-5% over -40 to 125 C, and its ring oscillator has its own 1.5 V
regulator. The charge pump is opamp-equalised: an amplifier holds the replica branch's drain at the pump output, so
channel-length modulation leaves UP and DN matched across the control window and pump mismatch does not fold the
MASH 1-1 modulator's noise into the loop band.

Every analog block is a hand-written SPICE subcircuit on the SKY130 kit (`ip/`), the logic is SystemVerilog (`rtl/`),
and the closed loop runs on transistors in ngspice with the logic co-simulated through d_cosim and Verilator.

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

## Quick start

The commands below do all the set-up on a fresh machine with the kit in `$PDK_ROOT` (they install the Debian package
gnuplot-nox if it is missing, and build the C++ tools, the measurement code, the loop model and the co-simulated
logic):

| command | what it does |
|---|---|
| `make typical` | the main job: at the typical corner and 491.52 MHz, the split closed loop (settling run, ten transistor cycles, model comparison) and the model bench (lock time, freeze, bandwidth, phase margin, jitter, spurs), writing `doc/plots/lock_transient.png` and `doc/plots/phase_noise.png`; about 25 minutes of CPU |
| `make test` | the tests: unit tests of the measurement code, the model and the logic, the open-items list, and the whole sign-off (what `.ci/run` calls) |
| `make loop CORNER=ss_125c_1v71` | the whole closed loop on transistors at one corner (an hour or more of CPU), outside sign-off |
| `make crossings` | each block's shortest bench at the four crossings of process, supply, temperature and passives, outside sign-off (about 25 minutes on three cores), recorded in `doc/crossings.md` |

## How the loop is verified

The whole transistor loop costs about 1.6 s of CPU per nanosecond of loop, so at every corner two runs stand in for
it in the `loop` bench. The ring is first characterised on transistors with its regulator, bias, buffer and divider.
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
closes the Verilated `pll_digital` around the same model.

## Results

All figures are from schematic netlists (junction areas and estimated wire loads, nothing drawn yet), made by the
whole `.ci/run` (`make test`, then `signoff run signoff/pll.toml`) from a clean clone of commit 713614d with an empty
HOME, which ended SIGNOFF OPEN; a row that came from another run says so. Limits are
the specification's; rows not listed here are open and stand in `signoff/pending`.

| row | limit | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|---|
| tuning_low, lowest band at 0.35 V | <= 450 MHz | 278.0 | 221.2 | 354.0 |
| tuning_high, highest band at 1.25 V | >= 600 MHz | 1218 | 964 | 1519 |
| band_overlap | >= 8% | 21.1 | 18.9 | 22.0 |
| regulator_low / regulator_high | 1.45 to 1.55 V | 1.489 / 1.499 | 1.504 / 1.515 | 1.473 / 1.483 |
| pump_mismatch at -40 / 125 C | <= 3% | 0.0001 / 0.079 | 0.0001 / 0.013 | 0.0002 / 0.49 |
| pump_mismatch_mc, worst of 10 samples at -40 / 125 C | <= 3% | 1.96 / 1.42 | 2.00 / 1.51 | 1.83 / 1.72 |
| mux_min_phase | >= 0.5 ns | 0.804 | 0.781 | 0.813 |
| ota_gain at -40 / 125 C (own row) | >= 60 dB | 102.8 / 84.7 | 100.2 / 82.1 | 103.2 / 86.7 |
| hold_vctrl_low / hold_vctrl_high (own rows) | 0.35 to 1.25 V | 0.604 / 1.108 | 0.622 / 1.051 | 0.588 / 1.173 |
| lock_phase_tt, worst window mean of the last 64 reference cycles | <= 200 ps | 132.2 | 195.6 (earlier sign-off run, before the bench was held to tt) | open |
| lock_freq_tt, last 64 reference cycles | <= 200 ppm | 109.8 | 50.7 (earlier sign-off run, before the bench was held to tt) | open |

## Layout of the repository

| folder | contents |
|---|---|
| `ip/` | one subcircuit a file, and the analog top `pll.sp` |
| `rtl/` | `pll_digital` (registers and control), `pll_ctrl` and its modules, the MASH 1-1 modulator, the co-simulation top |
| `model/` | the event-driven loop model around the Verilated logic, and the logic bench |
| `benches/` | sign-off benches (`osc`, `pump`, `ota`, `band_hold`, `mux`, `loop`, `model`, `logic`), block characterisation, noise estimates, the crossings, and design decks (`benches/design`) |
| `meas/` | measurement code (edges, periods, frequency, phase error per reference cycle, the ten-cycle checks) and its tests |
| `tools/` | gm/ID and inverter-delay table generators, and the tables they made |
| `cosim/` | build of the co-simulated logic |
| `signoff/` | sign-off configuration, the locked limits and the open items |
| `doc/` | datasheet, design review, design failures, crossings, noise method, plots |
| `tests/` | logic tests, planted faults, test inputs (`tests/cases`) |
