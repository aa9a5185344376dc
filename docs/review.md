# Pilnoa: the design review's table

One line for each finding of the plan's design review (R1 to R10): the run that shows it handled,
its figure, and its status. Figures are from run A unless the line says otherwise:

- **run A**: `signoff run signoff/pilnoa.toml` on 25 Dec 2026, 00:17 UTC, on the sources of commit
  bd9c6ab (schematic netlists, the five corners; reject at tt with 30 mismatch samples).
- **drift run**: `make drift` on 25 Dec 2026 (100 ms at tt, 1.2 V, 27 C).
- **lv-pair run**: the leak bench's deck at tt, rerun with ota1's pair as sg13_lv_pmos (design notes, 'lv pair, leak bench').

Status: *handled* where the run's rows are met at every corner; *open* where a row misses (it is in
signoff/pending with its figure and reason).

| Finding | Run | Figure | Status |
|---|---|---|---|
| R1 thin-oxide gates leak into the PR nodes | leak bench, every corner (rows leak_vg1, leak_vg2); lv-pair run | hv pairs: VG1 1.9 fA at tt, worst 22.1 fA at ss_cold; VG2 0.38 fA at tt, worst 132 fA at ss_cold. lv pair at tt: 264 pA into VG1. The hv readings are taken 0.4 ms after power-up and carry displacement current of VG's drift (the hv gate has no DC gate current in the model; the settle switch leaks 0.27 fA at tt) | hv pairs in the design: handled. Leak rows: open (the bench has no settled DC reading yet) |
| R2 hv pair under the output common modes at 1.08 V | startup bench at 2 ms, every corner (rows headroom_tail1, headroom_sink1, headroom_tail2) | OTA1 tail VSD worst 0.226 V (fs_cold); OTA1 sink VDS worst 0.186 V (ff_hot); OTA2 tail VSD worst 0.115 V (fs_cold); all at least 0.1 V | handled (OTA2 tail has 15 mV to spare at fs_cold) |
| R3 OTA inputs start far from their level | startup bench, every corner (rows startup_vg1, startup_vg2); drift run | vg1_err worst 12.8 mV (ff_hot), vg2_err worst 17.5 mV (ss_cold), limit 30 mV. Drift run: VG2 - LS2 from -1.6 mV (1 ms) to -3.7 mV (100 ms), -20.9 mV/s over the last 50 ms at full swing | settle: handled. Drift: recorded; over seconds it would reach the 0.1 V that R3 budgets, not yet judged against the input range |
| R4 flicker area, noise gain, quiet sinks | noise bench, breakdown by block at tt; noise row at every corner | at tt 4.02 uVrms: ota1 49.7 %, dcfb1 30.6 %, ota2 18.9 %, dcfb2 0.6 %, capbank 0.2 % of the noise power; noise worst 4.81 uVrms (ff_hot), limit 6 | handled (the stretch goal of 4 uVrms is missed at tt by 0.02 uV) |
| R5 PR noise line | noise row at ff_hot and sf_hot | 4.81 and 4.59 uVrms | handled |
| R6 lower-corner targets and MIM corners | tune rows at every corner | fl_low worst 0.640 Hz (ff_hot; limit at most 1); fl_high 0.381 Hz at ss_cold and 5.80 Hz at fs_cold (limit at least 10), 58.0 Hz at tt | open: VTUNE_HIGH_FC does not reach 10 Hz cold and slow |
| R7 capbank switches on the virtual-ground side | tune bench fl_low at codes 1 to 3, every corner | worst 0.367 Hz (code 1, ff_hot), limit at most 1 | handled |
| R8 cold, slow end: PRs set their node by femtoamperes | leak bench at ss_cold and fs_cold; headroom at every corner | leak VG1 22.1 / 12.1 fA, VG2 132 / 7.9 fA (ss_cold / fs_cold; see R1 for what these readings hold); headroom as R2 | headroom handled; leak open |
| R9 one VCM2 node for CMFB2 and the capbank | loop bench, every code and corner (row pm_ota2_cm) | worst 79.2 deg (tt), limit 55 | handled |
| R10 PRs worst at supply and temperature pairs that no corner holds | tune and noise rows at vdd 1.08 and 1.32 at every corner | noise worst 4.81 uVrms (ff_hot 1.32 V); fl_low worst 0.817 Hz (ff_hot 1.08 V); fl_high 0.222 Hz at ss_cold 1.32 V | noise and fl_low handled; fl_high open (as R6) |
