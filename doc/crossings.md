# Crossings

The three sign-off corners pair slow transistors with heat, low supply and high passives, and fast transistors with
cold, high supply and low passives. The specification's ranges (1.71 to 1.89 V, -40 to 125 C, the kit's process,
resistor and capacitor corners) also allow the four crossings below. Before the sign-off corners count as closed,
the shortest bench of each block runs once at each crossing, outside CI. The vref of each crossing is that of the
locked corner with the same supply.

| Crossing | Process | Supply | Temperature | Resistors and capacitors | vref |
|---|---|---|---|---|---|
| ss_m40c_1v71 | ss | 1.71 V | -40 C | high | 1.212 V |
| ff_125c_1v71 | ff | 1.71 V | 125 C | low | 1.212 V |
| ff_m40c_1v89_rc_high | ff | 1.89 V | -40 C | high | 1.188 V |
| ss_125c_1v71_rc_low | ss | 1.71 V | 125 C | low | 1.212 V |

The crossings live in `benches/crossings.toml`, which includes `signoff/pll.limits.toml` and names the benches
`osc`, `band_hold`, `mux`, `pump`, `ota` and `model` exactly as `signoff/pll.toml` does. It sits outside signoff/
so that CI's `signoff run` does not take it. `benches/crossings.sh` runs every bench at every crossing through
`signoff sim`, three runs at a time, each in its own folder `build/signoff/pll-crossings.BENCH.CROSSING`. It writes
`build/crossings/summary.tsv` (every row's worst figure against its limit) and `build/crossings/runs.tsv` (exit
status, CPU time and revision of each run), and exits non-zero when a row is missed, not printed or lost to an
error. `benches/crossings.sh pump ota` reruns some benches, and `benches/crossings.sh summary` rewrites the summary
from the runs on disk.

Note that the pump and amplifier rows are held at -40 and 125 C at every corner, so at a crossing they see only its
process, supply and passives. The band-hold bench sweeps the temperature itself. The rows that the specification
gives at the typical corner alone (jitter_rms, loop_bandwidth) are printed but not judged, and jitter_rms_ps is
not printed at all because the model bench runs its noise estimates at tt only.

## Results

These runs were made on the schematic ring with estimated wire loads, before the ring was drawn, its floor current
changed and R2 shortened; they have not been repeated on the extracted ring.

Runs: `benches/crossings.sh`, started Mon Dec 21 05:10:56 UTC 2026, for osc and band_hold; `benches/crossings.sh
mux`, started 05:58:30 UTC on the committed mux rework (7ea5f1f); and `benches/crossings.sh pump ota model`, started
06:24 UTC on the committed pump and filter of a111a84 (the model runs on cd9e6ab, whose only change to a111a84 is
the model's code with identical figures). The table below is the summary that the last run wrote. Every figure of
the osc, band_hold, mux, pump and ota benches is from the schematic. The model bench's rows (phase_margin,
lock_time, freeze_edges, loop_bandwidth, spur_stretch) are from the loop model, fed by the block characterisation
that the same run made on the schematic. The model runs end with a non-zero status because the jitter rows, held
at tt, have no figure at a crossing; every other row printed. osc and band_hold read none of the files that changed
between their run and a111a84.

| Crossing | Row | Figure | Limit | Status |
|---|---|---|---|---|
| ss_m40c_1v71 | tuning_low | 244.8 MHz | at most 450 MHz | met |
| ss_m40c_1v71 | tuning_high | 1152 MHz | at least 600 MHz | met |
| ss_m40c_1v71 | band_overlap | 20.26% | at least 8 % | met |
| ss_m40c_1v71 | regulator_low | 1.505 V | at least 1.45 V | met |
| ss_m40c_1v71 | regulator_high | 1.513 V | at most 1.55 V | met |
| ss_m40c_1v71 | hold_vctrl_low | 0.6221 V | at least 0.35 V | met |
| ss_m40c_1v71 | hold_vctrl_high | 1.051 V | at most 1.25 V | met |
| ss_m40c_1v71 | mux_min_phase | 0.784 ns | at least 0.5 ns | met |
| ss_m40c_1v71 | pump_mismatch | 0.01316% (temp=125) | at most 3 % | met |
| ss_m40c_1v71 | pump_mismatch_mc | 1.992% (temp=-40 sample 6) | at most 3 % | met |
| ss_m40c_1v71 | ota_gain | 82.15 dB (temp=125) | at least 60 dB | met |
| ss_m40c_1v71 | jitter_rms | not printed | at most 60 ps | not judged (tt only; the noise estimates run at tt) |
| ss_m40c_1v71 | jitter_rms_stretch | not printed | at most 45 ps | not judged (tt only; the noise estimates run at tt) |
| ss_m40c_1v71 | spur_stretch | -29.62 dBc | at most -35 dBc | stretch missed |
| ss_m40c_1v71 | loop_bandwidth | 1.227 MHz | at least 0.8 and at most 1.25 MHz | typical corner only |
| ss_m40c_1v71 | phase_margin | 54.08 deg | at least 45 deg | met |
| ss_m40c_1v71 | lock_time | 17.83 us | at most 30 us | met |
| ss_m40c_1v71 | freeze_edges | 4 | at most 4 | met |
| ff_125c_1v71 | tuning_low | 297.7 MHz | at most 450 MHz | met |
| ff_125c_1v71 | tuning_high | 1221 MHz | at least 600 MHz | met |
| ff_125c_1v71 | band_overlap | 19.91% | at least 8 % | met |
| ff_125c_1v71 | regulator_low | 1.512 V | at least 1.45 V | met |
| ff_125c_1v71 | regulator_high | 1.521 V | at most 1.55 V | met |
| ff_125c_1v71 | hold_vctrl_low | 0.5373 V | at least 0.35 V | met |
| ff_125c_1v71 | hold_vctrl_high | 1.128 V | at most 1.25 V | met |
| ff_125c_1v71 | mux_min_phase | 0.799 ns | at least 0.5 ns | met |
| ff_125c_1v71 | pump_mismatch | 0.3409% (temp=125) | at most 3 % | met |
| ff_125c_1v71 | pump_mismatch_mc | 1.834% (temp=-40 sample 6) | at most 3 % | met |
| ff_125c_1v71 | ota_gain | 86.04 dB (temp=125) | at least 60 dB | met |
| ff_125c_1v71 | jitter_rms | not printed | at most 60 ps | not judged (tt only; the noise estimates run at tt) |
| ff_125c_1v71 | jitter_rms_stretch | not printed | at most 45 ps | not judged (tt only; the noise estimates run at tt) |
| ff_125c_1v71 | spur_stretch | -31.3 dBc | at most -35 dBc | stretch missed |
| ff_125c_1v71 | loop_bandwidth | 1.084 MHz | at least 0.8 and at most 1.25 MHz | typical corner only |
| ff_125c_1v71 | phase_margin | 54.38 deg | at least 45 deg | met |
| ff_125c_1v71 | lock_time | 17.79 us | at most 30 us | met |
| ff_125c_1v71 | freeze_edges | 4 | at most 4 | met |
| ff_m40c_1v89_rc_high | tuning_low | 278.8 MHz | at most 450 MHz | met |
| ff_m40c_1v89_rc_high | tuning_high | 1414 MHz | at least 600 MHz | met |
| ff_m40c_1v89_rc_high | band_overlap | 21.04% | at least 8 % | met |
| ff_m40c_1v89_rc_high | regulator_low | 1.471 V | at least 1.45 V | met |
| ff_m40c_1v89_rc_high | regulator_high | 1.48 V | at most 1.55 V | met |
| ff_m40c_1v89_rc_high | hold_vctrl_low | 0.4735 V | at least 0.35 V | met |
| ff_m40c_1v89_rc_high | hold_vctrl_high | 1.225 V | at most 1.25 V | met |
| ff_m40c_1v89_rc_high | mux_min_phase | 0.8137 ns | at least 0.5 ns | met |
| ff_m40c_1v89_rc_high | pump_mismatch | 0.6322% (temp=125) | at most 3 % | met |
| ff_m40c_1v89_rc_high | pump_mismatch_mc | 2.093% (temp=-40 sample 6) | at most 3 % | met |
| ff_m40c_1v89_rc_high | ota_gain | 86.71 dB (temp=125) | at least 60 dB | met |
| ff_m40c_1v89_rc_high | jitter_rms | not printed | at most 60 ps | not judged (tt only; the noise estimates run at tt) |
| ff_m40c_1v89_rc_high | jitter_rms_stretch | not printed | at most 45 ps | not judged (tt only; the noise estimates run at tt) |
| ff_m40c_1v89_rc_high | spur_stretch | -28.57 dBc | at most -35 dBc | stretch missed |
| ff_m40c_1v89_rc_high | loop_bandwidth | 1.113 MHz | at least 0.8 and at most 1.25 MHz | typical corner only |
| ff_m40c_1v89_rc_high | phase_margin | 54.73 deg | at least 45 deg | met |
| ff_m40c_1v89_rc_high | lock_time | 17.81 us | at most 30 us | met |
| ff_m40c_1v89_rc_high | freeze_edges | 4 | at most 4 | met |
| ss_125c_1v71_rc_low | tuning_low | 279.4 MHz | at most 450 MHz | met |
| ss_125c_1v71_rc_low | tuning_high | 1015 MHz | at least 600 MHz | met |
| ss_125c_1v71_rc_low | band_overlap | 17.01% | at least 8 % | met |
| ss_125c_1v71_rc_low | regulator_low | 1.509 V | at least 1.45 V | met |
| ss_125c_1v71_rc_low | regulator_high | 1.52 V | at most 1.55 V | met |
| ss_125c_1v71_rc_low | hold_vctrl_low | 0.6139 V | at least 0.35 V | met |
| ss_125c_1v71_rc_low | hold_vctrl_high | 1.141 V | at most 1.25 V | met |
| ss_125c_1v71_rc_low | mux_min_phase | 0.78 ns | at least 0.5 ns | met |
| ss_125c_1v71_rc_low | pump_mismatch | 0.01538% (temp=125) | at most 3 % | met |
| ss_125c_1v71_rc_low | pump_mismatch_mc | 1.745% (temp=-40 sample 6) | at most 3 % | met |
| ss_125c_1v71_rc_low | ota_gain | 82.15 dB (temp=125) | at least 60 dB | met |
| ss_125c_1v71_rc_low | jitter_rms | not printed | at most 60 ps | not judged (tt only; the noise estimates run at tt) |
| ss_125c_1v71_rc_low | jitter_rms_stretch | not printed | at most 45 ps | not judged (tt only; the noise estimates run at tt) |
| ss_125c_1v71_rc_low | spur_stretch | -31.12 dBc | at most -35 dBc | stretch missed |
| ss_125c_1v71_rc_low | loop_bandwidth | 1.038 MHz | at least 0.8 and at most 1.25 MHz | typical corner only |
| ss_125c_1v71_rc_low | phase_margin | 53.7 deg | at least 45 deg | met |
| ss_125c_1v71_rc_low | lock_time | 17.81 us | at most 30 us | met |
| ss_125c_1v71_rc_low | freeze_edges | 4 | at most 4 | met |

## Misses

No gating row is missed at any crossing. The spur's stretch goal is missed at all four, and the first run lost its
mux runs to an error.

- **mux_min_phase, an error at every crossing in the 05:10 run.** The deck was then an uncommitted rework that
  co-simulates the logic through `build/cosim/mux_cosim.so`, which nothing built yet. ngspice reported "d_cosim
  failed to load simulation binary", so signoff voided each run. The 05:58 run on the committed rework read the
  figures above with no reset-check failure, and an earlier run on the old deck (24c44f9, started 04:42 UTC) read
  0.784, 0.799, 0.813 and 0.781 ns.
- **spur_stretch, missed at every crossing (a stretch goal, gating nothing).** At each crossing the model's only
  line is at N = 9.03168 (451.584 MHz), 1.584 MHz from the carrier, at -28.4 to -31.6 dBc. The worst is at
  ff_m40c_1v89_rc_high.

freeze_edges meets its limit of 4 with no margin at every crossing.

## CPU time

Single-thread CPU of each run (signoff and its simulators), with three runs sharing the machine:

| Bench | ss_m40c_1v71 | ff_125c_1v71 | ff_m40c_1v89_rc_high | ss_125c_1v71_rc_low |
|---|---|---|---|---|
| osc | 175 s | 129 s | 154 s | 165 s |
| band_hold | 164 s | 140 s | 155 s | 192 s |
| mux | 172 s | 160 s | 174 s | 142 s |
| pump, with 20 mismatch samples | 40 s | 31 s | 33 s | 43 s |
| ota | 4 s | 4 s | 4 s | 4 s |
| model | 437 s | 310 s | 435 s | 333 s |

The 05:10 run took 3565 s of CPU (613 s of it in the failed mux runs) and 22 minutes on three cores. The mux
rerun took 648 s of CPU and 5 minutes.
