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
