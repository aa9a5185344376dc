# Pilnoa

Pilnoa is a two-stage, fully differential, capacitively coupled biopotential amplifier on IHP SG13G2
for a batteryless neural and cardiac implant: gains of 56, 50, 44 and 38 dB on a two-bit code, a lower
corner tuned from 1 Hz or less to 10 Hz or more by one analog pin, an upper corner of 10 kHz or more,
at most 6 uVrms of input noise from 1 Hz to 10 kHz and at most 25 uW, driving the implant's ADC with a
differential output around mid-supply (1.08 to 1.32 V, 0 to 70 C). It is one analog IP block.

State: the whole chain is on transistors at the schematic level and meets its rows at the typical
corner; corners and mismatch are run by CI and what misses there is listed in `signoff/pending`.
Stage 1's layout, the Verilog-A model, the decoder's logic bench and flow, and the datasheet are not
built yet.

## Block diagram

```
        electrode model              STAGE 1                                    STAGE 2
 vin+ -10k-1n- INP -||Cin1 (80 Cu1)-+ VG1P                                 +-||Cin2 (8 Cu2)-+ VG2P
                                    |--||Cf1---------------+               |                |--capbank (1,2,4,8 Cu2)--+
                                    |--PR1--LS1N<-follower-+ X1N           |                |--PR2(VTUNE)--LS2N<-fol--+ OUTN
                                    +->| OTA1 folded cascode |-> X1P/X1N --+                +->| OTA2 mirror |-> OUTP/OUTN
 vin- -10k-1n- INN -||Cin1 ---------+->| hv PMOS pair, CMFB1 |                                 | hv PMOS pair, CMFB2 |  2 pF
                                         settle switches VG1-LS1 on POR          settle switches VG2-LS2 on POR
 IREF -> BIAS -> tail, sink, cascode, follower and PR1 biases; VCM1 = 0.4 VDD; VCM2, VHOLD = VDD/2; POR
 G1 G0 -> DECODER (kit cells) -> en1..en3 and complements -> capbank output-side switches
```

Cu1 = 300 fF, Cin1 = 24 pF, Cf1 = Cu1; Cu2 = 100 fF, Cin2 = 8 Cu2, Cf2 = Cu2 (1 + en1 + 2 en2 + 4 en3).
Each pseudo-resistor (PR) returns to a copy of the opposite output shifted down by an NMOS source
follower, so the OTA inputs sit near 0.25 to 0.37 V. Both input pairs are sg13_hv_pmos, not the
sg13_lv_pmos that the request names for stage 1: a thin-oxide gate leaks picoamperes into a node that
a pseudo-resistor holds with femtoamperes (264 pA into VG1 with an lv pair, leak bench at tt;
design notes, 'lv pair, leak bench').

Ports of the top cell `pilnoa`: VDD, VSS; INP, INN (electrode pins); OUTP, OUTN; IREF (500 nA drawn
out of the pin); G1, G0 (code 0 = 56 dB ... 3 = 38 dB); VTUNE (the stage-2 PR gates). VTUNE's two ends,
as offsets from VDD/2 (benches/vtune.inc): VTUNE_LOW_FC = +0.25 V (lowest lower corner),
VTUNE_HIGH_FC = -0.42 V (highest).

## Results

Every figure below is from one run: `signoff run signoff/pilnoa.toml` on 25 Dec 2026, 00:17 UTC, on
the sources of commit bd9c6ab (call it run A; spec/table.md is what signoff writes, and this table is
made from it and from spec/values.csv). Typical is tt (1.2 V, 27 C); worst is over the five corners
(tt; ss_cold and fs_cold at 1.08 V, 0 C; ff_hot and sf_hot at 1.32 V, 70 C), the rows marked R10 also at
both supply ends. CMRR and PSRR are the worst of 30 fixed-seed mismatch samples at tt. Every figure
is on the schematic: stage 1 is not drawn yet, so the noise row is not yet "with the first stage
extracted". Missed rows and the parts not yet built are listed, with reasons, in signoff/pending;
the design review's runs are in the project's review table.

| Row | Limit | Typical (tt) | Worst, where | Status |
|---|---|---|---|---|
| Input-referred noise, 1 Hz to 10 kHz, 56 dB code, lowest low corner, first stage extracted | at most 6 uVrms | 4.023 uVrms | 4.811 uVrms (ff_hot) | met on the schematic |
| Input-referred noise at typical, stretch goal | at most 4 uVrms | 4.023 uVrms | 4.023 uVrms (tt) | missed on the schematic (stretch) |
| Noise efficiency factor on the chain's total supply current, stretch goal | at most 5  | 5.395 | 5.3946  (tt) | missed on the schematic (stretch) |
| Midband gain at 1 kHz, code 0 (56 dB), untrimmed | at least 55, at most 57 dB | 55.73 dB | 55.661 dB (ss_cold) | met on the schematic |
| Midband gain at 1 kHz, code 1 (50 dB), untrimmed | at least 49, at most 51 dB | 49.79 dB | 49.725 dB (ss_cold) | met on the schematic |
| Midband gain at 1 kHz, code 2 (44 dB), untrimmed | at least 43, at most 45 dB | 43.81 dB | 43.746 dB (ss_cold) | met on the schematic |
| Midband gain at 1 kHz, code 3 (38 dB), untrimmed | at least 37, at most 39 dB | 37.81 dB | 37.746 dB (ss_cold) | met on the schematic |
| Upper -3 dB corner, lowest of the four codes | at least 10 kHz | 37.5 kHz | 33.201 kHz (sf_hot) | met on the schematic |
| Lower -3 dB corner with VTUNE at its lowest-corner end, 56 dB code | at most 1 Hz | 0.05923 Hz | 0.6401 Hz (ff_hot) | met on the schematic |
| Lower -3 dB corner with VTUNE at its highest-corner end, 56 dB code | at least 10 Hz | 57.97 Hz | 0.38051 Hz (ss_cold) | missed on the schematic |
| THD, 2 mVpp differential at 1 kHz, 50 dB code, 10 ms transient | at most 0.5 % | 0.01259 % | 0.26879 % (ss_cold) | met on the schematic |
| CMRR at 50 Hz, input-referred, 56 dB code, worst of 30 mismatch samples | at least 55 dB | - | 86.409 dB (tt sample 23) | met on the schematic |
| PSRR at 1 kHz, input-referred, 56 dB code, worst of 30 mismatch samples | at least 55 dB | - | 93.68 dB (tt sample 23) | met on the schematic |
| First OTA, differential loop phase margin, worst code | at least 55 deg | 99.71 deg | 97.95 deg (ff_hot) | met on the schematic |
| First OTA, common-mode loop phase margin, worst code | at least 55 deg | 63.38 deg | 63.38 deg (tt) | met on the schematic |
| Second OTA, differential loop phase margin, worst code | at least 55 deg | 93.74 deg | 93.08 deg (ss_cold) | met on the schematic |
| Second OTA, common-mode loop phase margin, worst code | at least 55 deg | 79.16 deg | 79.16 deg (tt) | met on the schematic |
| Largest bias-current error from 200 us after a 10 us supply ramp | at most 5 % | 0 % | 0 % (tt) | met on the schematic |
| First-stage output common-mode error from 200 us after a 10 us supply ramp | at most 30 mV | 2.161 mV | 39.41 mV (ff_hot) | missed on the schematic |
| Output common-mode error from 200 us after a 10 us supply ramp | at most 30 mV | 11.22 mV | 28.119 mV (ff_hot) | met on the schematic |
| Supply power with bias and common-mode feedback, from a transient | at most 25 uW | 14.53 uW | 14.53 uW (tt) | met on the schematic |
| Verilog-A model's integrated noise against the transistors, same corner | at most 10 % | - | - | not measured |
| Gain-code logic: self-checking bench failures against its model | at most 0  | - | - | not measured |
| Gain-code logic: unknown outputs in the reset test | at most 0  | - | - | not measured |
| Gain-code logic through the stock OpenROAD flow: routing violations | at most 0  | - | - | not measured |
| Worst setup or hold slack at the slow corner, 5% derate | at least 0 ns | - | - | not measured |
| Worst setup or hold slack at the fast corner, 5% derate | at least 0 ns | - | - | not measured |
| DC current into VG1 other than the pseudo-resistor's channel (design review, R1 and R8) | at most 5 fA | 1.888 fA | 22.094 fA (ss_cold) | missed on the schematic |
| DC current into VG2 other than the pseudo-resistor's channel (design review, R1 and R8) | at most 15 fA | 0.382 fA | 132.11 fA (ss_cold) | missed on the schematic |
| Each stage-1 OTA input against its DC-feedback source, 210 to 400 us (design review, R3) | at most 30 mV | 5.004 mV | 12.811 mV (ff_hot) | met on the schematic |
| Each stage-2 OTA input against its DC-feedback source, 210 to 400 us (design review, R3) | at most 30 mV | 1.626 mV | 17.518 mV (ss_cold) | met on the schematic |
| OTA1 tail source-drain voltage at 2 ms (design review, R2) | at least 0.1 V | 0.3629 V | 0.2258 V (fs_cold) | met on the schematic |
| OTA1 NMOS sinks' drain-source voltage at 2 ms, the lower of the two (design review, R2) | at least 0.1 V | 0.231 V | 0.1862 V (ff_hot) | met on the schematic |
| OTA2 tail source-drain voltage at 2 ms (design review, R2) | at least 0.1 V | 0.2565 V | 0.1149 V (fs_cold) | met on the schematic |
| Lower corner at VTUNE_LOW_FC, code 1 (design review, R7) | at most 1 Hz | 0.05806 Hz | 0.36663 Hz (ff_hot) | met on the schematic |
| Lower corner at VTUNE_LOW_FC, code 2 (design review, R7) | at most 1 Hz | 0.05777 Hz | 0.24094 Hz (ff_hot) | met on the schematic |
| Lower corner at VTUNE_LOW_FC, code 3 (design review, R7) | at most 1 Hz | 0.05771 Hz | 0.18591 Hz (ff_hot) | met on the schematic |
| The noise row at both supply ends of every corner (design review, R10) | at most 6 uVrms | - | 4.811 uVrms (ff_hot vdd=1.32) | met on the schematic |
| The lowest lower corner at both supply ends of every corner (design review, R10) | at most 1 Hz | - | 0.81738 Hz (ff_hot vdd=1.08) | met on the schematic |
| The highest lower corner at both supply ends of every corner (design review, R10) | at least 10 Hz | - | 0.22214 Hz (ss_cold vdd=1.32) | missed on the schematic |

## Use

    make            netlists from the schematics, then every bench at tt, then the typical results
    make netlist    every block's netlist from its xschem schematic into build/netlists
    make test       CI: netlists, known-answer tests of meas/, and `signoff run` on every
                    configuration in signoff/

`make test` is what `.ci/run` calls, after installing the Python packages in requirements.txt.
CI's run on a clean clone of commit f7cb27d (25 Dec 2026, with an empty HOME) took 524 s of wall time on
8 cores (65 minutes of CPU; the aim is 30 minutes) and ended in SIGNOFF OPEN, every failed row listed
in signoff/pending; its figures equal run A's.

The project needs these tools on the machine: xschem and ngspice 45 with the IHP SG13G2 kit under
$PDK_ROOT, Python 3 with NumPy and pytest, and `signoff`, the project's sign-off command, which judges
every row of the locked limits (signoff/pilnoa.limits.toml, included by signoff/pilnoa.toml) on the
benches at every corner. Its last line is the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in signoff/pending, which CI prints.

## Layout of the repository

- `design/`: one xschem schematic and symbol a block (bias, ota1, dcfb1, capbank, dcfb2, ota2,
  stage1, stage2, gain_decoder, pilnoa), with the reason for each device's size beside it.
- `benches/`: plain ngspice decks, one a bench of the specification's table (noise, ac, tune, thd,
  reject, loop, startup, power) and the design review's leak bench; `post_*.py` read what they write.
- `meas/`: measurement functions (integrated noise, THD by FFT, corner frequencies, rejection, phase
  margin) with known-answer tests in `tests/` on inputs in `tests/cases/`.
- `tools/probe_netlist.py`: writes copies of the chain's netlist with loop breaks or ammeters for
  the loop, startup and leak benches (generated into build/, never committed).
- `signoff/`: the configuration, the locked limits' copy and the pending list.
- `docs/`: the design review table (review.md) and the design notes (design-notes.md).
