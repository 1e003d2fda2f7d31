# Sizing tools

We size devices from tables that two small C++ programs build out of ngspice runs on the kit's models. `gmid` sweeps single FETs and writes gm/ID tables. `invdelay` times minimum-length inverters and a five-stage current-starved ring. Each table is written for one corner and starts with a comment line naming the command that made it, followed by a few comment lines on the bench. The tables are generated files, but they are committed so that netlists can cite them by file name (for example `tables/gmid_nfet_01v8_l1p0_tt_27c_1v80.tsv`).

## Corners

The programs load the transistor section of the kit's combined library (`$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`). For ss and ff, the resistor and capacitor parameter files of that section are replaced by the high or low ones, in the same way as the sign-off header, because the kit only pairs its passive corners with typical transistors.

| corner | FETs | res/cap | temperature | vdd |
|---|---|---|---|---|
| tt_27c_1v80 | tt | nominal | 27 C | 1.80 V |
| ss_125c_1v71 | ss | high | 125 C | 1.71 V |
| ff_m40c_1v89 | ff | low | -40 C | 1.89 V |

Note that the ss corner is hot and the ff corner is cold, so the thresholds in the ss tables come out lower than at tt and those in the ff tables higher. Temperature moves them more than the process corner does.

## gm/ID tables

`tables/gmid_<device>_l<length>_<corner>.tsv` holds one FET with W = 5 um, |VDS| = 0.9 V and source tied to bulk, with |VGS| swept from 0 to 1.8 V. The sweep runs at 10 mV and the table keeps every 20 mV. The lengths are 0.15, 0.5 and 1.0 um, except for pfet_01v8_lvt, whose model has no bin below 0.35 um, so its shortest table is at 0.35 um. The length is written with `p` for the decimal point (`l0p15`, `l0p5`, `l1p0`).

| column | unit | meaning |
|---|---|---|
| vgs_v | V | gate-source voltage, magnitude for the pfets |
| id_a_per_um | A/um | drain current over the drawn width |
| gm_id_per_v | 1/V | gm / ID |
| gm_gds | | intrinsic gain |
| ft_hz | Hz | gm / (2 pi Cgg) |

The header comments give the threshold and the current density at gm/ID = 5, 10, 15 and 20. The threshold is BSIM4's own `vth` at the table's |VDS|, which depends on VDS and VBS but not on VGS. A density shows as `above_peak` when the device never reaches that gm/ID at the corner. At 125 C the short devices and every pfet_01v8_lvt peak below 20/V.

BSIM4 reports `cgg` without the overlap capacitances, so ft uses `cgg + cgso + cgdo + cgbo`. At one point checked against an AC run (nfet_01v8 at L = 0.15 um and pfet_01v8_lvt at L = 0.35 um, both near 1 V), this sum was within 2% of the measured gate capacitance.

To size a device, we pick gm/ID and length, read the current density and divide the branch current by it to get W. For example, a 10 uA nfet_01v8 tail at L = 1 um and gm/ID = 10 needs 10 uA / 4.5 uA/um, about 2.2 um, at tt. Check the same density in the ss and ff tables, since the bias sets the current and the gm/ID will move.

## Inverter delay tables

`tables/invdelay_<corner>.tsv` holds inverters with L = 0.15 um in three sizes (Wn/Wp of 0.5/1, 1/2 and 1/3 um), at 1.5 V (the ring supply), at 1.8 V and at the corner's own vdd where that differs. Each one drives 1, 2 or 4 copies of itself, or a plain 10 fF. Its input comes from an identical inverter driven by a 30 ps ramp and loaded like the one being measured, so the input edge is that of a chain. The fanout loads carry no wire estimate, so add the wire of a real net as extra load.

| column | unit | meaning |
|---|---|---|
| wn_um, wp_um | um | device widths |
| vdd_v | V | supply |
| load | | fo1, fo2, fo4 or 10ff |
| tplh_ps, tphl_ps | ps | 50% to 50% delay with the output rising and with the output falling |
| tp_ps | ps | mean of the two |
| trise_ps, tfall_ps | ps | output 20% to 80% and 80% to 20% times |

## Starved ring tables

`tables/starved_<corner>.tsv` holds a five-stage ring of current-starved inverters at 1.5 V, at every corner. Each stage is a 1/2 um inverter at L = 0.15 um between an nfet_01v8 of 8 um and a pfet_01v8_lvt of 16 um, both at L = 0.5 um. These starving devices mirror a reference current 1:1 through an nfet_01v8 diode, and a second nfet feeds a pfet_01v8_lvt diode. The lvt pfet keeps that nfet out of triode at 200 uA in ff_m40c_1v89. The reference current runs from 5 to 200 uA, once with no wire load and once with 10 fF on every ring node, which is the estimate the ring netlist carries until it is drawn.

| column | unit | meaning |
|---|---|---|
| iref_ua | uA | starving current of each stage |
| wire_ff | fF | wire load on each ring node |
| stage_ps | ps | period / 10 |
| f_ring_mhz | MHz | oscillation frequency |
| i_ring_ua | uA | mean current from the ring's supply, bias excluded |
| vmin_v, vmax_v | V | swing at one ring node |

The period is averaged over whole cycles once three start-up cycles have passed, and the run fails if the last cycle differs from that average by more than 2%.

Without a wire load the ring is hardly starved at low current. The junctions on each stage's inner nodes (about 7 fF above the inverter and 4 fF below it) charge up to the rail between edges and dump that charge onto the small output node, so at 5 uA the ring still runs at about 450 MHz at tt, and the swing overshoots the rails. With 10 fF on each node the output node has enough capacitance for the current to set the delay. Read the 10 fF rows for the ring, and add the band capacitors on top.

## Running

`make -C tools` builds `build/tools/gmid` and `build/tools/invdelay` at the project root with `g++ -O2 -std=c++17`. `make -C tools tables` regenerates every table, one ngspice run at a time, typical corner first. It takes about ten minutes, mostly in the starved rings. `make -C tools clean` removes the binaries and leaves the tables alone.

A single corner can be run by hand:

```
build/tools/gmid --corner tt_27c_1v80 --out tools/tables --scratch /tmp/gmid_tt
build/tools/invdelay --corner ss_125c_1v71 --out tools/tables
```

Each program writes its decks, logs and `wrdata` files into the scratch folder. Without `--scratch`, a fresh folder is made under `$TMPDIR` (or `/tmp`) and removed after a clean run. The folder gets its own `.spiceinit` with `set num_threads=1` and `set ngbehavior=hsa`. A program stops with a non-zero exit and a message on any ngspice error line, a missing vector, a line it cannot parse, an edge that never comes or a ring that has not settled. A table is written only once every figure in it has been measured, and on a failure the scratch folder is kept for reading.
