# Pilnoa

Pilnoa is a two-stage, fully differential, capacitively coupled biopotential amplifier on IHP SG13G2
for a batteryless neural and cardiac implant: gains of 56, 50, 44 and 38 dB on a two-bit code, a lower
corner tuned from 1 Hz or less to 10 Hz or more by one analog pin, an upper corner of 10 kHz or more,
at most 6 uVrms of input noise from 1 Hz to 10 kHz and at most 25 uW, driving the implant's ADC with a
differential output around mid-supply (1.08 to 1.32 V, 0 to 70 C). It is one analog IP block.

State: the whole chain is on transistors, with stage 1 drawn (layout/stage1.py), DRC-clean, matched by
LVS and extracted (capacitance only) back into the chain for every bench; stage 2, the bias block and
the routes between the blocks are schematics with estimated wire loads, the decoder kit cells. Every
locked row that is built is met at the five corners (and at both supply ends where a row says so) and
over the 30 mismatch samples; the Verilog-A model, the decoder's logic bench and flow, the datasheet
and two of the four planted faults are not built yet (signoff/pending, printed by CI).

## Block diagram

```
        electrode model              STAGE 1 (drawn)                            STAGE 2
 vin+ -10k-1n- INP -||Cin1 (80 Cu1)-+ VG1P                                 +-||Cin2 (8 Cu2)-+ VG2P
                                    |--||Cf1---------------+               |                |--capbank (1,2,4,8 Cu2)--+
                                    |--PR1--LS1N<-follower-+ X1N           |                |--PR2--LS2N<-follower---+ OUTN
                                    +->| OTA1 folded cascode |-> X1P/X1N --+                +->| OTA2 mirror |-> OUTP/OUTN
 vin- -10k-1n- INN -||Cin1 ---------+->| hv PMOS pair, CMFB1 |                                 | hv PMOS pair, CMFB2 |  2 pF
                                         settle switches VG1-LS1 on POR          settle switches VG2-LS2 on POR
                                         PR1 gates: replica on LS1 (pA),         PR2 gates: replica on LS2 whose
                                         preset to a fast replica during POR     current VTUNE steers (25 nA / 128)
 IREF -> BIAS -> tail, sink, cascode, follower and PR1 biases; VCM1 = 0.4 VDD; VCM2, VHOLD = VDD/2; POR
 G1 G0 -> DECODER (kit cells) -> en1..en3 and complements -> capbank output-side switches
```

Cu1 = 300 fF, Cin1 = 24 pF, Cf1 = Cu1; Cu2 = 100 fF, Cin2 = 8 Cu2, Cf2 = Cu2 (1 + en1 + 2 en2 + 4 en3).
Each pseudo-resistor (PR) returns to a copy of the opposite output shifted down by an NMOS source
follower, so the OTA inputs sit near 0.25 to 0.37 V. VG1 and VG2 are on the MIM top plates.

Where the design departs from the request, and why (the datasheet will state each):
- Both input pairs are sg13_hv_pmos, not the sg13_lv_pmos that the request names for stage 1: a
  thin-oxide gate leaks picoamperes into a node that a pseudo-resistor holds with femtoamperes (264 pA
  into VG1 with an lv pair, leak bench at tt; design notes, 'lv pair, leak bench').
- The stage-2 pseudo-resistor gates hang on the tuning pin through a replica, not on the pin itself:
  wired to the pin, one VTUNE gave 0.38 Hz at ss_cold and 707 Hz at ff_hot (design review, R20).
  VTUNE steers the replica's current against VHOLD, so each end of the window sets a current ratio.
- The stage-2 pseudo-resistor elements are sg13_hv_nmos, not sg13_hv_pmos: with a replica on LS2
  (0.25 to 0.5 V) a PMOS gate would have to sit below VSS for 130 GOhm at ss, 0 C, while an NMOS gate
  sits above LS2 with 0.25 V to spare at 1.08 V (design notes, stage 2's replica-biased PR).

Ports of the top cell `pilnoa`: VDD, VSS; INP, INN (electrode pins); OUTP, OUTN; IREF (500 nA drawn
out of the pin); G1, G0 (code 0 = 56 dB ... 3 = 38 dB); VTUNE. VTUNE's two ends, as offsets from VDD/2
(benches/vtune.inc), each within VSS to VDD at every supply: VTUNE_LOW_FC = VDD/2 + 0.3 V (lowest
lower corner), VTUNE_HIGH_FC = VDD/2 - 0.2 V (highest).

## Results

Every figure below is from one run, run B: `bash .ci/run` on a clean clone of commit 202f896 with an
empty HOME, 25 Dec 2026, 06:07 to 06:21 UTC (810 s of wall time on 8 cores). Its `signoff run
signoff/pilnoa.toml` ended in SIGNOFF OPEN, 34 of 40 rows met and the six failed rows the ones of
signoff/pending (the model, the logic bench and the flow, not built); `signoff run signoff/stage1.toml`
ended in SIGNOFF PASS. The table is made from that run's spec/table.md and spec/values.csv. A second clean-clone
run, of 8e467fb (the same circuits, benches and layout; 06:38 to 06:53 UTC), gave the same values in
926 s. Typical is
tt (1.2 V, 27 C); worst is over the five corners (tt; ss_cold and fs_cold at 1.08 V, 0 C; ff_hot and
sf_hot at 1.32 V, 70 C), the rows marked R10, R13 also at both supply ends; CMRR and PSRR are the worst
of 30 fixed-seed mismatch samples at tt. Every chain figure is with stage 1 as Magic's capacitance
extraction of its layout (signoff's cells.spice of each run holds it) and bias and stage 2 as
schematics with estimated wire loads, the decoder as kit cells; signoff's own status words call that "on the schematic", as
not every block is drawn. The design review's runs are in docs/review.md.

| Row | Limit | Typical (tt) | Worst, where | Status |
|---|---|---|---|---|
| Input-referred noise, 1 Hz to 10 kHz, 56 dB code, lowest low corner, first stage extracted | at most 6 uVrms | 3.7486 uVrms | 4.3808 uVrms (ff_hot) | met with stage 1 extracted |
| Input-referred noise at typical, stretch goal | at most 4 uVrms | 3.7486 uVrms | 3.7486 uVrms (tt) | met with stage 1 extracted (stretch) |
| Noise efficiency factor on the chain's total supply current, stretch goal | at most 5 | 5.036 | 5.036 (tt) | missed with stage 1 extracted (stretch) |
| Midband gain at 1 kHz, code 0 (56 dB), untrimmed | at least 55, at most 57 dB | 55.6238 dB | 55.593 dB (ss_cold) | met with stage 1 extracted |
| Midband gain at 1 kHz, code 1 (50 dB), untrimmed | at least 49, at most 51 dB | 49.6955 dB | 49.664 dB (ss_cold) | met with stage 1 extracted |
| Midband gain at 1 kHz, code 2 (44 dB), untrimmed | at least 43, at most 45 dB | 43.7211 dB | 43.689 dB (ss_cold) | met with stage 1 extracted |
| Midband gain at 1 kHz, code 3 (38 dB), untrimmed | at least 37, at most 39 dB | 37.7236 dB | 37.691 dB (ss_cold) | met with stage 1 extracted |
| Upper -3 dB corner, lowest of the four codes | at least 10 kHz | 36.2819 kHz | 31.538 kHz (sf_hot) | met with stage 1 extracted |
| Lower -3 dB corner with VTUNE at its lowest-corner end, 56 dB code | at most 1 Hz | 0.27462 Hz | 0.43815 Hz (ff_hot) | met with stage 1 extracted |
| Lower -3 dB corner with VTUNE at its highest-corner end, 56 dB code | at least 10 Hz | 27.698 Hz | 18.625 Hz (ss_cold) | met with stage 1 extracted |
| THD, 2 mVpp differential at 1 kHz, 50 dB code, 10 ms transient | at most 0.5 % | 0.02841 % | 0.06015 % (ss_cold) | met with stage 1 extracted |
| CMRR at 50 Hz, input-referred, 56 dB code, worst of 30 mismatch samples | at least 55 dB | - | 80.48 dB (tt sample 14) | met with stage 1 extracted |
| PSRR at 1 kHz, input-referred, 56 dB code, worst of 30 mismatch samples | at least 55 dB | - | 89.636 dB (tt sample 4) | met with stage 1 extracted |
| First OTA, differential loop phase margin, worst code | at least 55 deg | 94.37 deg | 93.25 deg (ff_hot) | met with stage 1 extracted |
| First OTA, common-mode loop phase margin, worst code | at least 55 deg | 59.98 deg | 57.41 deg (ff_hot) | met with stage 1 extracted |
| Second OTA, differential loop phase margin, worst code | at least 55 deg | 86.21 deg | 85.15 deg (ss_cold) | met with stage 1 extracted |
| Second OTA, common-mode loop phase margin, worst code | at least 55 deg | 66.86 deg | 66.86 deg (tt) | met with stage 1 extracted |
| Largest bias-current error from 200 us after a 10 us supply ramp | at most 5 % | 0.0 % | 0.0003 % (sf_hot) | met with stage 1 extracted |
| First-stage output common-mode error from 200 us after a 10 us supply ramp | at most 30 mV | 1.858 mV | 19.761 mV (ff_hot) | met with stage 1 extracted |
| Output common-mode error from 200 us after a 10 us supply ramp | at most 30 mV | 2.205 mV | 3.574 mV (ss_cold) | met with stage 1 extracted |
| Supply power with bias and common-mode feedback, from a transient | at most 25 uW | 14.583876 uW | 14.584 uW (tt) | met with stage 1 extracted |
| Verilog-A model's integrated noise against the transistors, same corner | at most 10 % | - | - | not built (signoff/pending) |
| Gain-code logic: self-checking bench failures against its model | at most 0 | - | - | not built (signoff/pending) |
| Gain-code logic: unknown outputs in the reset test | at most 0 | - | - | not built (signoff/pending) |
| Gain-code logic through the stock OpenROAD flow: routing violations | at most 0 | - | - | not built (signoff/pending) |
| Worst setup or hold slack at the slow corner, 5% derate | at least 0 ns | - | - | not built (signoff/pending) |
| Worst setup or hold slack at the fast corner, 5% derate | at least 0 ns | - | - | not built (signoff/pending) |
| DC current into VG1 other than the pseudo-resistor's channel (design review, R1 and R8) | at most 5 fA | 0.2122128 fA | 0.2249 fA (fs_cold) | met with stage 1 extracted |
| DC current into VG2 other than the pseudo-resistor's channel (design review, R1 and R8) | at most 15 fA | 0.2006475 fA | 1.5143 fA (ff_hot) | met with stage 1 extracted |
| Each stage-1 OTA input against its DC-feedback source, 210 to 400 us (design review, R3) | at most 30 mV | 2.309 mV | 3.146 mV (ff_hot) | met with stage 1 extracted |
| Each stage-2 OTA input against its DC-feedback source, 210 to 400 us (design review, R3) | at most 30 mV | 11.283 mV | 23.375 mV (ss_cold) | met with stage 1 extracted |
| OTA1 tail source-drain voltage at 2 ms (design review, R2) | at least 0.1 V | 0.3631 V | 0.2278 V (fs_cold) | met with stage 1 extracted |
| OTA1 NMOS sinks' drain-source voltage at 2 ms, the lower of the two (design review, R2) | at least 0.1 V | 0.231 V | 0.1861 V (ff_hot) | met with stage 1 extracted |
| OTA2 tail source-drain voltage at 2 ms (design review, R2) | at least 0.1 V | 0.3833 V | 0.2353 V (fs_cold) | met with stage 1 extracted |
| Lower corner at VTUNE_LOW_FC, code 1 (design review, R7) | at most 1 Hz | 0.13665 Hz | 0.30814 Hz (ff_hot) | met with stage 1 extracted |
| Lower corner at VTUNE_LOW_FC, code 2 (design review, R7) | at most 1 Hz | 0.069499 Hz | 0.25908 Hz (ff_hot) | met with stage 1 extracted |
| Lower corner at VTUNE_LOW_FC, code 3 (design review, R7) | at most 1 Hz | 0.035605 Hz | 0.24505 Hz (ff_hot) | met with stage 1 extracted |
| The noise row at both supply ends of every corner (design review, R10) | at most 6 uVrms | - | 4.3808 uVrms (ff_hot vdd=1.32) | met with stage 1 extracted |
| The lowest lower corner at both supply ends of every corner (design review, R10) | at most 1 Hz | - | 0.43815 Hz (ff_hot vdd=1.32) | met with stage 1 extracted |
| The highest lower corner at both supply ends of every corner (design review, R10) | at least 10 Hz | - | 18.625 Hz (ss_cold vdd=1.08) | met with stage 1 extracted |
| The 56 dB code's 1 kHz gain with VTUNE at VTUNE_HIGH_FC, within the gain row's limits: the passband kept at the highest lower corner (design review, R20) | at least 55, at most 57 dB | 55.5038 dB | 55.498 dB (fs_cold) | met with stage 1 extracted |
| First-stage output common-mode error at both supply ends of every corner (design review, R13) | at most 30 mV | - | 19.761 mV (ff_hot vdd=1.32) | met with stage 1 extracted |
| Stage 1 alone, extracted: 1 kHz gain from a bench of bias and stage 1 (signoff/stage1.toml) | at least 37, at most 39 dB | 37.745 dB | 37.714 dB (ss_cold; tt, ss_cold and ff_hot) | met, extracted |

Stage 1 (layout/stage1.py, docs/stage1-layout.png): 282,090 um2 (stage1.area_um2 of run B's
`signoff run signoff/stage1.toml`), DRC with the kit's whole deck clean, LVS a match, 5.9 pF of
extracted wiring. The largest differential output for 0.5 % and 1 % THD at the 50 dB code (thd bench,
run B): 1.52 and 1.75 Vpp at tt, 1.17 and 1.33 Vpp at ss_cold (the lowest of the five corners).

Each bench's CPU time in run B, summed over its runs (each run one ngspice thread; from the run
folders' file times): ac 326 s (5 runs), noise 548 s (15), tune 1,100 s (15), thd 455 s (5), reject
1,462 s (30 samples), loop 1,280 s (5), startup 495 s (15), leak 68 s (5), power 46 s (1); with
stage 1's configuration and the two planted faults' reruns the signoff step took some 13 minutes of
the 810 s.

![Stage 1 layout](docs/stage1-layout.png)

## Use

    make            netlists from the schematics, then every bench at tt, then the typical results
    make netlist    every block's netlist from its xschem schematic into build/netlists
    make layout     stage 1's layout, build/layout/stage1.gds, from layout/stage1.py (KLayout, IHP PCells)
    make layout-png docs/stage1-layout.png from that layout (KLayout's image export, layout/plot.py)
    make test       CI: netlists, the layout, known-answer tests of meas/, and `signoff run` on every
                    configuration in signoff/ (pilnoa.toml: the chain; stage1.toml: the drawn stage 1)
    make drift      VG2 over a long full-swing run (design review, R3, R21); CORNER=, VTUNE=low|high,
                    DRIFT_MS= (outside CI; results in docs/review.md)
    make crossings  each block's shortest benches at the supply, temperature and passive crossings
                    that the five corners do not hold (crossings/crossings.toml; outside CI)

`make test` is what `.ci/run` calls, after installing the Python packages in requirements.txt.

The project needs these tools on the machine: xschem, ngspice 45 and KLayout with the IHP SG13G2 kit
under $PDK_ROOT, Magic and Netgen (signoff's extraction and LVS), Python 3 with NumPy and pytest, and
`signoff`, the project's sign-off command, which judges every row of the locked limits
(signoff/pilnoa.limits.toml, included by signoff/pilnoa.toml) on the benches at every corner, and
stage 1's DRC, LVS and extraction. Its last line is the verdict: only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints.

Skipped, with its reason: the specification asks for a script of the project's own that measures
LU.b and the wide-metal spacing rules. signoff's DRC runs the kit's whole deck, which holds them (LU.b,
M1.e, M1.f, Mn.e, Mn.f and TopMetal2's), and the project writes no second copy of a check that signoff
makes; signoff/pending lists it (lu_spacing_script).

## Layout of the repository

- `design/`: one xschem schematic and symbol a block (bias, ota1, dcfb1, capbank, dcfb2, ota2,
  stage1, stage2, gain_decoder, pilnoa), with the reason for each device's size beside it, and the
  estimated wire loads CW_<net> (design review, R11) in every block that is not drawn.
- `layout/stage1.py`: stage 1 drawn by coordinates from the kit's PCells (Cin1 and Cf1 in one
  common-centroid array with a dummy ring, the input pair ABBA over BAAB, the sinks and mirrors
  interdigitated with dummies); `layout/plot.py` makes its picture.
- `benches/`: plain ngspice decks, one a bench of the specification's table (noise, ac, tune, thd,
  reject, loop, startup, power), the design review's leak bench and stage 1's own gain bench;
  `supply.inc` powers the chain up inside ngspice's transient operating point; `post_*.py` read what
  the decks write.
- `tools/flat_bench.py`: runs the loop, startup and leak benches on the flattened chain, with their
  probes found by net and terminal, so that they judge stage 1's extraction too (design review, R19);
  `tools/drift.py` runs `make drift`.
- `meas/`: measurement functions (integrated noise, THD by FFT, corner frequencies, rejection, phase
  margin) with known-answer tests in `tests/` on inputs in `tests/cases/`; `tests/faults/`: the
  planted faults' patches.
- `signoff/`: the configurations, the locked limits' copy and the pending list; `crossings/`: the
  crossings' corners (outside CI).
- `docs/`: the design review table (review.md), the design notes (design-notes.md) and the layout's
  picture.
