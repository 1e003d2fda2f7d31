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

The runs below are `make spur CORNER=...` on commit 1f762d8, the pump without memory with the PFD's reset at 1.2 ns
(tt). The reference buffer, PFD, pump, filter and bias are schematics, and the ring is the XSPICE model fitted to
the extracted ring. The model reads the charge curve of the bench's own block characterisation, 29 points from -3.5
to 3.5 ns at each of 0.55, 0.8 and 1.05 V (the three voltages around the lock voltage at every corner), each held
until it settles, at reltol 1e-5. Each corner was run once, one after another, while other simulations shared the
machine.

| figure | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| band, lock voltage (V) | 2, 0.816 | 3, 0.943 | 0, 0.852 |
| rms of the difference (ps) | 1.83 | 3.27 | 1.62 |
| the same, in % of the settling run's rms | 4.4 | 13.5 | 3.0 |
| the same without the line at 1.584 MHz (%) | 4.3 | 12.8 | 2.9 |
| 10% aim | met | missed | met |
| phase of the model's line against the run's (degrees) | -16.2 | 60.8 | 12.8 |
| model step match over the first 64 cycles (% of 4 ns) | 0.34 | 0.98 | 0.20 |
| lock phase, last 32 cycles (ps), settling run | 39.7 | 30.2 | 41.5 |
| pump DC current at 0.8 V (uA), block characterisation | 50.51 | 44.32 | 57.94 |
| charge per cycle rms (fC), settling run | 44.57 | 38.76 | 51.92 |
| charge off the curve, mean and rms (fC) | -0.18, 0.14 | -0.93, 0.26 | -0.10, 0.15 |
| share of that rms explained by this and the two previous phases (%) | 41.7 | 52.5 | 49.2 |
| cycles on the UP side, DN side and within 0.3 ns | 136, 141, 91 | 137, 139, 92 | 135, 141, 92 |

Each corner's settling run and model side by side, with the slopes of the run and of the model's curve:

### tt_27c_1v80

| figure | settling run | model or its curve |
|---|---|---|
| output time error rms (ps) | 41.62 | 41.45 |
| line at 1.584 MHz (ps peak, dBc) | 1.73, -52.2 | 1.59, -52.9 |
| charge slope beyond 0.3 ns on the UP side (uA) | 48.56 | 48.33 |
| the same on the DN side (uA) | 48.26 | 48.06 |
| the same within 0.3 ns of zero (uA) | 48.49 | 48.37 |

### ss_125c_1v71

| figure | settling run | model or its curve |
|---|---|---|
| output time error rms (ps) | 24.26 | 24.02 |
| line at 1.584 MHz (ps peak, dBc) | 0.47, -63.5 | 1.65, -52.6 |
| charge slope beyond 0.3 ns on the UP side (uA) | 42.45 | 42.21 |
| the same on the DN side (uA) | 42.54 | 42.15 |
| the same within 0.3 ns of zero (uA) | 43.25 | 42.68 |

### ff_m40c_1v89

| figure | settling run | model or its curve |
|---|---|---|
| output time error rms (ps) | 53.80 | 54.01 |
| line at 1.584 MHz (ps peak, dBc) | 2.13, -50.4 | 2.25, -49.9 |
| charge slope beyond 0.3 ns on the UP side (uA) | 55.95 | 56.00 |
| the same on the DN side (uA) | 55.74 | 55.72 |
| the same within 0.3 ns of zero (uA) | 55.54 | 55.84 |

The model follows the transistor run to 4.4% of its rms at tt and 3.0% at ff, within the 10% aimed at. At ss it
misses the aim with 13.5%. The line has all but gone. The settling run puts it at -52.2, -63.5 and -50.4 dBc at tt,
ss and ff, near the 1.05 ps (-56.6 dBc) that the model gives at tt with a straight-line pump, and the model agrees
with it within 0.7 dB at tt and ff. At ss both lines are under 2 ps and the model's is 11 dB above the run's and 61
degrees away, but the line carries little of the difference there (12.8% without it).

The run's charge against phase is one straight line through zero at every corner. At tt its slopes are 48.56 uA on
the UP side, 48.26 uA on the DN side and 48.49 uA within 0.3 ns of zero, about 0.96 of the DC current, and the
curve gives the same within 0.25 uA. At ss and ff run and curve agree within 0.6 uA on every side. Each cycle's
charge leaves the curve by 0.14 to 0.26 fC rms, and the cycle's own phase and the two before it explain only 42 to
53% of that, with slopes of 0.22 uA or less. The settling run therefore shows no memory that the curve misses.

The settling run of 10.4 us took 1212, 1119 and 1186 s of CPU at tt, ss and ff (1019, 943 and 985 s on the pump as
built), and the whole bench 1430, 1320 and 1413 s, of which the charge curve took 639, 584 and 626 s. Two charge
decks run beside the settling run, so `make spur` took 782, 727 and 778 s of wall time. These are single-thread
times measured by the bench.

## What limits the agreement at ss

At ss the difference is slow. A nine-cycle moving average of it holds 3.22 ps of its 3.27 ps rms, and in 0.5 us
averages it swings from +4.7 to -5.2 ps and back over the window, a period of about 6 us. It follows the charge off
the curve. The run delivers 0.93 fC a cycle less than the curve at the same phase and voltage, which at 42.5 uA is
22 ps, and the model does lock 22 ps later at the PFD (mean phase error over the window -29.7 ps in the model, -7.4
ps in the run). The run's offset also drifts, from -1.17 to -0.78 fC in 0.5 us averages while vctrl stays within
0.3 mV, and a static curve cannot follow that. At tt and ff the offset is -0.18 and -0.10 fC and moves by 0.3 fC at
most, which leaves 1.8 and 1.6 ps of difference. We have not found the cause of the offset at ss or of its drift.
The parts of the pump that act over microseconds are the follower's servo and the amplifier's reference filtered at
10 us. These figures were worked out after the bench from the same runs' records (`settle.dat`, `settle_phase.tsv`,
`model_step.tsv` and the curve in `model_params.txt`).

Part of that offset was the curve's, not the run's. The charge does not follow a straight line between the grid's
voltages: a block characterisation at ss and 0.943 V, the lock voltage, read 0.5 fC under the line between 0.8 and
1.05 V at every phase out to 1.25 ns. So the spur mode now also takes the curve at the lock voltage. `make spur
CORNER=ss_125c_1v71` on commit 5cb04ed (two cycles a point) then read the charge off the curve at -0.34 fC mean and
0.17 fC rms, and the run's and the curve's slopes within 0.5 uA on every side, but the rms difference stayed at 3.21
ps, 13.2% of the run's 24.26 ps (12.8% without the line). The run's line read -63.5 dBc and the model's -53.5 dBc.
The difference is still slow: a nine-cycle average holds 3.14 ps of it, and its 0.5 us averages go from -4.5 to
+5.2 ps and back over the window. Run and model agree in gain (a fit of one on the other gives 0.995, correlation
0.991). So the slow difference does not come from the pump's mean charge, and its cause is still open.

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

On the pump as built the steady-state curve carried all of the pump's memory. Held at one phase, the replica loop
ended up delivering more than under the modulator, whose phase changes every cycle, so the curve's UP slope read
58.93 uA at tt against 48.95 uA in the run, each cycle left the curve by 2.4 to 5.6 fC rms, and the model put the
line 0.8 to 7.6 dB low. The run's middle within 0.3 ns of zero was also steeper than its sides (60.97 uA at tt
against 48.95 and 46.67 uA). The trial pump lost the memory, but its curve's slope within 0.1 ns of zero grew to
1.91 of the DC current, and the line rose to near -24 dBc. With the reset lengthened the run shows neither, and its
line fell by 26 dB at tt, 32 dB at ss and 25 dB at ff. The difference itself fell from 13.81 to 1.83 ps at tt, from
6.65 to 3.27 ps at ss and from 16.74 to 1.62 ps at ff. The run's rms fell by 14 to 19% as well. At ss it is the
smallest of the three (24.26 ps), and the slow 3.27 ps there make 13.5% of it.
