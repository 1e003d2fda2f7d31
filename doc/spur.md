# The fractional line at 451.584 MHz

At 451.584 MHz (N = 9.03168) the fraction 0.03168 makes the MASH 1-1 sequence tonal, and the output carries a
line at 0.03168 x 50 MHz = 1.584 MHz. The model reports it as `spur_dbc`, from the pump's charge curve. A linear
pump would leave almost nothing there: the model run by hand with the tt parameter file of the earlier pump's runs
(below) and its `cp_charge` rows replaced by a straight line through zero at the pump's DC current reads 1.05 ps
(-56.6 dBc). So the line is made by the pump's nonlinearity, and we check the model against the settling run cycle
by cycle from the same start rather than by one spectrum, which cannot resolve a line this size in a few
microseconds.

## How it is run

`make spur` (tt by default, `CORNER=ss_125c_1v71` or `CORNER=ff_m40c_1v89` for the others) runs
`benches/spur.sh`, which runs the loop bench in its `spur` mode under `signoff sim` with a configuration of its
own (`build/spur/spur.toml`, the extracted ring as in `signoff/pll.toml`). It is not part of CI. The bench
characterises the ring and the blocks as the loop bench does and runs the settling run for 10.4 us: transistor
reference buffer, PFD, pump, filter and bias around the XSPICE ring fitted to the extracted ring, with the divider
and the logic co-simulated, started in fast relock with a 4 ns phase step. The model then runs `pllmodel step`
from the same state (band, lock voltage, the same 4 ns lead, the modulator loaded from zero on the third divider
edge, NINT 9 and NFRAC 531502) for as many cycles.

The output time error at reference edge k is (c(t_k) - c(t_0) - N k) / (N fref), where c counts ring cycles.
The fitted ring runs at half rate and both of its edges count, so every edge it records is one ring cycle, and
c(t_k) is interpolated between the two edges around the reference edge. The model writes the same quantity
(`output_error_s` of its step trace). The first 150 reference cycles (3 us) are left out as settling. Over the
remaining 369 cycles (11.7 periods of the line) both records lose their mean and linear trend, and the line is
fitted at 1.584 MHz together with a constant and a slope. Its level is 20 log10(pi N fref A) for a peak time error
A, as in the model's `spur_dbc`. The agreement we aim for at tt is an rms difference within 10% of the settling
run's rms. Both records over the window are written to `spur_output.tsv` in the run folder and plotted into
`build/spur/output_error_CORNER.png`.

The spur mode also integrates the current into every capacitor on the pump's output, so each cycle's charge
(from half a period before its reference edge to half a period after) can be set against the block
characterisation's curve at the cycle's phase and control voltage. What the curve misses is fitted on the phase of
the cycle and of the two before it, and the charge-against-phase slopes of the run and of the curve are taken
beyond 0.3 ns on the UP side (reference leading), beyond 0.3 ns on the DN side, and within 0.3 ns of zero.

## Results

The runs below are `make spur CORNER=...` on commit 8993a22, the pump with cascodes under its switches and the lvt
park sense, and the PFD's reset at 1.4 ns (tt). The reference buffer, PFD, pump, filter and bias are schematics,
and the ring is the XSPICE model fitted to the extracted ring. The model reads the charge curve of the bench's own
block characterisation, 29 points from -3.5 to 3.5 ns at each of the three grid voltages around the lock voltage
and at the lock voltage itself, two cycles a point, at reltol 1e-5. The three corners ran at once, from three
checkouts of the commit, with nothing else on the machine.

| figure | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| band, lock voltage (V) | 2, 0.816 | 3, 0.943 | 0, 0.852 |
| rms of the difference (ps) | 1.31 | 2.07 | 0.92 |
| the same, in % of the settling run's rms | 3.2 | 8.5 | 1.7 |
| the same without the line at 1.584 MHz (%) | 3.1 | 8.4 | 1.5 |
| 10% aim | met | met | met |
| phase of the model's line against the run's (degrees) | -3.6 | 16.2 | 15.2 |
| model step match over the first 64 cycles (% of 4 ns) | 0.38 | 0.61 | 0.30 |
| lock phase, last 32 cycles (ps), settling run | 30.8 | 18.3 | 32.3 |
| charge per cycle rms (fC), settling run | 44.54 | 39.17 | 51.11 |
| charge off the curve, mean and rms (fC) | -0.05, 0.10 | -0.39, 0.10 | 0.08, 0.09 |
| share of that rms explained by this and the two previous phases (%) | 12.1 | 1.7 | 11.6 |
| cycles on the UP side, DN side and within 0.3 ns | 137, 141, 90 | 138, 137, 93 | 136, 141, 91 |

Each corner's settling run and model side by side, with the slopes of the run and of the model's curve:

### tt_27c_1v80

| figure | settling run | model or its curve |
|---|---|---|
| output time error rms (ps) | 41.53 | 41.41 |
| line at 1.584 MHz (ps peak, dBc) | 2.44, -49.2 | 2.42, -49.3 |
| charge slope beyond 0.3 ns on the UP side (uA) | 48.35 | 48.15 |
| the same on the DN side (uA) | 48.06 | 47.98 |
| the same within 0.3 ns of zero (uA) | 48.83 | 48.72 |

### ss_125c_1v71

| figure | settling run | model or its curve |
|---|---|---|
| output time error rms (ps) | 24.39 | 24.40 |
| line at 1.584 MHz (ps peak, dBc) | 1.37, -54.2 | 1.57, -53.1 |
| charge slope beyond 0.3 ns on the UP side (uA) | 42.72 | 42.70 |
| the same on the DN side (uA) | 42.87 | 42.86 |
| the same within 0.3 ns of zero (uA) | 43.87 | 43.50 |

### ff_m40c_1v89

| figure | settling run | model or its curve |
|---|---|---|
| output time error rms (ps) | 53.02 | 53.00 |
| line at 1.584 MHz (ps peak, dBc) | 2.40, -49.4 | 2.43, -49.3 |
| charge slope beyond 0.3 ns on the UP side (uA) | 54.86 | 54.76 |
| the same on the DN side (uA) | 54.74 | 54.61 |
| the same within 0.3 ns of zero (uA) | 55.12 | 55.02 |

The model follows the transistor run to 3.2, 8.5 and 1.7% of its rms at tt, ss and ff, within the 10% aimed at
everywhere. The settling run puts the line at -49.2, -54.2 and -49.4 dBc, and the model agrees with it within
0.1 dB at tt and ff and 1.1 dB at ss. In the run the charge slope within 0.3 ns of zero is 1.3, 2.5 and 0.6% above
the mean of its two sides, and the curve gives the same slopes within 0.4 uA on each side and at zero. Each cycle's charge leaves the curve by 0.09 to 0.10 fC
rms, of which the cycle's own phase and the two before it explain 2 to 12%, with slopes of 0.04 uA or less, so the
settling run shows no memory that the curve misses. At ss the run delivers 0.39 fC a cycle less than the curve, as
on the pump before, and the difference there grew from 6.5 to 8.5%.

On the pump before the park sense (commit a5073ce) the same runs read 2.9, 6.5 and 1.7% of difference and put the
line at -49.4, -54.5 and -49.6 dBc.

The settling run of 10.4 us took 1374, 1356 and 1392 s of CPU at tt, ss and ff, and the whole bench 1634, 1599 and
1708 s, of which the charge curve (eight decks, two at a time) took 710, 689 and 725 s. `make spur`, with its
build, took 1056, 1049 and 1122 s of wall time with the three corners at once. These are single-thread times
measured by the bench.

## What limited the agreement at ss

On the pump before the cascodes (commit 1f762d8) the model followed the run to 13.5% at ss. The difference was
slow: a nine-cycle moving average held 3.22 ps of its 3.27 ps rms, and in 0.5 us averages it swung from +4.7 to
-5.2 ps and back over the window, a period of about 6 us. The run then delivered 0.93 fC a cycle less than the
curve at the same phase and voltage, drifting from -1.17 to -0.78 fC in 0.5 us averages while vctrl stayed within
0.3 mV.

Part of that offset was the curve's, not the run's. The charge does not follow a straight line between the grid's
voltages: a block characterisation at ss and 0.943 V, the lock voltage, read 0.5 fC under the line between 0.8 and
1.05 V at every phase out to 1.25 ns. So the spur mode now also takes the curve at the lock voltage. On that pump
`make spur CORNER=ss_125c_1v71` (commit 5cb04ed) then read the charge off the curve at -0.34 fC mean, but the
difference stayed at 13.2%, still slow, with run and model agreeing in gain (a fit of one on the other gave 0.995).
On the pump with cascodes the same run reads 6.5%, so the slow part came from the pump before, most likely from
its parked node, which followed out through the coupling capacitor and loaded it with about 90 fF that returned
over later cycles (`doc/failures.md`, Pump with cascodes). That cause is inferred from the two runs, not separated
by one.

## Earlier runs

The same bench on earlier pumps gave the figures below, rms of the difference in % of the settling run's rms and
the run's line in dBc. The pump as built was run on the working tree on top of 81d6209 with the model's
`output_error_s` column, once with the nine-point curve of 81d6209 (one cycle a point) and once with the
steady-state curve of `benches/blocks.sh` (43 points at each of five voltages). The trial pump of commit 173d7c7
(not landed, see `doc/failures.md`) had a follower on the parked node and the 16/8 um switches but the PFD's
earlier reset.

| pump and run | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| pump as built, nine-point curve | 24.0 | | |
| pump as built, steady-state curve | 27.0, -26.0 | 22.4, -31.6 | 26.9, -25.4 |
| trial pump, commit 173d7c7 | 5.2, -23.5 | 9.2, -24.1 | stopped in block characterisation |
| pump without memory, commit 1f762d8 | 4.4, -52.2 | 13.5, -63.5 | 3.0, -50.4 |
| pump without memory, curve also at the lock voltage, commit 5cb04ed | | 13.2, -63.5 | |
| pump with cascodes, commit a5073ce | 2.9, -49.4 | 6.5, -54.5 | 1.7, -49.6 |

On the pump as built the steady-state curve carried all of the pump's memory. Held at one phase, the replica loop
ended up delivering more than under the modulator, whose phase changes every cycle, so the curve's UP slope read
58.93 uA at tt against 48.95 uA in the run, each cycle left the curve by 2.4 to 5.6 fC rms, and the model put the
line 0.8 to 7.6 dB low. The run's middle within 0.3 ns of zero was also steeper than its sides (60.97 uA at tt
against 48.95 and 46.67 uA). The trial pump lost the memory, but its curve's slope within 0.1 ns of zero grew to
1.91 of the DC current, and the line rose to near -24 dBc. With the reset lengthened the run shows neither, and its
line fell by 26 dB at tt, 32 dB at ss and 25 dB at ff. The difference itself fell from 13.81 to 1.83 ps at tt, from
6.65 to 3.27 ps at ss and from 16.74 to 1.62 ps at ff. The run's rms fell by 14 to 19% as well. At ss it is the
smallest of the three (24.26 ps), and the slow 3.27 ps there make 13.5% of it.
