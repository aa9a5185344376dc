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
  (ngspice's `optran 0 0 0 0.2u 1m 0`), the state that the circuit is in after power-up. `reset`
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
  benches step at most 0.5 us. With abstol alone one run in eight still stopped; with the slow buffer
  none did in the runs at tt since.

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
