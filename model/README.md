# Loop model

The loop model is an event-driven C++ simulator of the whole PLL around the Verilated control logic. Each analog
block is one function written as its equation (pump charge, filter state, ring phase, divider count), and the logic
is `pll_ctrl` compiled by Verilator 5 through the model's own top `model_logic.sv`. The C++ drives ref_clk, div_clk,
rst_n and the clock mux's ack at the event times and reads p, cp_hold, band, ss, preset, sel, lock, ref_lost and
band_fail back. Only `logic.cpp` sees the Verilated class, and its ports are those of `model_logic.sv`, so a change of
the wrapped top (to `pll_digital` with register writes, for example) is a change of `model_logic.sv` alone as long as
those ports can stay.

The blocks are described by one parameter file per corner, which the block benches write. Until they do,
`tests/cases/model/params_tt.txt` stands in for the typical corner. It is made by hand from the design values (50 uA
pump, the filter of `ip/lpf.sp`, a ring of 0.55 of its frequency per volt around invented band frequencies).

## Building and running

`make -C model` builds `build/model/pllmodel`, and `make -C model test` builds and runs the tests, which end with the
line `N passed, M failed` and exit non-zero on a failure. Every command reads one parameter file and prints its
figures as `name = value` lines, the last being `cpu_s`, the process CPU time. A run that cannot lock or cannot give a
figure prints the reason and exits non-zero.

| command | figures | CPU on `params_tt.txt` |
|---|---|---|
| `pllmodel loop PARAMS [--table FILE]` | bandwidth and phase margin | 2.5 s |
| `pllmodel step PARAMS --band B --vctrl V --ref-lead S --cycles K --trace FILE` | fast relock step response | 0.01 s for 300 cycles |
| `pllmodel rows PARAMS [--plot-data FILE]` | all the model bench rows | 6 s |
| `pllmodel supply PARAMS --band B --ratio N --parts FILE [--frequency F]` | supply-induced jitter from measured parts | under 0.01 s |

For example, the step that the transistor settling run repeats at 491.52 MHz on band 4:

```
build/model/pllmodel step tests/cases/model/params_tt.txt --band 4 --vctrl 0.8436 --ref-lead 4e-9 \
    --cycles 300 --trace build/model/step.txt
```

### loop

The band for each ratio is the one that the logic's own band search picks in a normal start, run until the loop
closes. The figures are then taken from the linear loop at that band's lock voltage.

| figure | meaning |
|---|---|
| `band_48k` | band picked at N = 9.8304 |
| `bandwidth_mhz` | open-loop unity-gain crossover at N = 9.8304 |
| `phase_margin_deg` | smallest margin over N = 9.00 to 12.00 in steps of 0.01 |
| `phase_margin_worst_ratio` | the ratio that gave it |
| `phase_margin_48k_deg` | margin at N = 9.8304 |
| `bandwidth_mhz_min`, `bandwidth_mhz_max` | crossover range over the same sweep |

`--table FILE` writes one line per ratio of the sweep: ratio, band, lock voltage, pump gain (A, from cp_charge), ring gain (Hz/V),
crossover (Hz) and margin (degrees).

### step

The logic leaves reset in warm start, as in the transistor settling run (`rtl/loop_cosim.sv` with FAST_RELOCK):
fast relock with band B, ss at 7, presets open, and the modulator configured by `--nint` (9), `--nfrac` (13931800,
N = 9.8304), `--dither` (0), `--start-acc1`, `--start-acc2`, `--start-carry1`, `--start-carry2` (all 0) and
`--start-y` (0). All three filter nodes start at V. Reset is released at time 0 and the ring starts there with the
divider in its start state, so the first divider count ends on the seventh ring cycle and div_clk rises div_delay_s
after it. The first reference edge comes S seconds before that divider edge (S = 4e-9 puts the reference 4 ns
early). Until the modulator has loaded its start state, p is nint + start_y - 8, and the logic holds the pump for
the first two comparisons. `--seed` (1) seeds the order of close clock edges (see below).

The trace has one line per reference cycle, K lines, after a `#` header:

| column | content |
|---|---|
| 1 | cycle index k, from 0 |
| 2 | the k-th ref_clk rising edge at the PFD input, seconds from reset release |
| 3 | the div_clk rising edge nearest to it at the PFD input, seconds from reset release |
| 4 | phase error, divider edge minus reference edge, seconds (positive when the reference leads) |
| 5 | vctrl at the reference edge, V |
| 6 | output time error at the reference edge, (c_k - c_0 - N k) / (N fref) with c_k the ring cycles since the ring started and N the exact ratio of `--nint` and `--nfrac`, seconds, no trend removed |

Each reference edge is paired with the nearest divider edge, as `pllmeas loop` pairs them in the transistor run, and
a reference edge with no divider edge within half a period stops the run with an error. Note that column 4 has the
opposite sign to the `phase_s` of the parameter file, which is reference minus divider.

### rows

| figure | how it is made |
|---|---|
| `lock_time_us` | reset release to the lock flag in a normal start (soft-start, band search, acquisition, lock detection), worst over N = 9.00 to 12.00 in steps of 0.01 and the two audio ratios, each run bounded at 2500 reference cycles |
| `lock_time_worst_ratio` | the ratio that gave it |
| `freeze_edges` | reference rising edges missed from the stop of ref_in up to the edge at which cp_hold and ref_lost are both set, worst over 64 stopping phases across one period, 16 reference cycles after lock, at both audio ratios |
| `bandwidth_mhz`, `phase_margin_deg` and the rest | as for `loop`, on the bands of the lock runs |
| `band_44k1` | band picked at N = 9.03168 |
| `closed_loop_3db_mhz`, `peaking_db` | -3 dB frequency and peaking of the closed loop G/(1+G) from reference to output phase at 491.52 MHz, normalised to its value far below the crossover |
| `closed_loop_3db_44k1_mhz`, `peaking_44k1_db` | the same at 451.584 MHz |
| `spur_dbc` | largest fractional spur at 491.52 and 451.584 MHz, see below |
| `spur_worst_ratio`, `spur_lines` | the ratio that gave it, and how many of the two runs showed a line |
| `spur_48k_dbc`, `spur_48k_offset_mhz`, `spur_48k_line` | the spur at 491.52 MHz, its offset, and 1 for a line or 0 for a bound |
| `spur_44k1_dbc`, `spur_44k1_offset_mhz`, `spur_44k1_line` | the same at 451.584 MHz |
| `jitter_modulator_ps` | modulator noise and pump nonlinearity, 10 kHz to 25 MHz at 491.52 MHz |
| `jitter_rms_ps`, `jitter_ring_ps`, `jitter_inband_ps` | only when the parameter file has the noise rows |
| `jitter_44k1_modulator_ps` | the same modulator part at 451.584 MHz |
| `jitter_44k1_rms_ps`, `jitter_44k1_ring_ps`, `jitter_44k1_inband_ps` | the same at 451.584 MHz on the loop point of `band_44k1`, only with the noise rows |

`--plot-data FILE` writes the output phase noise L(f) in dBc/Hz by source, one line per offset from 10 kHz to
25 MHz: offset, then modulator, ring, pump, resistors, reference and total at 491.52 MHz, and the same six at
451.584 MHz (nan for a source without rows).

### supply

The supply bench measures, on transistors with vctrl held, how a supply ripple at F (1 MHz by default) moves the
ring's edges and the delays around the loop, and the model closes the loop on them. The parts file holds one line
per part, `name re im`, each a complex time amplitude in seconds. A part x(t) = re sin(2 pi F t) + im cos(2 pi F t)
is positive for a late edge, and all four share the ripple's phase reference.

| part | measured as |
|---|---|
| `ring` | time deviation of the ring buffer output (pll_clk) in open loop |
| `output` | delay from pll_clk to clk_out, through the clock mux and the output buffer |
| `divider` | delay from pll_clk to div_out |
| `reference` | delay from ref_in to ref_clk |

The loop takes out the ring's deviation with the error transfer and makes the ring follow the phase error at the
PFD, which is the reference delay minus the divider delay (a late divider edge reads as a late ring). So at the
output

    x_out = X_ring / (1 + G) + D_out + (D_ref - D_div) G / (1 + G)

with G the linear loop of the band at its lock voltage for N (see Linear loop below), and the jitter is its peak
to peak, 2 |x_out|. A parameter file with only the warm-start keys is enough, as for `step`.

| figure | meaning |
|---|---|
| `jitter_pp_ps` | 2 abs(x_out) |
| `ring_open_ps`, `output_path_ps`, `divider_ps`, `reference_ps` | abs of each part as given |
| `ring_closed_ps` | abs(X_ring / (1 + G)) |
| `error_transfer`, `closed_transfer` | abs(1 / (1 + G)) and abs(G / (1 + G)) at F |
| `crossover_mhz` | crossover of the same loop |

## Events and equations

Time runs from reset release. The model steps from event to event, and between events every current is constant,
so the filter is solved exactly. The events are reference edges, divider edges, the end of a PFD reset pulse, the
delivery of clock edges to the logic, and the ring's start. No two events are more than 5 ns apart, so the pump's DC
current follows its output voltage.

### Reference

In a normal start ref_in rises at T/2 + kT (T = 1/fref_hz) and falls at (k + 1)T, and ref_clk follows it by
refbuf_delay_s. In the freeze runs ref_in stops at a given time and keeps its level.

### Ring and divider

The ring phase in cycles is

    phi(t) = integral of ring_freq(band, vctrl(t)) dt

with ring_freq interpolated linearly in vctrl and held at the end rows outside the table. The integral is a
five-point Gauss-Legendre sum over each interval, with vctrl(t) from the exact filter solution. A divider period
ends when phi reaches its count of ring cycles, the phase beyond that is carried into the next period, and div_clk
rises div_delay_s after the end and falls four ring cycles later. The count is 8 + p with the transistor divider's
pipeline: a p that the logic presents after divider edge k sets the period from edge k + 2 to edge k + 3. The
divider's start state gives the first edge on the seventh ring cycle, with the p present when the ring starts
registered for the period after it. The band comes from the logic and takes effect at once.

### PFD and pump

ref_clk sets UP and div_clk sets DN. Once both are set, both clear pfd_reset_s after the later edge, and an edge that
arrives during the reset pulse is lost. While only one is set, the pump gives its DC current at the present pump
output voltage v1, cp_up(v1) into the output or cp_dn(v1) out of it. During the reset pulse the pump delivers
whatever the cycle still owes to the charge table,

    I = (Q(t_ref - t_div, v1 at the first edge) - charge already delivered) / pfd_reset_s

so that each cycle's net charge is exactly the interpolated cp_charge. Each vout of the table has its own measured
phases. Q is interpolated linearly in phase along each vout's rows, then linearly between the two vouts around v1,
and held at the end vouts. Beyond a vout's first or last phase, Q grows at the DC current of the pump that runs
alone (below the first phase, Q(phase) = Q(first) + cp_up (first - phase)). With the loop closed no current flows
between pulses, because the table's charge already covers the whole reference cycle, leakage included.

While cp_hold is set, the pump gives cp_leak(v1) regardless of the PFD. A pulse during which cp_hold was set ends on
the DC mismatch cp_up - cp_dn alone, because the table holds only pulses of a free pump.

### Filter

With node voltages v1 (pump output, C1), v2 (C2 top) and v3 (vctrl, C3):

    C1 dv1/dt = i - (v1 - v2)/R2 - (v1 - v3)/R3
    C2 dv2/dt = (v1 - v2)/R2 + (C2/tau)(vtap - v2)
    C3 dv3/dt = (v1 - v3)/R3 + (C3/tau)(vtap - v3)

The preset terms are present only while preset[1:0] is non-zero (01 vlow_v, 10 vmid_v, 11 vhigh_v, tau =
preset_tau_s), so a preset pulls the C2 node and vctrl to the tap with close to preset_tau_s. For a constant i the
system C dv/dt = -G v + u is solved in the modes of the symmetric matrix C^-1/2 G C^-1/2, which are real and
computed once for each of the two conductance matrices. Its transfer impedance vctrl/i is

    Z(s) = 1 / (s C1 + s C2 / (1 + s R2 C2) + s C3 / (1 + s R3 C3)) / (1 + s R3 C3)

### Soft-start

The ring is stopped until the regulator has settled at code 7, and ring_freq (characterised at code 7) applies from
then on. The parameter file gives one ring-loaded step, and the model composes the staircase from it by
superposition. Each step of vreg is taken as a first-order response that reaches 1% in reg_step_s (tau = reg_step_s
/ ln 100), and the ring starts when the tails of all the steps so far, summed, fall under 1% of one step. With the
steps 0.5 us apart and reg_step_s = 300 ns the earlier tails are negligible, so the ring starts reg_step_s after the
reference edge on which the logic sets ss to 7. A slower regulator starts it later than that.

### Logic

`model_logic.sv` holds one `pll_ctrl` for a normal start and one in warm start for each P_RESET (0 to 7), because
P_RESET and WARM_START are parameters. The model selects one through `warm_start` and `p_reset`, and the clocks of
the others stay low. Enable is tied high and relock low, so a normal start runs the logic's own sequence from reset:
the mux handoff, the regulator drain, soft-start, band search, loop closure and lock. The clock mux is modelled by
its ack alone, which follows sel at the next divider edge. Every flop of the Verilated logic starts at one before the
reset pulse, so that the reset synchronisers' outputs fall with rst_n as they do on silicon. From zeros they would
not fall, and the flops behind them would keep their zeros until their first clock.

### Crossing the clock domains

Every clock edge (ref_clk and div_clk, rising and falling) reaches the logic 100 ps after it happens. Edges of the
two clocks that fall within 100 ps of each other are delivered together in an order drawn from a fixed-seed
generator, so the reference monitor's timed sample and the synchronisers of the lock detector and the band search
see an ambiguous sample as they would on silicon. The logic's outputs act 100 ps after the edge, which is well below
the time the analog side takes to respond.

### Linear loop

At the lock voltage vlock of the chosen band (ring_freq = N fref),

    G(s) = Icp Kvco Z(s) exp(-s T/2) / (N s)

with Icp the slope of cp_charge over a phase of -1 to +1 ns at vlock (the pump in short pulses delivers more than its DC current, so cp_up and cp_dn would understate the gain), Kvco the slope of ring_freq over vlock +- 25 mV, and half a reference
period for the pump's sampling delay. The bandwidth is the frequency where |G| = 1, found by bisection, and the phase
margin is 180 degrees plus the phase of G there, unwrapped term by term. The filter's sizing follows the third-order
passive filter of "A system-on-chip 1.5 GHz phase locked loop realized using 40 nm CMOS technology", Appendix A.

## Spurs and jitter

The `rows` command runs each audio ratio from reset to lock, waits 1000 reference cycles and records 65536 more. At
each reference edge it takes the ring's time error against an ideal output at exactly N fref, e_k = (phi_k - N k) /
(N fref), and removes the mean and the linear trend. The run is noiseless, so this sequence holds the modulator's
quantisation noise as shaped by the loop and folded by any pump nonlinearity, and nothing random.

For the spur, the sequence is Blackman-Harris windowed and transformed. A spectral line is a local peak at 10 kHz or
more that stands at least 15 dB above the median of the 256 bins on either side of its main lobe, and its amplitude
is taken from the power in the lobe, so it does not depend on where the line falls between bins. With a peak phase
amplitude theta = 2 pi N fref e, the sideband is 20 log10(theta / 2) dBc. A run that shows no line gives instead the
smallest line that would have been found where its noise floor is highest, which is an upper bound, and `spur_dbc`
is the larger of the two runs' figures. `spur_lines` counts the runs that showed a line, so with `spur_lines = 0`
the figure is a bound. On `params_tt.txt` the pump is ideal and no line stands out, while `params_mismatch.txt`
(51 uA UP, 49 uA DN) gives the expected line at 0.03168 fref = 1.584 MHz at 451.584 MHz.

`jitter_modulator_ps` integrates the Welch density of the same sequence (Hann, 16384 points, 3 kHz bins) from 10 kHz to
25 MHz at 491.52 MHz, and `jitter_44k1_modulator_ps` that of the 451.584 MHz run. The noise estimate measures the
ring on the band near 491.52 MHz only. At 451.584 MHz the ring runs slower, and most of its noise comes through
gains that scale with its frequency, so its L(f) should fall by about the carrier ratio squared (0.7 dB); the model
keeps the rows at their 491.52 MHz level, so the 451.584 MHz ring part errs high. The random sources are estimates from the parameter file's noise rows, added as output phase
densities S (rad^2/Hz, L = S/2) with H = G / (1 + G):

| source | output density |
|---|---|
| ring | 2 L_ring(f) (N fref / ring_pn_carrier_hz)^2 abs(1 - H)^2 |
| pump | S_cp(f) (2 pi N / Icp)^2 abs(H)^2 |
| filter resistors | sum over R2 and R3 of 4 k T R abs(vctrl / v_R)^2 (Kvco / f)^2 abs(1 - H)^2 |
| reference buffer | 2 L_ref(f) N^2 abs(H)^2 |

The noise rows are interpolated linearly in dB against log offset. `jitter_ring_ps` is the ring part,
`jitter_inband_ps` the pump, resistors and reference together, and `jitter_rms_ps` the root sum of squares with the
modulator part. Every one of these random parts is an estimate, good to a few dB at best, because the rows themselves
come from small-signal noise at the cycle's bias points and the ring's impulse sensitivity, not from a noisy
transient.

## Parameter file

One plain text file per corner. Each line is `key value [value ...]` in SI units, `#` starts a comment, and blank
lines are ignored. Keys that form a table repeat, one row a line. An unknown key, a missing required key, a repeated
single key or an unparsable number is an error, and the message names the file and line.

The phase convention is part of the format: `phase_s` is the reference edge time minus the divider edge time at the
PFD inputs, so it is negative when the reference leads and UP wins. UP charge and current into the pump output are
positive.

| key | values | meaning |
|---|---|---|
| corner | name | e.g. tt_27c_1v80 |
| temp_c | C | temperature |
| vdd_v | V | supply |
| fref_hz | Hz | 50e6 |
| cp_up | vout_v amps | UP alone, current into the pump output, DC, output held at vout (0.35 to 1.25 V, at least 10 rows) |
| cp_dn | vout_v amps | DN alone, current drawn out of the output (positive), same vout rows |
| cp_leak | vout_v amps | both switches off (hold asserted), net current into the output, signed, same vout rows |
| cp_charge | vout_v phase_s coulombs | PFD and pump transient with the loop filter as load, net charge into the filter over one reference cycle against the phase error at the PFD inputs. At least 3 vout values across 0.35 to 1.25 V and at least 9 phases at each vout, including 0 and reaching at least 1.5 ns each way; the block characterisation gives 29 phases 0.25 ns apart out to 3.5 ns in steady state (43, finer within 0.3 ns, in `make charge-curve`). A file for `step` or `supply` may instead hold one vout, which then stands for every vout, reaching at least 1 ns each way |
| pfd_reset_s | s | PFD reset pulse width (both outputs high at zero phase error) |
| lpf_c1_f, lpf_r2_ohm, lpf_c2_f, lpf_r3_ohm, lpf_c3_f | value | loop filter (C1 shunt at the pump output, R2 in series with C2, R3 to vctrl with C3) at the corner |
| preset_tau_s | s | time constant of a filter preset pulling C2 and vctrl to a bias tap |
| vlow_v, vmid_v, vhigh_v | V | bias preset taps |
| ring_freq | band vctrl_v hz | ring buffer output frequency for band 0 to 7 at vctrl with the regulator at code 7 (at least 5 vctrl rows a band over 0.35 to 1.25 V) |
| div_delay_s | s | ring buffer output edge to div_out edge |
| refbuf_delay_s | s | ref_in edge to ref_clk edge |
| reg_step_s | s | time for vreg to settle within 1% after one soft-start step, ring loaded |
| ring_pn_carrier_hz | Hz | carrier at which ring_pn was estimated (optional) |
| ring_pn | offset_hz dbc_per_hz | free-running ring phase noise estimate L(f), at least 8 rows from 1e3 to 1e8 Hz (optional) |
| cp_noise | offset_hz a2_per_hz | pump output current noise density averaged over a locked reference cycle (optional) |
| ref_pn | offset_hz dbc_per_hz | phase noise added by the reference buffer at 50 MHz (optional) |

The phases of cp_charge are the ones measured at the PFD inputs, so they may differ a little from one vout to the
next. The reader asks for phase 0 and for phases reaching at least 1.5 ns each way at every vout. The loop and
supply benches work near one operating point and give one vout, the grid voltage nearest their lock voltage.
`step` and `supply` take such a curve, held the same at every vout, out to at least 1 ns each way, the reach of
the linear loop's pump gain. `rows` and `loop` still need three vouts. The four noise keys
go together: a file with some of them and not the others is refused.

## Tests

`make -C model test` checks each block function against a known answer: the filter's impedance from its modes
against the closed form, a charge step against C1 alone and against the total capacitance, the presets, the ring's
cycles at a fixed and at a moving vctrl, the divider count, the composition of the soft-start steps, the pump charge with its sign, its interpolation between
unequal phase rows and its extension beyond them, a one-vout curve (taken only for a warm-start step, held at every
vout, refused short of 1 ns or with two vouts), the phase margin of a second-order loop with and without the
sampling delay, and the supply transfer against the same loop in closed form, with a ring part taken out far inside
the loop and passed far outside it and the delay parts followed with their signs. It also feeds the worst-of picker in both orders, finds a known line in noise, refuses a missing file,
an unparsable number, an unknown key and a missing key, runs the supply command on a small parts file and refuses a
short one, and runs one fast relock step, whose first edges and
held pump must come as described above, whose divider periods must count the ring cycles of an independently
computed MASH 1-1 sequence through the divider's pipeline, and which must settle to a mean error under 200 ps.

## Logic bench

The logic bench closes the Verilated `pll_digital` around the same block equations and runs it as the chip will be
run. The registers are written over APB, and every flag is read back from STATUS. `make -C model logic` builds
`build/logic/logic_bench`, and `benches/logic.sh` builds it, runs it on `params_tt.txt` and
`tests/cases/logic/params_short.txt`, and then runs the Icarus reset test `tests/rtl/reset_check.sh`.

```
build/logic/logic_bench tests/cases/model/params_tt.txt tests/cases/logic/params_short.txt [--seed S] [--verbose]
```

A failed check is printed on stderr with its reason and counted, and the other scenarios still run. `--verbose`
prints the passing checks as well. The run exits non-zero only when it cannot go on, for example on a bus transfer
that never ends or an unreadable parameter file. It takes about 1 s of CPU, and `logic.sh` about 24 s from a clean
build, most of it in Verilator.

| figure | meaning |
|---|---|
| `checks` | self-checks run |
| `failures` | failed self-checks, plus one for each scenario that had to stop |
| `scenarios` | scenarios run |
| `lock_time_us` | enable write to the lock flag read from STATUS, worst of the four cold starts |
| `freeze_edges` | reference rising edges missed from the stop of ref_in to cp_hold, worst of eight stopping phases |
| `unknown_outputs` | output bits left X or Z after reset in the Icarus test (`logic.sh` only) |
| `cpu_s` | CPU time of the run, and in `logic.sh` of the whole bench with its build |

### Its event loop

The loop of `loop.cpp` is built around `model_logic.sv` and a reference that never comes back, so the bench has
its own loop in `digital_loop.cpp`. It has the same events and calls the same block functions, and the two loops
share the PFD with its pump and the crossing of clock edges into the logic (`pfd.h`). On top of that it has:

- the register bus, with pclk at 10 ns rising at 2.5 ns + k 10 ns, one transfer at a time, driven on falling edges
  and sampled on the rising edge that ends the access phase,
- a reference that stops with ref_in holding its level, and returns on its own grid,
- a ring that stops 180 ns after ss leaves 7 and runs at full frequency until then, which is the hardest case for
  the mux, and restarts through a new soft-start with the divider in its start state,
- a step in the frequency of every band,
- every ring edge, rising at each half cycle and falling at each whole one, for the mux.

The clock mux follows `ip/clkmux.sp`. Each side has two flops on the falling edge of its own clock, and a side
requests its enable only while both flops of the other side are clear. mux_reset clears all four at once.

| signal | made of |
|---|---|
| reference request | not sel, and the loop side clear |
| loop request | sel, and the reference side clear |
| enable | the request one falling edge later, while the other side is still clear |
| ack | the loop enable |
| output | ref_clk with the reference enable, or the ring with the loop enable |

So ack rises two ring cycles after the reference side has let go, which takes two reference falling edges after
sel rises, and falls two ring cycles after sel drops. While the output is watched, each of its phases is timed.

### Scenarios

| scenario | checks |
|---|---|
| registers | reset values, write and read-back of every register with its reserved bits, STATUS read-only except its error flags (cleared by writing one), pslverr and nothing written at eight bad addresses, refused control words, ratio and band closed while running, pready |
| cold start | at N = 9.8304, 9.03168, 9.0 and 12.0: mux_reset released before the ramp, ss from 1 to 7 at 25 cycles a step, the band search at vmid, the loop closed with the presets open, the lock flag within 30 us of the enable, the band left valid, sel up with the lock flag and at least 126 cycles after the pump's release, ack within 100 ns, no output phase under 0.5 ns up to 1 us after lock, and a mean ring frequency within 0.001 of N fref over 10 us |
| outside every band | on `params_short.txt` at N = 12.0: band_fail in STATUS, the top band counted again at vhigh, no band made valid, no lock and sel low up to 40 us after the enable |
| loss of lock | every band 15% slower 2 us after lock: the lock flag drops within 10 us and returns within 30 us, sel stays up, the pump is never held, and the ring comes back to N fref |
| loss of reference | ref_in stopped at eight phases of a period, each after lock: cp_hold within 4 missed reference edges, ref_lost in STATUS, vctrl held within 1 mV over 1 us, the output still on the loop clock, ref_lost cleared and the lock flag renewed within 30 us of the return |
| relock | 9.8304 to 9.03168 and then to 11.0: relock opens the loop at vmid with ss at 7 and hands the output to the reference, the ratio write clears the band's valid bit, a fast relock without a valid band is refused with relock_error, and with the band written it closes within 0.2 us without a search, locks within 30 us at the new ratio and brings the output back without a short phase |
| refused enable | N = 12 + 2^-24, 9 - 2^-24, 13, 16 - 2^-24 and 0: pslverr, ratio_error and the mode left disabled, nothing starts (ss, sel, cp_hold, ring), and N = 12 is taken |
| disable | after lock: sel low within 0.2 us, ack low within 100 ns of sel, ss to 0 only after ack, mux_reset at least 64 reference cycles after ss and after the ring has stopped, no output phase under 0.5 ns up to 0.2 us after mux_reset |

For a fast relock the bench writes the band whose lock voltage at the new ratio lies nearest to vmid in the
parameter file, which is band 4 for 9.03168 and band 5 for 11.0 on `params_tt.txt`.

## Sources

| file | contents |
|---|---|
| `model_logic.sv` | logic top: `pll_ctrl`, cold and in warm start, with its configuration as ports |
| `logic.h`, `logic.cpp` | the Verilated top behind a plain class, reset and clock edges |
| `params.h`, `params.cpp` | parameter file reader |
| `blocks.h`, `blocks.cpp` | pump, filter, ring, divider, regulator and linear loop equations, the supply transfer, the worst-of picker |
| `pfd.h`, `pfd.cpp` | PFD and pump pulses, and the crossing of clock edges into the logic, for both event loops |
| `loop.h`, `loop.cpp` | the event loop |
| `spectrum.h`, `spectrum.cpp` | density, spectral lines and the random noise parts |
| `pllmodel.cpp` | the commands |
| `tests.cpp` | tests, with their inputs in `tests/cases/model/` |
| `digital.h`, `digital.cpp` | the Verilated `pll_digital` behind a plain class, for the logic bench |
| `digital_loop.h`, `digital_loop.cpp` | the logic bench's event loop, with the register bus and the clock mux |
| `logic_bench.cpp` | the logic bench's scenarios, with the second parameter file in `tests/cases/logic/` |
