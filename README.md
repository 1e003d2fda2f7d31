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

`.ci/run` calls `make test`.

## Sign-off

The project needs the sign-off command `signoff` (on the machine's PATH), which runs the benches of
`signoff/pll.toml` at the corners and rows of the locked `signoff/pll.limits.toml`. Only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items,
`signoff/pending`, which CI prints.

## Results

RESULTS_TABLE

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
