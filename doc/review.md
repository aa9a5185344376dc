# Pilnoa: the design review's table

One line for each finding of the design reviews (R1 to R10 on the plan, R11 to R18 on the first chain,
R19 to R23 on the revised plan), and for the crossings run: the run that shows it handled, its figure,
and its status. Figures are from run B unless the line says otherwise:

- **run B**: `bash .ci/run` on a clean clone of commit 202f896 with an empty HOME (25 Dec 2026, 06:07 to
  06:21 UTC, 810 s of wall time on 8 cores): `signoff run signoff/pilnoa.toml` (the five corners, the
  supply ends where a row says so, reject over 30 fixed-seed mismatch samples at tt) with stage 1 as
  Magic's capacitance extraction of layout/stage1.py and the other blocks as schematics with their
  estimated wire loads; and `signoff run signoff/stage1.toml`. Its spec/table.md and values.csv are
  the source of the figures below.
- **run C**: `bash .ci/run` on a clean clone of commit 26fce08 (25 Dec 2026, 08:42 to 08:58 UTC, 948 s),
  the whole specification built (the model, logic and flow benches, four planted faults), SIGNOFF
  PASS on both configurations. Every figure of run B that this table quotes came out the same in run C
  (its spec/table.md and values.csv, compared row by row). Run D, a clean clone of 98ac260 (09:13 to
  09:33 UTC, 1,181 s, SIGNOFF PASS on both), gave all 251 values equal to run C's. So did run E, of f8ef60a
  (1,117 s).
- **run A**: `signoff run signoff/pilnoa.toml` of 25 Dec 2026, 00:17 UTC, on bd9c6ab (schematic chain, the
  first review's figures), quoted where a line compares.
- **drift runs**: `make drift CORNER=... VTUNE=...` on 2ecf7ff (25 Dec, 05:56 UTC; the schematics, stage 1
  included: the script runs the schematic netlists), 100 ms at 2 mVpp, 1 kHz, code 1; one 400 ms run.
- **crossings run**: `make crossings` on 202f896 (see 'Crossings' below).
- **lv-pair run**: the leak bench's deck at tt, rerun with ota1's pair as sg13_lv_pmos (design notes,
  'lv pair, leak bench').

Status: *handled* where the run's rows are met at every corner; *open* where a row misses or the
finding's fix is not complete (a missed row is in signoff/pending with its figure and reason).

| Finding | Run | Figure | Status |
|---|---|---|---|
| R1 thin-oxide gates leak into the PR nodes | leak bench, every corner (rows leak_vg1, leak_vg2), a DC reading since R14; lv-pair run | VG1 worst 0.225 fA (fs_cold), VG2 worst 1.51 fA (ff_hot, mostly the PR elements' junctions and the NMOS settle switch); the hv gates carry none. lv pair at tt (run A's chain): 264 pA into VG1 | handled |
| R2 hv pair under the output common modes at 1.08 V | startup bench at 2 ms, every corner (headroom_tail1, headroom_sink1, headroom_tail2) | OTA1 tail VSD worst 0.228 V (fs_cold), OTA1 sink VDS worst 0.186 V (ff_hot), OTA2 tail VSD worst 0.235 V (fs_cold; run A 0.115 V) | handled |
| R3 OTA inputs start far from their level | startup bench, every corner (startup_vg1, startup_vg2); drift runs | vg1_err worst 3.1 mV (ff_hot), vg2_err worst 23.4 mV (ss_cold), limit 30. Drift: see R21 | handled |
| R4 flicker area, noise gain, quiet sinks | noise bench at tt, breakdown by squares (R15); noise row at every corner | 3.75 uVrms at tt; stage 1 95.5 % of the noise power on the extraction (hv PMOS 58.1 %, lv NMOS 34.4 %, lv PMOS 5.3 %, hv NMOS 2.1 % by kind); worst 4.38 uVrms (ff_hot) | handled |
| R5 PR noise line | noise row at ff_hot and sf_hot | worst 4.38 uVrms (ff_hot 1.32 V) | handled |
| R6 lower-corner targets and MIM corners | tune rows at every corner | fl_low worst 0.438 Hz (ff_hot), fl_high worst 18.6 Hz (ss_cold) | handled (see R12, R20) |
| R7 capbank switches on the virtual-ground side | tune bench fl_low at codes 1 to 3, every corner | worst 0.308 Hz (code 1, ff_hot) | handled |
| R8 cold, slow end: PRs set their node by femtoamperes | leak bench at ss_cold and fs_cold; headroom at every corner | leak as R1; headroom as R2 | handled |
| R9 one VCM2 node for CMFB2 and the capbank | loop bench, every code and corner (pm_ota2_cm) | worst 66.9 deg (tt) | handled |
| R10 PRs worst at supply and temperature pairs that no corner holds | tune and noise rows at vdd 1.08 and 1.32 at every corner | noise worst 4.38 uVrms (ff_hot 1.32 V); fl_low worst 0.438 Hz (ff_hot 1.32 V); fl_high worst 18.6 Hz (ss_cold 1.08 V) | handled |
| R11 no wire loads in the schematics | every row at every corner with CW_<net> in bias, stage 2, ota2, capbank, dcfb2 and between the blocks (pilnoa); stage 1 by its extraction (5.9 pF of wiring) | every built row met; the loop rows: pm1_dm 93.3, pm1_cm 57.4, pm2_dm 85.2, pm2_cm 66.9 deg worst | handled |
| R12 VTUNE window short at the cold, slow corners | tune rows and their supply-end rows at every corner | fl_high worst 18.6 Hz (ss_cold 1.08 V; run A 0.38 Hz); fl_low worst 0.438 Hz | handled |
| R13 CMFB1 out of range at ff_hot | startup rows at every corner and supply end (startup_cm1, startup_cm1_vdd_ends); loop | vcm1_err worst 19.8 mV (ff_hot 1.32 V; run A 39.4 mV); pm1_cm worst 57.4 deg (ff_hot), 60.0 at tt | handled |
| R14 the leak rows read displacement current | leak bench, every corner | each path's device alone at the settled chain's voltages in a DC operating point: VG1 0.212 fA at tt (the settle switch's channel; the PR element's junction 0.0001 fA; the 16 gates of the pair's units 0), VG2 0.201 fA at tt (the PR element's junction 0.11 fA, the settle switches 0.09 fA) | handled |
| R15 noise breakdown, PR1's noise | noise bench at tt (breakdown by squares; sum 100.00 %) | PR1's channel noise came from its gate node still charging after the power-on pulse (16 % of the noise power at tt on the schematic); fixed by a fast replica that presets it (design notes, 'PR1's channel noise'): 4.17 to 3.81 uVrms at tt on the schematic, 3.75 uVrms in run B | handled |
| R16 THD uses half its limit at ss_cold | thd row at every corner; the thd bench's largest outputs | THD worst 0.060 % (ss_cold; run A 0.269 %). Largest differential output for 0.5 % / 1 % THD at 50 dB: tt 1.52 / 1.75 Vpp, ss_cold 1.17 / 1.33, fs_cold 1.39 / 1.51, ff_hot 1.67 / 1.87, sf_hot 1.74 / 1.92 Vpp | handled |
| R17 CI time | CI's wall time on a clean clone (run B; run C) | 810 s on 8 cores in run B (run A's chain: 1,403 s); 948 s in run C, with the model bench, the logic and flow benches and three faults in pilnoa.toml; bench CPU time in the README | handled |
| R18 the transient operating point's step | every bench at every corner and supply end (run B), crossings run | the sources ramp inside the transient operating point (benches/supply.inc); every run of run B finished at 0.2 us steps. The step can still decide a run: at ff_hot 0.5 and 1 us steps stopped at the power-on Schmitt trigger's regeneration, which capacitors and itl4 did not cure, and a trigger without hysteresis left VG1 up to 294 mV off (design notes, 'The transient operating point's step') | open |
| R19 loop and leak rows blind to the drawn stage 1 | loop, leak and startup as command benches on the flattened chain (tools/flat_bench.py) | run B's loop, leak and startup rows are on the extraction (probes by net and terminal; a missing point stops the bench) | handled |
| R20 a rail-to-rail window cannot give 10 Hz cold and keep the passband hot | tune bench at every corner and both supply ends, with the 1 kHz gain at VTUNE_HIGH_FC (gain_56_high_fc) | PR2's gates from a replica on LS2 whose current VTUNE steers (ratio 128): fl_high 18.6 to 28.8 Hz, fl_low 0.18 to 0.44 Hz, gain at VTUNE_HIGH_FC 55.50 dB worst (fs_cold) | handled |
| R21 OTA2's tail headroom and VG2's drift | startup bench (headroom_tail2 at 2 ms); drift runs at tt, fs_cold, ss_cold, both VTUNE ends | tail VSD at 2 ms 0.235 V worst (fs_cold), 0.261 V (ss_cold). Drift at VTUNE_HIGH_FC, full swing: VG2 - LS2 +78 mV at 100 ms at fs_cold and ss_cold (+74 mV tt), settling at +87 mV by 400 ms at fs_cold (11 mV/s over its second half), tail VSD then 0.157 V (ss_cold at 100 ms: 0.201 V; tt 0.313 V). At VTUNE_LOW_FC the drift stays within 17 mV and the tail within 2 mV of its 2 ms value | handled at 2 ms; after the drift the tail keeps 0.157 V (saturated, under the 0.2 V aim): recorded |
| R22 CI near 30 minutes with stage 1 extracted | run B; run C | 810 s wall (run C, with the model, logic and flow benches and the last two faults: 948 s); Magic's extraction (237 transistors with the dummies, 226 MIM units, 469 wiring capacitors) is fast enough that no extraction of the project's own was needed; the loop bench's transient operating point cut to 0.3 ms at 0.2 us steps (8 to 10 minutes a corner before, 4 to 5 now) | handled |
| R23 VG1 on the bottom plates | stage 1's LVS (run B, stage1.toml); the extraction; noise row | VG1 on the TopMetal1 plates (stage1.sch, LVS match); VG1P 678.0 fF and VG1N 679.4 fF in all on the extraction (256 fF of it to the pair's tail, the kit's gate-area capacitance), 160 fF to VSS; noise worst 4.38 uVrms | handled |

## Crossings

`make crossings` (crossings/crossings.toml): the startup, ac, tune, leak and loop benches once at the
crossings that the specification's ranges allow but the five corners do not hold, with stage 1
extracted: ss_cold_hv (ss, 0 C, 1.32 V, wcs passives), ff_hot_lv (ff, 70 C, 1.08 V, bcs), ss_cold_bcs (ss,
0 C, 1.08 V, bcs passives against slow transistors), ff_hot_wcs (ff, 70 C, 1.32 V, wcs).

| Crossing | ac: gain56 / fh_min | tune: fl_low / fl_high / gain at VTUNE_HIGH_FC | loop: pm1_dm / pm1_cm / pm2_dm / pm2_cm | startup: vcm1_err / vg2_err / tail2 VSD | leak: VG1 / VG2 | Status |
|---|---|---|---|---|---|---|
| ss_cold_hv | 55.62 dB / 38.96 kHz | 0.274 Hz / 26.8 Hz / 55.50 dB | 94.50 / 64.30 / 85.91 / 66.35 deg | 11.5 mV / 9.3 mV / 0.41 V | 0.217 fA / 0.081 fA | met |
| ff_hot_lv | 55.54 dB / 32.04 kHz | 0.415 Hz / 28.3 Hz / 55.42 dB | 92.73 / 61.54 / 84.82 / 68.37 deg | 3.0 mV / 8.4 mV / 0.38 V | 0.030 fA / 1.19 fA | met |
| ss_cold_bcs | 55.58 dB / 40.62 kHz | 0.185 Hz / 20.8 Hz / 55.49 dB | 93.39 / 71.92 / 85.21 / 70.79 deg | 14.1 mV / 24.7 mV / 0.26 V | 0.226 fA / 0.096 fA | met |
| ff_hot_wcs | 55.58 dB / 30.52 kHz | 0.384 Hz / 22.4 Hz / 55.48 dB | 93.56 / 61.72 / 84.86 / 68.83 deg | 19.8 mV / 8.2 mV / 0.51 V | 0.145 fA / 1.39 fA | met |

Every row of the chain that these benches print is met at all four crossings, and the rows with
supply ends also at 1.08 and 1.32 V there (worst: fl_low 0.451 Hz at ff_hot_lv with 1.32 V, fl_high
18.3 Hz at ss_cold_hv with 1.08 V, vcm1_err 19.8 mV at ff_hot_wcs). Nothing stopped and nothing
was mended for them; run on commit 202f896 (the Makefile's -j 6 aside), 25 Dec 2026 06:27 to 06:36 UTC,
stage 1 extracted. No crossing row was added to signoff/: none failed.
