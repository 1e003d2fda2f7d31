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
