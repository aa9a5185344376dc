# Pilnoa

Pilnoa is a two-stage, fully differential, capacitively coupled biopotential amplifier on IHP SG13G2
for a batteryless neural and cardiac implant: gains of 56, 50, 44 and 38 dB on a two-bit code, a lower
corner tuned from 1 Hz or less to 10 Hz or more by one analog pin, an upper corner of 10 kHz or more,
at most 6 uVrms of input noise from 1 Hz to 10 kHz and at most 25 uW, driving the implant's ADC with a
differential output around mid-supply (1.08 to 1.32 V, 0 to 70 C). It is one analog IP block.

State: the whole specification is built, and so are fast settle (the SETTLE port) with its second
cut (no loop through a settle switch, each stage's inputs held at one level, the phases released in
order), a lower corner that holds at every gain code, THD that holds at both ends of the tuning
window (PR2's divided return), and a bias core that four channels share (`pilnoa4`). The chain is on
transistors, with stage 1 drawn (layout/stage1.py), DRC-clean, matched by LVS and extracted
(capacitance only) back into the chain for every bench; the bias core and leg, stage 2 and the routes
between the blocks are schematics with estimated wire loads, the decoder kit cells. Every locked row
is met at the five corners (and at both supply ends where a row says so, both temperature ends too
for the first-stage common mode) and over the 30 mismatch samples. `signoff run` ends in SIGNOFF PASS on signoff/pilnoa.toml, signoff/pilnoa4.toml and
signoff/stage1.toml, and in SIGNOFF OPEN on signoff/settle.toml (run O below), whose planted fault
settle_stage2_on_por is not caught. What is open stands in signoff/pending, which CI prints: that
fault, CI's wall time (over its 45 minutes), the NEF stretch and the long-run level of OTA2's capacitive
common-mode path. The reference manual is [doc/datasheet.md](doc/datasheet.md).

## Block diagram

```
        electrode model              STAGE 1 (drawn)                            STAGE 2
 vin+ -10k-1n- INP -||Cin1 (80 Cu1)-+ VG1P                                 +-||Cin2 (8 Cu2)-+ VG2P
                                    |--||Cf1---------------+               |                |--capbank (1,2,4,8 Cu2)--+
                                    |--PR1--LS1N<-follower-+ X1N           |                |--PR2--RT2N<-string/4-LS2<-follower--+ OUTN
                                    +->| OTA1 folded cascode |-> X1P/X1N --+                +->| OTA2 mirror |-> OUTP/OUTN
 vin- -10k-1n- INN -||Cin1 ---------+->| hv PMOS pair, CMFB1 |                                 | hv PMOS pair, CMFB2 |  2 pF
                                         SET: VG1P, VG1N to LSB1 (one level),    SET2: VG2P, VG2N to VL2 (one level);
                                         then X1P-X1N switch opens (S1)          SET3: OUTP-OUTN switch opens last
                                         PR1 gates: replica on LS1 (pA),         PR2 gates: replica on RT2 whose
                                         preset to a fast replica during SET     current VTUNE steers (units of 25 nA)
 IREF -> BIAS CORE -> gate lines -> LEG (IBP1, IBN1, IBP2, IBN2, VHOLD = VDD/2); VCM1 = 0.4 VDD, VCM2 = VDD/2
 SETTLE -> BIAS CORE: SET = power-on pulse or SETTLE, edges of about 1 us; each stage delays its own phases
 G1 G0 -> DECODER (kit cells) -> en1..en3 and complements -> capbank output-side switches
```

Cu1 = 300 fF, Cin1 = 24 pF, Cf1 = Cu1; Cu2 = 100 fF, Cin2 = 8 Cu2, Cf2 = Cu2 (1 + en1 + 2 en2 + 4 en3).
Each pseudo-resistor (PR) returns to a copy of the opposite output shifted down by an NMOS source
follower, so the OTA inputs sit near 0.25 to 0.37 V; PR2 returns through a quarter of that copy's
difference (a string of eight 2 MOhm rhigh units between LS2N and LS2P, the taps RT2 three units in),
so that it sees a quarter of the swing and stays linear at the high end of the window (design
review, R31, R35). VG1 and VG2 are on the MIM top plates. While SET is high each stage holds both
OTA inputs at one level and shorts its outputs, so no loop through a settle switch is closed; the
phases open in order: stage 1's inputs, its output switch, stage 2's inputs, its output switch
(design review, R29, R34, R36). CMFB1 acts on OTA1's tail through a fast path (the tail share MTC,
which sets the loop's crossing) and a slow one (the sink MNS, through a 16 kHz low-pass) that takes
the sense error to zero at DC (design notes, 'CMFB1's static gain').

Where the design departs from the request, and why (the datasheet, section 7, states each):
- Both input pairs are sg13_hv_pmos, not the sg13_lv_pmos that the request names for stage 1: a
  thin-oxide gate leaks picoamperes into a node that a pseudo-resistor holds with femtoamperes (264 pA
  into VG1 with an lv pair, leak bench at tt; design notes, 'lv pair, leak bench').
- The stage-2 pseudo-resistor gates hang on the tuning pin through a replica, not on the pin itself:
  wired to the pin, one VTUNE gave 0.38 Hz at ss_cold and 707 Hz at ff_hot (design review, R20).
  VTUNE steers the replica's current against VHOLD, so each end of the window sets a current ratio,
  and the code weights the full-weight side, so that the highest corner holds at every code.
- The stage-2 pseudo-resistor elements are sg13_hv_nmos, not sg13_hv_pmos: with a replica on LS2
  (0.25 to 0.5 V) a PMOS gate would have to sit below VSS for 130 GOhm at ss, 0 C, while an NMOS gate
  sits above LS2 with 0.25 V to spare at 1.08 V (design notes, stage 2's replica-biased PR).

Ports of the top cell `pilnoa`: VDD, VSS; INP, INN (electrode pins); OUTP, OUTN; IREF (500 nA drawn
out of the pin); G1, G0 (code 0 = 56 dB ... 3 = 38 dB); VTUNE; SETTLE (CMOS, active high: closes both
stages' settle switches, to blank an artefact). VTUNE's two ends, as offsets from VDD/2
(benches/vtune.inc), each within VSS to VDD at every supply: VTUNE_LOW_FC = VDD/2 + 0.3 V (lowest
lower corner), VTUNE_HIGH_FC = VDD/2 - 0.2 V (highest). `pilnoa4` is one bias core, one decoder and
four channels (INP0 to INP3, INN0 to INN3, OUTP0 to OUTP3, OUTN0 to OUTN3), with VDD, VSS, IREF, G1,
G0, VTUNE and SETTLE shared; one SETTLE blanks all four channels.

## Results

Every figure below is from run O: `bash .ci/run` on a clean clone of commit cd62c16 with an empty
HOME, 26 Dec 2026, 17:03 to 18:18 UTC (4,392 s of wall time on 8 cores), exit 0. signoff/pilnoa.toml
(spec 50 of 50 rows, faults 3 of 3), signoff/pilnoa4.toml and signoff/stage1.toml ended in SIGNOFF
PASS; signoff/settle.toml (the settle rows and their faults) in SIGNOFF OPEN (spec 2 of 2, faults 1
of 2: settle_stage2_on_por, in signoff/pending). Run P, the same in a clone beside the plan's
folder (so that signoff also compared the locked limits, which passed) of a9b574d, 19:02 to 20:23 UTC,
4,837 s, exit 0, gave every value of run O (each configuration's spec/values.csv); the commits
between are documentation, the loop post reading each file once and a layout script whose GDS is
unchanged. Run K (6b6991c) is the chain before CMFB1's slow
path; run J (5d58d0d) the chain before stage 2's release delay; runs H (4173705) and I (dd46ec6)
the chain before the second cut of the settle path and of PR2.
The short table is the main rows; the datasheet has every figure with its minimum, typical and
maximum (tools/datasheet_tables.py, from the same run), and doc/design_review.rst the design review's
runs. Typical is tt (1.2 V, 27 C); worst is over the five corners (tt; ss_cold and fs_cold at 1.08 V,
0 C; ff_hot and sf_hot at 1.32 V, 70 C); CMRR and PSRR are the worst of 30 fixed-seed mismatch
samples at tt. Chain figures are with stage 1 as Magic's capacitance extraction of its layout and the
other blocks as schematics with estimated wire loads (signoff's status words call that "on the
schematic", as not every block is drawn).

| Row | Limit | Typical (tt) | Worst, where |
|---|---|---|---|
| Input-referred noise, 1 Hz to 10 kHz, 56 dB code, lowest lower corner | at most 6 uVrms | 3.78 uVrms | 4.46 uVrms (ff_hot) |
| Noise at typical, stretch | at most 4 uVrms | 3.78 uVrms | met |
| Noise efficiency factor at typical, stretch | at most 5 | 5.20 | missed by 0.20 (signoff/pending, nef_stretch) |
| Midband gain, codes 0 to 3 | 56, 50, 44, 38 dB within 1 dB | 55.69, 49.75, 43.78, 37.78 dB | 55.67, 49.73, 43.75, 37.75 dB (ss_cold) |
| Upper -3 dB corner, lowest code | at least 10 kHz | 33.5 kHz | 29.2 kHz (sf_hot) |
| Lower corner, VTUNE_LOW_FC, code 0 | at most 1 Hz | 0.228 Hz | 0.328 Hz (ff_hot, 1.08 V) |
| Lower corner, VTUNE_HIGH_FC, code 0 | at least 10 Hz | 24.4 Hz | 23.5 Hz (sf_hot, 1.08 V) |
| Lower corner, VTUNE_HIGH_FC, codes 1 to 3 (own rows) | at least 10 Hz | 23.4, 22.0, 20.0 Hz | 23.0, 21.8 (sf_hot), 19.5 Hz (ss_cold) |
| Gain at VTUNE_HIGH_FC, codes 0 and 3 (own rows) | within the gain rows | 55.68, 37.77 dB | 55.66, 37.75 dB (ss_cold) |
| THD, 2 mVpp at 1 kHz, 50 dB code | at most 0.5 % | 0.007 % | 0.013 % (ss_cold) |
| THD at VTUNE_HIGH_FC (own row, thd_high_fc) | at most 0.5 % | 0.058 % | 0.066 % (fs_cold) |
| CMRR at 50 Hz / PSRR at 1 kHz, input-referred | at least 55 dB | - | 76.5 / 90.6 dB (tt samples 5 / 19) |
| Phase margins, OTA1 dm / cm, OTA2 dm / cm | at least 55 deg | 94.2 / 60.3 / 85.9 / 66.1 deg | 93.3 (ff_hot) / 60.3 (tt) / 85.2 (ss_cold) / 66.1 deg (tt) |
| OTA1's CM loop, least margin while its gain exceeds 1 (own row) | at least 0 deg | 22.4 deg | 19.9 deg (ff_hot) |
| Settle-path loops with SETTLE high (own row, pm_settle) | at least 55 deg, or at most -6 dB | no crossing: -22.6 / -40.4 dB (stages 1 / 2) | no crossing: -16.1 / -39.9 dB (fs_cold) |
| Start-up errors from 200 us: bias / VCM1 / VCM2 | 5 % / 30 mV / 30 mV | 0.0 % / 0.3 / 1.7 mV | 0.0003 % (sf_hot) / 1.0 (ss_cold) / 2.8 mV (ss_cold) |
| VCM1 error at both supply and both temperature ends (own row) | at most 30 mV | 0.2 to 0.7 mV | 1.3 mV (sf_hot, 1.08 V, 0 C) |
| Power at 1.2 V, 27 C | at most 25 uW | 15.30 uW | - |
| Recovery after SETTLE, released at the tone's peak (own row) | at most 1 ms | 0 ms | 0.04 ms (ss_cold) |
| Model's integrated noise against the transistors | at most 10 % | 0.081 % | 0.336 % (ss_cold) |
| Logic: bench failures / unknown outputs after reset | 0 / 0 | 0 / 0 | - |
| Flow: route violations / slack slow / slack fast | 0 / >= 0 / >= 0 ns | 0 / 0.384 / 0.157 ns | - |
| Stage 1 alone, extracted, 1 kHz gain | 37 to 39 dB | 37.79 dB | 37.77 dB (ss_cold) |
| pilnoa4: crosstalk, code 0, VTUNE_LOW_FC (own rows, corners and 5 samples) | at most -60 dB | -86.2 dB | -86.2 dB (ff_hot; tt sample 4) |
| pilnoa4: stage-2 inputs of every channel from 210 us (own row) | at most 30 mV | 8.0 mV | 11.3 mV (sf_hot) |
| pilnoa4: lower corner of the last channel, VTUNE_HIGH_FC (own row) | at least 10 Hz | 24.5 Hz | 24.2 Hz (sf_hot) |
| pilnoa4: noise of channel 0, the others on their electrodes (own row) | at most 6 uVrms | 3.80 uVrms | 4.46 uVrms (ff_hot) |
| pilnoa4: power / NEF a channel (no row) | - | 14.63 uW / 5.11 | 16.95 uW (ff_hot) / 5.59 (ss_cold) |

Planted faults: bias_vcm1_tap (a diode of the VCM1 stack wired one node up; startup_cm1),
capbank_c2b_on_p1 (a capacitor unit's label on the wrong switch node; gain_50, and the model's code-1
gain moves with it), logic_en3_or (en3 as OR in the RTL; logic_bench), in signoff/settle.toml
settle_stage1_out_on_por (stage 1's output switch on the power-on pulse in place of SET, schematic and
layout; pm_settle) and settle_stage2_on_por (stage 2's release chain on the power-on pulse;
settle_recovery), and in signoff/stage1.toml layout_cf_sides_swapped (LVS). All but
settle_stage2_on_por are caught in run O (settle_stage1_out_on_por at tt, ss_cold and fs_cold);
with that one the settle row reads 0 ms at every corner (0 to 0.04 ms without it), because stage
1's output switch holds X1 while SETTLE is high and stage 2 has nothing to hold (signoff/pending).
Stage 1: 313,420 um2 drawn; one channel about 0.44 mm2 and pilnoa4 about 1.71 mm2 with the rest estimated (datasheet, 'Area').

Each bench's CPU time in run O, summed over its runs (each run one ngspice thread), read from /proc
every 2 s while CI ran (tools/cpu_times.py, so up to 2 s short a run). `make signoff` gives each
configuration a set number of cores (settle 2, pilnoa 5, pilnoa4 4, stage1 1), so some 12 runs
share the 8 cores (an operating-point run took 1.21 times its CPU time alone with 8 at once and 1.49
times with 24; design notes, 'CI wall time with the second cut'). The flow and logic benches and
stage 1's DRC, LVS and extraction run no ngspice and are not in it.

| configuration | fault | bench | runs | CPU s |
|---|---|---|---|---|
| pilnoa | - | ac | 5 | 711 |
| pilnoa | - | leak | 5 | 190 |
| pilnoa | - | loop | 5 | 1,061 |
| pilnoa | - | model | 5 | 1,468 |
| pilnoa | - | noise | 15 | 1,293 |
| pilnoa | - | power | 1 | 99 |
| pilnoa | - | reject | 30 | 1,598 |
| pilnoa | - | startup | 35 | 3,363 |
| pilnoa | - | thd | 10 | 1,096 |
| pilnoa | - | tune | 15 | 2,095 |
| pilnoa | bias_vcm1_tap | startup | 5 | 535 |
| pilnoa | capbank_c2b_on_p1 | ac | 5 | 699 |
| pilnoa4 | - | p4_ac | 10 | 2,509 |
| pilnoa4 | - | p4_noise | 5 | 3,653 |
| pilnoa4 | - | p4_startup | 5 | 3,280 |
| pilnoa4 | - | p4_tune | 5 | 1,799 |
| settle | - | loop_settle | 5 | 1,023 |
| settle | - | settle | 5 | 1,470 |
| settle | settle_stage1_out_on_por | loop_settle | 5 | 1,155 |
| settle | settle_stage2_on_por | settle | 5 | 1,610 |
| stage1 | - | stage1_gain | 3 | 206 |
| all | | | | 30,914 |

The runs took 30,914 CPU-s against the bound of 21,600 CPU-s (45 minutes on 8 cores at perfect
packing), and run O 4,392 s of wall time (pilnoa 4,368 s, pilnoa4 4,258 s, settle 4,007 s, stage1
356 s). Most of the rise over run L's 17,804 CPU-s and 2,570 s is the machine: the power bench on
0ef4ec8 (run K's design) took 98.6 s of wall time at tt here after run O, two runs on the 8 cores,
against 63 CPU-s in run L, and this design's beside it 103.9 s. The rest is
startup_cm1_vdd_temp_ends's 20 start-up runs (startup 3,363 CPU-s against 771); the loop bench, on
one deck a code in place of two, took 1,061 against 1,290. CI's wall time is over the 45 minutes
(signoff/pending, ci_wall_time).

![Stage 1 layout](doc/stage1-layout.png)

## Use

    make            netlists from the schematics, then every bench at tt, then the typical results
    make netlist    every block's netlist from its xschem schematic into build/netlists
    make layout     stage 1's layout, build/layout/stage1.gds, from layout/stage1.py (KLayout, IHP PCells)
    make layout-png doc/stage1-layout.png from that layout (KLayout's image export, layout/plot.py)
    make model      the Verilog-A model, build/model/pilnoa.osdi, from model/pilnoa.va (OpenVAF)
    make logic      the gain decoder's Icarus benches on the RTL and the chain's cells (tools/logic_bench.py)
    make flow       the gain decoder through the kit's stock OpenROAD flow (flow/run.sh)
    make test       CI: netlists, the layout, the model, the known-answer tests, and `signoff run` on every
                    configuration in signoff/ side by side, each on the Makefile's CORES_NAME cores
                    (settle.toml first: the settle rows and their faults; pilnoa.toml: the chain;
                    pilnoa4.toml: four channels; stage1.toml: the drawn stage 1)
    make sweep      the model over the VTUNE window at each code at tt: doc/model-sweep.md and
                    doc/fl-vs-vtune.png (outside CI)
    make plots      the datasheet's gain, noise, THD and settle plots from the benches at tt,
                    ss_cold and ff_hot, the thd bench with its six larger levels (tools/plots.py;
                    outside CI)
    make thd-vtune  THD at both ends and the middle of the VTUNE window at tt and fs_cold
                    (design review, R31; outside CI)
    make settle     the settle bench at the five corners released at a zero crossing, at
                    VTUNE_HIGH_FC and with SETTLE held low (design review, R25; outside CI)
    make follower   the LS2 followers' current at codes 0 to 3, VTUNE_HIGH_FC, SETTLE high and
                    after its fall, at the five corners (design review, R24; outside CI)
    make drift      VG2 over a long full-swing run (design review, R3, R21); CORNER=, VTUNE=low|high,
                    DRIFT_MS= (outside CI; results in doc/design_review.rst)
    make crossings  each block's shortest benches at the supply, temperature and passive crossings
                    that the five corners do not hold (crossings/crossings.toml; outside CI)

`make test` is what `.ci/run` calls, after installing the Python packages in requirements.txt.

The project needs these tools on the machine: xschem, ngspice 45 and KLayout with the IHP SG13G2 kit
under $PDK_ROOT, Magic and Netgen (signoff's extraction and LVS), OpenVAF (the model), Icarus Verilog
(the logic bench), OpenROAD-flow-scripts in $FLOW_HOME with Yosys, OpenROAD and OpenSTA (the flow),
Python 3 with NumPy, pytest and matplotlib, and `signoff`, the project's sign-off command, which
judges every row of the locked limits (signoff/pilnoa.limits.toml, included by signoff/pilnoa.toml)
and the project's own rows on the benches at every corner, the planted faults, and stage 1's DRC,
LVS and extraction. Its last
line is the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is listed in signoff/pending, which CI prints.

Skipped, with its reason: the specification asks for a script of the project's own that measures
LU.b and the wide-metal spacing rules. signoff's DRC runs the kit's whole deck, which holds them (LU.b,
M1.e, M1.f, Mn.e, Mn.f and TopMetal2's), and the project writes no second copy of a check that signoff
makes; signoff/pending lists it (lu_spacing_script).

## Layout of the repository

- `design/`: one xschem schematic and symbol a block (bias_core, bias_leg, ota1, dcfb1, capbank,
  dcfb2, ota2, stage1, stage2, gain_decoder, pilnoa, pilnoa4), with the reason for each device's size beside it, and the
  estimated wire loads CW_<net> (design review, R11) in every block that is not drawn.
- `layout/stage1.py`: stage 1 drawn by coordinates from the kit's PCells (Cin1 and Cf1 in one
  common-centroid array with a dummy ring, the input pair ABBA over BAAB, the sinks and mirrors
  interdigitated with dummies); `layout/plot.py` makes its picture.
- `benches/`: plain ngspice decks, one a bench of the specification's table (noise, ac, tune, thd,
  reject, loop, startup, power), the design review's leak, settle, settle-path loop (loop_settle) and
  follower benches, stage 1's
  own gain bench, pilnoa4's benches (p4_*), and the model's block benches (model_stage1,
  model_stage2) and sweep; `supply.inc` powers the chain up inside ngspice's transient operating
  point, `electrode.inc` and `load.inc` (`electrode4.inc`, `load4.inc` for pilnoa4) are every
  bench's electrode model and loads; `post_*.py` read what the decks write.
- `model/`: the Verilog-A model (pilnoa.va) and its fit (fit.py); `tools/model_bench.py` is the model
  bench, `tools/model_sweep.py` make sweep.
- `rtl/gain_decoder.sv`, `tb/` (the self-checking bench and the reset test), `tools/logic_bench.py`
  (the logic bench); `flow/` (the stock OpenROAD flow's configuration, constraints, timing script and
  the chain's decoder against the flow's netlist, run by flow/run.sh).
- `tools/flat_bench.py`: runs the loop, settle-path loop, startup and leak benches on the flattened chain, with their
  probes found by net and terminal (design review, R19); `tools/drift.py` runs `make drift`;
  `tools/plots.py` make plots; `tools/datasheet_tables.py` the datasheet's tables;
  `tools/area_estimate.py` the undrawn blocks' area; `tools/cpu_times.py` the CPU table above.
- `meas/`: measurement functions (integrated noise, THD by FFT, corner frequencies, rejection, phase
  margin) with known-answer tests in `tests/` on inputs in `tests/cases/`, as are the model fit's and
  the logic bench's; `tests/faults/`: the planted faults' patches.
- `signoff/`: the configurations, the locked limits' copy and the pending list; `crossings/`: the
  crossings' corners (outside CI).
- `doc/`: the datasheet (datasheet.md), the design review table (design_review.rst), the design notes
  (design-notes.md), the model sweep (model-sweep.md) and the plots.
