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

These runs were made on the drawn ring, extracted, with the other blocks as schematics: `make crossings` in a clean
clone of commit d034899, started at 15:31 UTC on 21 December 2026 with three runs at a time. `runs.tsv` records
the revision of each bench's files as the last commit that touched them (270e301 for osc, band_hold, mux, pump and
ota; a1fcdcb for the model bench). The figures of the osc and band_hold benches are from the extracted ring, those
of the mux, pump and ota benches from the schematic, and the model bench's rows (phase_margin, lock_time,
freeze_edges, loop_bandwidth, spur_stretch) from the loop model, fed by the block characterisation that the same
run made with the extracted ring. The model runs end with a non-zero status because the jitter rows, held at tt,
have no figure at a crossing; every other row printed. The table is the summary that the run wrote.

| Crossing | Row | Figure | Limit | Status |
|---|---|---|---|---|
| ss_m40c_1v71 | tuning_low | 226 MHz | at most 450 MHz | met |
| ss_m40c_1v71 | tuning_high | 1025 MHz | at least 600 MHz | met |
| ss_m40c_1v71 | band_overlap | 27.8% | at least 8 % | met |
| ss_m40c_1v71 | regulator_low | 1.506 V | at least 1.45 V | met |
| ss_m40c_1v71 | regulator_high | 1.514 V | at most 1.55 V | met |
| ss_m40c_1v71 | hold_vctrl_low | 0.7685 V | at least 0.35 V | met |
| ss_m40c_1v71 | hold_vctrl_high | 0.9323 V | at most 1.25 V | met |
| ss_m40c_1v71 | mux_min_phase | 0.784 ns | at least 0.5 ns | met |
| ss_m40c_1v71 | pump_mismatch | 0.01316% (temp=125) | at most 3 % | met |
| ss_m40c_1v71 | pump_mismatch_mc | 1.992% (temp=-40 sample 6) | at most 3 % | met |
| ss_m40c_1v71 | ota_gain | 82.15 dB (temp=125) | at least 60 dB | met |
| ss_m40c_1v71 | spur_stretch | -31.64 dBc | at most -35 dBc | stretch missed |
| ss_m40c_1v71 | loop_bandwidth | 1.212 MHz | at least 0.8 and at most 1.25 MHz | printed, held at tt only |
| ss_m40c_1v71 | phase_margin | 54.42 deg | at least 45 deg | met |
| ss_m40c_1v71 | lock_time | 17.83 us | at most 30 us | met |
| ss_m40c_1v71 | freeze_edges | 4 | at most 4 | met |
| ff_125c_1v71 | tuning_low | 315.9 MHz | at most 450 MHz | met |
| ff_125c_1v71 | tuning_high | 1122 MHz | at least 600 MHz | met |
| ff_125c_1v71 | band_overlap | 17.23% | at least 8 % | met |
| ff_125c_1v71 | regulator_low | 1.512 V | at least 1.45 V | met |
| ff_125c_1v71 | regulator_high | 1.522 V | at most 1.55 V | met |
| ff_125c_1v71 | hold_vctrl_low | 0.6567 V | at least 0.35 V | met |
| ff_125c_1v71 | hold_vctrl_high | 1.095 V | at most 1.25 V | met |
| ff_125c_1v71 | mux_min_phase | 0.799 ns | at least 0.5 ns | met |
| ff_125c_1v71 | pump_mismatch | 0.3409% (temp=125) | at most 3 % | met |
| ff_125c_1v71 | pump_mismatch_mc | 1.834% (temp=-40 sample 6) | at most 3 % | met |
| ff_125c_1v71 | ota_gain | 86.04 dB (temp=125) | at least 60 dB | met |
| ff_125c_1v71 | spur_stretch | -33.3 dBc | at most -35 dBc | stretch missed |
| ff_125c_1v71 | loop_bandwidth | 0.8687 MHz | at least 0.8 and at most 1.25 MHz | printed, held at tt only |
| ff_125c_1v71 | phase_margin | 50.21 deg | at least 45 deg | met |
| ff_125c_1v71 | lock_time | 17.79 us | at most 30 us | met |
| ff_125c_1v71 | freeze_edges | 4 | at most 4 | met |
| ff_m40c_1v89_rc_high | tuning_low | 236 MHz | at most 450 MHz | met |
| ff_m40c_1v89_rc_high | tuning_high | 1238 MHz | at least 600 MHz | met |
| ff_m40c_1v89_rc_high | band_overlap | 35.33% | at least 8 % | met |
| ff_m40c_1v89_rc_high | regulator_low | 1.471 V | at least 1.45 V | met |
| ff_m40c_1v89_rc_high | regulator_high | 1.48 V | at most 1.55 V | met |
| ff_m40c_1v89_rc_high | hold_vctrl_low | 0.6615 V | at least 0.35 V | met |
| ff_m40c_1v89_rc_high | hold_vctrl_high | 0.9332 V | at most 1.25 V | met |
| ff_m40c_1v89_rc_high | mux_min_phase | 0.8137 ns | at least 0.5 ns | met |
| ff_m40c_1v89_rc_high | pump_mismatch | 0.6322% (temp=125) | at most 3 % | met |
| ff_m40c_1v89_rc_high | pump_mismatch_mc | 2.093% (temp=-40 sample 6) | at most 3 % | met |
| ff_m40c_1v89_rc_high | ota_gain | 86.71 dB (temp=125) | at least 60 dB | met |
| ff_m40c_1v89_rc_high | spur_stretch | -28.3 dBc | at most -35 dBc | stretch missed |
| ff_m40c_1v89_rc_high | loop_bandwidth | 1.228 MHz | at least 0.8 and at most 1.25 MHz | printed, held at tt only |
| ff_m40c_1v89_rc_high | phase_margin | 53.84 deg | at least 45 deg | met |
| ff_m40c_1v89_rc_high | lock_time | 17.83 us | at most 30 us | met |
| ff_m40c_1v89_rc_high | freeze_edges | 4 | at most 4 | met |
| ss_125c_1v71_rc_low | tuning_low | 301.8 MHz | at most 450 MHz | met |
| ss_125c_1v71_rc_low | tuning_high | 934 MHz | at least 600 MHz | met |
| ss_125c_1v71_rc_low | band_overlap | 12.57% | at least 8 % | met |
| ss_125c_1v71_rc_low | regulator_low | 1.511 V | at least 1.45 V | met |
| ss_125c_1v71_rc_low | regulator_high | 1.522 V | at most 1.55 V | met |
| ss_125c_1v71_rc_low | hold_vctrl_low | 0.6818 V | at least 0.35 V | met |
| ss_125c_1v71_rc_low | hold_vctrl_high | 1.097 V | at most 1.25 V | met |
| ss_125c_1v71_rc_low | mux_min_phase | 0.78 ns | at least 0.5 ns | met |
| ss_125c_1v71_rc_low | pump_mismatch | 0.01538% (temp=125) | at most 3 % | met |
| ss_125c_1v71_rc_low | pump_mismatch_mc | 1.745% (temp=-40 sample 6) | at most 3 % | met |
| ss_125c_1v71_rc_low | ota_gain | 82.15 dB (temp=125) | at least 60 dB | met |
| ss_125c_1v71_rc_low | spur_stretch | -33.93 dBc | at most -35 dBc | stretch missed |
| ss_125c_1v71_rc_low | loop_bandwidth | 0.7958 MHz | at least 0.8 and at most 1.25 MHz | printed, held at tt only |
| ss_125c_1v71_rc_low | phase_margin | 46.2 deg | at least 45 deg | met |
| ss_125c_1v71_rc_low | lock_time | 17.83 us | at most 30 us | met |
| ss_125c_1v71_rc_low | freeze_edges | 4 | at most 4 | met |

## Misses

No gating row is missed at any crossing. The spur's stretch goal is missed at all four: the model's only line is at
N = 9.03168 (451.584 MHz), 1.584 MHz from the carrier, at -28.3 to -33.9 dBc, the worst at ff_m40c_1v89_rc_high.

Two figures have little margin. freeze_edges meets its limit of 4 exactly at every crossing, as at the sign-off
corners. The phase margin at ss_125c_1v71_rc_low is 46.2 degrees against 45, with the crossover at 0.80 MHz (the
passives' low corner against slow transistors hot); at the sign-off corner ss_125c_1v71 it is 56.2 degrees.

The earlier run of these crossings, on the schematic ring with estimated wire loads before the floor current and
R2 were changed, missed no gating row either.

## CPU time

Single-thread CPU of each run (signoff and its simulators), with three runs sharing the machine beside other work:

| Bench | ss_m40c_1v71 | ff_125c_1v71 | ff_m40c_1v89_rc_high | ss_125c_1v71_rc_low |
|---|---|---|---|---|
| osc | 567 s | 441 s | 475 s | 451 s |
| band_hold | 453 s | 395 s | 395 s | 468 s |
| mux | 305 s | 258 s | 292 s | 274 s |
| pump, with 20 mismatch samples | 67 s | 51 s | 48 s | 64 s |
| ota | 5 s | 5 s | 5 s | 5 s |
| model | 910 s | 739 s | 892 s | 667 s |

The run took 8231 s of CPU and 51 minutes on three cores, beside the other work.
