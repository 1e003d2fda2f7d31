# Design failures

Each failure met while designing, with its cause and the fix. Figures are from schematic simulations unless a line
says otherwise.

## Sizing tools

- **Ring edge search hung.** The search restarted at the edge it had just found and found it again until memory ran
  out. Fix: collect all crossings in one pass.
- **Starved ring barely starved without wire load.** The junctions of each stage's inner nodes (about 7 fF above the
  switch and 4 fF below) dump charge onto the output, so a ring with no wire load still ran at 455 MHz at 5 uA (tt).
  Fix: the starved-stage table is given with 0 and 10 fF a node, and designs read the 10 fF rows.
- **Plain PMOS mirror diode at ff.** A pfet_01v8 diode (threshold up to 1.1 V when cold) pushed its feeding NMOS
  into triode at 200 uA from 1.5 V. Fix: pfet_01v8_lvt for the starving PMOS devices.

## Measurement code

- **Repeated time points.** ngspice's `wrdata` prints 9 digits by default, so two close time points came out equal
  and a strict increasing-time check rejected real output. Fix: drop rows that repeat the previous time, fail only
  when time goes back, and set `numdgt=12` in the benches.
- **Ring-back read as an edge.** With rising and falling edges armed separately, ring-back below the threshold after
  a rising edge counted as a falling edge. Fix: one state that flips only when the signal reaches the far side of
  the hysteresis band, timed at the threshold crossing.
- **A stopped output hidden by a window mean.** Counting whole periods between the first and last edge of a window
  hid an output that stopped early. Fix: any gap over 1.5 nominal periods is a missing edge.

## Bias

- **Tap-ladder amplifier oscillated.** The ladder was 625 kohm at 2 uA and the 5 kohm Miller resistor was below 1/gm
  of the 2 uA PMOS, which put the zero in the right half plane. Fix: a 10 uA, 125 kohm ladder and 10 kohm.
- **vlow stuck at 0.38 V at ff 125 C.** The lvt PMOS input pair of the vlow buffer ran in triode. Fix: its n-well goes
  to vdd, and the NMOS load and output are lvt.
- **vlow took 20 us to settle after power-up.** A pfet_01v8 0.42/20 used as a high-value resistor was tens of
  megohms. Fix: two pfet_01v8_lvt 0.5/20.
- **Every ss operating point failed.** The kit's nfet_01v8 at w = 0.42, l = 20 conducts 3.5 mA as a diode at 1.8 V in
  the ss corner at 125 C; the same device at w = 0.5, and at ss -40 C, behaves. Fix: w = 0.5 for those devices.

## Regulator

- **First cut had about 4 degrees of margin at 0.1 mA** and dipped to 0.8 V on a load step (1 pF on the amplifier
  output, mirror ratio 50). Fix: a series resistor under a 4 pF capacitor so that the output pole dominates, and mirror
  ratio 20 to raise the pass-gate pole at light load.
- **Supply rejection short of 40 dB at 1 MHz.** A 0.15 um pass device gave 27 dB, 0.3 um about 35 dB at tt, and
  0.5 um lost phase margin; there is not enough loop gain at 1 MHz from 1.71 V.

## Logic

- **Co-simulation library name.** ngspice's `vlnggen` names its output after a `.v` argument only, so the `.sv` top
  came out as `.so`. Fix: `cosim/Makefile` builds in one folder per configuration and renames the library.
- **Reset values lost in Verilator.** Verilator applies reset values only on a falling edge of `rst_n`, so a source
  that started low left p at 0 instead of its reset value. Fix: the benches start `rst_n` high and pulse it low.
- **Pump held at the start of fast relock.** A registered "loop closed" signal held the pump until the first reference
  edge, racing the first PFD pulse. Fix: it is combinational from the static fast-relock setting.
- **One-bit reference monitor.** A single toggle bit failed the test with divider edges moved by 2 ns around the
  reference's falling edge, as the second review of the plan predicted. Fix: a two-bit Gray count and a two-interval
  rule in `ref_monitor`.
- **Lock-detect test waited too short.** The test expected loss of lock 8 cycles after a 2.5% frequency step, but the
  detector needs a drift of 2 counts (up to 90 cycles). The test was wrong and now waits 90 cycles. The detector
  resolves frequency to about 1/128, so a divider 0.8% off can lock briefly.
- **Icarus 13 limits.** `$isunknown` inside a function gave wrong results and `inside` is not supported. Fix: a
  reduction XOR compared with X, and equality chains.
- **Every ss run stopped in the bias block.** The start-up pull-up, a pfet_01v8 at w = 0.42, l = 20, hits a fatal model
  error in the ss corner ("Pclm is not positive"). Fix: w = 0.5, which simulates at every corner.
- **Rejection stuck near -34 dB at tt whatever the loop gain.** The tap tree's PMOS bulks and gates couple vdd into
  the 280 kohm tap node, and vrefb's ripple adds to it. Fix: 4 pF on the selected tap, which took tt to -48 dB.
- **A wider pass device lost margin.** Doubling its width halved the pass-gate pole. Fix: mirror ratio 20 to 10.
- **1.40 V at ff 125 C, 1.71 V, 3 mA.** Near triode the pass device needs more gate drive than the 16/0.5 driver could
  sink. Fix: a 32/0.5 driver (1.471 V now).
- **Margin at light load fought margin at full load.** Crossover scales with load current. Fix: an 80 uA bleed.
- **Soft-start codes 0 to 3 miss their targets by more than 2% (open).** The amplifier's input range bottoms out near
  0.3 V, so taps at 75 to 300 mV put its reference-side device in triode (code 0 gives 0.57 V, not 0.19 V). It needs
  an input stage that works down to 75 mV; lvt NMOS loads helped codes 1 to 7 but not code 0.

## Ring oscillator

- **Starving mirror without headroom.** A plain pfet_01v8 at L 0.5 needs about 1.0 V (1.14 V at ss -40 C) for 1 uA/um,
  so from 1.5 V the ring stalled. Fix: pfet_01v8_lvt for the mirror diodes and starving devices.
- **Bank switches at the bottom plate cost the top band.** With 10 fF of wire on each switch node, every ring node
  carried about 36 fF with all bits open and the top band fell from 1.59 to 1.03 GHz. Fix: a transmission gate at the
  ring node and the MIM's bottom plate to ground.
- **Plain PMOS switching pairs were 26% slower at ss -40 C** than at ss 125 C for the same bias. Fix: lvt PMOS at
  L 0.35 brings it within 3%.
- **The floor current rose with temperature.** Both Vgs and the res_high_po temperature coefficient push a
  (vreg - Vgs) / R floor the same way. Fix: a long NMOS with its gate at vreg, whose current falls with temperature.
- **Negative overlap between bands 6 and 7.** The binary bank makes the top step the largest while the top band's gain
  compresses, so the first cut had -1%. Fix: a stronger switching pair, no fixed MIM and more V-to-I gain, hence a gain
  of 0.5 to 0.65 of the band's frequency per volt instead of the planned 0.4 (open for the loop's bandwidth).
- **The oscillator bench printed its helpers as figures.** `meas` prints `name = value`, which the sign-off tool
  judges. Fix: measures go to /dev/null and only figures are printed.
- **Scratch decks ran 2% fast.** The sign-off tool runs ngspice in its `hsa` compatibility mode. Fix: scratch
  `.spiceinit` files set `ngbehavior=hsa`.
- **`compose` read `125 -40` as one value (85).** Fix: negative values in parentheses.

## Phase detector, reference buffer and clock mux

- **PFD gave no up pulses.** The weak cross-coupled pair reached the flip-flop's Q through the always-on pass gate and
  held Q at 0.43 V. Fix: Q is buffered by an inverter before the split into up and upb.
- **Reset pulse of 1.2 ns.** Four long-channel delay inverters sat on top of a flip-flop reset loop of about 230 ps.
  Fix: two minimum-length inverters.
- **up/upb skew of 35 to 46 ps.** The pass-gate side was slower than the inverter side. Fix: pass gate 0.8/3.0 and
  inverter 0.84/2.5, 6 ps or less.
- **Reset pulse of 367 ps at ss.** Fix: a stronger reset NAND (288, 343 and 257 ps at tt, ss and ff). At the slow-cold
  crossing (ss, -40 C, 1.71 V) it is still 403 ps (open; no row binds it, the pump sees a longer overlap).
- **The usual cross-coupled mux turned both sides on.** Each request waited only on the other side's final enable, so
  reversing sel in mid-switch left both enables high for 2.1 ns at tt. Fix: the requests and second stages also wait
  for the other side's first flip-flop.
- **refbuf rise of 163 ps at ss.** Fix: output stage 2.6/6.0 um with two fingers, 137 ps.
- **A mux run that never switched could pass.** The measurement defaulted to 1 ns. Fix: it reports 0, and fails, when
  it counts fewer than 100 edges.
- **mux_reset cuts a reference phase short** when asserted with the reference side on, since the clear is asynchronous.
  `pll_ctrl` asserts it only while the ring is off and `clk_out` is not in use.

## Charge pump

- **Cascode bias in triode.** In the pump's amplifier the NMOS that feeds the PMOS cascodes' bias diode sat in
  triode (vds 0.14 V against vdsat 0.175 V at tt, -91 mV of margin at ss and 125 C), and the input pairs' tails ran
  at 1.05 and 1.9 uA instead of 1.25 uA from narrow (0.5 and 1 um) tail devices 2 um long. Fix: lvt PMOS cascodes
  and bias diode, a 1/6 um NMOS cascode-bias diode, and tail mirrors of 1.5/6 and 4/8 um at the same ratios (tails
  1.18 to 1.38 uA at 0.8 V over the corners and temperature ends). Every device but the input pairs and their tails
  now keeps 113 mV or more of |vds| - |vdsat| over the common mode at every corner and temperature end
  (`ota_sat_margin_min_mv`, `signoff sim` of the `ota` bench on the schematic), and `ota_gain`, `replica_margin` and
  the pump rows hold at tt. The same sizes were in 328bce3 and were taken out because the charge curve at ss failed
  its settling test at 1.05 V and -1.5 ns in the whole CI run (last two cycles 75.12 and 76.19 fC against 1 fC).
  That failure is not mended yet. Its cause is unknown, and it is taken up with the pump's redesign.
- **Kit length bin at 2 um.** The amplifier's output stage first took its multiplier `po` as `w={40*po}`. In
  ngspice 45 a brace expression in w or l put these L = 2 um devices in the kit's 1 to 2 um length bin instead of
  its 2 to 4 um bin, so the default amplifier's output current moved by 0.03% and its gain by 0.03 dB at ss and
  125 C. Fix: the multiplier goes on `m` and `mult`, and w stays a number.
- **Newton stalled on the hold gating.** NAND pull-downs of 1.26 to 2 um at l = 0.15 stalled the DC solution at zero
  drain voltage. Fix: w = 1.
- **Gmin stepping at almost every sweep point.** Newton failed at every DC sweep point of the pump bench, even 1 mV
  apart and with `itl2=400`, and it fails the same way on a sweep of a source tied only to a resistor in the same
  deck, so the cause is the DC sweep of these multi-device decks in ngspice 45's `hsa` mode rather than the replica
  loop. `itl2=10` first cut a run to about 50 s a sweep, 19 minutes a corner with the samples. Fix: the output is
  ramped at 1 mV/ms in a transient and read at the same 91 points, 30 to 45 s a corner with the samples, every figure
  within 0.009 percentage points of the DC bench.
- **First amplifier compensation too weak.** 5 uA tails, a 20 uA output stage and 5 kohm with 10 pF gave 37 to 42
  degrees in the replica loop. Fix: 1.25 uA tails, a 50 uA output stage, 20 kohm with 10 pF to ground on the replica
  node and a 6 pF Miller capacitor, at least 68.9 degrees over 108 cases.
- **Charge sharing at the drain switches.** The source and sink nodes swung to the rails while their switches were
  off and dumped charge into the output at turn-on, 8 to 34 fC a cycle depending on the output voltage. Their jump at
  turn-on also kicked the shared gates `gate_up` and `gate_dn` through the sources' gate-drain capacitance, so the
  sources ran about a third over their DC current for the whole pulse (charge decks with each gate held by 1 nF
  took the slope from 1.33 to 1.00 of the DC current). Fix: while its switch is off, each source or sink is parked on
  a node that joins the replica (held at the output voltage) while both switches are off; the slope is now 0.94 to
  1.03 of the DC current and the charge at zero phase within 5 fC at every corner. The parking cut the replica
  loop's margin to 49 degrees, so its compensation became 10 kohm with 20 pF (63 degrees or more over every corner,
  temperature end, switch state and output voltage).
- **Tight mismatch margin (open).** Random mismatch is about 0.7% in mid-range and 1.3% at 0.35 V (two samples), so the
  worst of 60 samples may reach 2 to 2.5% against 3%. Doubling the source areas would cut it by about 1.4.

## Divider

- **All cells on rising edges.** The second cell's modulus output took 290 ps after its clock at tt and straddled the
  TSPC cell's sampling edge near 2.0 GHz, so output edges came 2 and 6 input cycles apart instead of 8. Fix: the
  static cells capture on the falling edge of their clock, so their modulus output has a whole period to settle.
- **p sampled too early.** At modulus 8 the raw chain samples p2 two input cycles after an output edge, 0.7 ns at
  2.9 GHz, before p is due from the logic. Fix: p is registered on the internal modulus-output edge ahead of the output
  buffer, so a new p sets the period two periods later, at every frequency and corner.

## Closing the loop

- **Two co-simulated models crash ngspice.** ngspice 45 stops with a segmentation fault with two d_cosim models in one
  run. Fix: a deck has one d_cosim model; the behavioural divider is made of XSPICE gates.
- **The logic's codes are undefined at the operating point.** The co-simulated outputs are 0 until the logic is
  evaluated after t = 0, so the regulator started from code 0 (0.57 V) and the ring gave no edges for 180 ns. Fix: the
  loop bench sets the code pins with `.ic` for the operating point; the logic drives the same codes from t = 0.
- **The ring's band came from the plan's table.** The plan's band 4 runs at 644 MHz on the transistor ring. Fix: the
  loop bench characterises the ring at its corner first and picks the band and control voltage from that.
- **The transistor PFD starts with up asserted.** At the operating point both flip-flops were set, doubling the first
  cycle's UP charge. Fix: `.ic` clears both flip-flops in the loop bench.
- **The transistor loop ran past its 60-minute time-out.** About 1100 devices switching at up to 2 GHz cost 4 to 7 ms
  a Newton iteration, and 3.0 us of loop took about an hour of CPU at tt even with reltol 3e-3 (KLU, bypass, itl4
  and trtol changed nothing measurable on a 40 ns sample). Fix: the loop bench splits into a settling
  run on the fitted ring and ten transistor cycles, 17 to 20 minutes of CPU a corner; the whole loop is `make loop`.
- **C2 started misloaded.** The ring characterisation times the ring while the regulator is still rising from
  its operating point (1.44 V, settling to 1.49 V over about 150 ns), so it reads the ring 3.6% slow and the loop
  starts with vctrl about 60 mV high. C2 then settles through the 200 kHz zero: 1.2 us into a tt run the mean phase
  error was still near -0.9 ns, though the full 3.0 us run met the lock rows. A correction from an open-loop run of
  the loop's own deck (pump held open) was written, but its full loop run did not finish in time to be checked. Fix:
  the settling run's ring is the fitted curve itself, so the lock voltage read from it is exact there; the
  characterisation runs the ring for 200 ns before timing it; the ten transistor cycles take the filter nodes from
  the settling run and the regulator's nodes from the characterisation's last point.
- **The ring's frequency moved with the list of saved vectors.** Two 300 ns open-loop runs of the same loop
  deck at tt, one saving vreg as well, gave 495.5 and 509.3 MHz at the same vctrl; with reltol 3e-3 the ring's period
  depends on the time-step sequence more than the 0.2% seen over 40 ns. Fix: the ten transistor cycles, which start in lock
  from the fitted ring, run at the default reltol; the whole loop (`make loop`) keeps 3e-3 for its CPU, with its
  pre-run and its run in one deck and one list of saved vectors.
- **Open items that signoff does not count as failing.** The list of open items held a row for each leaf cell that
  has no bench of its own (`pll:logic:<cell>/bench`), on the reading that signoff's logic check would flag such a
  cell. The first whole CI run showed that check not applicable to this kind of project, so nothing failed under
  those eight rows, and signoff failed the run for them ("nothing fails under the pending row"). Fix: the rows are
  removed; `signoff run signoff/pll.toml --only logic` now reports the check not applicable.

## Split closed loop, model and logic bench

- **The settling run spent 5 ms a time point.** Every XSPICE event forces an analog time point, and the fitted ring
  toggled twice a cycle, so about ten points a nanosecond were taken whatever the maximum step. Fix: the fitted ring
  runs at half its frequency and the behavioural divider counts both of its edges. A larger maximum step (1 ns
  against 100 ps) saved another 30% but moved divider edges by up to 8 ps over 300 ns at tt, so it was not taken.
- **The pump acted on the first reference edge of a warm start.** Verilator starts every flop at 0, so a flop reset
  through a synchronised reset never saw a falling edge and kept 0, and cp_hold stayed low until the first divider
  falling edge. The settling run took 8 ns of UP at its first reference edge. Fix: the co-simulated libraries are
  built with Verilator's `--x-initial-edge`, which makes the first 0 on a reset a falling edge; the loop model starts
  its flops at one for the same reason.
- **The handover read the wrong divider codes.** In the settling run the divider and the logic share one library,
  so the p pins change about 200 ps before the delayed div_out crosses its threshold, and codes read at the edge were
  one cycle ahead of the modulator's replay. Fix: the codes are read 0.5 ns before each edge.
- **The pump delivers a third more than its DC current in short pulses.** The ten transistor cycles fitted 71 uA of
  charge slope against 53 uA of DC current at the lock voltage (ratio 1.36 at tt, 1.39 at ss, 1.35 at ff; row
  `ten_cycle_charge` allows 0.7 to 1.3), and the PFD-and-pump transient of the block characterisation gave 69 uA
  against 52 uA at tt. At ff the pump's charge at zero phase (14 fC at the lock voltage) also held a static phase
  offset of about 200 ps, over `lock_phase`. Fix: the pump's parking (see Charge pump); the linear loop of the model
  takes its gain from the transient charge table in any case.
- **Crossover near 1.8 MHz.** With the measured ring gain (0.5 to 0.65 of the band's frequency per volt) and the
  pump's gain, the model put the crossover at 1.8 MHz and the margin at 41 degrees at tt. After the pump's parking
  it was 1.39 MHz and 48.8 degrees. Fix: R2 from 6.5 to 4.35 kohm (zero at 300 kHz, C1 pole 7.4 MHz), 1.03 MHz and
  55.8 degrees at tt and 55.1 degrees or more at ss and ff (model, block characterisation of the final pump); a
  36 uA pump gave the same crossover with less modulator noise but less margin and a thinner mismatch margin.
- **The mux reset cut the last reference phase.** The logic bench's disable case found a 0.1 ns high phase at
  `clk_out`: mux_reset came from a rising-edge reference flop, and the mux clears its reference side asynchronously,
  in the middle of the high phase that had just begun. Fix: mux_reset is retimed on the reference's falling edge,
  while the output is low.
- **Band search counted a ring whose regulator was still rising.** The first model run on the block benches' figures
  found no lock within 50 us at N = 9: the ring-loaded regulator takes 3.1 us (tt) to 4.0 us (ss) to settle within
  1% after a soft-start step, band search started one step after ss reached 7, its first windows counted a slow
  ring, and it ended on band 5 for 450 MHz. Fix: soft-start reports done 5 us after ss reaches 7; the model then
  locks every ratio within 17.8 us at tt.

## Drawn ring

- **Ring tracks carried 27 to 31 fF a node.** In the first drawing every ring node had its own full-length metal2
  track and each stage's wires reached it on metal1, which put 26.5 to 30.9 fF of wiring on each ring node. Fix:
  tracks at the 0.14 um minimum (about 1 fF a node against 0.26 um), switch strips joined on li under one metal1
  wire, both switching gates facing the channel, and the tracks ordered r1, r3, r5, r2, r4 so that neighbours are
  two stages apart; 18.4 to 20.0 fF a node in the extracted ring, whose top band is 878 MHz at ss_125c_1v71.
- **A track via missed its wire.** A via placed on the top track above the PMOS row's bottom edge landed beside the
  stage's metal1 wire, and r4's bank switches were left open. LVS found it. Fix: every stage's wires run up to the
  top track, whichever track they join, which also gives every node the same wire.
- **The top-band bench could not see a slow ring.** `benches/ring_top.sp` measured from the 8th to the 18th rising
  edge of a 22 ns run, so a ring under about 850 MHz gave no figure, and the 824 MHz drawing failed there while well
  above its 600 MHz limit. Fix: edges 5 to 15 of a 30 ns run, which reads down to about 520 MHz.
- **A band picked hot could not be held cold.** On the extracted ring at tt, 451.584 MHz picked at 125 C on band 3
  (0.72 V) needed less than 0.2 V at -40 C, and 491.52 MHz picked at -40 C needed 1.23 V at 125 C. The ring's
  frequency follows its current closely, and the floor current (xmfl with xmct beside it, about 70% of the current
  at vmid) fell from 68 to 55 uA over temperature: xmct's current falls with mobility while the degenerated xmfl
  stays flat. Fix: xmct removed and xrfl shortened from 17 to 8.5 um, so xmfl alone gives 62 uA within 3% over
  temperature; the held control voltages are then 0.63 to 0.94 V at tt, 0.77 to 0.93 V at ss and 0.68 to 1.14 V
  at ff (band_hold bench, extracted ring).
- **The crossover rose to 1.18 MHz on the extracted ring.** With the floor mended, 491.52 MHz locks on band 3 at
  0.73 V at tt, where the extracted ring's gain is 329 MHz/V against 277 MHz/V on band 2 of the schematic with
  estimated wire loads. The model put the crossover at 1.18 MHz (limit 1.25) and the modulator's share of the jitter
  rose from 39.1 to 45.5 ps. Fix: R2 from 4.35 to 3.8 kohm (l from 17.7 to 15.5 um; zero at 340 kHz, C1 pole
  8.5 MHz).

- **The noise bench's band was fixed at band 2.** `benches/noise.sh` took 491.52 MHz from band 2 near 0.9 V, found
  on the schematic ring; the extracted ring reaches it on band 3 at 0.73 V at tt. Fix: the band nearest the target
  at 0.8 V comes from the block characterisation's ring rows of the same bench, and the two tuning points from a
  guessed gain around it. A first version measured every band again in 22 ns runs, too short for seven edges of
  the lowest bands, and failed; reading the block rows also saves those eight runs.
- **The noise bench named ring devices by their schematic names.** The extracted ring numbers its devices afresh,
  one a finger, so the stage, control-path and mirror sums would have matched nothing. Fix: devices are sorted by
  the nets on their channels, which gives the same sets on the schematic.
- **The whole-loop configuration ran the bare schematic ring.** `benches/whole_loop.toml` and
  `benches/crossings.toml` list their own cells, and neither gave the vco its layout, so after the wire loads left
  `ip/vco.sp` a whole loop at tt started on the schematic ring without wiring. The run was stopped. Fix: both give
  the vco its layout, as `signoff/pll.toml` does.

## CI time

- **Block parts side by side made CI slower.** With the extracted ring the whole `.ci/run` took 2312 s on the idle
  machine (commit 270e301): the `loop` benches, which sign-off starts about 3 minutes in, set the spec phase
  (1429 s), and the planted filter fault reruns the `model` bench at tt (12.3 minutes of wall time). Running the
  block characterisation's eight parts side by side cut that bench to 7.0 minutes alone, but in the whole run
  (commit 867b61b, one whole transistor loop beside it) the three `model` benches' parts took the cores that the
  `loop` benches needed: those started 6 minutes in, took 25.5 instead of 19.8 minutes at ff, and the run took
  2747 s. Fix: the parts run one after another again; the `loop` bench still starts its own block
  characterisation beside its ring runs, and the noise runs go together. In the side-by-side version each part's
  CPU figure first read 0, because the part's process number was taken inside a command substitution. The run of commit 3526142 then took 1634 s,
with every bench using about 0.6 times the CPU that the 270e301 run measured for the same work.

- **The CI run with the pump's own rows took 48 minutes.** The whole `.ci/run` of 834384d took 2895 s on the idle
  8-core machine, over the 45 minutes allowed; its spec phase took 356 s longer than that of 20ad26a, which had
  neither the pump step bench nor the replica bench. Not fixed: no second run was possible in the time left, so
  `ci_time` in `signoff/pending` holds it with what is not yet cut.
- **Parts side by side again: more processes, no less time.** To cut the filter fault's rerun of the `model` bench,
  the ten charge decks ran at once beside every other part (fourteen processes). On the otherwise idle machine the
  bench took 806 s at tt (`signoff sim`, with a 40 s check beside it) against about 707 s for the fault's rerun
  with the parts one after another, because every deck ran two to three times slower: the ring part took 407 s of
  CPU against 165 s, and the memory part 190 s against 68 s. A second try in two lanes (the pump decks beside the
  other parts, five processes) was no better. On the idle machine a 9.7 s divider deck took 13.1 s with four copies
  at once and 16.4 s with eight processes, so the eight cores give about four times one core when all are busy.
  Fix: the parts run one after another again, and the work is cut instead: the model bench's charge decks run five
  at a time in two rounds rather than three at a time in four, its `memory` part left CI (the `pump_step` bench
  measures the pump's memory across the window with its own rows), and the supply bench's charge curve stops at
  1.75 ns (its linear loop reads the curve at +-1 ns). At 1.5 ns, the least that the model's parameter reader
  takes, the last DN point was measured at 1.499 ns and the reader refused the curve.
- **The CI run of 328bce3 took 94 minutes and failed.** From a clean clone on the idle machine it took 5645 s (spec
  4361 s, faults 1006 s) and ended SIGNOFF FAIL on the resized amplifier above. The machine ran every deck about
  twice as slowly as in the earlier runs: alone, the memory deck took 115 s against 57 to 68 s in the CI runs of
  20ad26a and 834384d, and a charge deck 139 to 152 s against about 60 s. Fix: the amplifier's resize is out, and
  `ci_time` in `signoff/pending` holds the time of the run that followed.
- **The shorter grid barely cut the model bench's curve.** With the fine points left to `make charge-curve` and
  the curve on the 0.25 ns grid alone, the model bench's charge part went from 595 to 538 s of CPU at tt
  (`signoff sim` of the model bench), because the grid came with reltol 1e-4, which costs about 1.2 times the CPU
  a cycle of 3e-4. Not fixed: the tolerance is what the settling test needs once each cycle nets two longer
  pulses. The cut came from the loop and supply benches instead, which now take the curve at one output voltage
  (105 and 42 s of CPU at tt, against 300 to 360 s at three voltages).

- **The CI run of 54527d6 took 46 minutes.** From a clean clone on the idle machine it took 2771 s (spec 2082 s,
  faults 527 s) and ended SIGNOFF OPEN on the pump's two own rows. The charge curve at reltol 1e-5, which the pump
  without memory needs, costs the model bench 1.7 to 2 times the CPU it had at 1e-4; three cycles a point instead
  of four, the ten charge decks at once, and the loop and supply benches' one-voltage curves took back most of it,
  but not all. Not fixed: `ci_time` in `signoff/pending` names the next cut.

- **Parts side by side slowed the other benches again.** With two cycles a charge point (a third less charge
  CPU), the `osc` bench at 50 points a cycle and every block part side by side (the ring in two chains), the whole
  `.ci/run` of 3ec9fad took 2694 s (spec 2178 s, faults 338 s). The filter fault's rerun of the model bench fell
  from 527 to 338 s, but the spec phase grew: the model benches' sixteen processes each slowed the benches beside
  them, so the supply benches took 1291 to 1550 s against 1084 to 1295 s, the mux benches 290 to 390 s against 108
  to 146 s, and the loop benches, which sign-off starts after the mux benches, ran 1150 to 1310 s and ended the
  phase alone. The pump with cascodes, new in that run, also costs its transistor decks about a tenth more CPU.
- **Parts one after another on a busy machine did not start the loop benches sooner.** With the parts side by side
  only where half the cores stood idle, and the charge decks five at a time otherwise, the run of df837a4 took
  2899 s: spec 2170 s, and 538 s of faults, because the fault's rerun found the other faults' short runs still
  ending and ran its parts one after another. The loop benches still started 15 to 19 minutes in, behind the mux
  benches, and ended the phase alone. Fix: sign-off runs with twice as many workers as cores, so that every bench
  starts at once, and the parts run side by side where two cores stand idle in the fewest of three looks a second
  apart.

- **The fault's rerun looked for idle cores too early.** With every bench started at once (twice as many workers as
  cores), the whole `.ci/run` of 667c2f1 took 2508 s: the spec phase fell to 1909 s, but the filter fault's rerun
  of the model bench took its look for idle cores before its pump part, while the other faults' short runs (the
  logic bench's build among them) were still going, so it ran its parts one after another and the faults phase
  took 438 s. Not fixed: the look belongs after the pump part (`ci_time` in `signoff/pending`).

- **Looks between the parts still found the machine busy.** Each block part now starts when none is running, or
  beside the running ones where three looks a second apart all show two idle cores, with the charge part last. The
  whole `.ci/run` of d66bffa took 2210 s (spec 1620 s, faults 449 s), but the filter fault's rerun still took its
  parts one after another (`blocks_side_by_side` 0). A trial of the ring, divider and reference buffer parts on an
  otherwise idle machine showed why: while the ring part's two chains ran, `/proc/loadavg` counted 5 to 7 runnable
  tasks in every look, so two idle cores were never seen. Not fixed: the cause of that count (`ci_time` in
  `signoff/pending`).

- **Twice as many workers as cores timed out on a slower machine.** The whole `.ci/run` of 03bfb6e (the supply
  bench with its pump ripple run, the amplifier with its PMOS driver) took 5029 s and ended SIGNOFF FAIL with no
  design row missed: the `loop` bench at tt passed its 45 minutes, `pump_step` at ff its 20, and the stock flow its
  own 1500 s. Load stood at 28 to 38 on the 8 cores, the `model` benches' charge decks took about 1.6 times their
  CPU alone (a tt deck 135 s alone against about 220 s in the run), and this machine ran the `power` bench in 345
  to 437 s of CPU alone against 281 s in the CI run of 9dc9f87. A charge deck with the new amplifier took 135 s
  against 131 s with the old one, and the `power` bench 345 against 356 s, so the amplifier did not slow the decks.
  Fix: sign-off runs one worker a core.

- **One worker a core left the loop benches late.** The design of 03bfb6e with one worker a core (6eb85ff) took 6331 s in
  the project's CI and failed its spec check; only the tail of that log was seen. On this machine, idle, it took
  5312 s and ended SIGNOFF OPEN (spec 4138 s, faults 917 s). The first eight workers took the model, supply, mux and
  power benches, so the loop benches started 1435, 1831 and 1998 s in, spent 450 to 1040 s characterising the
  ring, and the one at tt ended 13 s inside its 45 minutes. The supply benches had run the same decks at the same
  corners and written the same logs. Fix: the first bench to reach a ring characterisation deck runs it, and the
  other waits for it and copies its log (`benches/ring_char.sh`).

## Stretch figures

- **Jitter stretch missed by the filter alone.** The integrated jitter at tt is 50.5 ps against the 45 ps stretch
  goal (modulator 42.2, ring 27.5, in-band 2.6 ps; model on the extracted ring, estimate). Three filters were tried
  in the model on the block characterisation of `signoff sim signoff/pll.toml model --corner tt_27c_1v80` (same
  figures as the CI run of 8594a78), changing only the filter values of its parameter file:
  R2 x0.8 gave 0.905 MHz, 50.6 degrees and 48.1 ps (modulator 36.9, ring 30.8); R2 x0.85 with C1 x1.3 gave
  0.931 MHz, 50.7 degrees and 47.1 ps; R2 x0.85 with C3 x1.5 gave 0.933 MHz, 50.0 degrees and 46.6 ps. A lower
  crossover trades modulator noise for ring noise almost one for one, and every variant drops the margin at tt below
  the 55 degrees planned. Best figure 46.6 ps; the goal needs a quieter ring (its flicker sets the 27.5 ps), not a
  filter change, so the filter stays as it is and `stretch_jitter` stays listed.
- **Spur stretch missed by dither and filter.** The largest fractional line is -29.0 dBc at 1.584 MHz from
  451.584 MHz at tt (model, with the measured pump's charge against phase). On the same parameter file, the
  modulator's LSB dither switched on for the locked runs gave -29.2 dBc, R2 x0.8 gave -30.7 dBc and C3 x1.5 with
  R2 x0.85 gave -30.2 dBc. None of these moves the line by more than 2 dB, so it needs a change of the pump's
  charge against phase near zero (the source of the folding in the model), which has not been tried. Best figure
  -30.7 dBc against -35; `stretch_spur` stays listed.

## Charge curve and both audio clocks

- **Charge curve swept from one end read the fine points at another voltage.** Every cycle's charge stays on the
  filter, so a sweep from -3.5 ns upwards with eight cycles a point had raised the C2 node by about 0.1 V by zero
  phase, and read +2.78 fC there against -5.6 fC from a start at zero (tt, 0.8 V). The charge at zero moves from
  -5.6 to +2.5 fC between 0.8 and 0.9 V. Fix: each voltage has two runs that start at zero phase from the operating
  point and step outwards, which keeps the C2 node within 3.1 mV over the fine points.
- **Too few cycles a point.** With two cycles a point the second read up to 1.5% above the first after a 0.25 ns step
  (0.35 V, tt and ff), and with three beyond 0.3 ns the third read 1.08 fC above the second at -1 ns (0.8 V, tt).
  Fix: three cycles within 0.3 ns and four beyond, and the bench refuses any point whose last two cycles differ by
  more than 1% or 1 fC.
- **The whole curve failed its own check at reltol 3e-4.** Held six cycles a point, the run at tt failed at 1.25 V,
  -2.5 ns on a single-cycle jump of 1.5 fC after four cycles within 0.6 fC. Fix: `make charge-curve` runs at
  reltol 1e-4 (about 1.4 times the CPU).
- **The charge curve doubled the loop bench's CPU.** Taken at five voltages in the loop bench's own block
  characterisation, it raised the bench from 662 to 1279 s at tt. Fix: the loop and supply benches take the curve at
  the three voltages that bracket the lock voltage, after the ring characterisation that gives it, two decks at
  once beside the settling run.
- **Integer ratios stopped the ten-cycle check.** At N = 9.0 and 12.0 the idle modulator left the ten transistor
  cycles under the 100 ps of phase spread that the charge fit needs, so the loop bench stopped at tt and ff. Fix:
  with the fraction at zero the ten-cycle run's reference edges follow a fixed pattern of displacements of up to
  500 ps; the fit's sign and slope window are unchanged (1.06 of Icp at 12.0 and 9.0, tt).
- **The model does not follow the transistor pump at 451.584 MHz to 10%.** In the 10.4 us settling runs of `make
  spur` the rms difference of the output time errors is 27%, 22% and 27% of the settling run's rms at tt, ss and ff,
  and 16%, 10.5% and 7.4% with the 1.584 MHz line removed. The steady-state curve carries all of the pump's memory
  (its UP slope is 58.9 uA at tt against 49.0 uA in the run, whose phase moves every cycle), so the model puts the
  line 0.8 to 7.6 dB low. Not fixed then: the pump had to lose its memory first. The nine-point curve did no
  better (24.0% at tt). On the pump with cascodes the model follows the run to 2.9, 6.5 and 1.7% (`doc/spur.md`).
- **The model bench hid the new figures.** It forwarded only the `blocks_*_cpu_s` lines of the block
  characterisation, so the charge-curve and memory figures stayed in its log. Fix: `benches/model.sh` forwards the
  `charge_*`, `memory_*` and `pfd_reset_ps` figures too.
- **The results table could not read the three-sigma row.** Sign-off writes that row's place as `temp=-40,` with a
  comma, which `doc/results_table.py` took as part of the temperature and failed on. Fix: the comma is stripped.
- **Block runs outside sign-off read a different pump.** Run alone, `benches/blocks.sh` gave 2.7% more pump current
  at tt, because ngspice then lacks the start-up file that sign-off gives it (`ngbehavior=hsa`). Runs of a block
  deck outside `signoff sim` must point SPICE_USERINIT_DIR at that file.

## Pump without memory and the offset (trial, not landed)

These failures were met on a trial of the pump without memory and of the PFD's offset. Each "fix" below is the
trial's, and the trial itself is not landed: its whole CI run failed (the last note), so the pump, PFD and logic
here are those of the earlier design, and only the replica bench and the pump step bench with their rows are new.
The trial's commits (173d7c7, cdfea12, 0f51c4c and those between) were not kept in the repository, so these notes,
its pending rows and its figures are what remains of it. The block runs named here were made outside sign-off unless a
`signoff sim` run is named; those outside it read about 3% more pump current (see above), which moves no ratio by
more than a few tenths of a percent.

- **Parked charge came back into the replica loop.** A source parked while off sat on a node that met the replica
  node whenever both switches were open, so the parked DN current of an UP pulse alone (about 52 uA times the
  pulse width) was returned into the replica node and the replica loop spread it over several cycles. The UP side
  gave 1.16 times its DC current per unit of phase, and the first cycle after a step from +1 to -3 ns came 19.8%
  short (memory part of the block characterisation at tt). Fix: the parked sources go to a node of their own,
  held at out by a follower; the first cycle then came 10.4% short.
- **The switches were too weak near 1 V.** At 4/2 um a transmission gate dropped 0.2 to 0.45 V at 52 uA between
  0.8 and 1.2 V, where its NMOS is nearly off and its PMOS carries 0.6 V of body bias, and the source node then crept
  by 0.1 to 0.3 V over tens of cycles in weak inversion. Fix: 16/8 um gates on the output, parking and replica paths
  (first cycle 3.0% short with the filtered reference below).
- **Out's ripple moved the replica loop.** The replica node follows the amplifier's reference through Rz and Cz,
  which takes current from the replica branch, and with out itself as the reference each pulse's step and ripple
  moved gate_up for several cycles (first cycle 7.2% short with the wide gates). Fix: the reference is out through
  2.6 Mohm and 4 pF (10 us), outside the loop and drawing nothing from out.
- **A larger parking plate gave more memory.** With 16 pF instead of 4 pF the buffer took longer to restore the node
  after each pulse, and the worst first cycle of the step bench went from 5.6 to 9.0% (1 ns step at 0.8 V, tt).
  Kept at 4 pF.
- **A faster parking buffer rang.** A 150 uA output stage with a 2 pF Miller capacitor brought the step bench's
  memory from 3.0 to 2.5% and its slopes to 0.95 to 0.98 of DC (tt); 250 uA with 0.8 pF gave 9.4% memory. Kept at
  150 uA and 2 pF.
- **New devices among the old moved the mismatch draws.** With the parking buffer's bias and the reference filter
  placed among the pump's devices, the pump bench drew new mismatch for all of them, and `pump_mismatch_3sigma`
  read 3.35, 3.67 and 3.18% at tt, ss and ff; placed last, so that the earlier devices keep their draws, it read
  2.22, 2.53 and 2.11% (`signoff sim`, pump bench). The spread between two draws of 30 samples shows how thin that
  margin is (`cp_mismatch_margin`).
- **The replica-margin deck measured through the filter.** With the filtered reference the deck's stimulus on out
  reached the replica node mostly through paths outside the loop, and it read a crossover of 100 to 200 MHz with
  under 1 degree of margin. Fix: the pump takes the filter's resistor length and capacitor side as parameters, and
  the replica bench alone sets them small, so that outf follows out far past the crossover (63 to 75 degrees, tt,
  ss and ff).
- **The memoryless pump alone made the 451.584 MHz line worse.** Without the offset the charge curve's slope within
  0.1 ns of zero rose from 1.45 to 1.91 times the DC current, so the model's line at 451.584 MHz went from -28.3 to
  -24.3 dBc and `jitter_rms_44k1` to 61.3 ps, over its 60 ps (`signoff sim` of the model bench at tt on 173d7c7).
  `make spur` on the same commit put the transistor line at -23.5 and -24.1 dBc at tt and ss, and the model followed
  the settling run to 5.2% and 9.2% of its rms (against 27% and 22% before); at ff the bench stopped, a charge point
  at 0.55 V and -0.75 ns moving by 1.75 fC between its last two cycles. Fix: the offset, which moves the edges that
  change regime out of the modulator's spread.
- **The offset started before UP.** Started from the reference edge, the offset pulse led the UP pulse by 0.31 ns,
  whose flip-flop adds that much, so at zero phase it sank 15 fC more than UP gave and the loop would have locked
  with the reference 0.3 ns early (tt). Fix: the offset starts from the UP flip-flop's output.
- **Gated by UP, the offset was cut short.** With the offset as up_q and not ref_d, an UP pulse that ends before
  ref_d (the divider leading by more than about 0.5 ns) ended the offset with it: at +3 ns the charge read -25 fC
  against -151 fC. Fix: a reset-dominant latch, set by up_q and cleared by ref_d through six inverters that stand
  in for the DN flip-flop's clock path; the charge at zero phase is within 4 fC of zero over the window (tt).
- **The new PFD nodes merged with the flip-flops'.** The offset's mux first used node and device names that the
  flip-flops already had (up_m1, cw_up_m1), which ngspice refused. Fix: names of their own.
- **A symmetric RC delay lost a rising edge.** With its resistor in both directions the delay did not recover within
  a 4 ns low time, and after a step of the divider edge by 6 ns the PFD missed a clock and gave about 870 fC for a
  cycle. Fix: the falling edge skips the resistor (0.4 to 0.7 ns), and the rising edge is 5.4, 6.5 and 4.1 ns late
  at tt, ss and ff.
- **The offset stuck on at ff.** The gate that drives the offset's output stage had 0.84 um devices, half the
  inverter that drives UP's, and at ff and -40 C its PMOS lost to the stage's weak cross-coupled pair through the
  pass gate: ofs_nq stayed at 0.74 V and the offset sink was on all cycle (the charge at zero phase read -926 fC).
  Fix: 1.68 um, as UP's driver.
- **The divider's pulse was shorter than the delay.** The transistor divider's output is high for one ring period
  (about 2 ns), and the RC delay with a fast falling edge needs its input high for td, so in the whole PLL the
  divider's delayed edge never came: the ten transistor cycles read a constant 250 fC a cycle and the phase ran
  away by 6.8 ns (tt), although the settling run, whose co-simulated divider is high for longer, had locked
  (`lock_phase` 97 ps). Fix: the delay cell starts from a latch set by a short pulse at each rising edge of its
  input and cleared by its own output, so its output is a 0.6 ns pulse td after every rising edge, whatever the
  input's width.
- **The offset latch set itself again.** With the delayed reference now a short pulse, the offset latch, set by the
  level of up_q, was set again as soon as the clear ended, since UP lasts past it; the offset stayed on for the
  rest of the cycle. Fix: the latch is set by a pulse at up_q's rising edge, and the clear's inverters went from five
  to nine, which brought the offset to within 0.04 to 0.11 ns of UP's excess over the DN pulse (ff to ss, PFD deck).
- **The charge at zero phase crept with the offset on.** Held at zero phase for four cycles after the start, the
  charge still moved by about 0.5 fC a cycle at every voltage (tt), and at 1.25 V the last two cycles differed by
  1.05 fC, so the model bench stopped. Fix: the offset-on curve holds zero phase for eight cycles.
- **Charge fell into the next cycle's window.** The PFD delays the divider by td, and the reference too with the
  offset off, so pulses reach up to td + 3.5 ns past the reference edge, beyond the measured window, and the first
  cycle after each step read the previous phase. Fix: the windows start 2 ns before the reference edge (1 ns in the
  step bench, whose phases reach 8 ns).
- **With the offset on, single cycles scattered at reltol 3e-4.** A cycle's charge is then the difference of the UP
  pulse and the offset, about 300 fC each, and cycles at 0.35 V moved by up to 2.4 fC, past the curve's 1% or 1 fC
  test. Fix: the offset-on curve runs at reltol 1e-4 (1.6 times the CPU) without the fine steps, which it no longer
  needs because zero phase at the pins is not where an edge changes regime.
- **The trial's CI run failed at ss and in the power bench.** With the fixes above, the whole `.ci/run` of the
  trial stopped in the model bench at ss: at 1.05 and 1.25 V the charge deck read about 914 fC in every cycle
  whatever the phase, which is the pump's UP current for the whole period, so the PFD stayed with UP on there, while
  at 0.8 V the same corner read 8 fC at zero phase. The power bench, whose measures look for the first UP and DN
  edges where the PFD put them before the delay, reported an error at tt. Not fixed: the cause at ss was not found
  in the time left, and the trial was set aside so that CI stays green.

## Pump without memory (landed)

These failures were met while building the pump that is now in `ip/cp.sp`, on the trial's record above. Every
figure is from `signoff sim` of the `pump_step` bench on the schematic unless another run is named, with the
memory first and the dynamic match second, at tt, ss and ff.

- **The trial pump rebuilt, with the old reset and windows.** Parked on a node held by a `cp_ota` follower (150 uA,
  2 pF Miller), 16/8 um switches and the amplifier's reference filtered at 10 us, the rebuilt pump read 4.7, 9.2 and
  5.5% of memory and 5.6, 8.6 and 4.2% of dynamic match, against 17.6, 39.9 and 33.3% and 20.2, 16.5 and 22.8% on
  the pump it replaced. The UP and DN slopes matched within 1% at 0.8 V but sat 3 to 5% under the DC current.
- **The longer reset ran past the measured windows.** With the PFD's reset at 1.4 ns (1.8 ns at ss) the memory
  read 15.9, 26.0 and 13.1%: the 8 ns steps' pulses end up to 3 ns after the divider edge at ss (0.9 ns through the
  buffer and flip-flop, the reset and the switches' turn-off), past the step bench's window 10 ns after the
  reference edge, so part of a cycle's charge was counted in the next one. Fix: the step bench's window runs from
  8 ns before to 12 ns after the reference edge, and the charge curve's from 7.5 ns before to 12.5 ns after, which
  keeps 0.5 ns at either end at ss.
- **The cp_ota follower corrected park too slowly.** Probing the step deck showed park 36 mV off out just before the
  pulses, for many cycles after each 8 ns hold: the follower's first stage integrates the error of every one-sided
  pulse and takes several reference cycles to bring park back, and the next turn-on shares that offset between the
  switched node (about 75 fF) and out. Memory 10.1, 18.0 and 3.7%, dynamic match 5.9, 8.7 and 4.8% (attempt 1).
  Neither a faster follower (40 uA of bias, 0.5 pF Miller, 1 or 2 pF on park: 14.7, 14.1 and 14.9%, attempt 2) nor
  a bias of its own, away from `gate_dn` (9.4, 18.0 and 3.7%), helped. Fix: below.
- **A native follower under the slow amplifier lagged out.** A native NMOS source follower (fast, with no slow tail)
  whose gate the `cp_ota` set alone followed out only at the amplifier's speed: park sat 55 mV under out after an
  8 ns hold at 0.35 V, since out itself moves by 3 mV a cycle there. Memory 6.8, 23.0 and 5.2% (attempt 3). Fix:
  the follower's gate also follows out through 3 pF, and the amplifier sets only its DC level through 370 kohm:
  3.9, 8.4 and 3.2%, and 3.2, 8.2 and 3.1% with the sources three and four times their first area (0.245 and
  0.18 V of overdrive, for headroom near 1.25 and 0.35 V). With the same sources and the `cp_ota` follower the
  memory was no better (8.2, 13.9 and 3.8%), so the native follower stays. These runs were at the charge decks'
  reltol of 3e-4; at 1e-5 the pump as built reads 2.87, 3.20 and 2.98% of memory and 3.98, 5.20 and 3.41% of
  dynamic match (CI run of 54527d6).
- **An ideal park bounds what the rest can reach.** With park a controlled source equal to out (a copy of the
  netlist outside the product), the memory read 1.75% at tt and the dynamic match 2.38%, so the rest of the pump
  leaves about 2% of slope error against its DC current. That part comes from out's own ramp: during a pulse the
  switched node follows out, which C1 (5 pF) moves by about 10 mV/ns, and the charge that moves it (some 110 fF of
  source drain, switch junctions and overlaps) goes to park when the switch opens, so the slope falls short of the
  DC current by about the node's capacitance over C1. With C1 made 5 nF in a copy of the step deck at 0.8 V and
  tt, the UP and DN slopes came within 0.3 and 0.6% of the DC current, against 2.9 and 2.8% with the filter as
  built. Not fixed: a smaller switched node (a cascode under the switches, smaller sources) costs headroom near
  1.25 V at ss or the mismatch that the larger sources bought.
- **The charge decks scattered at reltol 1e-4.** On the new pump single cycles of the model bench's charge curve
  jumped by 2 to 4 fC at 1e-4, and 0.55 V failed its settling test at tt (62.78 and 60.63 fC at -1.25 ns); the same
  deck with more vectors saved read other values, and 3e-5 still moved by 1 fC. At 1e-5 the deck moved by 0.03 fC
  a cycle. Fix: the charge and step parts run at 1e-5, about 1.7 times the CPU of 1e-4.
- **The reference filter's resistor was too long.** At 455 um the xhigh_po resistor read 3.4 Mohm; 352 um gives
  the 2.6 Mohm planned (tt).
- **The area script had no rule for xhigh_po.** `layout/device_area.py` stopped on the filter's resistor. Fix:
  xhigh_po counts its body as high_po does.

## Pump with cascodes (landed)

The pump without memory still lost about the switched node's capacitance over C1 in every pulse, so a cascode now
sits between each source and its switches, in the output and the replica branch alike, and the switches shrank to
8/4 um. Figures are from `signoff sim` of the `pump_step` bench on the schematic on commit 82e3511, memory first and
dynamic match second, at tt, ss and ff, and from copies of its step decks where a run is named as separating.

- **The cascodes cost headroom, so the sources grew.** A cascode takes about 0.15 V, so the sources run at lower
  vdsat: UP 168/2.8 um (twice the area) and DN 224/4.2 um (four times), with the DN mirror diode trimmed to bring the
  pump back to about 50 uA. The mismatch fell with the area (`pump_mismatch_3sigma` 1.36% at tt against 1.65%).
- **The coupling capacitor loaded out.** With the 3 pF coupling and the park servo's inputs on out, the pump put 91
  to 95 fF on out (AC at 10 MHz, tt). Out returned that charge in the next cycle as it relaxed, which left 2.30% of
  memory and 2.57% of dynamic match at tt (separating runs). Fix: a 1/0.5 um native sense follower drives the
  coupling, and the servo reads out through 1 Mohm, which leaves about 21 fF on out.
- **Without the coupling, park lagged.** With the servo alone park lagged out and the slopes came 2% under DC (3.04%
  of dynamic match at tt, separating run). Fix: the coupling stays, behind the sense follower.
- **The switches as the cascodes kicked their bias rail.** With the switches themselves run as cascodes, their
  gates swinging to a biased on-level instead of the rail, each edge dumped about 200 fC of gate charge into that
  rail, which moved by 16 mV even with 10 pF on it: 27.9% of memory and 27.0% of dynamic match at tt. Not kept.
- **A slower park servo made memory worse.** Ten times the servo resistor raised the memory to 6.3% (tt).
- **What the pump as built reads.** 0.999, 2.832 and 0.911% of memory and 2.098, 3.335 and 1.657% of dynamic match
  (against 2.873, 3.200 and 2.984% and 3.982, 5.201 and 3.414% on the pump before). The worst case at every corner
  is the DN slope at 0.35 V, 0.979 of DC at tt and 0.967 at ss. Not fixed, for two reasons that separating runs at
  ss show. With park an ideal copy of out the pump reads 1.15 and 2.45%, so the sink itself falls short: at the end
  of an 8 ns DN pulse from 0.35 V out is at 0.27 V, where the sink and its cascode keep only 8 and 2 mV over vdsat.
  And the sense chain follows out with a gain of about 0.7, so after an 8 ns hold park sits 14 to 22 mV under out
  against a switched node of about 60 fF, most of it the cascode's drain overlap. Not yet tried: a wider DN sink or
  cascode for the bottom of the window, and a park sense with a gain nearer one (an lvt follower, or one in an
  isolated p-well without body effect).

- **The curve at the lock voltage did not close the gap at ss.** `make spur` at ss on the pump without memory missed
  its 10% aim (13.5%), with the run's charge 0.93 fC a cycle under the curve. A block characterisation at the lock
  voltage (0.943 V) read 0.5 fC under the line between the 0.8 and 1.05 V curves, so the spur mode now takes the
  lock voltage too; the offset fell to -0.34 fC, but the difference stayed at 13.2% (commit 5cb04ed). Fix: the pump
  with cascodes, on which the same run reads 6.5% (`doc/spur.md`).

## Pump headroom at the ends of the window (trial, not landed)

The DN slope at 0.35 V (0.9666 of DC at ss) and the UP slope at 1.25 V (0.9764) fall short through the cascodes'
headroom, but not through the DC current. During an 8 ns DN pulse out runs from about 0.30 to 0.27 V, where the DC
current falls by only 0.3 to 0.7%, while the capacitance that the DN side adds at out grows from 42 fF at 0.8 V to
85, 133, 206 and 286 fF at 0.35, 0.30, 0.27 and 0.25 V (AC at 20 MHz, ss). The UP side shows the same rise near
the top (51, 68, 93 and 138 fF at 1.25, 1.30, 1.33 and 1.36 V). Near its edge the cascode passes the sink node's
capacitance and the sink's output conductance on to out, and that charge goes to park after the pulse. Figures are
from copies of the `pump_step` decks of the ss run on the schematic (`signoff sim` on commit b8f071f), at 0.35 V
unless another voltage is named, with the DN slope over DC first, then the deck's dynamic match and memory.

- **More room for the cascode recovers the slope.** With the DN sink, its mirror and the cascode bias on a -0.3 V
  rail (a separating copy), the DN slope read 0.9826 at ss and 0.9858 at tt, with 1.74 and 1.42% of dynamic match
  and 1.72% of memory at ss. With the UP source and its cascode diode 0.3 V above vdd, the UP slope at 1.25 V read
  0.9843. An ideal current source in place of the sink gave 0.9841, and an ideal gain-10 booster holding `sink_dn`
  at `replica_dn` gave 0.9816 (1.84% and 1.42%).
- **Wider sinks and cascodes add capacitance.** At the same bias, sinks of 336 and 448 um, cascodes of 36 and 48 um,
  and cascodes 1 and 2 um long all raised the capacitance at out near 0.27 V. A 448 um sink under a 48 um cascode
  read 0.9571 (4.29% and 3.66%).
- **A lower cascode gate moves the loss into the sink.** Widening `xmndc` from 1.1 to 1.3 and 1.6 um gave 0.9703
  and 0.9730, with the sink at 112 and 93 mV of vds and its current 3 and 9% low. The slope stops near 0.973 as the
  sink leaves saturation. With `xmpdu` at 2 um as well, the three corners read 2.10, 3.01 and 1.72% of dynamic match
  against 2.10, 3.34 and 1.66% as built. Not kept.
- **Not fixed.** At 125 C each of the two devices needs about 4 kT/q (0.14 V), which the 0.27 V at the end of the
  pulse cannot give both. At ss the slopes are already 1.6 to 1.7% under DC at 0.8 V, which is the switched node's
  share over C1, so even the ideal booster leaves the row within 0.2 points of its limit there. A regulated cascode
  on transistors (a fast booster on each source node, referenced to the replica's, with a copy in the replica) is
  not built.

## Pump park sense (landed)

The native sense follower added its body effect to the park follower's, so only 0.62 to 0.69 of out's movement
reached park (AC at 11 MHz, ss and tt). The sense stage in `ip/cp.sp` now has out drive, through 1 pF, the gate of an
lvt PMOS follower in its own nwell (4/1 um, 30 uA, gate at vss through 2.2 Mohm, so it works at a fixed level). A
native diode (4/0.9 um, 10 uA) on its source lifts the movement by 1 + gmb/gm (about 1.10) before the 3 pF
coupling. In the trial's AC runs the chain followed out by 0.81 to 0.87 at every corner, with about 10 fF more on
out and 25 uA more. It was first built on a branch (wip-park, commit 5c62352) that was lost with its session, and
it was rebuilt from this record (commit eac3f4c). `signoff sim` of `pump_step` on the schematic of eac3f4c reads
1.408, 0.951 and 1.731% of memory at tt, ss and ff, so `pump_memory` is met at every corner, and 1.916, 2.910 and
1.548% of dynamic match, so ss still misses. `replica_margin` (57.6 degrees or more) and `pump_mismatch_3sigma`
(1.36% at tt) read as on the pump before. Other findings:

- **A body-free follower at out's own level has no headroom.** An lvt NMOS in an isolated p-well needs 0.55 to
  0.58 V of vgs and an lvt PMOS in its own nwell 0.52 to 0.60 V, so neither follows out over 0.27 to 1.33 V at DC.
- **Two lifts in series overshot.** Gain 0.87 to 0.93, 0.47% of memory at 0.35 V but 1.46% at 1.25 V (ss, copies
  of the step decks).
- **The memory at tt and ff is not park's.** With park an ideal copy of out, 1.25 V reads 1.04% at tt and 1.30% at
  ff on the new sense; the lagging park had hidden part of this before.
- **The charge curve's slope at zero grew at ss.** The model bench at ss (`signoff sim`, eac3f4c) puts the slope
  within 0.3 ns of zero 2.15% above the mean of its sides' slopes at the worst output voltage (1.0215 at 0.35 V),
  against 1.71% on the pump before, while the sides' slopes at 0.8 V stayed within 0.001 of theirs. `make
  charge-curve` on 8993a22, with the fine points and six cycles a point, reads 2.71, 3.80 and 1.66% at tt, ss and ff
  (`doc/charge_curve.md`). The line at 451.584 MHz stays at the model's bound (-46.1 dBc at ss, -43.8 dBc at tt).
  The cause is not yet separated, and the issue's 2% for this slope is missed at ss.

## Gain-boosted cascodes (trial, not landed)

To hold the sinks' and sources' drains still at the ends of the window, a booster amplifier drove the gate of each
output cascode, comparing `sink_dn` with `replica_dn` (PMOS pair) and `source_up` with `replica_up` (NMOS pair), as
folded cascodes with a native follower onto the cascode gate, about 40 uA each. The replica cascodes kept their
diode bias, since the booster already sets the output sink's vds to the replica's at DC. The local loops cross at
22 to 56 MHz (DN) and 45 to 84 MHz (UP) with 63 degrees or more over the corners (AC injection, out 0.27 to
1.33 V), and no faster loop was stable: the cascode drives `sink_dn`'s 1 to 2 pF from its source, with a pole near
100 MHz at ss. The commits are on the local branches wip-boost (a54a204, f91cee7 and af4674f) and wip-boost-room
(5159fd4), on top of the park sense, and may not outlive the session, so the later boosters' sizes are given here.
The DN booster has a 10 uA tail (8/2 um from `ibias`), a PMOS pair of 20/1 um on `sink_dn` and `replica_dn`, fold
sinks of 84/8.4 um at 10 uA, lvt NMOS cascodes of 12/0.5 um on `cascode_gate_dn`, a PMOS mirror of 8/4 um, 40 kohm
and 200 fF of lead on the folded output, and a 10/0.5 um native follower with a 20 uA sink (84/4.2 um) onto the new
gate node of `xmncd`. The UP booster mirrors it with an NMOS pair of 20/1 um, PMOS fold sources of 8/2 um, lvt PMOS
cascodes of 12/0.5 um, an NMOS mirror of 2/4 um, 13 kohm and 150 fF of lead, and a 4/0.9 um native follower. The
boosters' NMOS sources take `gate_dn` through 260 kohm. Figures are from `signoff sim` of `pump_step` and `pump` on
the schematic.

- **An unbuffered booster made the pump worse.** Driving the cascode gate straight from the folded output gave a
  DN slope of 0.962 at 0.35 V and ss (3.81% of dynamic match and 4.38% of memory, copies of the step decks). The
  high-impedance gate followed the cascode drain's step at each switch edge through its overlap. Fix: a native
  follower onto the gate.
- **The fold sinks on `gate_dn` closed a second loop.** `sink_dn` moves `gate_dn` through the sink's gate-drain
  capacitance, and that loop through the fold sinks peaked near 40 MHz, with negative phase margin at ss. Fix: the
  boosters' bias takes `gate_dn` through 260 kohm.
- **The boosters alone left ss short.** The later boosters without the park sense read 1.548, 2.679 and 1.150% at
  tt, ss and ff, and 1.74% of mismatch at tt (1.36% before). The first boosters with the park sense (a54a204) read
  2.19% at ss (DN slope 0.978 at 0.35 V).
- **Room for the cascode costs mismatch.** On the first boosters (a54a204: 4/1 and 2/1 um mirrors, 24 kohm and
  200 fF of lead on the DN side), widening the DN cascode bias diode from 1.1 to 1.5 um and the UP one from 1.5 to
  2 um, with the DN mirror diode narrowed to 39.2 um to keep the current, leaves the sinks less vds and the cascodes
  more. That met the row at every corner (1.391, 1.873 and 1.139%, with 1.33, 1.00 and 1.68% of memory), but the
  boosters' offset then lands on a sink near triode, and `pump_mismatch_3sigma` read 4.79% at tt, with
  `pump_mismatch_mc` over its 3% in 4 of 20 samples (branch wip-boost-room). Mirrors of 4/4 and 2/4 um brought it
  to 2.95%, input pairs of 40/2 um and UP fold sources of 16/4 um as well to 2.11%, and the DN diode back at 1.3 um
  to 1.70%, but the larger pairs cost the boosters' margin (2.46% of dynamic match at ss and 93% of memory at ff).
  On the later boosters (f91cee7: 84/8.4 um fold sinks, 8/4 um mirrors, 40 kohm of lead) with the DN diode at
  1.3 um the row read 2.09% at ss and the mismatch 2.39% at tt (af4674f).
- **Mirror sizes have narrow limits.** A 2/8 um PMOS DN mirror needed about 1.7 V of vsg, collapsed the fold and
  gave 5% of nominal mismatch; 4/4 um left the replica-side booster cascode 14 mV into triode at ss and 125 C; 8/3 um
  gave one mismatch sample at tt and -40 C a spurious DC point (park and `sink_dn` at 0 V). 8/4 um converged in all
  180 mismatch runs over the three corners. A 10/0.5 um native follower on the UP side left the folded output 0.3 V
  under its mirror diode (2.3 mV of offset at ss); 4/0.9 um corrects it.
- **A larger C1 leaves the ends room.** With C1 at 10.2 pF in a separating copy of the filter (outside the
  product, `pump_step` at ss only), the slopes at 0.8 V came to 0.988 of DC, and the row read 1.50% with the later
  boosters at the diode bias as built (1.64% of memory) and 2.01% with the park sense alone (1.98%). The filter was
  not changed: with C1 at a twelfth of C2 instead of a twenty-fourth the loop's pole above its zero moves down by
  half, which would take several degrees off a phase margin that is 52.8 degrees at ff, and no model run of it was
  made.
- **Not fixed.** At ss the slopes sit 1.5% under DC even at 0.8 V, which is the switched node's charge over C1, so
  the window's ends have 0.5% to spend, and every design that gives the cascode that room makes the DC current
  depend on a sink vds that some amplifier's offset sets. Not yet tried: a loop filter with a larger C1, retuned for
  its phase margin, and a booster with less offset at the same speed.

## Supply bench

- **Killed at sign-off's run limit.** The first supply run at tt was stopped after 30 minutes, the bench's
  `minutes`: the shared ring characterisation takes 690 to 775 s of CPU and the ripple run 1110 to 1280 s at
  50 points a ring cycle, and sign-off's ngspice ran about 1.3 times slower than the same deck alone. Fix:
  `minutes = 75`; the cost stays listed as `supply_bench_cost`.
- **A quadratic trend ate the ripple.** Over one ripple period a quadratic term takes 92% of a cosine, so the fit
  with it read the ring part anywhere from 6.4 to 11 ps in 1 us windows of one 2 us run at tt. Fix: the lead is
  long enough (200 ns) for the regulator's start-up tail to have gone, and the ring's edges are fitted against a
  line alone (8.3 to 8.9 ps over the same windows).
- **A looser tolerance read the ring high.** With reltol 3e-3 the ring part read 13.5 ps against 8.4 ps at 1e-3,
  and saved no CPU. The bench keeps 1e-3, which still reads about a quarter low against 1e-4 (recorded in the
  datasheet).

## Pump on the rippled supply

- **The supply bench left the pump off the ripple.** The `supply` bench put the ripple on the bias, regulator,
  ring and buffers alone, on the reasoning that in lock the pump nets almost no charge, so a 1% change of its
  charge at zero phase would move the PFD by 0.4 ps. A closed transistor run of the whole top at ss (`pll_ctrl`
  co-simulated in warm start, extracted ring, 10 mV amplitude on vdd, edges taken against the same run without
  ripple) read a clean 1 MHz swing of 221 ps peak to peak in lock, against the bench's 32 ps. The PFD's reset holds
  both switches on for 1.1 to 1.8 ns every cycle, and what counts is how unequally the UP and DN currents follow
  the ripple in that overlap, not the net charge at DC. Fix: the bench's second run puts the reference buffer, PFD,
  pump, filter and bias on the rippled supply and feeds the net charge a cycle at 1 MHz into the model's loop, and
  the own row `supply_jitter_pump` holds the PFD and pump to 30 ps. It read 197.1 ps at ss for the whole row,
  within 11% of the closed transistor run.
- **The UP source's gate did not follow vdd.** An AC run of the pump with its bias (output at 0.8 V, logic levels
  on vdd) gave, at 1 MHz, 131, 210 and 80 uA/V from the UP source alone at tt, ss and ff against 19 to 22 uA/V
  from the DN sink, and `gate_up` moved 1.11 to 1.23 V per volt of vdd. The replica amplifier's output stage was an
  NMOS common source with a PMOS current-source load, which Miller feedback holds to vss above the amplifier's
  bandwidth, so the UP source's vgs carried the ripple, while the replica loop (crossover 2 to 6 MHz) corrected it
  only in part.
  Fix: the driver became a PMOS on vdd with an NMOS current-source load from the amplifier's own bias, so that its
  output follows the supply as the UP sources' sources do. A 40/2 um driver (first trial) met the bench but put the
  first stage's output at 0.52 V at ss and 125 C, below the NMOS cascode's range (-70 mV of saturation margin in the
  `ota` bench, gain 58.4 dB at ss and -40 C), and the replica bench's operating point at ff and -40 C reached a
  singular matrix on the park gate on its way. 160/2 um (second trial) left 59 mV at ss and -40 C and 160/1 um 66 mV
  at ff and 125 C, from the spread of the driver's vgs over the corners, and 140/1.2 um centres that node at 0.49 to
  0.95 V with 95 mV or more of margin, gain 90.5 dB or more. The UP source alone now moves by 19 to 23 uA/V at 1 MHz,
  as the DN sink does, and both on by 0.8 to 3.2 uA/V; `supply_jitter` reads 21.0, 30.5 and 27.3 ps and
  `supply_jitter_pump` 5.8, 4.2 and 7.3 ps at tt, ss and ff (`signoff sim`). The replica margin rose to 60.4 degrees
  or more, `ota_saturation`'s worst fell from 113.8 to 94.6 mV, `pump_memory` reads 1.42, 1.06 and 1.68% against
  1.41, 0.95 and 1.73% before, and `pump_dynamic_match` 1.89, 2.80 and 1.55% against 1.92, 2.91 and 1.55%.

## Logic flow

- **Ripple-carry adders in the modulator.** The platform's full-adder map made the modulator's 24-bit adds ripple
  chains of 21 ns at the slow corner before placement. Fix: `ADDER_MAP_FILE` left empty, so the stock synthesis
  script keeps its parallel-prefix carry tree.
- **Analog pins timed from the clock port.** With output budgets counted from the `div_clk` port, about 1.1 ns of
  clock tree stood in front of the 2 ns given to `p` and `cp_hold`, and the first run missed by up to 0.88 ns at
  the slow corner. The divider registers p on its own next output edge, so it has a whole period there. Fix: every
  port budget counts from the mean clock arrival at the registers, once the tree is built, and the flow repairs
  after the tree with the constraints read again.
