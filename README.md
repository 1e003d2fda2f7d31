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

Two commands do all the set-up on a fresh machine with the kit in `$PDK_ROOT` (they install the Debian package
gnuplot-nox if it is missing, and build the C++ tools, the measurement code and the co-simulated logic):

| command | what it does |
|---|---|
| `make loop` | the main job: the typical-corner closed loop at 491.52 MHz on transistors, printing its lock figures and writing `doc/plots/lock_transient.png` |
| `make test` | the tests: unit tests of the measurement code and the logic, the open-items list, and the whole sign-off |

`.ci/run` calls `make test`. The closed loop takes over an hour of CPU (4700 s at tt in the CI run named under Results), so
`make loop` takes that long too, and the whole of `make test` took about 100 minutes on an 8-core machine.

## Sign-off

The project needs the sign-off command `signoff` (on the machine's PATH), which runs the benches of
`signoff/pll.toml` at the corners and rows of the locked `signoff/pll.limits.toml`. Only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items,
`signoff/pending`, which CI prints.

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
| `rtl/` | `pll_ctrl` and its modules, the MASH 1-1 modulator, the co-simulation top |
| `benches/` | sign-off benches (`osc`, `pump`, `mux`, `loop`) and design benches |
| `meas/` | measurement code (edges, periods, frequency, phase error per reference cycle) and its tests |
| `tools/` | gm/ID and inverter-delay table generators, and the tables they made |
| `cosim/` | build of the co-simulated logic |
| `signoff/` | sign-off configuration, the locked limits and the open items |
| `doc/` | datasheet, design review, design failures, plots |
| `tests/` | logic tests, planted faults, test inputs |
