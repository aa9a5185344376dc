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
docs/design-notes.md).

Ports of the top cell `pilnoa`: VDD, VSS; INP, INN (electrode pins); OUTP, OUTN; IREF (500 nA drawn
out of the pin); G1, G0 (code 0 = 56 dB ... 3 = 38 dB); VTUNE (the stage-2 PR gates). VTUNE's two ends,
as offsets from VDD/2 (benches/vtune.inc): VTUNE_LOW_FC = +0.25 V (lowest lower corner),
VTUNE_HIGH_FC = -0.42 V (highest).

## Results

RESULTS_TABLE

## Use

    make            netlists from the schematics, then every bench at tt, then the typical results
    make netlist    every block's netlist from its xschem schematic into build/netlists
    make test       CI: netlists, known-answer tests of meas/, and `signoff run` on every
                    configuration in signoff/

`make test` is what `.ci/run` calls, after installing the Python packages in requirements.txt.
CI_TIME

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
