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

## Stage 1 layout: fingers wider than the schematic's

- Seen: the first extraction of layout/stage1.py (LVS matched, 71 devices) gave gain1 of 1.9 to
  5.7 dB on benches/stage1_gain.sp (signoff run signoff/stage1.toml, tt, ss_cold, ff_hot) against
  37.8 dB on the schematic; X1P and X1N sat at 69 mV, cma at 1.06 V: the CMFB cut off. Without the
  wiring capacitors and the junction areas the extracted netlist did the same; the schematic with
  XMSN and XMSP as ng=2 in place of ng=14 did the same too.
- Cause: the sinks were drawn as 28 um fingers (two units of 28/40 a side) where the schematic has
  fourteen 4 um fingers; the kit's models scale with the finger's width, the sinks carried more
  than the folded branches deliver, and the outputs fell below the CMFB's input range (R13).
- Fix: every finger keeps the schematic's W/ng (sinks as 4 um x 40 um units in four interdigitated
  rows, pair fingers of 50 um). Then gain1 = 37.69 dB at tt, 37.65 dB at ss_cold, 37.71 dB at
  ff_hot on the extraction (signoff run signoff/stage1.toml, commit a892640).

## Stage 1 layout: DRC on the first drawing

- Gat.d: the kit's pmos with a width under 0.3 um (XMBPD 0.15 um, XMWP2 0.16 um) draws a wider
  active at the contacts and moves its gate, so gate extensions placed from the nominal pitch
  touched the active. Fix: the script reads each PCell's gate, strip and active positions from
  the drawn cell.
- TM1.b: the dummies' TopMetal1 tabs (to tie the top plate to VSS) left 0.7 um notches against the
  plate. Fix: one rectangle from the tab over the plate.
- LU.a: 50 um pair fingers at the row ends were more than 20 um from an n-well tie. Fix: vertical
  well taps between every two pair units and beside the end dummies.
- M3.d, M4.d: the via stacks of the CMFB's feedforward capacitors (after main's R13 CMFB) left
  lone 0.36 um pads on Metal3 and Metal4, under the 0.144 um2 minimum area. Fix: 0.4 um via pads.

## Stage 1 layout: the layout script stopped but exited 0

- Seen: `sys.exit("error: ...")` inside `klayout -zz -r` ended the script without its message and
  with exit status 0.
- Fix: the script raises RuntimeError, which KLayout prints and ends with status 1.

## Stage 1 layout: wiring capacitance onto VG1 took 0.2 dB of gain

- Seen: after main's CMFB (R13) the extracted stage 1 gave gain1 = 37.51 dB at tt against 37.82 dB
  on the schematic (benches/stage1_gain.sp, signoff run signoff/stage1.toml). Deleting the
  extraction's capacitors one at a time in the tt run's netlist: VG1N to the N-side PR gate node
  (xdcn_prg, 12 fF) took 0.12 dB, and VG1 to its own follower output LS1 (5 to 7 fF a side) most of
  the rest; both act as extra Cf (Cf1 = 300 fF).
- Cause: the VG1 Metal3 tracks ran some 200 um beside the PR nets' tracks in the PR rows' channels
  (XMR8 sat at the inner end of its group, far from its VG spine), and the VG1 Metal4 spines ran over
  the LS1 wells of the PR groups and beside XMRR's 34 um tall row.
- Fix: XMR8 at the outer end of each PR group next to its VG spine, the VG spines outside the LS1
  wells, XMRR in a row of its own (the PR rows are 0.3 um tall), LS1 tracks near the bottom of each
  channel and the dcfb1 P-side spines left of the rows. Then gain1 = 37.74 dB at tt, 37.71 dB at
  ss_cold, 37.73 dB at ff_hot (schematic: 37.82, 37.79, 37.84 dB).
- Left as it is: Magic's kit deck counts every gate's area as poly-to-well capacitance too
  (defaultareacap allpoly active, and allpoly includes the fets): 258 fF from each VG1 to the pair's
  tail on 2400 um2 of gate, 0.11 fF/um2 on top of the model's gate capacitance. It is common-mode
  and moves gain1 by less than 0.001 dB.

## CMFB1's range (design review, R13)

- Seen (startup at ff_hot, run A): the first-stage output common mode 39.4 mV above 0.4 VDD.
- Cause, read from a transient at the five corners (the bench's deck with the devices' currents at
  0.6 ms): the tail trim MTC was not at the end of its range (0.65 uA of 0 to 1.5 uA). The NMOS CMFB
  pairs at 0.4 VDD left their tail MDT no headroom at 1.08 V, 0 C (its drain near 0 V), so the CMFB
  tail current, and with it the trim share at balance, moved from 0.54 to 0.77 uA between ss_cold and
  ff_hot while the share that the corners needed stayed within 0.65 to 0.75 uA.
- First try: a PMOS CMFB pair (W/L 2, weak inversion) acting on trim sinks of 4u/40u in parallel with
  the NMOS sinks: the common mode within 13 mV at every corner, but pm1_cm 1 deg at 418 kHz (loop at
  tt): the long trims' gates put some 3 pF on VCMFB, a pole near the crossing.
- Second try: the PMOS pair (tail from VBP, as the main tail) on NMOS diodes, mirrored into a small
  PMOS diode that drives the tail share MTC (3.5x): common mode within 14 mV, pm1_cm 43 deg at
  680 kHz (loop at tt). Pair at W/L 1/4 (lower gm): 55 deg at 483 kHz; 1.5u/3u: 48.5 deg.
- Fix: the pair at 1u/4u and 100 fF from each output to VCMFB, a lead whose zero sits near
  gm(MD)/(2 pi 2 Cff): pm1_cm 59.3 deg at tt (loop at tt, flattened chain); the common mode within
  19.5 mV at every corner and both supply ends (startup at the five corners, --at vdd=1.08,1.32).

## The transient operating point's step (design review, R18)

- Tried: the sources ramping inside the transient operating point (benches/supply.inc: every source
  follows a node that an RC lifts from 0 to 1; optran holds independent sources at their t = 0
  value). With it, optran at 0.5 us steps still stopped with 'timestep too small' at ff_hot (ac at
  ff_hot, codes 1 to 3; trouble with node iref); by hand at ff_hot, code 0: 0.1, 0.2, 0.5 and 2 us
  finished, 1 us did not.
- Cause, bracketed with a plain transient of the same deck (uic, the same sources): it stops at 75 us
  at 0.5 us steps, as the power-on Schmitt trigger (MS1 to MS6) regenerates; not a property of
  optran. Capacitors of 2 fF on SO, SP and SN did not help; 10 fF moved the failure to other steps;
  itl4 = 100 did not help.
- Tried: the Schmitt trigger without its feedback devices (a plain threshold inverter), and then
  with two more gain stages: every step finished, but VG1 was left 94 to 294 mV off its source
  (startup at the five corners): the pulse that the threshold inverter gives no longer settles VG1.
  Both reverted.
- Status: the ramp stays (no all-at-once start), and the benches step at 0.2 us to 0.3 ms, with
  which every bench finished at every corner and supply end of the runs recorded in the review
  table; the step can still decide a run at the Schmitt trigger's edge. Open in the review table.

## Leak bench: a DC reading (design review, R14)

- The bench read 0 V ammeters in the chain 0.4 ms after power-up, when VG still drifts, so the
  ammeter at the pair's gate carried C dV/dt (22 fA at ss_cold in run A).
- Fix: tools/flat_bench.py leak finds every DC path into VG by net and terminal (the pair's gate, the
  settle switches' channels), reads their terminal voltages in the settled chain, and then runs each
  of those devices alone with its terminals held at those voltages by DC sources: a DC operating
  point, where no capacitor carries current. leak_vg1 0.24 fA (the settle switch; the hv gate has no
  gate current in the model), leak_vg2 0.06 fA at tt (leak at tt).

## PR1's channel noise (design review, R15)

- Seen (noise at tt, breakdown by squares): PR1's eight elements a side took 16% of the noise power,
  dcfb1 16.3%, ota1 75.7%; the sum of squares is the total to 0.01%.
- Cause: during the power-on pulse MPRS pulled the PR gate node PRG to VSS; after release the
  picoampere replica alone charges it (0.025 V at 0.3 ms, 0.083 V at 1.9 ms and still rising, a
  transient of the startup deck at tt). At the benches' operating point PR1 was therefore far more
  conductive than settled, and its channel noise entered as that of a resistor of some 0.4 TOhm at VG1.
  The same bench with its operating point at 2 ms gave 3.84 uVrms, PR1 1.4% (noise at tt, by hand in
  a copy of the project with optran to 2 ms).
- Fix: a fast replica MRF (W/L 1/100 of MRR's, at 100x its current from MQF: the same current
  density, so the same VSG) on a node that settles in microseconds; MPRS ties PRG to it during the
  pulse, so PRG starts near its level. Noise at tt 3.81 uVrms, PR1 0.04% (noise at tt); fl_low at
  ff_hot 0.625 Hz, vg1_err within 10.4 mV at the five corners (tune and startup).

## Stage-2 pseudo-resistor: gates from a replica, elements hv NMOS (design review, R20)

- Seen (run A): with PR2's gates on the VTUNE pin, fl_high 0.38 Hz at ss_cold and 707 Hz at ff_hot.
- Cause: a gate voltage sets the corner, so the corner follows the hv threshold and UT over 3.3 decades.
- First try, on paper from one-device operating points (build/ decks, not kept): PMOS elements with
  their gates on a replica referenced to LS2, as in dcfb1. For 130 GOhm at ss, 0 C, four 0.5u/40u
  elements need VSG = 0.5 V, a gate below VSS (LS2 is 0.25 to 0.5 V). Wider elements lower the VSG,
  but the replica then carries femtoamperes a square and its gate settles in tens of ms.
- Fix: four hv NMOS elements (0.5u/80u, bodies on VSS) with their gate PRG a replica's VGS above LS2
  (200u/1u in 0.5 um fingers, source on LS2), where 0.25 V of headroom is left at 1.08 V. R2 times
  the replica's current is 1.1 to 1.3 V over the five corners at LS2 = 0.2 to 0.5 V with VG2 = LS2
  (one-device deck). VTUNE steers a 25 nA tail from IBP2 against VHOLD; the ends are a count ratio
  (1 unit of 128). The specification's request says "sg13_hv_pmos pseudo-resistors": the datasheet
  must state the NMOS elements with this reason.

## Replica gate charged from below

- Seen (tune at tt, first cut: elements 0.5u/40u, replica 50u/1u, least current 36 pA): fl_low
  0.057 Hz at every code, which is stage 1's corner; PRG at 0.43 V after the bench's 0.4 ms start and
  0.74 V after 2 ms (the bench's deck by hand, node prints after optran).
- Cause: at its least current the replica charges the PR gates (some 0.2 to 0.4 pF) from below at I/C.
- Fix: elements 0.5u/80u and replica 200u/1u (eight times the current for the same R2), and MTP sends
  the whole tail into the replicas while POR is high, so that PRG starts above its level and the
  replica's own diode current brings it down. tt: fl_low 0.35 Hz (tune at tt).

## lv NMOS mirror in triode at picoamperes

- Seen: the converter's first mirror diode (lv NMOS, 14 units of 1u/2u at 0.5 nA) sat at 7.7 mV at
  tt; an lv 0.5u/50u diode at 0.28 nA sits at 28 mV at ff, 70 C (one-device deck). A diode at about
  one UT is in triode, and its saturated copies carry 1.6 to 4 times its current.
- Fix: hv NMOS mirrors (0.17 V at 0.28 nA at ff, 70 C).

## VTUNE ends at the rails: no headroom for the steering pair

- Seen (operating points by hand): with VTUNE_HIGH_FC = VSS the PMOS pair's conducting device has
  its source one VSG (0.2 to 0.4 V) above VSS, below the hv NMOS diode it feeds (0.5 to 0.57 V at ss,
  0 C).
- Fix: the ends as offsets from VDD/2, -0.2 V (highest corner) and +0.3 V (lowest), and a pair device
  of W/L 0.5, so that the tail sits 0.4 V above VTUNE.

## Replica length

- Seen (one-device deck): with the replica at L = 0.5u, R2 times the current spread from 0.17 to
  0.42 V between ss, 0 C and ff, 70 C; at L = 1u, 0.14 to 0.17 V (elements 0.5u/40u).
- Cause: the short device's threshold (halo) differs from the long elements' and moves with corner.
- Fix: L = 1u.

## VG2 off LS2 when the tune bench reads

- Seen (tune, window of 50 on a 13.6 nA tail): fl_high 7.9 Hz at ss_cold 1.08 V (14.2 Hz at 1.32 V),
  fl_low 0.85 Hz at ff_hot 1.08 V (0.48 Hz at 1.32 V). VG2P - LS2N after the bench's 0.4 ms start:
  +16 to +18.5 mV at ss_cold 1.08 V, -16.5 to -18.6 mV at ff_hot 1.08 V, under 5 mV at 1.32 V (the
  bench's deck by hand, node prints after optran of 85, 150 and 400 us).
- Cause: after POR opens the settle switches, nodes that couple into VG2 still move: at ss_cold 1.08 V
  VHOLD rises from 0.494 V at release to 0.534 V at 0.4 ms and reaches VG2 through the seven off Cu2
  units (0.7 of 1.7 pF); at ff_hot 1.08 V stage 1's output moves (R13). R2 (0.05 to 6 TOhm on 1.7 pF)
  cannot take that out within the bench, and a weak-inversion PR's conductance goes as
  exp(-(VG2 - LS2)/UT): a factor of 2 for 17 mV. The same offset is startup_vg2's 17.5 mV at ss_cold.
- Fix here: the window widened for a margin of 2 (tail 25 nA, ratio 128). Open: VHOLD settled before
  POR's release (bias) and stage 1's common mode (R13).
- With the wire loads and the converter in, startup_vg2 at ss_cold reads 20.0 mV (run A: 17.5 mV;
  startup at ss_cold, commit after 'Tune bench: comments'), still under 30 mV; the cause is the same.

## Stage 1 layout: wiring onto VCMFB cost the common-mode loop 11 deg

- Seen: on stage 1's extraction (4f72445) pm1_cm fell from 59 deg (schematic) to 48 deg (loop at
  tt). The extraction had 49.4 fF from the CMFB's sensed diode node cma to its output VCMFB, 18.2 fF
  from VCM1 to VCMFB, and 54 to 56 fF from each dcfb1's PRF to its PRG.
- Cause: the channel tracks were in name order, which put xota1_VCMFB beside xota1_cma (and VCM1
  beside VCMFB) in the CMFB rows' channels, and the Metal4 spines, also in name order at 1.2 um
  pitch, ran VCMFB's beside cma's and PRF's beside PRG's over the whole height of their rows.
- Fix (layout/stage1.py): VCMFB's track right under VSS, so that its other neighbour is a DC bias
  (VBW, IBP1); an empty track between nets kept apart (cma/VCMFB, VCM1/VCMFB, VCM1/cma, PRF/PRG);
  the VCMFB spine between the VSS and VBNC spines, each follower output's spine (LS1N, LS1P) between
  its PRF and PRG spines; CFF1, CFF2 at 11.6 um (200 fF, main's 8df9949). Extracted: cma-VCMFB
  0.37 fF, VCM1-VCMFB 0.25 fF, VCM1-cma 9.3 fF, PRF-PRG 15.1 and 16.3 fF; pm1_cm 59.23 deg, pm1_dm
  94.4 deg (loop at tt on the extraction); gain1 37.73 dB at tt (signoff run signoff/stage1.toml).

## Stage 1 layout: dcfb1's resized fast replica brought PRF - PRG back to 26 fF

- Seen: with main's 193eca7 sizes (XMRR ten 3.4 um fingers, XMRF one, XMQF ten 0.3 x 30 um
  XMQS units) drawn as the devices were placed before (XMQF on the far side of XMQS, XMRF on the
  far side of XMRR from the dcfb1's spines), the extraction had 24.2 and 26.0 fF from each dcfb1's
  PRF to its PRG (15.1 and 16.3 fF in round 3), all else unchanged (signoff run
  signoff/stage1.toml on that first placement, which was not committed).
- Cause: XMQF is some 310 um long now; its PRF track ran along XMQS's PRG track (one empty track
  apart) from XMQF's drains over XMQS to the spines, and in the replica row PRG's track ran over
  XMRF from XMRR to the spines, each along PRF's for the whole way.
- Fix (layout/stage1.py): each XMQF has a row of its own (both in one row would be 700 um wide),
  with XMQS on the side of its dcfb1's spines and XMRF on that side of XMRR, so that the nets cross
  less of each other's device (16.2 and 16.9 fF, commit 301b472); then a shield track between PRF and PRG in every
  channel that has both: the follower output (LS1N, LS1P) in the replica rows, VSS in XMQF's rows
  (not in the switches' row, where VSS shields VG1): 9.6 and 8.8 fF (commit e34e305).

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

## Stage 1 layout: CMRR fell from 84 dB to 57 dB on the extraction

- Seen (reject, tt, 30 samples, stage 1 extracted at e34e305): cmrr_db 56.5 to 57.0 dB in every
  sample against 84 to 86 dB on the schematic: systematic, not mismatch.
- Cause: a common-mode input reaches VG1P and VG1N through the two Cin1 (24 pF each), and a
  difference dC in what else loads the two nodes turns about dC / 24 pF of it into a differential
  input. The extraction had 672.6 fF on VG1N against 638.7 fF on VG1P: in the input pair's channels
  the track order was VG1P, VG1N, fn, fp, tail, so VG1N ran beside fn over some 230 um in each of the
  two rows (38.5 fF) while VG1P had no folded node beside it. X1P likewise sat between VDD and X1N
  (23.3 fF to VDD against 9.0 fF on X1N).
- Fix (layout/stage1.py): in every channel with both VG1 tracks, a second VSS track above them and
  the VSS track below (VSS, VG1P, VG1N, VSS from the top), both running past the two VG1 tracks' ends
  to the VSS spine; in every channel with both X1 tracks, X1P and X1N between two VSS tracks; xdcp's
  pseudo-resistors drawn drain first (the mirror image of xdcn's, so XMR8's VG1 drain is at the outer
  end on both sides); the two VG1 spines the same distance from the centre line, and each VG1 track
  also covering the mirror image of the other's span (the common-centroid pattern puts the two
  pairs' gate pads at different places); in the capacitor array the bottom-plate Metal4 bars under
  the lower border in the lower half and over the upper border in the upper half, CfN out through
  its lower border, so that the array is its own mirror image with P and N swapped (with every bar
  under its row's lower border, INP's lowest bar alone lay beside the dummy row: INP 4 fF more to
  VSS than INN). Extraction at 10f3f65: VG1P 678.0 fF, VG1N 679.4 fF (each 31 fF to its own folded
  node, none to the other's); X1P 129.5 fF, X1N 131.7 fF; INP 479.8 fF, INN 479.4 fF.
- Result: reject at tt, 4 samples: cmrr_db 76.75 to 79.0 dB at 489f03e (VG1 shields only), 75.3 to
  78.0 dB at 28d848d (X1 shields too), 80.9 to 85.9 dB at 40c769a (mirrored spans), 80.5 to 85.2 dB
  at 10f3f65 (mirrored array), against 84 to 86 dB on the schematic; psrr_db 89.6 to 103.1 dB at
  10f3f65. loop at tt: pm1_cm_deg 60.01 at 28d848d and at 40c769a, 59.98 at 10f3f65.
- Tried and dropped: the X1 tracks also covering each other's mirror image (as the VG1 tracks do)
  put 33 fF more on each X1 node, some of it to VDD past the VSS shields' ends, and left them 2.2 fF
  apart the other way.

## The power-on pulse too short at ff, 70 C, 1.08 V on the extracted stage 1

- Seen (tune at ff_hot, --at vdd=1.08, stage 1 extracted, commit 15b0dee): fl_low 1.74 Hz, every
  code near 1.5 Hz, so stage 1's own corner. The same deck by hand, VG1P and LS1N at the operating
  point: VG1P 51 mV above LS1N. A transient of it: POR fell at 67 us, when X1N was still 53 mV from
  its level and VG1 29 mV above the boost follower's output; PR1 then held that offset, and with 51 mV
  across it its conductance is far above the settled one.
- Fix: CP from 1 pF to 1.6 pF (a pulse some 1.6x longer; it still ends well before the startup
  rows' 210 us). Then every tune and startup row met at the five corners and both supply ends
  (startup and tune on the extraction, --at vdd=1.08,1.32).

## The fast replica lost its level at ff, 70 C

- Seen (the same run): PRF, the fast replica's node, at 1.7 mV: MRF (0.34u/2u) could not supply
  MQF's current (30u/30u, meant as 100x MQS's 0.3u/30u) at any VSG, so the preset put PRG near VSS as
  before; fl_low at ff_hot 1.32 V 0.86 Hz.
- Cause: a 0.34u device against MRR's 34u, and a 30u sink against a 0.3u one, differ by more than
  their width ratio (narrow-width effects), and most at ff, 70 C.
- Fix: the replicas matched finger for finger: MRR as ten 3.4u fingers, MRF one such finger, MQF ten
  0.3u fingers of MQS's unit (a ratio of 10). On the extraction's devices edited by hand to these
  sizes, fl_low at ff_hot 1.32 V 0.45 Hz; drawn (layout round 4), 0.452 Hz (tune at ff_hot).

## The stretch rows at typical (one recorded attempt)

- Before: 4.02 uVrms and NEF 5.39 at tt (run A, schematic); 4.17 uVrms, NEF 5.59 after the CMFB1 change
  (noise at tt, schematic).
- Attempt: the PR1 gate preset of 'PR1's channel noise' above, which removes PR1's channel noise at
  the operating point: 3.81 uVrms, NEF 5.11 at tt (noise at tt, schematic); with stage 1 extracted,
  3.75 uVrms and NEF 5.04 (run B of the review table).
- Result: the noise stretch (at most 4 uVrms) met; the NEF stretch (at most 5) missed by 0.04, with
  12.15 uA of total supply current at tt. Not tried further: a lower total current (the bias block's
  0.8 uA and the CMFBs' some 1 uA are the candidates) against the rows' margins.

## The gain decoder through the stock OpenROAD flow

flow/run.sh (the `flow` bench, `make flow`). Figures: `signoff sim signoff/pilnoa.toml flow --corner tt`
at commit a567d39, written "flow at tt".
- Core under 100 um after snapping. Seen (first run, by hand): CORE_AREA 20 20 120 120 snapped to
  (20.16, 22.68) and whole 3.78 um rows, a core of 99.84 by 94.5 um (core area 9,434.88 um2 in
  6_report.json), under the 100 um that the power ring wants; that run still passed. Fix: a 110 um
  core in a 150 um die, so that snapping keeps it over 100 um. A 20 um core in a 40 um die (a
  check of the bench's exit code) stops at PDN-0351 (rings do not fit), and the bench exits 1.
- Chain's decoder typed out with every port inout. Seen: Icarus stopped ("Variable 'g1' cannot be
  driven by a primitive"). Cause: SPICE holds no port directions. Fix: directions from xschem's
  *.PININFO line, read only inside .subckt gain_decoder (pilnoa.spice has one for every subcircuit).
- The kit's Verilog cell models print 'sorry: ifnone with an edge-sensitive path is not supported'
  in Icarus for every specify block. Fix: -gno-specify; the comparison needs only the function.
- A slack read from an empty set. Checked by hand: an SDC without its output delays gives OpenSTA
  slacks of INF, no path timed. Guard: flow/sta.tcl requires a setup and a hold path from every input
  and to every output at each corner, and the bench stops when one is missing or a slack is no number.
- The flow's netlist is 13 cells (8 port buffers from the flow, the rest the six gates less the en2
  buffer, which the flow dropped: en2 comes from g1's input buffer through its output buffer); the
  chain's is the six gates of design/gain_decoder.sch. Equal over the four codes, both the chain's
  gain_decoder.spice and its copy inside pilnoa.spice: chain_mismatches 0 (flow at tt).

## The model bench's first runs

tools/model_bench.py (the `model` bench); figures from `signoff sim signoff/pilnoa.toml model`, stage 1
extracted, commits 726272a to the model bench's ac and tune step.
- Stage 1's lower pole out of the ac range at the cold corners. Seen (model at ss_cold and fs_cold,
  726272a): the fit stopped, 'stage 1's response does not reach both -3 dB points'. Cause: PR1 puts
  stage 1's lower pole at 0.5 mHz at ss_cold and 0.6 mHz at fs_cold (3 mHz at tt, 221 mHz at ff_hot),
  under the deck's first point, 1 mHz. Fix: benches/model_stage1.sp sweeps from 1 uHz. After it,
  model_noise at the five corners: 0.018 % tt, 0.036 % ss_cold, 0.075 % ff_hot, 0.024 % fs_cold,
  0.044 % sf_hot.
- The 2 pF loads of every bench were in benches/electrode.inc, so a block bench of stage 1 with the
  electrode had to load stage 1 with 2 pF, not with the 0.8 pF of Cin2 that the chain gives it. Fix:
  the loads moved to benches/load.inc, included after electrode.inc by every deck (the same netlists);
  the stage-1 block carries 8 Cu2 and 30 fF instead.
- The model's lower corner is the stage-2 block's at 0.3 ms, not the chain's. Seen (model and tune at
  ss_cold, 1.08 V, 0 C): the stage-2 block's lower corner at VTUNE_HIGH_FC is 10.06 Hz, the chain's
  18.63 Hz (at tt 24.9 and 27.7 Hz, 11 % apart). Node prints after the transient operating point (a
  deck of the tune bench and one of the stage-2 block, by hand): VG2 - LS2 is +24.0 mV on both sides
  in the block, +3.9 and +15.3 mV in the chain; PRG 0.7745 V and 0.7816 V. Cause: the offset that
  'VG2 off LS2 when the tune bench reads' describes, set by what couples into VG2 after the
  power-on pulse (VHOLD, and in the block X1 = VCM1 from the bias block, which moves with it), and a
  weak-inversion PR's conductance goes as exp(-(VG2 - LS2)/UT). Longer runs: the chain's corner at
  VTUNE_HIGH_FC is 15.2 Hz after a 3 ms transient operating point and 16.8 Hz after 30 ms, the block's
  10.84 Hz after 30 ms (both at ss_cold): neither has settled (PR2's time constant at that end is some
  16 ms, and the offset decays non-linearly). Status: the model takes its lower pole from the block,
  as the specification asks (parameters from block simulations); its lower corner is stated beside
  the chain's in the datasheet and in doc/model-sweep.md, and no row judges it. The chain's settled
  lower corner (after many of PR2's time constants) is not measured: a tune deck with a 150 ms
  transient operating point at ss_cold (signoff sim, by hand) had not finished after signoff sim's
  30 minutes and was stopped by it.

## Tune converter at eight times its current (design review, R24)

The tail is now XMTT plus 1, 2 and 4 unit legs (MTT1 to MTT3D), so ND, NE, PD, the PMOS legs and the
sinks all carry up to 200 nA at code 3. Operating points after the tune bench's transient operating
point (the bench's deck with node and device prints, by hand through signoff sim, ss_cold and ff_hot at
1.08 V).
- Seen, with the old pair (1u/2u) and ND mirror (2u/2u): at VTUNE_LOW_FC, code 3, ss_cold, TT sat at
  1.005 V, so MTT and the legs had 75 mV against a vdsat of 133 mV and gave 21.3 nA a unit; at
  VTUNE_HIGH_FC MTA kept 18 mV over its vdsat above MND (0.674 V).
- Cause: TT is one VSG above VHOLD at one end and one above VTUNE at the other, and MTA's drain is one
  VGS of MND above VSS: at 1.08 V the two ends share VDD - 0.2 V - VGS(MND), and at eight times the
  current every VGS grows by about 70 mV.
- Fix: MTA and MTB w/l 4, MND, MNO and the ND sinks w/l 8, so that code 3 sits where code 0 sat.
  ss_cold, code 3: MTT 153 mV over a vdsat of 133 mV at VTUNE_LOW_FC, MTA 123 mV over 98 mV at
  VTUNE_HIGH_FC; ff_hot at 1.08 V: MTT 304 mV, MTA 139 mV over 122 mV.
- First try: the ND mirror as 16u/2u. Its gate area (four times 32 um2) discharges through MND after
  SET falls at a rate of some C nUT / t: at VTUNE_LOW_FC, code 0, ss_cold, ND still carried 43 pA at
  0.3 ms (7 pA with 2u/2u), which adds to the least current of 200 pA. 8u/1u halves that area: 14 pA.
- Left as it is: at VTUNE_LOW_FC, code 0, ff_hot, 1.08 V, MND carries only MTA's leak and that
  discharge (36 pA) and sits at 91 mV, under its vdsat of 116 mV, so its copies carry 1.2 times its
  current: 7 pA more in PD and in the sinks, 3 % of the least current.

## Tail leg switches: lv PMOS leaked into the tail

- Seen (same prints, ff_hot at 1.08 V, code 0): each off lv switch (0.5u/0.5u) let 103 pA through its
  leg, 0.72 nA for the seven, 2.9 % of the unit tail.
- Fix: hv PMOS switches of the same size: 3 pA a leg at ff_hot, 1.32 V; under 1 mV across one that is
  on.

## Follower bench: a device's current saved before reset

- Seen (follower at tt): the followers' currents read a constant 27.6 nA from t = 0, with VDD at 0 V.
- Cause: `save @device[ids]` binds to the circuit that `reset` replaces; node voltages are not affected.
- Fix: the deck saves after each reset.

## Release at VTUNE_LOW_FC: VG2 kept above LS2 at the higher codes

- Seen (the tune bench's deck as a 0.3 ms transient with node and device prints, by hand through
  signoff sim at tt, ss_cold and ff_hot, 9e68d0e): 0.3 ms after power-up at VTUNE_LOW_FC, VG2P - LS2N
  is +18.0 mV at code 3 against -1.1 mV at code 0 (tt), +13.9 against +9.7 mV (ss_cold), +21.6 against
  -1.9 mV (ff_hot). Around the release the follower's current falls to 14 nA at code 3 (22 nA at code
  0, tt) and LS2N rises 22 mV above its settled level.
- Cause: SETB rises 1.1 to 2.7 us before SET falls (SET is the bias block's second inverter), so MTP
  ends the preset while the settle switches are still closed. ND and the sinks collapse in about a
  microsecond, while PRG (preset at code 3's 200 nA level) discharges through the replica into LS2.
  That charge lifts LS2, VG2 follows it through the closed switches, and it keeps the level when they
  open. At code 0 the preset current and the discharge rate are eight times smaller.
- Effect: a weak-inversion PR's conductance goes as exp(-(VG2 - LS2)/UT), so at VTUNE_LOW_FC the
  corner of codes 1 to 3 reads below code 0's (tune at tt, fl_low 0.268, 0.189, 0.149, 0.117 Hz). Every
  row is met. At VTUNE_HIGH_FC the converter's current does not change at the release and
  the offset stays small. PRG at code 3 settles within 0.8 mV between 0.2 and 0.3 ms at all three
  corners, faster than at code 0.
- Fix: MTP driven from a later copy of the release (next note), so that the discharge reaches LS2
  while VG2 is isolated.

## Leak bench: settle switches not found after the SET rename

- Seen (leak at the five corners, 9e68d0e and its parent eb48185): 'no settle switch on
  xdut_xstage1_vg1p (a MOS on it gated by POR or PORB)'. leak_vg1 and leak_vg2 not measured.
- Cause: tools/flat_bench.py finds the settle switches by their gate nets xdut_por and xdut_porb, and
  the top cell now names them SET and SETB.
- Fix (821845d): tools/flat_bench.py looks for xdut_set and xdut_setb. Leak at the five corners then
  gave leak_vg1 0.229 fA (ss_cold) and leak_vg2 1.61 fA (ff_hot) at worst (on 9e68d0e with the same
  edit).

## Release at VTUNE_LOW_FC: the preset now ends after the switches open

- Fix for 'Release at VTUNE_LOW_FC: VG2 kept above LS2 at the higher codes': MTP's gate is SETL, a
  third 0.3/20 um hv inverter in stage 2 driven by SET, so the converter's preset ends one slow edge
  after SET falls, with VG2 already isolated.
- Result (tune and startup at tt, this commit): startup_vg2 8.3 mV (13.7 before); fl_low 0.326,
  0.246, 0.212, 0.189 Hz at codes 0 to 3 (0.268, 0.189, 0.149, 0.117 before); fl_high 27.5, 26.0,
  24.7, 22.8 Hz. Code 0's corner rises because VG2 now starts at or under LS2, where the PR conducts
  more; every row is met at tt.

## PR2's divided return: the gate followed LS2 (design review, R31 and R35)

- Seen (thd at tt with vtsel=1, the string's first cut, not committed): 1.21 % THD at VTUNE_HIGH_FC,
  against 1.28 % before the divided return. The elements then ran from RT2 (LS2's difference divided by
  4) to VG2, with their gates PRG still a replica's VGS above LS2.
- Cause: PRG follows LS2 at 1 kHz (the replica's 1/gm, about 1.4 MOhm at 25 nA, into some 30 fF), so
  the gate swung with the whole output while the channel saw a quarter of it: the conductance was
  modulated as before.
- Fix: the replica's source on RT2, and the converter's sinks (MSCD*, MSCE*) take its current back
  out of RT2 instead of LS2, so that PRG follows the end that the elements return to. thd_high_fc at
  tt then 0.059 % (09c5f57).

## PR2's current against LS2 - VG2 (design review, R35)

A DC sweep at tt, 27 C, with 25 nA in the replica (VTUNE_HIGH_FC): the old PR2 (4 x 0.5u/80u from LS2
to VG2, replica source on LS2) and the new (4 x 0.5u/20u from RT2 = VG2 + (LS2 - VG2)/4, replica source
on RT2); a deck by hand of the elements and the replica alone, ideal sources for the nodes.

| LS2 - VG2 | old I | old I / (G0 V) | new I | new I / (G0 V) |
|---|---|---|---|---|
| -125 mV | -0.55 pA | 0.22 | -1.44 pA | 0.59 |
| -62.5 mV | -0.49 pA | 0.39 | -0.92 pA | 0.76 |
| +62.5 mV | +4.93 pA | 3.98 | +1.64 pA | 1.36 |
| +125 mV | +48.2 pA | 19.4 | +4.59 pA | 1.90 |

G0, the small-signal conductance at zero, is 19.9 pS old and 19.4 pS new (50 and 52 GOhm), so the
lower corner stays where it was. The odd part of I / (G0 V) at 125 mV, what the differential output's
third harmonic follows, falls from 9.8 to 1.24. The even part cancels between the two sides.
thd_high_fc over the five corners: 0.058 to 0.064 % (thd at tt, ss_cold, ff_hot, fs_cold, sf_hot with
vtsel=1, 09c5f57), against 1.01 to 1.50 % before.

The string: eight rhigh units of 2 MOhm between LS2N and LS2P, with RT2P three units from LS2N, RT2N
three from LS2P and VL2 at the centre. It passes the common mode whole, so its mismatch converts no
common mode. The followers carry 50 nA (25 nA before), so that the string's current at 2 mVpp in
stays some 0.4 of it. A gate bias for each element from its own source was not taken: each element
would need its own replica current, and with one gate the ratio to the replica, which sets both ends
of the tuning window, stays one count.

## Stage 2's settle path: one level and an output switch (design review, R34 and R36)

- While SET2 is high, VG2P and VG2N are switched to VL2, the string's centre: one level for both, so
  neither the followers' VGS difference nor a loop sets the held state. The lv switch MOSN/MOSP holds
  OUTP and OUTN together while SET3 is high, so OTA2 drives no differential loop. The tune converter's
  preset (MTP, MTQ) ends on SET3B, after VG2's switches open.
- SET2 and SET3 come from six slow hv inverters (0.3u/20u, as the bias core's) in stage 2, driven by
  SET. The settle bench's deck by hand with stage 2's nodes saved (0.5 us steps), SET's fall to SET2's
  fall, SET3B's rise and SET3's fall, before CD1 ('Release under mismatch'): 2.40, 3.16 and 3.51 us at tt; 4.13, 5.41 and 6.03 us at ss_cold;
  1.72, 2.29 and 2.54 us at ff_hot.
- The same runs: while SET is high, OUTP - OUTN is within 2 mV (1.9 mV peak to peak at ss_cold) and
  VG2P - VG2N is 0 but for the artefact's edges. At SET3's fall VG2P - VG2N is -0.16 mV (ss_cold) and
  -0.19 mV (tt). Between SET2's and SET3's falls VL2 and RT2 rise some 25 mV over VG2 (the preset's
  end discharges PRG into RT2) and come back within 20 us, with VG2 already isolated.
- The output switch (lv 4u/0.5u, NMOS and PMOS) at VDD/2: 2.5 kOhm at ss, 0 C, 1.08 V, 1.3 kOhm at tt
  and 1.0 kOhm at ff, 70 C, 1.32 V (one-device deck by hand), so gm2 Ron is some 0.04 with OTA2's
  0.5 uA a side: the differential loop gain through the closed switches stays under -25 dB.
- loop_settle at tt (signoff/settle.toml, merged from main): stage 2's loops through OTA2's input
  gates never reach 0 dB; their peak loop gain is -66.7 to -48.2 dB (dm, codes 0 to 3) and -43.7 to
  -39.9 dB (cm), so each counts as 90 deg (R36's estimate before: about 31 deg at code 0). At
  ss_cold, ff_hot, fs_cold and sf_hot the worst peaks are -41.0, -54.1, -46.3 and -50.3 dB (dm, code
  3) and -39.5, -39.9, -38.3 and -39.9 dB (cm). pm_settle still misses on stage 1's loops (14.8 to
  27.9 deg), which stage 1's settle path takes out.
- At ff_hot (the same deck) stage 1's own settle loop still oscillates on this branch (X1 swings
  some 1 V while SET is high), which stage 2 cannot hold: VG2P - VG2N ripples 80 mV peak to peak
  through Cin2 against the switches, and SET2's fall samples -16 mV of it. OUTP - OUTN stays within
  0.42 mV while SET3 is high. That fault is stage 1's (R29), fixed there.
- settle at tt (the row, 8aa9cfe's design): settle_recovery 0 ms, held offset -308.66 mV (-311.88 mV
  before), the last window's THD 0.050 %.
- R34's run for stage 2 (the same deck by hand at ss_cold, 1 mV in series with xdcp's follower gate):
  VG2P - VG2N at SET3's fall moves by 0.01 uV and OUTP - OUTN by at most 4 uV over the 1.2 ms after
  the release (VTUNE_LOW_FC, where PR2 brings in the follower's offset over seconds): the held state
  does not see the followers' mismatch.

## Follower bench at ss_cold: 'timestep too small' at the pulse's release

- Seen (make follower on 8aa9cfe): ss_cold stops at 138.2 us with 'timestep too small', node iref,
  at the power-on pulse's release; tt, ff_hot, fs_cold and sf_hot finish.
- Cause: R18's start-up fragility ('Startup bench at ff_hot', above): stage 2's release chain adds
  six slow edges near the release, and a few fF anywhere move the stop.
- The run folder's deck by hand with the transient's step at 0.4 us instead of 0.5 us finishes:
  the followers carry 61.5 to 62.2 nA over codes 0 to 3 (SET high and 0.3 ms after), LS2 within
  1.8 mV of code 0's level. The bench is unchanged (make follower, outside CI); R18 stays open.
- make follower at the other corners: 57.5 nA (fs_cold) to 66.4 nA (sf_hot), the least at every
  code and both times at least 57.5 nA; LS2 at codes 1 to 3 within 7.5 mV of code 0's (ff_hot).
- make follower on 00f9ed2 (stage 2's slow release, 'Release under mismatch'): all five corners
  finish, ss_cold included, with the bench unchanged: 57.6 nA (fs_cold, code 2, SET high) to
  66.5 nA (sf_hot), 61.6 to 62.3 nA at ss_cold; LS2 at codes 1 to 3 within 3.7 mV of code 0's
  (sf_hot). The start-up fragility of R18 is not removed by it: a few fF moved the stop before.

## Fast settle: the held sample at ss_cold (design review, R25)

- Seen (settle at ss_cold, be3d7a6): settle_recovery_ms 10, no window recovers. The held offset is
  -307 mV, the output's THD 0.94 % in the first window and 0.75 % in the last, and the window's mean
  common mode 30 to 33 mV under VDD/2 (the peaks 95 to 99 mV under). At tt, fs_cold and sf_hot the
  first window already passes (0.31 %, 0.42 % and 0.10 % THD).
- Cause: a copy of the deck with X1P and X1N saved (ss_cold) gives stage 1's output alone 0.60 % in
  every window. The release leaves X1P - X1N at -78 mV with the 160 mVpp tone on it, so X1P goes
  down to 0.336 V, and stage 1 distorts more than the whole 0.5 % budget. Stage 1 is drawn.
- Neither fix that R25 offers reaches ss_cold. A wider OTA2 swing cannot take away stage 1's 0.60 %.
  A bleed in stage 2 (PR2 or a second switch kept conductive after SET falls) centres the output but
  leaves X1 where it is. A linear time-varying model of that bleed (a first-order high pass whose
  pole decays from 1 kHz with 0.3 ms, tone released at its peak) recovers in 0.95 ms at best and
  leaves 40 mV of offset, with no margin for the corners.
- Status: OTA2 and dcfb2 are unchanged. settle_recovery at ss_cold is listed in signoff/pending.
  A release that also bleeds stage 1's sample, or more output swing in stage 1, needs stage 1's next
  drawing.

## Fast settle: stage 1's settle loop oscillates at ff_hot

- Seen (settle at ff_hot, be3d7a6): settle_recovery_ms 10 with a held offset of +575 mV and 4 % THD.
  A copy of the deck with stage 1's nodes saved shows X1P swinging 0.14 to 0.94 V at 254 kHz for as
  long as SET is high, with VG1P 0.1 to 0.26 V off LS1N. The release then samples the oscillation.
  tt, fs_cold and sf_hot hold the output within 0.25 uV of zero during SETTLE.
- Cause: SET closes a loop inside stage 1 (OTA1, the follower XMFB onto LSB, the switch XMSW onto VG1
  with its 24 pF), and at ff_hot that loop has no phase margin. The same loop runs for the 100 to
  160 us of the power-on pulse in every bench, where no figure is read.
- Status: open, because stage 1 is drawn. settle_recovery at ff_hot is listed in signoff/pending.
  The loop needs its own stability run before stage 1 is drawn again.

## Fast settle: the settle row's common mode and its fault

- The row reads a window's common mode as its mean over the period, and the held offset as the mean
  of the differential output. With the held sample the output's common mode sags at the tone's peaks
  (61 mV at tt, 64 mV at fs_cold, 95 mV at ss_cold, 29 mV at sf_hot in the last window, be3d7a6), as
  'OTA2: the output common mode sagged at the peaks of a large swing' found. The bench prints that
  peak as cm_peak_last_mv. No row judges it.
- Seen (the fault settle_stage2_on_por at tt, on a copy of e30f788): settle_recovery_ms 0 and a
  held offset of -312.26 mV, against 0 and -311.88 mV without the fault. Stage 1 is held while SETTLE
  is high, so X1 carries neither the tone nor the artefact, and stage 2 has nothing to hold. Its
  output sits 3 mV off zero during SETTLE instead of within 0.2 uV, and the artefact's edges move VG2
  by under 30 mV, too little for PR2 or a junction to move its charge.
  At fs_cold and sf_hot (copy of 7781985) it reads 0.23 ms and 0 ms, against 0 and 0 ms.
- Status: the fault is not caught by settle_recovery. It stays planted and is listed in
  signoff/pending.

## Fast settle: the runs outside the row

`make settle` on 4173705 (the figures are in the datasheet, 'Fast settle').
- Release at a zero crossing (2.0 ms): recovered at once (0 to 0.01 ms) at tt, ss_cold, fs_cold and
  sf_hot, with a held offset of -16 to -23 mV and 0.02 to 0.06 % THD in the last window. ff_hot
  misses (10 ms), for the oscillation above.
- VTUNE_HIGH_FC: no corner recovers. The offset at the release is -133 to -162 mV (+588 mV at
  ff_hot) and falls to 1/e of it in 0.40 to 0.75 ms, far faster than the 5.7 ms that R25 estimated.
  The THD of the last window, with the offset gone, is still 0.70 % (sf_hot) to 1.20 % (ss_cold).
  That distortion is not explained yet, and no row reads THD at VTUNE_HIGH_FC.
- SETTLE held low: no corner recovers within 10 ms of the release time. The offset at that time
  is -0.70 to -1.27 V, and at tt the last window still has 1.36 % THD and a common mode 36 mV low.

## The model's SETTLE port

The card fitted at tt (model, e91091f: fl1_set 3.24 MHz, fl2_set 1.07 MHz) in benches/settle.sp, run
by hand with ngspice: while SETTLE is high the output stays within 26 uV of zero but for the artefact's
edges (up to 60 mV for some 20 us, against 1.1 V on the transistors), and the held offset
after the release at the peak is -305.3 mV, against -311.9 mV on the transistors (settle at tt,
be3d7a6). The settle poles lie above the passband, so the block decks read them on the high-pass
asymptote at 10 Hz.

## pilnoa4: Newton iterations on four channels

- Seen: the pilnoa4 startup deck (1 ms) had not finished after signoff sim's 30 minutes at tt. The same
  power-up transient by hand to 0.3 ms (ngspice, rusage): one channel of pilnoa4 with the shared wire
  loads 6,087 Newton iterations for 1,644 time points (13 s); two channels 10,404 for 1,651 (49 s); four
  channels 43,572 for 2,295 (553 s). The single chain's flat startup deck: 5,960 for 1,629.
- Cause: not found. No ringing: after the pulse's release VCM1, VCM2 and the gate lines move by under
  2 uV and the outputs of all four channels are equal to the microvolt; VG1 jitters by 2 uV. Sparse
  1.3 with pivrel = 0.1 changed nothing (10,472 against 10,404 on two channels).
- Fix: KLU in the pilnoa4 decks that run no .noise (ngspice 45 has no .noise under KLU): 16,158
  against 26,479 iterations to 0.22 ms, 131 s against 323 s. The benches keep one transient
  operating point where they can, and the startup deck runs to 0.4 ms, the end of its window.

## VHOLD settled after the power-on pulse (design review, R28)

- Seen (p4_startup at ss_cold, the leg as split from the bias block): SET falls at 171.6 us, when every
  channel's VHOLD is 23.9 mV under its value at 0.4 ms and 30.9 mV under VDD/2; it comes within 2 mV
  at 360.7 us (por_margin -189 us); vg2_4_err 20.4 mV. At tt VHOLD is settled by 100 us.
- Cause: the off capbank plates start VHOLD low, and its stack (W/L = 1, some 1 nA at ss, 0 C) restores
  4 pF and the plates slowly.
- First fix: a preset stack of 16 times the W/L between VDD and VSS through an hv PMOS on SETB at the
  top and an hv NMOS on SET at the bottom. Seen: VHOLD 18.3 mV low at SET's fall (margin -179 us). SETB
  rises before SET falls, so the top switch opens first, and the lower half of the stack pulls VHOLD
  down by some 24 mV while SET falls (1.08 V to 0 in about 8 us).
- Second try: the preset stack's halves met VHOLD through two equal lv NMOS switches on SET. Seen: at
  ss_cold VHOLD within 2 mV from 106 us, but at tt a 20 mV dip as SET fell (vg2_4_err 12.27 mV against
  11.95 mV without the preset): the lower switch's source is its far side, which falls as it opens,
  so it stays on longer than the upper one.
- Fix: the preset stack runs between VDD and VSS through lv switches on SETB (top) and SET (bottom),
  and its midpoint M reaches VHOLD through one wide lv PMOS on SETB (well on VHOLD), which opens at
  SETB of some 0.2 V, before either rail switch, so neither half ever pulls VHOLD alone. At tt the
  release step is 2.3 mV and vg2_4_err 10.65 mV. At ss_cold VHOLD stands 3.5 mV above its 0.4 ms value
  when SET starts to fall: while SET is high, VG2 still drifts and reaches VHOLD through the off
  plates against a preset stack of nanoamperes. The row's band is 5 mV (5 mV on VHOLD is 2 mV
  on VG2, 0.7 of 1.7 pF), chosen after this reading, and stated so.
- The single channel with the preset (startup and tune at the five corners, bc966d7): startup_vg2 at
  most 13.8 mV (ff_hot; 20.0 mV at ss_cold in run C), lower_corner_high at least 26.97 Hz (sf_hot;
  18.6 Hz at ss_cold in run C, 28.25 Hz there now), lower_corner_low at most 0.432 Hz (ff_hot); at tt
  fl_low moved from 0.2669 to 0.2704 Hz, as VG2 now starts nearer LS2.

## pilnoa4 crosstalk reads the numerical floor

- Seen (p4_ac at tt, d5d9aa0): each other channel's output -179.7 dB against its own gain (55.621 dB).
- Cause: the shared nets (VCM1, VCM2, SET, SETB, the gate lines, EN lines) reach the channels only at
  common-mode points, and with matched halves and ideal VDD and VSS a differential input puts nothing
  on them. The paths that would carry crosstalk are not in the bench: mismatch, the resistance of the
  shared supply routes and the substrate.
- Status: the row is met but shows no margin; once the cell is drawn, the extraction's supply routes
  (or mismatch samples on this bench) give it a figure.

## Fast settle: the held offset decayed at code 1 once the least current followed the code

- Seen (settle at tt, 268f2d1, the converter weighted as a whole): settle_recovery_ms 8.93, the held
  offset falling from -300 mV to -197 mV over the record and the windows' THD over 0.5 % from the
  ramp it makes (0 ms with the unweighted converter, the same deck).
- Cause: the held offset puts some 150 mV of DC across each PR2 (LS2 follows the output, VG2 stays),
  and the PR's large-signal current at VTUNE_LOW_FC scales with the replica's least current, which
  the weighted tail doubled at code 1.
- Fix: the code's extra legs feed a second steering pair (MTC, MTD, preset MTQ) whose VTUNE side
  joins MND and whose VHOLD side goes to VSS, so VTUNE_HIGH_FC takes w units and VTUNE_LOW_FC one at
  every code; what enters LS2 still leaves it. settle at tt: 0 ms, held offset -310.7 mV; tune at tt:
  fl_high 28.5, 26.8, 25.2, 22.8 Hz and fl_low 0.342, 0.164, 0.078, 0.036 Hz at codes 0 to 3.

## pilnoa4 noise bench: time-out at ff_hot

- Seen (run G, `bash .ci/run` on a clean clone of b93ea45): noise_4 at ff_hot gave no value, as ngspice
  had not finished after signoff's 30 minutes; SIGNOFF FAIL on signoff/pilnoa4.toml. The noise
  spectrum was written after 15 minutes. The rest of the time went into a second transient
  operating point on four channels and a 50 us transient, run only to read the supply current.
- The same supply current comes out of p4_startup, which reaches the same state with KLU: power a
  channel 12.418, 15.779, 12.358 and 13.910 uW from both benches at ss_cold, sf_hot, fs_cold and tt.
- Fix: p4_noise runs the noise alone and p4_startup prints the power; tools/datasheet_tables.py
  takes the NEF a channel from the two (4.93 at tt in run G, as p4_noise printed it).
- `ngspice`'s `option klu` with `reset` inside the control block did not speed the second
  operating point up (ss_cold: 258 s with it, 263 s without), so the solver stays as the deck's
  .option sets it.

## CI wall time (design review, R27)

- Seen (run G): signoff/pilnoa.toml alone took 59 minutes. Its spec step (2,339 s) ends on the
  settle run at ff_hot (928 s), which starts last, as signoff starts runs in the order of the rows
  and the locked rows come first; its faults step (1,185 s) kept one core busy for most of its
  time, on the settle fault's ff_hot run (1,038 s). pilnoa4's spec then took 2,381 s and stage 1's
  configuration was still to come.
- Fix: `make signoff` runs the three configurations side by side, so the other configurations fill
  the cores that pilnoa's last runs leave idle; `patience = 2` in signoff/pilnoa.toml and
  signoff/pilnoa4.toml, as a run may then take twice its time alone. The tune bench's supply-end
  runs read code 0 alone (tune_codes = 1): no row reads codes 1 to 3 there, and each such run
  takes 38 s instead of some 180 s (tt, 1.08 V: the same fl_low, fl_high and gain as the full run).
- Result (run H, a clean clone of 4173705): 4,592 s, with every value of run G. pilnoa4 ended
  after 2,667 s and stage 1 after 52 s; pilnoa's spec step took 3,395 s, as its runs shared the cores
  with pilnoa4's, and its settle run at ff_hot again started last (at 42 minutes). Its faults step
  then took 1,178 s, 17 minutes of it the settle fault's run at ff_hot, with the other cores idle.
- Left, with three attempts recorded: the 45 minutes are missed (signoff/pending, ci_wall_time).
  The critical path is the two settle runs at ff_hot, which stage 1's settle loop makes slow, and
  the CPU-s are some 22,800 (48 minutes on 8 cores with no core waiting). A configuration of its own
  for the settle row and its fault would start them at once; pilnoa4's Newton iterations and the
  loop bench's sixteen transient operating points a corner are the largest shares left.

## Stage 1's held sample at ss_cold: the NMOS cascode's bias (design review, R30)

- Seen (a hand deck of stage 1 alone, schematic, ss_cold, 2 mVpp at 1 kHz on a 1.03 mV input step
  that holds -80 mV at X1, harmonics 2 to 10 over four whole periods): 0.72 % THD, X1P down to
  0.336 V, as in the settle bench (R25's note).
- Cause: the sinks' drains (fn, fp) sat at 0.255 V at ss_cold, 0.231 V at tt and 0.186 V at ff_hot
  against the sinks' VDS(sat) of 0.143, 0.155 and 0.174 V (PSP's vdss): VBNC stacked MBNH on a diode,
  MBND, whose VGS falls from cold to hot and from slow to fast while VDS(sat) rises. The cascodes
  left triode only above some 0.37 V at ss_cold, and X1P's held offset and tone took it below that.
- First try: MBND as a self-cascode under MBNH (0.3/100, gate on VBNC, in triode), whose drain rises
  with temperature: fn 0.154 V at ss_cold, 0.177 V at tt, 0.217 V at ff_hot.
  It broke startup_cm1_vdd_ends: startup at tt gave vcm1_err_mv 29.95 at 1.32 V, and hand op decks
  46 mV at ss_cold, 1.32 V, and, with 0.3/145, -33 mV at ff_hot, 1.08 V. The first-stage common mode
  follows fn (the sinks' output conductance moves their current, which CMFB1's tail share corrects
  only in part), some -0.3 mV a millivolt, so fn must stay near 0.2 V at every corner: the
  self-cascode rises some 75 mV from ss_cold to ff_hot, the diode falls some 70 mV.
- Fix: both side by side: MBND a diode at half the sink unit's width (2u/40u), MBNE (0.3/200, gate on
  VBNC) in triode beside it. fn 0.19 to 0.23 V at every corner and supply end (hand op decks), 0.22 V
  at ss_cold: the cascodes leave triode some 30 mV lower than before.
- VCM1, not moved: the same deck with VCM1 forced to 0.38, 0.40 and 0.44 VDD gives 0.22, 0.082 and
  0.017 % at -80 mV held (ss_cold): the middle of X1's range at 1.08 V and 0 C lies above 0.4 VDD,
  and 0.4 VDD already meets the aim. Moving it changes startup_cm1's reference (0.4 VDD in
  benches/post_startup.py), the VCM1 stack that the planted fault bias_vcm1_tap patches, and the
  headroom of CMFB1's PMOS tails at ss_cold; left for the bias core's drawing.
- An earlier reading of 0.15 % at every offset and VCM1 was the harmonics' sum taken over four
  periods and one sample: the DC of the held offset leaked into every bin. The bench and the hand
  deck now leave the last sample out.
- Result: stage1_gain (signoff sim signoff/stage1.toml, extracted) thd_held_pct 0.072 % at ss_cold,
  0.012 % at tt, 0.072 % at ff_hot, X1P's least level 0.346 V at ss_cold (the hand deck: 0.082 % at
  -80 mV and 0.23 % at -116 mV, 80 mV and three sigmas of R34's step, either sign); startup at the
  five corners and both supply ends (stage 1 extracted): vcm1_err_mv at most 25.8 (fs_cold, 1.32 V;
  19.5 before), sink1_vds_v at least 0.193 V (ff_hot), tail1_vsd_v at least 0.221 V (fs_cold),
  vg1_err_mv at most 3.5.

## Stage 1's settle path: an output switch and one level for both VG1 (design review, R29, R34)

- Seen: 'Fast settle: stage 1's settle loop oscillates at ff_hot' (X1P 0.14 to 0.94 V at 254 kHz
  while SET is high); by R34, VG1P - VG1N settles to the two boost followers' VGS difference.
- Fix: an output switch across X1P and X1N, MON/MOP, a transmission gate of lv devices 4u/0.5u
  (1.6 kOhm at ss_cold with X1 at 0.42 VDD, 0.4 kOhm at ff_hot: gm1 Ron about 0.13 at worst), and the
  two boost followers' outputs joined (LSB1), so both VG1 settle to one level from the common mode
  of X1 and the differential loop through the followers is gone. The n half is gated by S1 (SETB
  through one slow hv inverter, MIAP/MIAN), the p half by S1B (SET through one, MIBP/MIBN): the p
  half opens one slow edge after SET falls, after the input switches. A transmission gate because
  the lv NMOS alone from one inverter could only take SETB's phase, which falls with SET, and a
  PMOS alone has some 0.43 V of VSG at ss_cold.
- The minimum length, 0.13 um, was tried first: 3.1 kOhm at 4 um and ss_cold (shorter channels have
  the higher threshold here) and, in the layout, the via pads of its source and drain strips 0.11 um
  apart (M1.b, M2.b); 0.5 um has both fixed.
- Phases in a copy of the settle deck with stage 1's nodes saved (build/hand/settle_body.sp,
  schematic, first cut of this section): S1 falls 1.7 us and 1.1 us before SET's 50 % crossing, S1B
  rises 0.6 us and 0.4 us after it, at tt and ff_hot; at ss_cold (final bias) 2.5 us before and
  1.0 us after. While SET is high X1P - X1N stays within
  0.16 mV (tt) and 0.09 mV (ff_hot), with no oscillation; VG1P - VG1N within 0.01 mV but for the
  artefact's edges (up to 48 mV for some microseconds). After the release X1 carries -78 mV of held
  offset under its tone, with 0.009 % (tt) and 0.036 % (ff_hot) THD in the first window.
- R34's run (the same copy of the deck at ss_cold, schematic, final bias, released at 2.25 ms): with
  1 mV in series with xdcp's boost follower's gate, VG1P - VG1N just before the release is 0.0063 mV
  with and without it (LSB1 moves 0.4 mV, both VG1 with it), and X1 after the release carries the
  same -77.5 mV mean and 0.076 % THD in its first window; the output 0.60 % (stage 2's part, below).
- Settle-path loop (loop_settle at tt, signoff sim signoff/settle.toml, stage 1 extracted): stage 1's
  differential loop peaks at -39.3 dB and its common-mode loop at -27.0 dB at every code, so both
  count as 90 deg (21.89 deg at code 0 before); stage 2's 26.49 deg at code 0 is the row's figure.
- Settle row (settle, signoff sim at each corner, stage 1 extracted): tt 0 ms (held offset -308.5 mV,
  last window 0.17 %); ff_hot 4.8 ms (the run took some 6 minutes, 15 before), every window's
  mean common mode within 10 mV and the first windows' THD 0.59 to 0.69 %, falling under 0.5 % at
  4.8 ms; ss_cold 6.45 ms, THD under 0.5 % from 0.5 ms on and the windows' mean common mode -33.0
  to -29.95 mV (the output's, with peaks 100 mV low: 'OTA2: the output common mode sagged'). X1 in
  the copy of the deck at ff_hot and ss_cold carries 0.036 % and 0.076 % THD in its first window:
  both misses are now stage 2's, with the held -300 mV at its output.

- Rows after both changes (signoff sim of signoff/pilnoa.toml, stage 1 extracted): ac at tt gain
  rows met (55.67, 49.75, 43.77, 37.77 dB), upper corner 35.5 kHz; noise at tt 3.76 uVrms (NEF 5.05);
  thd 0.031 % at tt and 0.017 % at ss_cold; leak at tt leak_vg1 0 fA (channel 0.20 fA); loop
  pm1_dm 94.1, 94.7 and 93.2 deg and pm1_cm 61.0, 76.0 and 58.9 deg at tt, ss_cold and ff_hot.; reject at
  tt with 10 of its 30 samples: cmrr at least 80.8 dB, psrr at least 90.4 dB.

## The planted settle fault in stage 1 (design review, R38)

- tests/faults/settle_stage1_out_on_por.patch: the output switch's inverters take the power-on pulse
  (POR, PORB out of the bias core, as settle_stage2_on_por does) in place of SET and SETB, in the
  schematic and the layout (LVS matched on the patched copy). Its build: `make
  build/netlists/pilnoa.spice build/netlists/bias_core.spice build/netlists/stage1.spice
  build/layout/stage1.gds` (pilnoa4 leaves the new ports open).
- Seen on a patched copy at tt: loop_settle's stage-1 differential loop peaks at -5.64 dB at every
  code against -39.3 dB without the fault, which pm_settle counts as 0 deg (ss_cold: -2.16 dB
  against -38.15 dB, 0 deg; ff_hot: -8.44 dB against -41.24 dB, still counted as 90 deg, as the
  switches' lower resistance there lowers the loop's plateau); the settle row stays
  met (0 ms, held offset -313.1 mV against -308.5 mV), as stage 2 releases with stage 1 and holds X1
  where the release leaves it. A copy of the settle deck with the fault (schematic) shows X1P - X1N
  from -1.09 to +0.36 V while SET is high and -238 mV held at X1 after the release, against -77.5 mV.
- Today's loop does not come back: with the followers joined on LSB1, VG1P and VG1N see one level,
  so the follower path no longer closes a differential loop. What stays is OTA1's own feedback
  through Cf1 with the input switches' resistance from both VG1 to LSB1, a band-pass loop gain that
  reaches some -6 dB at tt.
## Loop bench: one operating point a code (design review, R37)

- Seen (loop at tt, 9a083e3): 445 CPU-s, of which some 24 s for each of the sixteen transient
  operating points and 4 s for each ac sweep. Every ngspice analysis sets the circuit up again
  (CKTdoJob: unsetup, setup), so its operating point starts from zero:
  - `alter` of the sources' ac magnitudes with no `reset`: the next `ac` runs the whole optran again.
  - wrnodev's state as `.nodeset`: Newton leaves the nodesets and diverges to NaN (the
    pseudo-resistor nodes), then gmin and source stepping fail and a 1 us optran gives nonsense
    (Tv 0.8 against 366 at 10 Hz).
  - the same state as `.ic` with `tran ... uic`: the transient stops at once; as `.ic` pinned in the
    tran's operating point, the tran holds the state to the microvolt, but the `ac` after it starts
    from zero again (VDD 0 in its operating point).
- Fix: ngspice's sp analysis solves one operating point and then every port's excitation. Each
  break is two ports: a series port from the driver to the load side (z0 1 Ohm) and a shunt port
  from the load side to VSS (z0 1 TOhm). meas.middlebrook_ports solves the voltage and the current
  injection from their admittance matrix, with every other break closed. Twelve ports in one sp
  analysis had not ended a code after four minutes (eight ports: 31 s, four: 14 s), so the loop
  bench runs its differential and its common-mode breaks as two decks, 10 points a decade.
- Check (loop at tt, 325 CPU-s against 445; ss_cold 297 CPU-s, every row met): 14 of the 16 margins within 0.07 deg of the old
  bench's; z0 of 1 mOhm and 1 POhm in place of 1 Ohm and 1 TOhm moved a margin by 3e-6 deg. OTA2's
  differential loop at codes 2 and 3 reads 90.71 and 85.29 deg against 90.48 and 86.21: the old
  voltage injection's Tv rippled from 279 to 352 and back between 0.2 and 0.5 MHz, near the
  crossover. The old deck for code 3 with `.option pivrel=0.1` gives a smooth Tv equal to the sp
  analysis's (260 against 260 at 0.4 MHz) and 85.31 deg: the ripple was the sparse solver's
  pivoting, and pm_ota2_dm's old 86.21 deg was 0.9 deg high.

## Settle-path loops with SETTLE high (design review, R29 and R36)

- The loop_settle bench (signoff/settle.toml, row pm_settle) holds SETTLE at VDD from power-up, so
  SET stays high after the power-on pulse, and breaks each OTA's input gates (every MOS gate on
  VG1P, VG1N, VG2P, VG2N, found by net and terminal) from the rest of their nets: the switch, the
  pseudo-resistor, the capacitors. Differential and common mode, each stage, codes 0 to 3, from the
  state 0.3 ms after power-up.
- Seen (loop_settle at tt, 8f256c2, 224 CPU-s): stage 1's differential loop 21.9 to 24.7 deg at
  0.55 to 0.58 MHz over the codes; stage 2's 26.6, 33.4, 48.6 and 72.2 deg at codes 0 to 3
  (0.19 to 0.24 MHz);
  the common-mode loops never reach 0 dB (peaks -27 dB in stage 1, -43 dB in stage 2). These are
  R29's and R36's loops in today's chain; pm_settle reads 21.89 deg and is listed in signoff/pending
  until the stages' second cut. At 10 points a decade, as the bench now sweeps: every margin within
  0.08 deg of these, 185 CPU-s. The classic double injection (a voltage and a current injection,
  each its own analysis and power-up, `.option pivrel=0.1`) on stage 1's differential loop at code 0
  gives 21.8958 deg against the sp analysis's 21.8958 (T within 8e-6).
- The other corners (signoff sim): pm_settle 14.54 deg at ff_hot (stage 1, code 0, 261 CPU-s), 20.31
  at sf_hot, 22.74 at fs_cold, 25.09 at ss_cold (stage 2, code 0); the three runs 505 CPU-s.

## Reject bench: the sample 0.3 ms after a release (design review, R34)

- The reject bench's run 0 (the differential source) now holds SETTLE with VDD until 0.2 ms, after
  the power-on pulse, and reads the state at 0.5 ms; its operating point gives X1P - X1N and
  OUTP - OUTN 0.3 ms after the release, printed for every sample (x1_rel_mv, out_rel_mv), no row.
  Runs 1 and 2 keep the power-up of before.
- Seen (first try): SETTLE as a pulse source (`alter @vsettle[pulse]`) left the chain's gain at
  5e-7 in every run: optran holds a time-dependent source at its start value, so SET never fell.
  Fix: an RC clock (289 kOhm, 1 nF) and a B-source make the edge, as the supply's ramp does.
- Second try: all three runs released at 0.2 ms and read at 0.5 ms: CMRR within 0.003 dB, PSRR
  1.3 dB higher (sample 1), and 422 CPU-s for three samples against 260.
- Check (reject at tt, samples 1 to 3, against the same samples with the old deck): CMRR 77.811,
  84.758 and 80.785 dB against 77.813, 84.759 and 80.787; PSRR 96.964, 94.886 and 92.365 dB against
  96.954, 94.874 and 92.353; 311 CPU-s for the three samples against 260 (some 17 s a sample).
  X1P - X1N -2.31, -2.54 and 0.10 mV, OUTP - OUTN -22.4, -19.8 and -0.89 mV.
- Cut for CI's time (R37): one operating point a sample, the released one, for all three
  transfers. The three sources and the output are the ports of one sp analysis (source ports 1 Ohm,
  the output port 1 TOhm across OUTP and OUTN, the supply's port between VDD and the chain's pin);
  each transfer is -Y_4_k / Y_4_4, the output open and the other sources shorted. Check (tt sample
  1, the same operating point, plain ac analyses after the sp one): |V(OUTP,OUTN)| 608.1706 against
  608.1689 per volt differential at 1 kHz, 1.731037e-2 against 1.731032e-2 common-mode at 50 Hz,
  3.036400e-3 against 3.036390e-3 from VDD at 1 kHz. Result (reject at tt, 30 samples, 831e60e with
  this deck): cmrr 80.079 to 94.526 dB, psrr 88.671 to 114.89 dB (run J: 80.1 to 94.5 and 88.7 to
  115.3), x1_rel_mv and out_rel_mv over the same range as run J's; 1,371 CPU-s for the 30 samples
  with six of them and two other runs on the 8 cores, against 4,624 CPU-s in run J.
- Seen (first try of that deck): every sample's post found no transfer ('vector y_4_1 is not
  available'). Cause: the deck's `save` line, kept for the R34 readings, also filters the sp
  analysis's Y_i_j vectors out. Fix: no `save` line; the operating point's plot (keepopinfo) still
  gives the R34 readings.

## pilnoa4 crosstalk with its coupling paths (design review, R32)

- The crosstalk bench now has 1 Ohm and 1 nH between the ideal supply and the VDD pin and between
  the VSS pin and ground, drives channel 0 alone in one ac analysis (the channels are copies, so
  channel 0's gain is each channel's reference), and pilnoa4's wire loads gain the route coupling
  of the floorplan: with the columns abutting at 500 um pitch, a channel's output route and its right
  neighbour's input route can run 100 um side by side 20 um apart, 3 um over the substrate: two 1 um
  wires, pi eps ln(1 + 4h^2/s^2) / ln(4h/w)^2 = 1.6 aF/um, 0.16 fF (CX01, CX12, CX23, OUTNk to
  INPk+1). A row of its own, crosstalk_mismatch, reads 5 mismatch samples at tt.
- Seen (p4_ac at tt, nominal and 5 samples, 1,186 CPU-s for the six runs): channel 1 -86.31 dB
  (-86.40 to -86.17 with mismatch), channel 2 -175.2 dB (-172.7 to -161.1), channel 3 -181.1 dB
  (-185.0 to -169.2). The route coupling carries channel 1's figure; the supply, ground and
  mismatch paths stay some 75 dB under it. The coupling that would reach -60 dB, scaled from
  CX01: 3.31 fF (3.26 to 3.34 fF with mismatch), the bound for the floorplan. At ff_hot (340 CPU-s):
  -86.31 dB, bound 3.31 fF.

## OTA2: the held sample's swing at ss_cold, a capacitive CM path (the settle row at ss_cold)

- Seen (settle at ss_cold on int, stage 1 and stage 2 second cuts): settle_recovery 10 ms, held
  offset -303 mV, every window 0.437 % THD and a mean CM 32.4 mV under VDD/2; OUTP 0.138 to 0.538 V,
  OUTN 0.535 to 0.744 V. A hand deck of OTA2 alone (gain 4, 2 pF in, 0.5 pF feedback, 2.5 pF loads,
  ss_cold, 1.08 V; -80 mV step then 160 mVpp at 1 kHz at the input) gives the same: OUTP 0.116 to
  0.535 V, OUTN 0.535 to 0.747 V, mean CM -39.1 mV, at the peak -108.5 mV, 0.605 % THD.
- Cause: the CMFB pairs MC1..MC4. At ss_cold their tail node sits 0.147 V above VSS with VCM at
  0.54 V, so their overdrive is some 0.09 V and each pair saturates beyond about +-0.13 V a side. At
  the peaks both pairs are saturated and the CM loop has no gain. The same deck with an ideal
  average ((OUTP + OUTN)/2 on MC1 and MC3) holds the CM within 0.6 mV of its mean (-4.8 mV) with
  OUTP 0.217 to 0.535 V, OUTN 0.535 to 0.852 V and 0.145 % THD: the output stage has the swing.
- Tried, not kept:
  - Wider, shorter loads (M7/M8 3u/4u, MPY and MPX 0.6u/4u) and longer pairs (0.3u/40u): mean
    CM -37.4 mV, 0.52 % THD. The pairs' range is set by the room under VCM, not by their size.
  - Capacitors onto a sense node CMS with a pseudo-resistor from each output: the lv sense gate
    draws 1.9 pA (0.3u/20u, ss_cold) against some 6e14 Ohm of the back-to-back hv PMOS pseudo-
    resistor at 0.1 V, so CMS sat at 0.23 V with the outputs at 1.0 V. Anti-parallel lv PMOS
    diodes in its place run from 2.4e11 Ohm at ss_cold to 4e7 Ohm at ff_hot.
  - An hv sense pair on CMS at VCM: hv NMOS VGS at 50 nA is 0.55 to 0.57 V at ss_cold even at
    20u/1u, so it does not conduct with its gate at 0.54 V.
- Fix: a second, capacitive CM path beside the dc pairs. CSP and CSN (200 fF each) average the
  outputs onto CMS; CRC (400 fF) copies VCM onto CMR; CSU and CRU (400 fF) tie both to VDD, so that
  both sit near (VDD/2 + VDD)/2 and an hv pair (MA1/MA2, 10u/0.5u, 100 nA, no gate current)
  conducts there. Their charge is set at power-up; back-to-back hv PMOS pseudo-resistors tie CMS and
  CMR to VRR (a replica of MA1 on a diode) for the dc operating point only, and move them together.
  MA1 drains into X, MA2 into CMC, as MC1 and MC2; the dc pairs' tails go to 50 nA each, so CMC
  still carries 100 nA at balance. The dc pairs keep the mean CM at VCM; the capacitive pair holds
  it at the peaks.
- Hazard: a dc operating point at full supply leaves CMS and CMR where leakage puts them (0.315 V at
  ss_cold), with MA1/MA2 off. Every bench of the chain starts from a supply ramp (optran or a PWL from
  0), where the capacitors set them.
- Result, hand deck from a supply ramp, real pseudo-resistors: mean CM -6.1 mV (peak -8.9 mV), OUTP
  0.214 to 0.536 V, OUTN 0.536 to 0.849 V, 0.134 % THD at ss_cold; -4.5 mV and 0.057 % at tt;
  -3.9 mV and 0.037 % at ff_hot (1.32 V, 70 C).
- Result (signoff sim on the schematic, int's stage 1 and stage 2 second cuts): settle_recovery 0 ms
  at every corner; held offset and last window's THD, mean and peak CM: ss_cold -302.67 mV, 0.219 %,
  -4.4 mV, 6.6 mV; tt -305.88 mV, 0.096 %, -2.6 mV, 3.8 mV; ff_hot -306.28 mV, 0.107 %, -1.9 mV,
  2.8 mV; fs_cold -303.81 mV, 0.192 %, -2.6 mV, 4.0 mV; sf_hot -306.2 mV, 0.086 %, -2.0 mV, 3.0 mV.
  Loop: pm_ota2_cm 66.0, 68.82 and 66.98 deg, pm_ota2_dm 85.94, 85.17 and 85.24 deg at tt, ss_cold
  and ff_hot (worst code), every OTA1 row met. thd 0.0306 % and thd_high_fc 0.061 % at tt, 0.016 %
  and 0.059 % at ss_cold; the gain rows and upper corner (33.49 kHz) at tt; startup at tt and ff_hot
  (startup_vg2 5.8 and 6.4 mV, headroom_tail2 0.386 and 0.518 V, startup_cm2 1.7 and 1.3 mV); noise
  3.77 uVrms at tt (nef_stretch 5.09, 12.39 uA); power 14.72 uW at tt. The new path costs some
  60 nA (MAT 100 nA and MRP's 60 nA, the dc tails 100 nA less).
  Further: reject at tt (30 samples) cmrr at least 80.08 dB, psrr at least 88.72 dB; ac at ss_cold
  every gain row and upper corner 35.28 kHz; startup at ss_cold startup_vg2 8.0 mV, headroom_tail2
  0.274 V, startup_cm2 2.8 mV; noise 4.38 uVrms at ff_hot; loop_settle at tt pm_settle 90 deg
  (stage 2's loops peak at -68.6 dB dm and -44.7 dB cm at code 0).

## Release under mismatch: stage 2 opened before stage 1's step had settled (design review, R34)

- Seen (reject over its 30 samples at tt, run J): 0.3 ms after a release at code 0, X1P - X1N has a
  mean of -4.6 mV and a sigma of 19.8 mV (-36.8 to +31.9 mV), OUTP - OUTN a mean of -11.1 mV and a
  sigma of 76.7 mV (-171.7 to +125.3 mV). Before the second cut (samples 1 to 3, the old deck on
  9a083e3's chain): X1 -2.31, -2.54 and 0.10 mV, the output -22.4, -19.8 and -0.89 mV; run J's same
  samples: X1 30.3, -12.2 and -14.2 mV, the output 85.8, -78.7 and -60.6 mV.
- Cause: with both VG1 held at one level, X1 steps at the release to some 82 times OTA1's offset,
  as R34 expects (about 12 mV sigma by hand, 19.8 mV here). Stage 2 is meant to absorb that step,
  but its input switches open two slow inverter pairs after SET (1.7 to 4.1 us, 'Stage 2's settle
  path'), while stage 1 settles to its step with its closed-loop time constant of some 3 us: over
  the 30 samples the output follows X1 with a slope of 3.6 (correlation 0.94) against stage 2's gain
  of 8 at code 0, so stage 2 takes in some 45 % of stage 1's step. The rest of the output, 27 mV
  sigma, is stage 2's own.
- No row reads it (R34's readings are printed only); the settle row, nominal, is met at every corner.
  At code 1, where the settle row runs, the part that stage 2 passes is half as large.
- Fix: stage 2's input switches open some 20 us after SET, several of stage 1's time constants
  after its output switch. The chain's first inverter has a long pull-up (MC1P 0.3u/100u, against
  0.3u/20u) and a MIM capacitor on its output (CD1, 14 x 14 um, 294 fF): SET1B's rise, and so SET2's
  fall, is slow, while SET's rise still closes VG2's switches within some 4 us (MC1N as before). The
  tune converter's preset still ends on SET3B, after SET2. Sized on a deck of the six inverters
  alone (SET's fall to SET2's fall; 3, 13 and 13 fF of wire and gate load): 1.78 us at tt with no
  capacitor; 8.4 us with 600 fF alone (20 x 20 um; 18.3 us at ss_cold, 5.0 us at ff_hot); 20.0 us
  at tt, 43.4 us at ss_cold and 12.0 us at ff_hot with 294 fF and the 100 um pull-up.
- Release order on the chain (a copy of the settle deck's run folder with SET, S1, S1B, SET2, SET3,
  X1 and the output saved, 0.5 us steps, build/hand/rel_*; times from SET's 50 % fall): ss_cold S1
  -3.56 us, S1B +3.47 us, SET2 +45.82 us, SET3 +47.73 us; ff_hot -1.39, +1.28, +12.79 and +13.60 us.
  Stage 1's input switches (SET), its output switch (S1, then S1B), stage 2's input switches (SET2),
  its output switch (SET3): in that order at both corners.
- Result (signoff sim on the change: reject, startup, leak and loop_settle at tt, settle at tt,
  ss_cold and ff_hot): reject's 30 samples 0.3 ms after a release, OUTP - OUTN 27.8 mV sigma (-43.3
  to +61.6 mV) against 78.0 mV sigma (-171.8 to +125.3 mV) in the same print on c42029a, X1P - X1N
  22.0 mV sigma (20.1 there): the output keeps stage 2's own offset, as R34 asks. cmrr 80.087 to
  94.507 dB, psrr 89.773 to 114.18 dB. settle_recovery 0 ms at tt and ff_hot, 0.04 ms at ss_cold
  (0 ms before: the output is held some 48 us after SET there); pm_settle 90 deg at tt; startup,
  leak and headroom rows met at tt.
- The price (make settle on 00f9ed2, the five corners): stage 2 now takes its sample when SET2 falls,
  13 to 46 us after SET, so a release at the tone's zero crossing holds the tone's change over that
  delay through stage 1: -31.6 to -116.2 mV held (ss_cold the largest) against -9.7 to -36.8 mV on
  5d58d0d, recovery 0.01 to 0.05 ms. It stays under the offset of a release at the tone's peak
  (-283.8 to -304.7 mV, the row, run K), which sets the swing that the output needs.

## CI wall time with the second cut (design review, R37)

- Seen (run J, bash .ci/run on a clean clone of 5d58d0d, empty HOME): 4,653 s, over 45 minutes.
  The configurations side by side: settle 2,739 s, pilnoa 4,626 s, pilnoa4 3,587 s, stage1 289 s;
  32,117 CPU-s of ngspice runs read from /proc while it ran (tools/cpu_times.py; README).
- Cause: with no oscillating run left, signoff/pilnoa.toml is the critical path: its 106 runs and
  three faults took 77 minutes while up to 24 runs shared the 8 cores, which also stretches each
  run's CPU time (the loop bench at tt: 480 CPU-s in run J, 325 alone). Reject's 30 samples (4,624
  CPU-s, the R34 release in each) and the loop bench (2,396) are the largest shares.
- Done in run J: the loop bench on one operating point for each code and break kind, the thd deck
  to 10 ms, crosstalk on channel 0 alone, the settle rows and faults in signoff/settle.toml started
  first. Not done: a cut of pilnoa.toml's own runs that keeps every row and corner. Listed
  (signoff/pending, ci_wall_time).
- Measured (an op-only copy of the loop deck at tt, its optran alone, copies started together and
  each one's CPU time read by wait4): 33.9 CPU-s alone, 40.9 CPU-s each with 8 at once, 50.5 CPU-s
  each with 24 at once. The loop bench at tt split the same way: each of its 8 analyses is some
  41 s of optran and 8 s of sp analysis; the transient operating point is the cost of every bench,
  and its step (0.5 us against 0.2 us) does not change its time (32.98 s against 31.64 s). Solving
  a second code's operating point by Newton from the first one's fails (ngspice starts a dc
  operating point from its junction guesses, not from the last solution), and one sp analysis with
  all twelve of the loop bench's ports had not ended after some 160 s (stopped), against some 8 s
  for eight: the loop bench keeps its two decks a code.
- Fix (run K): reject on one operating point a sample ('Reject bench: the sample 0.3 ms after a
  release'), 1,371 CPU-s for its 30 samples against 4,624; `make signoff` gives each configuration
  a set number of cores (settle 2, pilnoa 5, pilnoa4 3, stage1 1), so 11 runs share the 8 cores in
  place of some 24.
- Result (run K, bash .ci/run on a clean clone of 6b6991c, empty HOME): 2,720 s, rc 0; settle
  2,377 s, pilnoa 2,520 s, pilnoa4 2,699 s (the last), stage1 262 s; 18,745 CPU-s of ngspice runs
  (tools/cpu_times.py), against 32,117 in run J. Still 20 s over the 45 minutes, with pilnoa4's
  8,402 CPU-s on three cores the critical path.
- Fix (run L): pilnoa4 on four cores. Result (run L, bash .ci/run on a clean clone of d284213,
  empty HOME): 2,570 s, rc 0, within the 45 minutes; settle 2,464 s, pilnoa 2,554 s (now the last),
  pilnoa4 2,188 s, stage1 249 s; 17,804 CPU-s; every value of run K to the last digit.
- Seen (runs M and N, the same on d47e598 and ec0b2d3, documentation and the Makefile's cores list
  between them): 2,611 s and 2,722 s, rc 0, the same figures; run N is 22 s over the 45 minutes
  (pilnoa 2,708 s). The bound is met with no margin: the same runs vary by some 150 s. Listed
  (signoff/pending, ci_wall_time, marginal).

## R34's run on the extraction: 1 mV in series with one boost follower's gate

- Run: copies of run J's ss_cold run folders of the thd and settle benches (stage 1 extracted),
  with a 1 mV source in series with the gates of the ten fingers of xdcp's boost follower (the
  devices from VDD to LSB1 with their gate on X1N), run by hand with ngspice 45 and the benches'
  posts; the unmodified copies, run the same way, give run J's figures to the last digit (thd
  0.01603 %, held offset -302.674 mV).
- Seen: thd 0.01621 % (0.01603 % without); settle_recovery 0 ms, held offset -302.677 mV (3 uV from
  -302.674 mV), last window 0.2189 % against 0.2192 %, common mode -4.446 mV against -4.447 mV. With
  both VG1 on LSB1 the follower's offset sets neither the held state nor the release.

## CMFB1's static gain: the first-stage common mode at slow devices, 1.32 V, 70 C (design review, R13)

- Seen (startup, signoff sim at ss_cold with --at vdd=1.32 --at temp=70, stage 1 extracted, on
  0ef4ec8): vcm1_err_mv 35.004 against at most 30, a static error (35.0 mV at 1 ms as at 210 us).
  The same bench gave 27.0 mV with tt devices at 1.32 V and 70 C, and 5.9 mV at tt.
- Cause: the sense pairs worked into diodes (MDA, MDB), so the output common mode reached VCMFB
  with a gain of some 3.5. The tail share that balances the folded cascode moves with process,
  supply and temperature (the sinks' output conductance, MT against the sinks), and the sense pairs
  had to be unbalanced to move it.
- First try: MDP as a copy of the CMFB tail MCT1 at DC (gate to VBP through 5 MOhm, 2 pF from its
  gate to VCMFB, a diode above some 16 kHz). Startup (schematic) at tt gave 18.9 mV and at tt,
  1.32 V, 70 C 27.0 mV: MDM (drain on VCMFB, some 0.8 V) carried 206 nA where MDA (0.22 V) carried
  164 nA, a 25 % mirror error from the lv NMOS's output conductance, which the loop then held.
- Second try: the same network on MDA's gate (5 MOhm to cmb, 2 pF to cma), so that cma compares the
  two sides' currents with both mirror drains near 0.22 V. Startup (schematic) at ss, 1.32 V, 70 C:
  0.6 mV, and at most 0.5 mV at tt's four supply and temperature ends. But the common-mode lead
  CFF1, CFF2 (outputs to VCMFB) then closed a positive loop outputs, cma, VCMFB, outputs with some
  60 times its old gain below a few kHz: the loop bench's VCMFB break showed right-half-plane poles
  (phase rising from 0 to +180 deg between 10 Hz and 12 kHz, pm1_cm read as 424 deg; the margin at
  the crossing was 64 deg). Any gain placed before VCMFB does this.
- Fix: the fast path is left as it was (MDA diode, MDM, MDP diode, MTC, CFF) and a slow path is
  added beside it. MDB's gate returns to cma through RCH (5 MOhm) and follows cmb through CCH
  (4 pF), so at DC MDB mirrors MDA and cmb carries the sense error with high gain, while above some
  8 kHz MDB is the diode it was. cmb drives MNS (2u/4u), which takes 0.26 to 0.68 uA from the tail
  at balance over the corners and ends, through a 16 kHz low-pass (RCI 5 MOhm, CCI 2 pF) that keeps it
  out of the loop near its crossing; MT grew from 48 to 52 um for MNS's share. 10 MOhm for RCH (a
  zero four times lower) raised the least margin but cost 4 deg at the crossing: rhigh's own
  capacitance, some 160 fF on cma.
- The loop bench's common-mode break at VCMFB no longer cuts stage 1's CM loop (MNS bypasses it):
  both OTAs' CM loops are now read at their outputs by common-mode double injection, the way the
  settle-path loops already are. On HEAD's design that reads 65.19 deg against 65.72 at VCMFB
  (OTA1) and 66.07 against 66.00 (OTA2) at tt. The post also prints each loop's least margin while
  |T| > 1 (meas.least_margin), which the row pm_ota1_cm_least holds above 0.
- Result (schematic, signoff sim of startup and loop at the five corners): vcm1_err_mv at most
  1.30 mV over the five corners, both supply ends and both temperature ends (sf, 1.08 V, 0 C);
  pm1_cm 67.2 to 80.4 deg (tt worst), its least margin 21.0 deg (ff_hot, at 3 kHz); pm2_cm
  66.07 deg.
- Layout (layout/stage1.py, 5e7d516): the slow path in a row of its own, DRC clean and matched by
  LVS at the first drawing. On the extraction pm1_cm fell to 58.56 deg at tt (loop, extracted): cma
  had 177.6 fF, 89.8 fF of it to cmb (58.7 fF on the old layout), because the spines of cma, cmb
  and cmh ran side by side in name order up to the new row. Fix: nb1's spine (a DC node) between
  cma's and cmb's and an empty track between cma and cmb or cmh: cma to cmb 29.5 fF, pm1_cm
  60.28 deg at tt, the worst corner (59.0 deg at ff_hot before, measured at VCMFB).
- Result (run O, bash .ci/run on a clean clone of cd62c16, stage 1 extracted): vcm1_err_mv at most
  1.34 mV over the five corners and both supply and temperature ends (sf_hot's devices, 1.08 V,
  0 C), 0.29 mV at tt; pm1_cm 60.28 deg (tt) to 71.09 deg, least margin 19.94 deg (ff_hot); power
  15.30 uW at tt (14.72 in run K; MNS takes some 0.47 uA); CMRR 76.5 dB at worst over the 30
  samples (80.1 in run K).
- VTUNE_HIGH_FC (the rows run at VTUNE_LOW_FC; stage 1 does not see VTUNE): the loop bench with
  --at vtsel=1 at tt, ff_hot and sf_hot on 76c971a gives pm1_cm 60.28 to 62.33 deg and its least
  margin 19.94 to 22.43 deg, as at VTUNE_LOW_FC; a copy of the startup deck with VTUNE at
  VTUNE_HIGH_FC at sf_hot, ss_cold and ff_hot's devices, both supply and both temperature ends, gives
  vcm1_err_mv at most 1.342 (sf, 1.08 V, 0 C). Not rows: no CI time for a figure that VTUNE does not
  move. signoff sim's --at vtune_low_off=-0.2 does not reach the deck, whose own .param in
  benches/vtune.inc comes later and wins.
- Seen with it (run O against run K): THD at code 1 fell from 0.031 % to 0.007 % at tt. Not a
  linearity change: run K's design on the thd bench at tt here (0ef4ec8, 0.0305 %) holds a 2.45 mV
  differential mean over the record and low-frequency content at 0.36 % of the fundamental, which
  leaks into the harmonic bins (H2 0.022 %, H4 0.011 %); this design 0.10 mV and 0.014 %, with H2
  and H4 under 0.001 % and H3 0.007 % in both (the records' FFT by hand). Why the old record
  drifted more was not traced.

## CI wall time with CMFB1's slow path (design review, R37)

- Seen (run O, bash .ci/run on a clean clone of cd62c16, empty HOME): 4,392 s, rc 0, 30,914 CPU-s
  (tools/cpu_times.py) against run L's 2,570 s and 17,804 CPU-s; every bench took some 1.5 times its
  run L time (p4_noise 3,653 CPU-s against 1,647).
- Cause: the machine. The power bench on 0ef4ec8 (run K's design) took 98.6 s of wall time at tt
  after run O, two runs on the 8 cores, against 63 CPU-s in run L; this design's took 103.9 s
  beside it. Added by this issue: startup_cm1_vdd_temp_ends's 20 start-up runs (the startup bench
  3,363 CPU-s against 771). Taken off: the loop bench's second deck (1,061 CPU-s against 1,290).
- Listed (signoff/pending, ci_wall_time, missed).
