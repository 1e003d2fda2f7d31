# The fractional line at 451.584 MHz

At 451.584 MHz (N = 9.03168) the fraction 0.03168 makes the MASH 1-1 sequence tonal, and the output carries a
line at 0.03168 x 50 MHz = 1.584 MHz. The model reports it as `spur_dbc`, from the pump's charge curve. A linear
pump would leave almost nothing there: the model run by hand with the tt parameter file below and its `cp_charge`
rows replaced by a straight line through zero at the pump's DC current reads 1.05 ps (-56.6 dBc). So the line is
made by the pump's nonlinearity, and we check the model against the settling run cycle by cycle from the same
start rather than by one spectrum, which cannot resolve a line this size in a few microseconds.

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

The recorded runs are of the working tree on top of 81d6209, with the steady-state charge curve of
`benches/blocks.sh` (43 points at each of five voltages) and the model's `output_error_s` column. Every figure
below comes from the settling run (transistor pump and filter) or from the model, as marked.

| figure | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| band, lock voltage (V) | 2, 0.816 | 3, 0.943 | 0, 0.852 |
| output time error rms, settling run (ps) | 51.08 | 29.68 | 62.33 |
| output time error rms, model (ps) | 52.86 | 30.42 | 60.55 |
| rms of the difference (ps) | 13.81 | 6.65 | 16.74 |
| the same, in % of the settling run's rms | 27.0 | 22.4 | 26.9 |
| the same without the line at 1.584 MHz (%) | 16.0 | 10.5 | 7.4 |
| line, settling run (ps peak, dBc) | 35.35, -26.0 | 18.56, -31.6 | 37.82, -25.4 |
| line, model (ps peak, dBc) | 27.84, -28.1 | 16.87, -32.4 | 15.72, -33.0 |
| phase of the model's line against the run's (degrees) | 25.6 | 26.4 | 14.3 |
| model step match over the first 64 cycles (% of 4 ns) | 3.43 | 2.45 | 2.51 |
| lock phase, last 32 cycles (ps), settling run | 35.3 | 43.3 | 58.6 |
| charge per cycle rms (fC), settling run | 46.99 | 42.93 | 52.93 |
| charge off the curve, mean and rms (fC) | 0.50, 5.59 | -0.28, 2.39 | -1.60, 4.70 |
| share of that rms explained by this and the two previous phases (%) | 89.1 | 78.4 | 92.8 |
| charge slope beyond 0.3 ns on the UP side, run and curve (uA) | 48.95, 58.93 | 44.18, 49.34 | 55.69, 62.37 |
| the same on the DN side (uA) | 46.67, 50.21 | 44.65, 45.38 | 51.01, 57.63 |
| the same within 0.3 ns of zero (uA) | 60.97, 64.47 | 57.58, 60.58 | 67.73, 67.17 |
| cycles on the UP side, DN side and within 0.3 ns | 138, 135, 95 | 137, 144, 87 | 143, 126, 99 |

The settling run of 10.4 us took 1019, 943 and 985 s of CPU at tt, ss and ff, and the whole bench 1252, 1153 and
1210 s (ring and block characterisation with the steady-state charge curve, model and comparison included).
These are single-thread times measured by the bench while three or four other simulations shared the machine.
Each corner was run twice, and both runs gave the same figures.

## What limits the agreement

The model does not follow the transistor pump to 10%. At tt the rms difference is 27% of the settling run's rms,
and at ss and ff 22% and 27%. Most of it sits in the line itself: without the fitted line the difference falls to
16%, 10.5% and 7.4%, so away from 1.584 MHz the model's loop, filter and ring follow the transistors much more
closely. The line is where they part. The model puts it 2.1 dB low at tt, 0.8 dB at ss and 7.6 dB at ff, and 14 to
26 degrees away in phase, so the model's `spur_dbc` at 451.584 MHz is optimistic by as much.

The charge per cycle says why. In the settling run the pump's charge against phase is close to a straight line on
each side at about the DC current (48.95 uA on the UP side and 46.67 uA on the DN side at tt, 5% apart), with a
steeper middle within 0.3 ns of zero, where a quarter of the cycles fall. The steady-state curve gives 58.93 and
50.21 uA at the same phases, 20% and 8% more, and 17% between its two sides. That curve holds each phase until
the charge settles, so its slopes carry all of the pump's memory: the replica loop recovers from each pulse over
several reference cycles (case 36 of the design review), and held at one phase it ends up delivering the UP side's
1.15 times the DC current. Under the modulator the phase changes every cycle and the pump never gets there. Each
cycle's charge leaves the curve by 5.59 fC rms at tt, and 89% of that is a slope on the cycle's own phase with a
small term on the previous cycle's (1.28 uA at tt). The same holds at ff, where the curve is 12% and 13% above
the run on the UP and DN sides, and less at ss (12% and 2%).

A curve sampled differently does not close the gap either. With the nine-point curve of 81d6209, one cycle a
point, the same bench at tt (working tree on top of 81d6209 before the steady-state curve, the model's
`output_error_s` column added) had the charge within 2.37 fC rms of the curve, yet the difference was 24.0% and the
model's line 26.06 ps (-28.6 dBc). A static curve, however it is taken, has no memory, and the line depends on how
the pump's charge follows the modulator's sequence. Until the pump is made memoryless (the fix planned in case 36),
the line at 451.584 MHz has to be read from the settling run (-26.0 dBc at tt, -31.6 at ss and -25.4 at ff), and
the model's figure reads low at every corner.

## A trial pump without memory

`make spur` was repeated on commit 173d7c7, a trial pump (not landed, see `doc/failures.md`) that parks its
sources on a node of its own held by a follower, with 16/8 um switches and a filtered reference for the replica
amplifier, without the PFD offset. The runs shared the
machine with other simulations, and only the bench's printed figures were kept.

| figure | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| band, lock voltage (V) | 2, 0.816 | 3, 0.943 | |
| output time error rms, settling run and model (ps) | 58.25, 57.24 | 42.58, 40.79 | |
| rms of the difference, in % of the settling run's rms | 5.2 | 9.2 | |
| line, settling run (ps peak, dBc) | 47.28, -23.5 | 44.15, -24.1 | |
| line, model (ps peak) | 45.21 | 41.07 | |
| model step match over the first 64 cycles (% of 4 ns) | 1.09 | 0.81 | |

At ff the bench stopped in its block characterisation: a charge point at 0.55 V and -0.75 ns moved by 1.75 fC
between its last two cycles. Without the memory the model follows the transistor run to 5.2% and 9.2% of its rms,
within the 10% aimed at, where it had been 27% and 22%. The line itself grew, though: the curve's slope within
0.1 ns of zero rose to 1.91 of the DC current (from 1.45), and both the settling run and the model put the line
near -24 dBc, which is what the PFD's offset was to remove. The offset's trial is not landed either, so the
recorded runs above remain those of the pump as built (`spur_model_match` in `signoff/pending`).
