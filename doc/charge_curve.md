# Charge curve of the PFD and pump

The loop model takes the charge that the PFD and pump put into the filter in one reference cycle from a table of
phase error against charge at five output voltages, and interpolates it linearly. The table comes from the
`charge` part of `benches/blocks.sh`, which the model bench runs at every corner and the loop bench runs again for
its own model comparison. Its deck (`benches/blocks/charge.sp`) holds the transistor reference buffers, PFD, pump
with its amplifier, filter and bias, with the top's wire loads. The phase is the reference edge minus the divider
edge at the two buffers' inputs, negative when the reference leads and UP wins. The charge is the sum of the filter
capacitors' currents over one reference period, from 7.5 ns before the reference edge, so that pulses that end up
to 3 ns after a divider edge 3.5 ns late still fall in their own cycle.

## How the curve is taken

Each output voltage gets two runs, one for each sign of the phase. Both start from the operating point with the
filter at the output voltage, hold zero phase for a few cycles, and then step outwards one point at a time:

| region | spacing | cycles a point (CI) | cycles a point (`make charge-curve`) |
|---|---|---|---|
| zero phase | | 2 after one unmeasured cycle | 6 after one unmeasured cycle |
| 0.025 to 0.3 ns | 25 ps to 0.1 ns, then 50 ps | not taken | 6 |
| 0.25 to 3.5 ns | 0.25 ns | 2 | 6 |

That is 29 points at each voltage in CI, 145 in all, and 43 (215) in `make charge-curve`. The last cycle of each
point goes into the table, and the last two cycles must agree within 1% of the charge or 1 fC, whichever is
larger, or the bench fails. The bench also checks that the measured phase of every cycle is within 20 ps of the
point's phase, so a cycle that times the wrong edge cannot pass. Both run at reltol 1e-5 with a 100 ps step
ceiling.

The CI grid assumes a PFD whose reset outlasts the pump switches' turn-on, so that zero phase is no longer a place
where the curve changes regime. The PFD's reset now lasts 1.1 to 1.8 ns, and `make charge-curve` keeps the fine
points to show that no kink remains (the results below). Each cycle nets two pulses of that length, so the charge
is the difference of two larger numbers: on the pump without memory single cycles jumped by 2 to 4 fC at reltol
1e-4 and by 1 fC at 3e-5, and the same deck read other values when more vectors were saved, while at 1e-5 it moved
by 0.03 fC a cycle (0.55 V, tt). So both the CI curve and the whole curve run at 1e-5, about 1.7 times the CPU of
1e-4.

The pump without memory settles within a cycle after a 0.25 ns step. In the CI run of 54527d6, which held three
cycles a point and four at zero, its first and second cycles after every step agreed within 0.69 tolerances at
every corner and output voltage (ff, 1.25 V, -0.75 ns at worst), and its second and third differed by 0.7 fC at
most. At zero phase the first two measured cycles agreed within 0.17 fC. So CI now holds each point for two cycles
and zero phase for two, which takes about a third off the decks' CPU. The pump before it needed four cycles a point
(its second cycle after a step moved by up to 1.23 tolerances at ff).

The 1 fC floor applies within about 1 ns of zero, where 1% of the charge is below 1 fC. It sits above the run's
own scatter, since single cycles reverse by up to 0.68 fC (ff, 1.25 V, -0.75 ns). Design review case 27 puts 1 fC
over +-0.5 ns at -42 dBc for the 1.584 MHz line. On the 0.25 ns grid one point's error reaches its neighbours
0.25 ns away, half that width, so by that scaling an error at the floor would make a line near -48 dBc (25 to
50 ps on the fine grid, near -60 dBc). This is an estimate, not a model run.

### Why the sweep starts at zero

Every cycle's charge stays on the filter, so a sweep moves its own output voltage. At -3 ns the C2 node rises by
1.0 to 1.6 mV a cycle. The charge near zero depends strongly on the output voltage at tt. The charge deck held at
zero phase for six cycles at each voltage (tt) gives, to within the 0.3 fC scatter of single cycles:

| output voltage (V) | 0.6 | 0.7 | 0.75 | 0.8 | 0.825 | 0.85 | 0.875 | 0.9 | 1.0 |
|---|---|---|---|---|---|---|---|---|---|
| charge at zero (fC) | -3.4 | -5.1 | -6.3 | -5.7 | -2.0 | 0.8 | 1.8 | 2.4 | 2.4 |

Away from zero the effect is smaller but still large near 0.8 V. Held from the operating point for ten cycles,
-0.5 ns reads 25.87 fC at 0.80 V and 30.98 fC at 0.84 V, and -1 ns reads 55.72 and 58.26 fC (tt). A sweep from
-3.5 ns upwards would reach the fine points with the whole far side's charge on the filter, 36 to 58 mV by the
C2 offsets below, and so would read the charge of another operating point.

Sweeping outwards from zero kept the C2 node within 3.1 mV of the output voltage over the fine points of the
earlier CI grid (ff, 0.8 V at worst). The far points drift further, and the largest C2 offset of each run is in
the tables below.

On the pump before this one the charge at zero changed by about 8 fC between 0.8 and 0.85 V at tt, which the
five-voltage grid could not follow. On the pump without memory the charge at zero reads 3.3, 2.4, 1.0, 0.8 and
2.0 fC at the five voltages (tt); no point between them has been run (`charge_voltage_grid` in `signoff/pending`).

## Results

All figures are from the schematic. The CI columns are the model bench of the whole CI run of 9dc9f87 (the pump
with cascodes and its lvt park sense), on the 0.25 ns grid at reltol 1e-5 with two cycles a point, with every core
taken. The whole columns are `make charge-curve` at each corner on 8993a22 (the same pump), six cycles a point
with the fine points, the three corners at once on an otherwise idle machine. The zero slope is fitted over the
points within 0.3 ns (-0.25, 0 and +0.25 ns in CI, all thirteen fine points in the whole curve), and the UP and
DN slopes over 0.5 to 3.5 ns on each side, against the DC currents at 0.8 V.

| figure | tt CI | ss CI | ff CI | tt whole | ss whole | ff whole |
|---|---|---|---|---|---|---|
| charge at zero, 0.35 / 0.55 / 0.8 / 1.05 / 1.25 V (fC) | 2.17 / 1.34 / 0.37 / 0.34 / 0.94 | 2.56 / 1.70 / 0.25 / 0.65 / 1.08 | 2.49 / 1.49 / 0.48 / -0.09 / 1.08 | 2.17 / 1.34 / 0.36 / 0.34 / 1.08 | 2.56 / 1.70 / 0.24 / 0.67 / 1.09 | 2.42 / 1.46 / 0.48 / -0.09 / 1.08 |
| UP slope over DC current, 0.8 V | 0.975 | 0.975 | 0.979 | 0.967 | 0.968 | 0.973 |
| DN slope over DC current, 0.8 V | 0.974 | 0.970 | 0.976 | 0.965 | 0.958 | 0.970 |
| largest deviation of the zero slope from the sides' mean, five voltages (%) | 1.22 | 2.15 | 0.54 | 2.71 | 3.80 | 1.66 |
| PFD reset pulse (ps) | 1403 | 1788 | 1087 | 1403 | 1788 | 1087 |
| largest last-two change over its tolerance | 0.20 | 0.19 | 0.18 | 0.11 | 0.15 | 0.19 |
| largest C2 offset (mV) | 17.8 | 13.8 | 23.3 | 59.6 | 47.1 | 76.6 |
| charge part CPU (s) | 1195 | 1153 | 1188 | 3867 | 3742 | 4049 |

The charge at zero agrees between the grid and the whole curve within 0.15 fC at every corner and voltage. The
slopes do not: with six cycles a point the sides' slopes read 0.6 to 1.3% lower against the DC current and the
slope within 0.3 ns of zero 1.1 to 1.7 points further from the sides' mean, at every corner. The whole curve's
longer holds let the filter drift further from its start (47 to 77 mV on C2 against 14 to 23 mV in CI), so each
point is taken at an output a little away from its nominal voltage; whether that drift or the fine points
themselves make the difference is not separated. The spur runs, which take the grid's curve at the lock voltage,
find the settling run's charge slopes within 0.4 uA of that curve on both sides and within 0.3 ns of zero
(`doc/spur.md`). The memory part at 0.8 V read the first cycle after the step to -3 ns 1.32, 0.93 and 1.18% off
the end of its hold and the first back at +1 ns 2.83, 1.87 and 4.06% off, with 10 to 25 cycles to come within 1%
as the filter drifts during each hold (182 to 212 s of CPU); the `pump_step` bench judges the memory across the
window against the mean of each hold's last cycles. `make charge-curve` took 1965, 1781 and 1907 s of wall time at
tt, ss and ff.

The pump before the cascodes had a whole curve at tt (5e976cf) that put the slope within 0.1 ns at 1.003 times the
sides' mean at 0.8 V, against 1.45 on the pump before that.

### The pump before this one

These figures are of the pump with its sources parked on the replica node and a 0.29 ns reset, kept for
comparison.


All figures are from the schematic. The run below is `signoff sim signoff/pll.toml model --corner tt_27c_1v80`
on the 0.25 ns grid at reltol 1e-4, three decks at once (`CHARGE_JOBS=3`), while other simulations shared the
machine.

| figure | tt CI |
|---|---|
| charge at zero, 0.35 / 0.55 / 0.8 / 1.05 / 1.25 V (fC) | -3.550 / -3.401 / -5.798 / 2.119 / -1.264 |
| UP slope over DC current, 0.8 V | 1.158 |
| DN slope over DC current, 0.8 V | 0.967 |
| slope within 0.3 ns over the mean of the UP and DN slopes, 0.35 / 0.55 / 0.8 / 1.05 / 1.25 V | 0.998 / 1.016 / 1.122 / 1.086 / 1.118 |
| largest deviation of that ratio from 1 (%) | 12.23 |
| PFD reset pulse (ps) | 288.4 |
| largest last-two change over its tolerance | 0.765 |
| largest C2 offset (mV) | 43.9 |
| charge part CPU (s) | 537.7 |

The model bench prints the zero-slope ratio of each voltage as `charge_slope_zero_ratio_0p35` and so on, and the
worst deviation as `charge_slope_zero_dev_pct`. The zero slope is fitted over the points within 0.3 ns (-0.25, 0
and +0.25 ns in CI, all thirteen fine points in `make charge-curve`), and the UP and DN slopes over 0.5 to 3.5 ns
on each side. With the same tolerance as the whole curve, the charge at zero is within 0.07 fC of the tt whole
column below at every voltage, and the UP and DN slopes within 0.5%.

The table below was taken on the earlier CI grid, with the fine points within 0.3 ns held three cycles at
reltol 3e-4, against the whole curves. Its tt CI column comes from `signoff sim signoff/pll.toml model --corner
tt_27c_1v80`, the ss and ff CI columns from `benches/blocks.sh OUT pump charge memory` run alone with the model
bench's variables and its ngspice start-up file. The whole columns come from the same command with
`CHARGE_CURVE=whole` at tt and ss, and from `make charge-curve CORNER=ff_m40c_1v89`. Every deck ran alone
(`CHARGE_JOBS` of one), and CPU times are single-thread, measured by the script while two or three such runs
shared the machine. The zero slope there is fitted over the points within 0.1 ns, against the mean DC current.

| figure | tt CI | ss CI | ff CI | tt whole | ss whole | ff whole |
|---|---|---|---|---|---|---|
| charge at zero, 0.35 V (fC) | -3.129 | -3.178 | -3.689 | -3.589 | -3.078 | -3.651 |
| charge at zero, 0.55 V (fC) | -3.363 | -3.280 | -3.273 | -3.419 | -3.424 | -3.271 |
| charge at zero, 0.8 V (fC) | -5.613 | -0.540 | -5.817 | -5.861 | -0.597 | -5.284 |
| charge at zero, 1.05 V (fC) | 1.930 | 1.164 | 2.721 | 2.123 | 1.311 | 2.796 |
| charge at zero, 1.25 V (fC) | -1.333 | 3.079 | -1.286 | -1.273 | 2.877 | -1.350 |
| UP slope over DC current, 0.8 V | 1.157 | 1.140 | 1.147 | 1.153 | 1.139 | 1.153 |
| DN slope over DC current, 0.8 V | 0.964 | 0.987 | 0.960 | 0.970 | 0.987 | 0.961 |
| slope within 0.1 ns over mean DC current, 0.8 V | 1.454 | 1.560 | 1.350 | 1.457 | 1.576 | 1.370 |
| PFD reset pulse (ps) | 290.2 | 354.4 | 257.4 | 289.0 | 343.0 | 255.0 |
| largest last-two change over its tolerance | 0.748 | 0.824 | 0.762 | 0.331 | 0.301 | 0.452 |
| largest C2 offset (mV) | 45.4 | 35.9 | 58.4 | 70.3 | 56.4 | 90.1 |
| charge part CPU (s) | 595.2 | 553.3 | 598.1 | 1158.2 | 1070.7 | 1168.2 |

The UP and DN slopes are taken against the pump part's DC currents at 0.8 V (51.95, 45.75 and 59.32 uA at tt, ss
and ff). The UP side gives 1.14 to 1.16 times its DC current at every corner and the DN side 0.96 to 0.99 times, so the two differ
by 15 to 20%. Near zero the slope is 1.35 to 1.58 times the DC current.

Every point of the whole curves passed its check at all three corners. Against them, the earlier CI curve is within
0.54 fC at every fine point at tt and ss and within 0.99 fC at ff (0.8 V, 0.15 ns), about the scatter of single
cycles. Beyond 0.3 ns it is within 1% at 120 of 130 points at tt, 104 at ss and 121 at ff, and within 3%
everywhere. The largest differences sit at 0.5 to 1 ns on both sides at ss and at 0.8 V on the UP side at tt and
ff (2.3% at -1 ns at tt, 2.6% at -2.5 ns at ff), where the charge still climbs from one cycle to the next, and at
the far ends (up to 1.6% at 3.5 ns), where the whole run's own C2 offset is larger. The whole curves cost about
twice the earlier CI curve's CPU (1.6 times the cycles at about 1.2 times the CPU a cycle for the tighter
tolerance), and 2.2 times that of the 0.25 ns grid at tt.

#### Memory of the pump before this one


The `memory` part is no longer run in CI: the `pump_step` bench takes the pump's memory at three output voltages
across the window with the rows `pump_memory` and `pump_dynamic_match`, and `make charge-curve` runs this part with
the whole curve for its long holds. It runs the same deck at 0.8 V: 16 cycles at +1 ns after one unmeasured cycle, then 32 cycles at
-3 ns ("down", UP pulses) and 32 back at +1 ns ("up"). Each step's cycles are compared with the mean of the last
four cycles of its own hold, since single cycles scatter by up to 1% at tt. The last two cycles of every hold must
agree as a curve point's do. The count of cycles to 1% is the first cycle after which every cycle of the hold stays
within 1% of the hold's end.

| figure | tt | ss | ff |
|---|---|---|---|
| charge before the down step (fC) | -58.32 | -48.31 | -63.84 |
| first three cycles at -3 ns (fC) | 138.88, 146.65, 154.04 | 127.40, 126.93, 130.98 | 162.10, 176.15, 184.55 |
| end of the -3 ns hold (fC) | 173.77 | 155.37 | 194.86 |
| first cycle against it (%) | -20.08 | -18.01 | -16.81 |
| cycles to within 1% | 19 | 24 | 19 |
| first three cycles back at +1 ns (fC) | -44.67, -46.01, -47.43 | -41.54, -40.95, -41.75 | -49.06, -52.80, -58.05 |
| end of the +1 ns hold (fC) | -55.45 | -47.57 | -64.64 |
| first cycle against it (%) | -19.44 | -12.69 | -24.11 |
| cycles to within 1% | 16 | 23 | 29 |
| memory part CPU (s) | 60.1 | 56.6 | 59.8 |

These come from the CI runs above. The first cycle after a step is 13 to 24% short of where the hold ends,
against the 2% that the plan asks of a memoryless pump. After the fast part the charge overshoots by a few percent
and comes back over the next twenty cycles, so the count of cycles to 1% is set by that slow tail. Note that the
hold's own charge moves the C2 node: at tt the -3 ns hold ends 40 mV above where it started and the +1 ns hold
ends near 0.82 V, which is why its end (-55.45 fC) lies 2.9 fC from the charge before the down step. Near 0.8 V at
tt that drift alone moves the charge by several percent, so the cycles to 1% include it.

## Cost

A CI curve is now 300 reference cycles (ten decks of 30) at reltol 1e-5, and took 917, 890 and 957 s of CPU at tt,
ss and ff in the model bench, with other simulations sharing the machine; with three cycles a point and four at
zero (460 cycles) it took 1356, 1068 and 1102 s, the earlier grid's 810 cycles at 3e-4 took 595 s, and the 0.25 ns
grid at 1e-4 on the pump before 538 s. The model bench
runs the curve at three corners, all ten decks at once, and again in the filter fault's rerun at tt.

The loop and supply benches take the curve at one output voltage, the grid voltage nearest their lock voltage
(0.8 V at tt, where both lock at 0.73 V), which their models then use at every voltage. The CPU figures are from the
CI run of 667c2f1 (pump with cascodes, two cycles a point), with every core taken:

| bench | what its model reads | reach | cycles | charge part CPU (s) |
|---|---|---|---|---|
| `loop` | the 4 ns step of `model_match`, which with the modulator moves the phase by one or two ring periods a cycle | 3.5 ns both sides | 60 | 175 (tt), 178 (ss) |
| `supply` | the pump's gain over +-1 ns in the linear loop | 1.25 ns both sides | 24 | 78 (tt), 84 (ss) |

Before, both took three voltages (the loop bench out to 3.5 ns, the supply bench to 1.75 ns), 300 to 360 s of CPU
a corner. The `charge_slope_ratio` of the ten transistor cycles takes the pump's DC current, not the curve. We ran
the model's 4 ns step by hand on the model bench's parameter file at tt (band 3 at 0.73 V, on the pump before): from the 0.8 V curve
alone it differs from the five-voltage step by 0.56% of the step at most, and ending both sides at 3 ns would move
it by another 0.15%, so the loop bench keeps the whole reach. The supply bench's curve goes one step past 1 ns, since a point can be measured a fraction of a picosecond
short of its nominal phase.

`CHARGE_JOBS=N` runs N of the decks at once (one by default in `benches/blocks.sh`, ten in the model bench). The decks are the same, so the CPU time is the
same, and on idle cores the wall time falls with the number of jobs. `CHARGE_VOLTS` takes one output voltage, or a
shorter list of three at least, and `CHARGE_REACH_NS` the reach on the lead side and, if it differs, the lag side.
