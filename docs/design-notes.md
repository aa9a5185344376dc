# Pilnoa design notes

Each design failure met while building the chain, with its cause and its fix, in the order met.
Figures name the run that made them: `signoff sim signoff/pilnoa.toml BENCH --corner tt` is written
"BENCH at tt". Kit and tool facts that are not the project's own are in the plan's kit notes.

## Input pairs: thick oxide (design review, R1)

The specification names an sg13_lv_pmos input pair for stage 1. Both pairs are sg13_hv_pmos: a
thin-oxide gate on a node that a pseudo-resistor holds with femtoamperes leaks picoamperes.
The one-off check of this with the leak bench on an lv pair is in "lv pair, leak bench" below.

## Bias block (first cut, earlier session)

Recorded from the first cut's report; the working notes of that session were lost with its scratch
folder, so only the outcome is kept here.
- An lv NMOS mirror lacked output resistance: the mirrors became hv NMOS with an lv cascode.
- A zero-current state of the bias was possible: the mirror is driven from IREF only, with no
  self-biased loop.
- Diode stacks for VCM1, VCM2 and VHOLD were slow at ss_cold: capacitors, widths and lengths resized.
- IBP mismatch was large: larger unit devices.
- Open: the power-on pulse re-arms only after its capacitor drains.

## Stage 1 (first cut, earlier session)

The first cut's report lists ten design failures met and fixed; their notes were lost with that
session's scratch folder and are not recoverable in detail. Open items it reported: the first-stage
output common mode is +21 mV off at ff, 70 C, 1.32 V; the NMOS sink has 11 mV of margin there; PORB
is not used in stage 1.

## No DC operating point for the chain

- Seen: `op`, `.ac` and `.noise` on the whole chain failed in ngspice (gmin and source stepping both
  failed), and ngspice fell back to its default transient operating point of 10 us, before the
  power-on pulse ends: stage 2's output sat at 1 mV and the bias mirror was off.
- Cause: the pseudo-resistors and the nodes beside them (VG1, VG2, the PR gate replica, the boost
  follower's source after release) hang on femtoamperes; Newton's method does not find their DC level.
- Fix: every small-signal bench takes its operating point from a power-up transient of 1 ms
  (ngspice's `optran`), the state that the circuit is in after power-up; now 0.4 ms, as the pulse
  ends near 80 us. `reset`
  brings back ngspice's default optran, which gave one run with the pulse still on: optran is given
  before every analysis.

## VG1 left 135 mV above its DC-feedback source

- Seen (power bench's transient, tt): at the power-on pulse's release, VG1 = 0.380 V while LS1 =
  0.245 V, and VG1 then stays there (R1 of 86 TOhm on 24 pF).
- Cause: during start-up the stage-1 output overshoots to 0.8 V; the follower pulls LS1, and through
  the settle switch VG1, up strongly, but its 26 nA sink brings 28 pF back down at 0.9 mV/us only,
  too slow for the 75 us pulse.
- Fix: a boost follower in dcfb1 (10 x the follower at 10 x its current, so the same VGS) drives VG1
  through the settle switch during the pulse only; its sink is switched off at release.
- First try: one 5 um finger against the follower's 0.5 um finger: VG1 - LS1 = -40 mV (the narrow
  finger's threshold differs). Second: ten 0.5 um fingers: +5.4 mV at tt (startup bench, tt:
  vg1_err_mv 5.0).

## Transient stops with 'timestep too small' at the pulse's release

- Seen: the power bench (maximum step 5 us) and the transient operating point stopped with
  'timestep too small' at the power-on pulse's release, at some codes and supply ends only.
- Cause: a picosecond edge from the power-on buffer into the switch gates, beside nodes that carry
  femtoamperes, with ngspice's default abstol of 1 pA.
- Fix: abstol 1e-14 A and chgtol 1e-16 C in signoff/pilnoa.toml (femtoampere nodes need it anyway);
  the power-on buffer's devices are 0.3/20 um, so its edges take about a microsecond; transient
  benches step at most 0.5 us. With abstol alone one run in eight still stopped at tt.
- Then (first signoff run over all corners): the transient operating point stopped again, at tt and
  1.32 V with VTUNE at its high end, within the first 30 us (reproduced by hand; trtol 1 or 3 and
  maxord 2 did not help). With optran's step at 0.1 or 0.05 us instead of 0.2 us it finished, and
  faster (15 s against 22 s).
- Then (second run over all corners, step 0.05 us): it stopped at ff, 70 C with VTUNE at its high
  end. Bracketed by hand: the stop is in the first 5 us, where every source is switched on at once;
  at that corner 0.02 us and 0.1 us finished and 0.05 us did not, so the step only moves the
  failure about. Ramping the sources instead (optran's own ramp) left VG1 250 mV off its source, and
  a PWL ramp on the sources is not seen by the transient operating point (it holds the sources at
  their t = 0 value). The runs are deterministic, so the benches use the step (0.1 us) with which
  every run of the last signoff run finished; the cause, the all-at-once switch-on from the
  simulator's initial junction state, is open (the review table and signoff/pending).

## OTA1 common-mode loop: 53 degrees

- Seen (loop bench, tt): pm1_cm 53.5 deg, crossing at 590 kHz, every code.
- Cause: the CMFB pair (W/L 1/4 in weak inversion) gives the loop too much gain-bandwidth for the
  poles at the tail and folded nodes.
- Tries, each on the loop bench at tt, code 0: a 100 fF or 390 fF capacitor on VCMFB: worse (46 and
  32 deg: VCMFB is not the dominant pole). The tail trim device at W 0.5 um: 78 deg, but the CMFB then
  runs out of range and the stage-1 output common mode sits 100 mV low (startup bench). The CMFB pair
  at 0.3/20: 80 deg, common mode 80 mV low, for the same reason.
- Fix: the CMFB pair at W/L 0.5/8 (moderate inversion): 63 deg at 380 kHz, common mode within
  2.2 mV of 0.4 VDD (startup bench, tt).

## Leak bench: forcing VG

- Seen: a VCVS that holds VG at LS made the power-up transient crawl (more than ten minutes
  without finishing); holding VG through 1 GOhm read 16 pA, the 28 ms settling of that resistor on
  the input capacitance, not leakage.
- Fix: no forcing. tools/probe_netlist.py puts 0 V ammeters in the branches into VG other than the
  pseudo-resistor (the OTA's input pin, the settle switches), and the bench reads them in the
  power-up state.

## lv pair, leak bench (design review, R1: the one-off check)

Run: the leak bench's deck at tt (`signoff sim signoff/pilnoa.toml leak --corner tt`, then its
run.sp again by hand with ngspice, with ota1's XMP1 and XMP2 changed from sg13_hv_pmos to
sg13_lv_pmos, same W/L, in the run folder's copy of the cell netlist; the design is unchanged).
- lv pair: 264 pA into each of VG1P and VG1N (vg1_leak_fa = 2.64e5).
- hv pair, same run otherwise: 14.5 fA, and that figure is not the gate: see the next note.
The lv pair's gate current is four orders of magnitude above what a pseudo-resistor of some 100 TOhm
carries, as R1 said: the pairs stay sg13_hv_pmos.

## Leak bench: what the 14 fA at VG1 is

- Seen (leak bench, tt): 22.6 fA at 1 ms after power-up, 3.3 fA at 3 ms, -14.5 fA at 0.4 ms; the
  settle switch's share is 0.27 fA each time. The hv gate has no gate current in the kit's model.
- Cause: the ammeter at the OTA's input pin also carries the displacement current of the pair's gate
  capacitance while VG1 still drifts (VG1 - LS1 is 5 mV at release; R1 of 86 TOhm moves VG1 at some
  2 mV/s for hours). The bench has no settled DC state to read.
- Status: open. The leak rows stay in signoff/pending until the bench reads a DC figure (a held VG
  needs a forcing network that neither closes a fast loop nor settles for tens of ms).

## OTA2 output stage: the cascodes ran out at 1.08 V (design review, R16)

- Seen (thd at ss_cold, commit 7da7ede): thd_pct 0.269 %. A copy of that run with OTA2's inner nodes
  saved: M5's drain (c5) at 0.33 V and M7's drain (p7) at 0.675 V, while OUTP swung 0.368 to 0.671 V:
  M7C kept 4 mV at the top, M5C 0.05 V at the bottom.
- Cause: the cascode biases (stacked diodes MBC2/MBC3, MBPC2/MBPC3) held M5 at 0.33 V and M7 at 0.4 V,
  twice what a weak-inversion device needs.
- First idea, dropped: no cascode on either side. An lv NMOS at 0.5 uA (op, mos_ss, 0 C, VDS 0.4 V) has
  2.8 MOhm at L 2 um and only 10 MOhm at L 16 um (DIBL; the lv PMOS has 26 to 93 MOhm): gm1 Rout about
  100, 40 dB, too little for the gain rows.
- Fix: PMOS loads uncascoded and long (1.5u/8u in 0.3u fingers); the NMOS side a low-voltage cascode,
  VBC from a self-cascode (MBC2 over MBC3, gate on VBC), so that M5 sits at 0.12 to 0.17 V over the
  corners; M3C holds the diode M3 at the same VDS, so the 1:1 ratio holds. The pair went to W/L 400
  (200u/0.5u) for the tail (next note). thd at ss_cold 0.156 % (commit a7b1a34), tt 0.0090 %.
- What is left at ss_cold is stage 1's: X1P - X1N alone has 0.151 % (H3 116 uV of 77 mV) in the same
  run, and OTA2 now adds about 0.005 %. At 3 mVpp stage 1's output reaches 0.45 V at its top and 0.52 %
  (thd bench's levels, ss_cold), so vout_thd05_vpp at ss_cold (0.89 Vpp) is stage 1's figure; at
  fs_cold, where stage 1 is clean, OTA2 gives 1.37 Vpp at 1.08 V (about 0.2 V from each rail).

## OTA2 tail headroom (design review, R21)

- Seen: tail2_vsd_v 0.115 V at fs_cold (run A).
- Fix: the hv pair at W/L 400 (200u/0.5u, 8 fingers) instead of 40 (40u/1u): VSG about 0.11 V lower at
  0.5 uA (op, mos_ss, 0 C: 0.553 V against 0.662 V), Cgg 0.14 pF against 0.07 pF. tail2_vsd_v 0.236 V
  at fs_cold and 0.258 V at ss_cold (startup, a7b1a34); after 100 ms at full swing 0.241 V (fs_cold)
  and 0.264 V (ss_cold) (make drift, VTUNE low).

## OTA2 CMFB: lv NMOS tails moved the output common mode

- Seen (OTA2 alone, op at each corner, inputs at 0.3 V, 250 nA references): with the new output
  stage, the output CM was 26 mV above VCM at ff_hot; in the thd run its mean sat 42 mV high.
- Cause: the CMFB tails MCT1/MCT2 (lv NMOS from VBN) carried 127 nA instead of 100 nA: their VDS
  (0.43 V) is above the reference diode's (0.28 V), and an lv NMOS gains some 180 %/V there (DIBL).
  The CM error is that excess over the CMFB pair's gm (1.1 uS). Earlier, two geometry slips gave the
  same kind of error: loads of one 4u finger against the 0.8u finger of MPY (-16 mV), and M5 at a lower
  VDS than M3 (+21 mV), fixed by equal fingers and by M3C.
- Fix: hv NMOS tails (MCT1/MCT2 from the diode MCR), fed from VBP through four reference units in
  series (MR1..MR4), so that the CMFB current follows the OTA tail: CM within 1 to 3 mV of VCM at every
  corner (OTA alone); vcm2_err_mv 2.25 mV tt, 3.56 mV ss_cold, 2.00 mV fs_cold, 1.96 mV sf_hot
  (startup, a7b1a34; run A: up to 28.1 mV). VBN is no longer used inside ota2; the port stays so that
  stage2 is not edited while dcfb2 is redesigned.
- signoff then took vcm2_err_mv = 0.76 for a figure in volts ("seems not to be printed in mV"); it is
  printed in mV, so the startup [[bench]] in signoff/pilnoa.toml has as_printed = ["vcm2_err_mv"].

## OTA2 common-mode loop: 50 degrees with long loads

- Seen (loop at tt, commit 9b63a54): pm2_cm 50.1 deg at 264 kHz, code 0.
- Cause: the CMC node carries the gates of both loads; with 4u/8u loads (0.8u fingers) its pole sat
  near 300 kHz, at the crossover.
- Tries (a copy of the loop deck that runs OTA2's two injections at code 0 only; tt unless named):
  CMFB pairs 0.5u/20u: 51.4 deg; 0.5u/40u: 50.9 deg (the pair's source node grows); loads with 0.4u
  fingers: 57.9 deg; loads at L 4u: 68.6 deg but the differential loop gain at 10 Hz fell from 47 to 35;
  loads with 0.3u fingers (1.5u/8u): 61.1 deg (64.8 ss_cold, 62.6 ff_hot), loop gain 55 at 10 Hz.
- Fix: loads and MPX/MPY in 0.3u fingers, then the CMFB pairs at 0.3u/20u (next note): pm2_cm 66.4 deg
  (tt, code 0, same copy), 70.56 deg at ss_cold and 68.36 deg at ff_hot (loop bench, a7b1a34).

## OTA2: the output common mode sagged at the peaks of a large swing

- Seen (thd deck's levels at tt, copy with OUTP and OUTN saved): at 4 mVpp in (1.23 Vpp out) the output
  CM fell from 0.598 V to 0.490 V at each peak, so the low output reached 0.18 V and THD was 0.091 %.
- Cause: the CMFB pairs (0.5u/10u) leave their linear range near +-0.3 V a side and lose their CM gain
  at the peaks; the loads' compression at the top then pulls the CM down.
- Fix: pairs at 0.3u/20u (W/L 1/67, about 1.8x the overdrive): CM sag 65 mV at 4 mVpp, THD 0.036 %;
  at 5 mVpp (1.53 Vpp) both outputs are at their limits anyway (0.51 %).

## Startup bench at ff_hot: 'timestep too small' at the pulse's release (design review, R18)

- Seen (startup at ff_hot, a7b1a34): ngspice stops at 74.57 us with 'timestep too small', node iref:
  the failure that R18 reports for the power bench at ff_hot and 1.32 V, same time and node.
- Bracketed by hand on the run folder's deck: without OTA2's wire loads it finishes; without CW_VCM alone
  or CW_tail alone it finishes; without CW_VBP or without CW_OUTP/CW_OUTN it still stops. A few fF
  anywhere move it, so no value of OTA2's is its cause: it is the start-up's fragility of R18.
- Status: open. The wire loads stay (R11); the fix is R18's, in the start-up of the benches. The deck
  without CW_VCM gives, as an indication only: vcm2_err_mv 1.87, tail2_vsd_v 0.524 at ff_hot.

## VG2's drift under full swing and OTA2's tail after it (design review, R3 and R21)

Runs: `make drift CORNER=... VTUNE=...` (2 mVpp at the 50 dB code, +-160 mV a side, design a7b1a34 with
today's dcfb2; 100 ms unless named). VG2 - LS2 is the common modes' difference, mean over one period.

| corner, VTUNE end | VG2 - LS2 at 1 ms | at 100 ms | at the end | tail VSD at 2 ms | tail VSD at the end |
|---|---|---|---|---|---|
| tt, low | -1.2 mV | -3.5 mV (-21 mV/s) | | 0.389 V | 0.392 V |
| tt, high | -0.3 mV | +28.0 mV (settled by 50 ms) | | 0.386 V | 0.360 V |
| fs_cold, low | +5.9 mV | +4.8 mV (-12 mV/s) | | 0.240 V | 0.241 V |
| fs_cold, high, 500 ms | +6.0 mV | +19.4 mV | +28.1 mV at 500 ms (5 mV/s) | 0.240 V | 0.217 V |
| ss_cold, low | +15.1 mV | +15.9 mV (+6 mV/s) | | 0.265 V | 0.264 V |
| ss_cold, high, 1500 ms | +15.1 mV | +16.7 mV (+14 mV/s) | +21.2 mV at 500 ms, +28.4 mV at 1.5 s (+5 mV/s, slowing) | 0.265 V | 0.251 V |

At the high-corner end the drift settles near +28 mV (tt within 50 ms, fs_cold within some 400 ms), a
quarter of the 0.1 V that R3 budgets; the tail keeps at least 0.217 V. At ss_cold it has not settled in
1.5 s (R2 there is the R12 case, far above the 130 GOhm that R20 aims at), though its rate has fallen
from 14 to about 5 mV/s; the tail moves 1:1 with VG2 (0.013 V for 13 mV), so it keeps 0.2 V until
VG2 - LS2 reaches about +80 mV. At the low-corner end R2 is
so large that the drift is a few mV over 100 ms. These figures are on today's dcfb2 and are to be rerun
after PR2's redesign.

## OTA2's output CM moved the stage-2 lower corner

- Seen (tune at tt, a7b1a34): fl_high_hz 43.3 Hz against 58.0 Hz in run A; fl_low_hz 0.0591 Hz
  (0.0592 in run A).
- Cause: the output common mode now sits within 2 to 3 mV of VDD/2 (11 mV off in run A); LS2 follows
  it, and PR2's channel, referenced to LS2 with its gate from VTUNE, is exponential in that shift.
- Status: for dcfb2's redesign (R20), whose window must hold with the output CM at VDD/2.

## OTA2 swing at 1.08 V: about 0.2 V from each rail, not 0.15 V (design review, R16)

- Seen (thd, a7b1a34): vout_thd05_vpp 1.371 Vpp at fs_cold (1.08 V; +-0.34 V a side), 1.527 at tt,
  1.549 at ff_hot, 1.679 at sf_hot; 0.890 at ss_cold, where stage 1 sets it (note above).
- Cause (copy of the thd deck at fs_cold with both outputs saved): at 4 mVpp the output CM falls from
  0.538 V to 0.470 V at each peak, while the high output is still 0.3 V under VDD; the low output then
  meets the NMOS cascode's limit (0.16 V). The CMFB (100 nA a pair) cannot hold the CM against the
  output stage's imbalance at the peaks.
- Tries, same deck: loads in 0.5u fingers instead of 0.3u: THD at 4 mVpp 0.227 % against 0.219 %, no
  gain; CMFB pairs at 0.15u/40u (wider range, half the gm): 0.369 %, CM sag 90 mV, worse; CMFB pairs
  at 0.3u/20u instead of 0.5u/10u (tt): 0.036 % against 0.091 % at 4 mVpp, kept.
- Status: open. Next step: more CMFB current or a capacitive CM sense that keeps its gain at the peaks.
