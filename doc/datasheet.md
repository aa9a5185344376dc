# Pilnoa: two-stage capacitively coupled biopotential amplifier, IHP SG13G2

Reference manual of the IP block `pilnoa` (design/pilnoa.sch) and its four-channel version `pilnoa4`
(design/pilnoa4.sch, section 11). Every figure names the run that made it; each is marked by its
source:

- **extracted**: the transistor chain in ngspice 45 with stage 1 as the capacitance extraction of its
  layout (Magic, from layout/stage1.py), the bias core and leg, stage 2 and the decoder as schematics
  with estimated wire loads (design review, R11);
- **schematic**: the transistor chain with every block as its schematic (no figure of this manual;
  the schematic chain's figures are in the design review table and the design notes);
- **model**: the Verilog-A behavioural model (model/pilnoa.va) with the parameters fitted at that
  corner to block simulations (tools/model_bench.py);
- **logic**: the gain decoder in Icarus and through the kit's stock OpenROAD flow.

## 1. What it is

Pilnoa amplifies a differential electrode signal for a batteryless neural and cardiac implant and
drives the implant's ADC with a differential voltage around mid-supply. Two capacitively coupled
stages set the gain by capacitor ratios in cap_cmim: stage 1 a folded-cascode OTA with a thick-oxide
PMOS input pair in weak inversion, Cin1/Cf1 = 80 (38 dB); stage 2 a mirror OTA with a switched
feedback array, Cin2/Cf2 = 8, 4, 2, 1 (18, 12, 6, 0 dB). DC feedback runs through pseudo-resistors
(PR1, PR2); the tuning pin sets stage 2's, and with it the lower corner, from under 1 Hz to over
10 Hz at every gain code, and PR2 sees a quarter of the output swing through a divided return, so
THD holds at both ends of the tuning window. The bias core mirrors every current from the reference current IREF into
one leg a channel, and issues SET, the power-on pulse or the SETTLE pin, which closes both stages'
settle switches, shorts each stage's outputs and presets the pseudo-resistors' gates (section 10).
A two-bit static code selects 56, 50, 44 or
38 dB.

Stage 1's common-mode feedback (CMFB1) senses each output against VCM1 = 0.4 VDD with a PMOS pair
and acts on the input pair's tail through two paths. The fast path (the sensed side's diode, a
mirror into a PMOS diode and the tail share MTC, with 200 fF leads from the outputs) sets the loop's
crossing. The slow path takes the sense error to zero at DC: the reference side's load mirrors the
sensed side below some 8 kHz, so its node carries the error with high gain, and drives a tail sink
(MNS) through a 16 kHz low-pass. The first-stage common mode then holds within a few millivolts of
0.4 VDD at every process corner and at both supply and both temperature ends (section 4).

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

Cu1 = 300 fF (Cin1 = 24 pF, Cf1 = Cu1), Cu2 = 100 fF (Cin2 = 800 fF, Cf2 = Cu2 (1 + en1 + 2 en2 + 4 en3)).

## 2. Ports

| Pin | Direction | Function | Level |
|---|---|---|---|
| VDD | supply | positive supply | 1.08 to 1.32 V |
| VSS | supply | ground | 0 V |
| INP, INN | input | electrode pins; each couples through Cin1 (24 pF) to stage 1's input; no DC path inside the block | DC level set outside (the bench's 1 TOhm to ground stands for electrode leakage) |
| OUTP, OUTN | output | differential output, OUTP - OUTN = gain x (INP - INN) in the passband, non-inverting | common mode VDD/2; 2 pF a side |
| IREF | input (current) | reference current, drawn out of the pin to VSS; the pin is a PMOS diode from VDD | 500 nA |
| G1, G0 | input (static CMOS) | gain code, code = 2 G1 + G0: 0 = 56 dB, 1 = 50 dB, 2 = 44 dB, 3 = 38 dB | VSS or VDD; static during use |
| VTUNE | input (analog) | lower-corner tuning, steering stage 2's pseudo-resistor replica current against VHOLD = VDD/2 | VTUNE_HIGH_FC to VTUNE_LOW_FC (section 3) |
| SETTLE | input (CMOS) | fast settle, active high: closes both stages' settle switches as the power-on pulse does (section 10) | VSS or VDD |

## 3. Operating conditions

| Condition | Value |
|---|---|
| Supply VDD | 1.08 to 1.32 V (typical 1.2 V) |
| Supply ramp at power-up | 10 us (the start-up bench). The power-on pulse does not fire on ramps of 1 ms or slower, nor when VDD dips to 0.5 V and returns; the stages then start without their preset, and the start-up figures of section 4 do not apply. |
| Temperature | 0 to 70 C (typical 27 C) |
| Process | SG13G2 MOS corners tt, ss, ff, sf, fs; passives typical or at their bcs and wcs ends |
| IREF | 500 nA, drawn out of the pin (in the start-up bench it rises with VDD) |
| Electrode model (bench) | per input: 10 kOhm (noiseless) in series with 1 nF from the source, 1 TOhm (noiseless) from the pin to ground; the differential source drives the two in antiphase |
| Load | 2 pF from each output to VSS |
| VTUNE window | VTUNE_HIGH_FC = VDD/2 - 0.2 V (highest lower corner) to VTUNE_LOW_FC = VDD/2 + 0.3 V (lowest); both within VSS to VDD at every supply |
| Gain code | G1, G0 static at VSS or VDD |
| SETTLE | low, unless a row says otherwise |

The five corners of every figure: tt (1.2 V, 27 C, typical passives); ss_cold (1.08 V, 0 C, wcs
passives); fs_cold (1.08 V, 0 C, typical passives); ff_hot (1.32 V, 70 C, bcs passives); sf_hot
(1.32 V, 70 C, typical passives). Rows marked "both supply ends" run each corner at 1.08 V and at
1.32 V. Four crossings that the corners do not hold (ss at 1.32 V, ff at 1.08 V, and slow or fast
devices against the other end of the passives) ran outside CI (`make crossings`; design review
table, 'Crossings'). Benches read the chain 0.3 ms after power-up (ngspice's
transient operating point with the supply ramping inside it), past the power-on pulse, which ends within 200 us.

## 4. Electrical characteristics

Min and max are the least and greatest over the runs that the "Over" column names, with the run's
corner; Typ is tt (for the mismatch samples, their median). Gains are from the differential source,
before the electrode model. Source: see the top of this manual.

<!-- tables: begin -->
<!-- generated by tools/datasheet_tables.py from run O: bash .ci/run on a clean clone of cd62c16, 26 Dec 2026, 17:03 to 18:18 UTC, SIGNOFF OPEN on settle, PASS on pilnoa, pilnoa4 and stage1; do not edit by hand -->


**Gain and bandwidth**

| Parameter | Over | Min | Typ (tt) | Max | Unit | Source | Limit |
|---|---|---|---|---|---|---|---|
| Midband gain at 1 kHz, code 0 | 5 corners | 55.67 (ss_cold) | 55.69 | 55.70 (ff_hot) | dB | extracted | 55 to 57 |
| &nbsp;&nbsp;same | 5 corners | 55.67 (ss_cold) | 55.69 | 55.70 (ff_hot) | dB | model |  |
| Midband gain at 1 kHz, code 1 | 5 corners | 49.73 (ss_cold) | 49.75 | 49.76 (ff_hot) | dB | extracted | 49 to 51 |
| &nbsp;&nbsp;same | 5 corners | 49.73 (ss_cold) | 49.76 | 49.76 (ff_hot) | dB | model |  |
| Midband gain at 1 kHz, code 2 | 5 corners | 43.75 (ss_cold) | 43.78 | 43.79 (ff_hot) | dB | extracted | 43 to 45 |
| &nbsp;&nbsp;same | 5 corners | 43.75 (ss_cold) | 43.78 | 43.79 (ff_hot) | dB | model |  |
| Midband gain at 1 kHz, code 3 | 5 corners | 37.75 (ss_cold) | 37.78 | 37.79 (ff_hot) | dB | extracted | 37 to 39 |
| &nbsp;&nbsp;same | 5 corners | 37.75 (ss_cold) | 37.78 | 37.79 (ff_hot) | dB | model |  |
| Stage 1 alone, gain at 1 kHz | tt, ss_cold, ff_hot | 37.77 (ss_cold) | 37.79 | 37.81 (ff_hot) | dB | extracted | 37 to 39 |
| Upper -3 dB corner, lowest of the four codes | 5 corners | 29.2 (sf_hot) | 33.5 | 36.5 (fs_cold) | kHz | extracted | >= 10 |
| &nbsp;&nbsp;same | 5 corners | 31.2 (sf_hot) | 35.9 | 39.2 (fs_cold) | kHz | model |  |
| Upper -3 dB corner, code 0 | 5 corners | 29.2 (sf_hot) | 33.5 | 36.5 (fs_cold) | kHz | extracted |  |
| Upper -3 dB corner, code 3 | 5 corners | 53.8 (sf_hot) | 61.2 | 66.3 (fs_cold) | kHz | extracted |  |

**Lower corner**

| Parameter | Over | Min | Typ (tt) | Max | Unit | Source | Limit |
|---|---|---|---|---|---|---|---|
| Lower -3 dB corner, code 0, VTUNE_LOW_FC | 5 corners | 0.228 (tt) | 0.228 | 0.304 (ff_hot) | Hz | extracted | <= 1 |
| &nbsp;&nbsp;same | both supply ends | 0.198 (fs_cold 1.32) | - | 0.328 (ff_hot 1.08) | Hz | extracted | <= 1 |
| &nbsp;&nbsp;same | 5 corners | 0.186 (ss_cold) | 0.221 | 0.294 (ff_hot) | Hz | model |  |
| Lower -3 dB corner, code 0, VTUNE_HIGH_FC | 5 corners | 23.9 (sf_hot) | 24.4 | 25.3 (fs_cold) | Hz | extracted | >= 10 |
| &nbsp;&nbsp;same | both supply ends | 23.5 (sf_hot 1.08) | - | 25.3 (ss_cold 1.32) | Hz | extracted | >= 10 |
| &nbsp;&nbsp;same | 5 corners | 17.0 (ss_cold) | 24.8 | 24.9 (fs_cold) | Hz | model |  |
| Lower -3 dB corner, code 1, VTUNE_LOW_FC | 5 corners | 0.096 (tt) | 0.096 | 0.190 (ff_hot) | Hz | extracted | <= 1 |
| Lower -3 dB corner, code 2, VTUNE_LOW_FC | 5 corners | 0.037 (tt) | 0.037 | 0.148 (ff_hot) | Hz | extracted | <= 1 |
| Lower -3 dB corner, code 3, VTUNE_LOW_FC | 5 corners | 0.014 (tt) | 0.014 | 0.141 (ff_hot) | Hz | extracted | <= 1 |
| Lower -3 dB corner, code 1, VTUNE_HIGH_FC | 5 corners | 23.0 (sf_hot) | 23.4 | 24.0 (fs_cold) | Hz | extracted | >= 10 (own row) |
| Lower -3 dB corner, code 2, VTUNE_HIGH_FC | 5 corners | 21.8 (sf_hot) | 22.0 | 22.4 (fs_cold) | Hz | extracted | >= 10 (own row) |
| Lower -3 dB corner, code 3, VTUNE_HIGH_FC | 5 corners | 19.5 (ss_cold) | 20.0 | 20.8 (ff_hot) | Hz | extracted | >= 10 (own row) |
| Gain at 1 kHz, code 0, VTUNE_HIGH_FC | 5 corners | 55.66 (ss_cold) | 55.68 | 55.69 (ff_hot) | dB | extracted | 55 to 57 |
| Gain at 1 kHz, code 3, VTUNE_HIGH_FC | 5 corners | 37.75 (ss_cold) | 37.77 | 37.78 (ff_hot) | dB | extracted | 37 to 39 (own row) |

**Fast settle**

| Parameter | Over | Min | Typ (tt) | Max | Unit | Source | Limit |
|---|---|---|---|---|---|---|---|
| Recovery from SETTLE's fall, code 1, VTUNE_LOW_FC, release at the tone's peak | 5 corners | 0.00 (tt) | 0.00 | 0.04 (ss_cold) | ms | extracted | <= 1 (own row) |
| Output offset in the first window after the release | 5 corners | -304.9 (ff_hot) | -301.9 | -283.3 (ss_cold) | mV diff. | extracted |  |
| THD of the record's last window | 5 corners | 0.060 (sf_hot) | 0.086 | 0.170 (ss_cold) | % | extracted |  |
| Settle-path loops with SETTLE high, worst phase margin (90: no crossing, peak at most -6 dB) | 5 corners | 90.0 (tt) | 90.0 | 90.0 (tt) | deg | extracted | >= 55 (own row) |
| Stage 1's settle loops, highest loop gain, worst code | 5 corners | -23.8 (sf_hot) | -22.6 | -16.1 (fs_cold) | dB | extracted |  |
| Stage 2's settle loops, highest loop gain, worst code | 5 corners | -40.6 (ff_hot) | -40.4 | -39.9 (fs_cold) | dB | extracted |  |

**Noise**

| Parameter | Over | Min | Typ (tt) | Max | Unit | Source | Limit |
|---|---|---|---|---|---|---|---|
| Input-referred noise, 1 Hz to 10 kHz, code 0, VTUNE_LOW_FC | 5 corners | 3.48 (ss_cold) | 3.78 | 4.46 (ff_hot) | uVrms | extracted | <= 6 |
| &nbsp;&nbsp;same | both supply ends | 3.48 (ss_cold 1.32) | - | 4.46 (ff_hot 1.32) | uVrms | extracted | <= 6 |
| &nbsp;&nbsp;same | 5 corners | 3.47 (ss_cold) | 3.77 | 4.46 (ff_hot) | uVrms | model |  |
| Model's integrated noise against the chain's | 5 corners | 0.016 (ff_hot) | 0.081 | 0.336 (ss_cold) | % | model | <= 10 |
| Noise efficiency factor on the total supply current | 5 corners | 5.20 (tt) | 5.20 | 5.64 (ff_hot) |  | extracted | <= 5 at tt (stretch) |
| Fitted white input noise at the pins | 5 corners | 20.7 (ss_cold) | 24.1 | 27.7 (sf_hot) | nV/rtHz | model |  |
| Fitted flicker input noise at the pins, at 1 Hz | 5 corners | 879 (fs_cold) | 916 | 1241 (ff_hot) | nV/rtHz | model |  |

**Linearity**

| Parameter | Over | Min | Typ (tt) | Max | Unit | Source | Limit |
|---|---|---|---|---|---|---|---|
| THD, 2 mVpp at 1 kHz, code 1 | 5 corners | 0.007 (tt) | 0.007 | 0.013 (ss_cold) | % | extracted | <= 0.5 |
| THD, 2 mVpp at 1 kHz, code 1, VTUNE_HIGH_FC | 5 corners | 0.053 (ff_hot) | 0.058 | 0.066 (fs_cold) | % | extracted | <= 0.5 (own row) |

**Rejection**

| Parameter | Over | Min | Typ (tt) | Max | Unit | Source | Limit |
|---|---|---|---|---|---|---|---|
| CMRR at 50 Hz, input-referred, code 0 | 30 samples at tt | 76.5 (tt_sample_5) | 85.4 (median) | 90.6 (tt_sample_17) | dB | extracted | >= 55 |
| PSRR at 1 kHz, input-referred, code 0 | 30 samples at tt | 90.6 (tt_sample_19) | 98.7 (median) | 111.5 (tt_sample_16) | dB | extracted | >= 55 |

**Stability and start-up**

| Parameter | Over | Min | Typ (tt) | Max | Unit | Source | Limit |
|---|---|---|---|---|---|---|---|
| OTA1 differential loop, phase margin, worst code | 5 corners | 93.3 (ff_hot) | 94.2 | 94.8 (ss_cold) | deg | extracted | >= 55 |
| OTA1 common-mode loop, phase margin, worst code | 5 corners | 60.3 (tt) | 60.3 | 71.1 (ss_cold) | deg | extracted | >= 55 |
| OTA1 common-mode loop, least of 180 deg + phase while the loop gain exceeds 1, worst code | 5 corners | 19.9 (ff_hot) | 22.4 | 26.4 (ss_cold) | deg | extracted | >= 0 (own row) |
| OTA2 differential loop, phase margin, worst code | 5 corners | 85.2 (ss_cold) | 85.9 | 86.0 (sf_hot) | deg | extracted | >= 55 |
| OTA2 common-mode loop, phase margin, worst code | 5 corners | 66.1 (tt) | 66.1 | 68.9 (ss_cold) | deg | extracted | >= 55 |
| Bias currents' error, 210 to 400 us after a 10 us ramp | 5 corners | 0.0000 (tt) | 0.0000 | 0.0003 (sf_hot) | % | extracted | <= 5 |
| Stage-1 output common-mode error, 210 to 400 us | 5 corners | 0.0 (ff_hot) | 0.3 | 1.0 (ss_cold) | mV | extracted | <= 30 |
| &nbsp;&nbsp;same | both supply ends | 0.0 (ff_hot 1.32) | - | 1.0 (ss_cold 1.08) | mV | extracted | <= 30 |
| &nbsp;&nbsp;same | both supply and temperature ends | 0.0 (ff_hot 1.32 70 C) | - | 1.3 (sf_hot 1.08 0 C) | mV | extracted | <= 30 (own row) |
| Output common-mode error, 210 to 400 us | 5 corners | 1.3 (ff_hot) | 1.7 | 2.8 (ss_cold) | mV | extracted | <= 30 |

**Supply**

| Parameter | Over | Min | Typ (tt) | Max | Unit | Source | Limit |
|---|---|---|---|---|---|---|---|
| Power at 1.2 V, 27 C, IREF included | tt only | - | 15.30 | - | uW | extracted | <= 25 |
| Supply current, IREF included | 5 corners | 12.45 (ss_cold) | 12.75 | 14.07 (ff_hot) | uA | extracted |  |
| &nbsp;&nbsp;same | both supply ends | 12.45 (ss_cold 1.08) | - | 14.07 (ff_hot 1.32) | uA | extracted |  |

**Inputs**

| Parameter | Over | Min | Typ (tt) | Max | Unit | Source | Limit |
|---|---|---|---|---|---|---|---|
| Input capacitance of each pin at 1 kHz (the model's cin) | 5 corners | 22.3 (ff_hot) | 24.7 | 27.1 (ss_cold) | pF | model |  |
| DC current into VG1 besides PR1's channel | 5 corners | 0.04 (sf_hot) | 0.21 | 0.22 (fs_cold) | fA | extracted | <= 5 (own row) |
| DC current into VG2 besides PR2's channel | 5 corners | 0.06 (ss_cold) | 0.19 | 1.39 (ff_hot) | fA | extracted | <= 15 (own row) |

**Four channels (pilnoa4)**

| Parameter | Over | Min | Typ (tt) | Max | Unit | Source | Limit |
|---|---|---|---|---|---|---|---|
| Crosstalk into each other channel, referred to its gain | 5 corners | -86.2 (ss_cold) | -86.2 | -86.2 (ff_hot) | dB | extracted | <= -60 (own row) |
| &nbsp;&nbsp;same | 5 samples at tt | -86.3 (tt_sample_5) | -86.3 | -86.2 (tt_sample_4) | dB | extracted | <= -60 (own row) |
| Route coupling from an output to the next channel's input that reaches -60 dB | 5 corners | 3.28 (ff_hot) | 3.28 | 3.29 (ss_cold) | fF | extracted |  |
| Each channel's stage-2 inputs against their source, 210 to 400 us | 5 corners | 4.6 (fs_cold) | 8.0 | 11.3 (sf_hot) | mV | extracted | <= 30 (own row) |
| Power-on pulse's margin over VHOLD's settling | 5 corners | 77.4 (ss_cold) | 78.2 | 152.1 (sf_hot) | us | extracted | >= 0 (own row) |
| Lower -3 dB corner of the last channel, VTUNE_HIGH_FC | 5 corners | 24.2 (sf_hot) | 24.5 | 24.7 (ss_cold) | Hz | extracted | >= 10 (own row) |
| Input-referred noise of channel 0, 1 Hz to 10 kHz | 5 corners | 3.55 (fs_cold) | 3.80 | 4.46 (ff_hot) | uVrms | extracted | <= 6 (own row) |
| Power a channel (a quarter of the cell's) | 5 corners | 12.89 (ss_cold) | 14.63 | 16.95 (ff_hot) | uW | extracted |  |
| Noise efficiency factor a channel (channel 0's noise, a quarter of the current) | 5 corners | 5.11 (tt) | 5.11 | 5.59 (ss_cold) |  | extracted |  |

**Gain code logic**

| Parameter | Over | Min | Typ (tt) | Max | Unit | Source | Limit |
|---|---|---|---|---|---|---|---|
| Self-checking bench failures (RTL and the chain's cells) | one run | - | 0 | - |  | logic | 0 |
| Unknown outputs after the inputs are driven | one run | - | 0 | - |  | logic | 0 |
| Routing violations, stock OpenROAD flow | one run | - | 0 | - |  | logic | 0 |
| Worst slack, slow corner, 5 % derate | one run | - | 0.384 | - | ns | logic | >= 0 |
| Worst slack, fast corner, 5 % derate | one run | - | 0.157 | - | ns | logic | >= 0 |
| Chain's decoder against the flow's netlist, differing outputs | one run | - | 0 | - |  | logic | 0 |

<!-- tables: end -->

**THD against VTUNE** (`make thd-vtune` on 8aa9cfe: the thd bench, 2 mVpp at 1 kHz, code 1, 2 to 10 ms,
schematic with stage 1 extracted; fs_cold is the worst corner of thd_high_fc)

| VTUNE | tt | fs_cold | Unit | Limit |
|---|---|---|---|---|
| VTUNE_LOW_FC (VDD/2 + 0.3 V) | 0.028 | 0.028 | % | <= 0.5 |
| middle of the window (VDD/2 + 0.05 V) | 0.018 | 0.025 | % | <= 0.5 |
| VTUNE_HIGH_FC (VDD/2 - 0.2 V) | 0.059 | 0.064 | % | <= 0.5 (own row, thd_high_fc) |

## 5. Power

15.30 uW at 1.2 V, 27 C, tt (the power bench: VDD times the mean VDD current from 1 to 2 ms after a
10 us supply ramp, IREF, both common-mode feedback loops and the power-on circuit included; run O),
against the request's 25 uW and the architecture's budget of about 12.5 uW. The total supply
current, IREF included, is 12.75 uA at tt and from 12.45 uA (ss_cold, 1.08 V) to 14.07 uA (ff_hot,
1.32 V) over the five corners and supply ends (the noise bench's settled transient, run O); at most
1.32 V x 14.07 uA = 18.6 uW. CMFB1's slow path takes some 0.47 uA of it at tt (MNS's share of the
tail). In pilnoa4 the core is shared, so a channel takes 14.63 uW at tt and at most 16.95 uW
(ff_hot) (a quarter of the cell's supply, p4_startup, run O).

## 6. Area

| Block | Area | How |
|---|---|---|
| Stage 1 (OTA1, CMFB1 with its slow path, two dcfb1, Cin1 and Cf1 arrays, local bias) | 313,420 um2 | drawn: layout/stage1.py, stage1.area_um2 of `signoff run signoff/stage1.toml` |
| Bias core (IREF mirror, cascode biases, VCM1, VCM2, power-on pulse, SET) | 14,755 um2 | estimated |
| Bias leg (one channel's currents, VHOLD with its preset and 4 pF of decoupling) | 27,606 um2 | estimated |
| Stage 2 (OTA2, CMFB2 with its capacitive path, Cin2, two capbanks, two dcfb2, PR2's divided-return string, VTUNE converter, release chain) | 82,606 um2 | estimated |
| Gain decoder (six kit cells) | 241 um2 | estimated |
| Total, one channel | about 439,000 um2 (0.44 mm2) | stage 1 drawn, the rest estimated |
| pilnoa4, four channels on one core | about 1,710,000 um2 (0.43 mm2 a channel) | the same sums |

The estimate (tools/area_estimate.py on the netlists of this release) sums each device's own
footprint (a MOS finger's channel with 0.3 um of diffusion each way, a MIM unit with its spacing, a
kit cell's LEF size, a poly resistor's b + 1 strips) and scales it by stage 1's ratio of drawn area
to the same sum (313,420 um2 over 59,096 um2: 5.30), which holds the wiring, wells, guard rings,
dummies and spacing that stage 1 needed. The gain decoder through the stock flow: 13 cells, 96.2 um2
of standard cells (flow bench). CMFB1's slow path (six 1 pF MIM units, two rhigh resistors of 40
strips and MNS, some 7,900 um2 of devices) took stage 1 from 283,090 to 313,420 um2 in a row of its
own. The single channel's estimate is over the 0.40 mm2 that the plan sets for the drawn cell, so
stage 2's drawing must hold its ratio near three (the plan's bound for a leaf) or stage 1 be
compacted.

## 7. Where the design departs from the request, and why

- **The input pairs' oxide.** Both OTAs' input pairs are sg13_hv_pmos (thick oxide), not the
  sg13_lv_pmos that the request names for stage 1. The OTA inputs are nodes that a pseudo-resistor
  holds with femtoamperes: a thin-oxide gate leaks picoamperes into them (264 pA into VG1 with an lv
  pair, the leak bench at tt; design notes, 'lv pair, leak bench'), which would pull VG1 far from its
  DC level and the lower corner with it. The hv pair's gate current is nil in the kit's model; the
  leak bench reads under 1 fA into VG1 (section 4). The price is the hv card's flicker noise, which
  the noise row holds.
- **The PR2 gates' replica.** The stage-2 pseudo-resistor gates hang on the tuning pin through a
  replica, not on the pin itself: wired to the pin, one VTUNE gave 0.38 Hz at ss_cold and 707 Hz at
  ff_hot (design review, R20), because a pseudo-resistor's conductance is exponential in its
  gate-source voltage and that voltage's threshold moves with process and temperature. Here VTUNE
  steers 25 nA units against VHOLD = VDD/2; one side feeds the PR2 replicas at full weight, the other
  at 1/128, so each end of the window sets a current ratio, which holds across corners. The code
  adds en1 + 2 en2 + 4 en3 units on a second pair whose other side goes to VSS: the highest corner
  scales with Cf2 and holds at every code, while the lowest keeps one unit (design review, R24).
- **The PR2 elements** are sg13_hv_nmos, not sg13_hv_pmos: with the replica on LS2 (0.25 to 0.5 V) a
  PMOS gate would have to sit below VSS for 130 GOhm at ss, 0 C, while an NMOS gate sits above LS2
  with 0.25 V to spare at 1.08 V (design notes, stage 2's replica-biased PR).

## 8. Behavioural model

`model/pilnoa.va` (OpenVAF; `make model` writes build/model/pilnoa.osdi; continuous time only) on the
transistor cell's ports, VDD VSS INP INN OUTP OUTN IREF G1 G0 VTUNE SETTLE:

    Vout(s) = A2(code) HP(s, fl2) LP(s, fh2) * A1 HP(s, fl1) LP(s, fh1) * (Vin + vn)
    fl2 = k2(code) fl2_max (x + (1 - x) / fl2_ratio),  x = 1 / (1 + exp((VTUNE - VDD/2 - vt_off) / vt_slope))
    S_vn(f) = sw + kf / f at the pins;  each pin loads its source with cin;  OUTP/OUTN = VDD/2 +- Vout/2
    while SETTLE is high: fl1 = fl1_set, fl2 = fl2_set

Its parameters come from block simulations at the same corner: the model bench
(tools/model_bench.py) runs stage 1 with the bias block (benches/model_stage1.sp: gain and poles from
the pins, input capacitance from the electrode's current, output noise) and stage 2 with the bias
block and the decoder (benches/model_stage2.sp: gain and poles at each code, the lower pole at 11
VTUNE points, input noise), fits them (model/fit.py: each stage's first-order poles from its 1 kHz
gain and -3 dB points; the steering law by least squares in log fl; sw and kf keeping the integral
of the pins' noise over frequency and over log frequency), writes the card (pilnoa_model.spice in
the bench's run folder, a subcircuit `pilnoa` on the cell's ports) and compares the model's
integrated input noise, from the noise bench's own deck, with the transistor chain's at that corner
(the row model_noise, at most 10 %; section 4). Known-answer tests: tests/test_model_fit.py.

Use: load build/model/pilnoa.osdi (`pre_osdi` or a .spiceinit `osdi` line), include a card, and
instantiate `xamp VDD VSS INP INN OUTP OUTN IREF G1 G0 VTUNE SETTLE pilnoa`. The settle poles fl1_set
and fl2_set come from the block decks run with SETTLE high. Not modelled: distortion and output swing
(section 4 gives the largest outputs), offset and mismatch, supply and common-mode rejection, the
power-on pulse, SETTLE's edges and the sample that its release leaves (section 10), the supply
current beyond IREF (parameter idd, default 0).

The model's lower corner comes from the stage-2 block 0.3 ms after power-up, whose VG2 - LS2 offset
differs from the chain's; the chain's and the model's lower corners stand side by side in section 4
and in doc/model-sweep.md (design notes, 'The model bench's first runs').

`make sweep` (tools/model_sweep.py) fits the model at tt and sweeps it over 26 VTUNE points of the
window at each code: doc/model-sweep.md (the table, and the model against the chain's tune bench)
and the plot below.

## 9. Gain decoder

`rtl/gain_decoder.sv` (combinational: en1 = G1 | G0, en2 = G1, en3 = G1 & G0 and their complements);
in the chain as six kit cells (design/gain_decoder.sch). The logic bench (tb/, the `logic` bench)
checks the RTL and the chain's cells against a reference model of the code table over every code and
every change of code, and a reset test counts any unknown output once the inputs are driven. The
flow bench (flow/run.sh) runs the RTL through the kit's stock OpenROAD flow (ihp-sg13g2, CORNERS slow
and fast, a 100 ns virtual clock bounding input-to-output delay, 5 % derate), times the routed
netlist at each corner alone, and shows the chain's decoder equal to the flow's netlist over the
four codes. Figures: section 4, 'Gain code logic'.

## 10. Fast settle

SETTLE, high, closes the settle switches of both stages as the power-on pulse does. The bias core
forms SET = POR or SETTLE in its slow stage (a NOR of 0.3/20 um hv devices in place of the first
inverter after the Schmitt trigger), so SET and SETB have edges of about 1 us. While SET is high:

| Stage | Input switches | Level for both OTA inputs | Output switch | Opens after SET falls |
|---|---|---|---|---|
| 1 | VG1P, VG1N to LSB1; PR1's gates preset from the fast replica | LSB1: the two boost followers' outputs joined | lv transmission gate across X1P and X1N, 1.6 kOhm at ss_cold | inputs with SET; output switch one slow inverter later (fully open 1.0 us after SET's 50 % crossing at ss_cold) |
| 2 | VG2P, VG2N to VL2; the tune converter preset to its high-corner side | VL2: the centre of PR2's divided-return string | lv transmission gate across OUTP and OUTN, 2.5 kOhm at ss_cold | inputs some 20 us after SET, after stage 1 has settled its release step (the release chain's first inverter slowed by a long pull-up and 294 fF), output switch one slow pair later (45.8 and 47.7 us at ss_cold, 12.8 and 13.6 us at ff_hot; the settle deck by hand on 3ed0cc0) |

Each output switch breaks its stage's differential loop while the inputs are held (gm Ron about
0.13 in stage 1 and 0.04 in stage 2), so no loop through a settle switch is closed around an OTA: the
settle-path loops (loop_settle, row pm_settle) peak at -16.1 dB at worst in stage 1 (fs_cold) and
-39.9 dB in stage 2 (fs_cold), with no crossing (run O). Both VG nodes of a stage see one level, so
the followers' mismatch does not set the held state. A stimulation or pacing artefact that arrives
while SETTLE is high does not reach the output, except through the switches' edges; once SETTLE
falls, stage 1 keeps the sample of its input at that instant, and the lower corner takes it out.
In pilnoa4 one SETTLE blanks all four channels at once.

The settle bench (benches/settle.sp, signoff/settle.toml): code 1, VTUNE_LOW_FC, the 2 mVpp 1 kHz
tone from t = 0, a 100 mV, 1 ms differential pulse in series from 0.5 ms, SETTLE high from 0.5 ms to
2.25 ms (the tone's positive peak, the worst phase), the record to 10 ms after the fall. Recovery is
the time from SETTLE's fall to the first one-period window after which every window has at most
0.5 % THD and a mean common mode within 30 mV of VDD/2; a record that never recovers reads 10 ms.
The held offset is the first recovered window's differential mean.

| Corner | At the tone's peak (the row, run O): recovery, offset at the release | At a zero crossing: recovery, held offset | VTUNE_HIGH_FC: offset at the release, decay to 1/e, last window's THD | SETTLE held low: offset, last window's THD |
|---|---|---|---|---|
| tt | 0 ms, -301.9 mV | 0.02 ms, -56.1 mV | -267.4 mV, 5.15 ms, 0.63 % | -696 mV, 6.1 % |
| ss_cold | 0.04 ms, -283.3 mV | 0.06 ms, -118.4 mV | -248.1 mV, 4.96 ms, 0.56 % | -649 mV, 9.0 % |
| ff_hot | 0 ms, -304.9 mV | 0.01 ms, -32.4 mV | -270.7 mV, 5.08 ms, 0.65 % | -1,255 mV, 14.2 % |
| fs_cold | 0.02 ms, -292.4 mV | 0.04 ms, -92.9 mV | -256.4 mV, 4.90 ms, 0.57 % | -627 mV, 7.7 % |
| sf_hot | 0 ms, -304.1 mV | 0.01 ms, -39.2 mV | -272.2 mV, 5.33 ms, 0.67 % | -1,083 mV, 19.2 % |

The three right-hand columns are `make settle` on 76c971a, whose design is run O's (the same deck
with the release at 2.0 ms, with VTUNE at VTUNE_HIGH_FC, and with SETTLE held low). Without fast
settle no corner recovers within 10 ms of the release time. Stage 2 takes its sample when SET2
falls, 13 to 46 us after SET: released at a zero crossing, the held offset holds the tone's change
over that delay through stage 1 (-32.4 to -118.4 mV against -9.7 to -36.8 mV on 5d58d0d, before
the delay), which stays under the offset of a release at the peak. At VTUNE_HIGH_FC the held
offset decays with PR2's own time constant (4.9 to 5.3 ms; 0.40 to 0.75 ms before the divided
return, when the large offset drove PR2 far beyond its linear range), and the last window (9 to
10 ms) reads 0.56 to 0.67 % from the offset's slope across it, so the recovery reads 10 ms there;
no row reads it (section 13).

The output through the artefact at tt, ss_cold and ff_hot (settle bench, run H of 4173705, before
the second cut of the settle path: at ss_cold and ff_hot it shows the misses that this cut removed):

![Output through the artefact](settle-artefact.png)

The held sample at the tone's peak is about 0.3 V at the output, so the tone and the sample need
some 1.3 Vpp of linear swing with the output common mode held: stage 1 carries its share with
0.072 % THD at ss_cold (stage1_gain, -80 mV held under 160 mVpp at X1), and OTA2's capacitive
common-mode path holds the output's common mode at the peaks (design notes, 'OTA2: the held
sample's swing at ss_cold').

Under mismatch (reject bench's 30 samples at tt, code 0, signoff sim on 3ed0cc0), 0.3 ms after a
release X1P - X1N reads 22.0 mV sigma and OUTP - OUTN 27.8 mV sigma (-43.3 to +61.6 mV): stage 2
opens its inputs after stage 1 has settled to its release step, so the output keeps stage 2's own
offset. Before the release chain's delay (run J) stage 2 passed some 45 % of stage 1's step and the
output read 76.7 mV sigma (design notes, 'Release under mismatch').

## 11. Four channels: pilnoa4

`pilnoa4` (design/pilnoa4.sch) is one bias core, one gain decoder and four channels, each with its
own bias leg (its currents and its own VHOLD). The gain code, VTUNE and SETTLE are shared, so the
four channels always run at the same gain and lower corner, and SETTLE blanks all four at once.

| Pin | Function |
|---|---|
| VDD, VSS | supplies, shared |
| INP0 to INP3, INN0 to INN3 | channel k's electrode pins |
| OUTP0 to OUTP3, OUTN0 to OUTN3 | channel k's differential output, 2 pF a side |
| IREF | 500 nA for all four channels, drawn out of the pin |
| G1, G0 | gain code, all channels |
| VTUNE | lower-corner tuning, all channels |
| SETTLE | fast settle, all channels |

Each channel has the electrode model and the 2 pF loads in its benches (benches/electrode4.inc,
benches/load4.inc). signoff/pilnoa4.toml runs its rows at the five corners; their figures are in
section 4, 'Four channels (pilnoa4)'. The power a channel is a quarter of the cell's supply current
in the start-up bench, and the NEF a channel takes channel 0's noise with that quarter.

## 12. Plots

Gain against frequency at each code (extracted; tt solid, ss_cold dashed, ff_hot dotted):

![Gain against frequency](gain-vs-frequency.png)

Lower corner against VTUNE at the four codes (model, tt; the stage-2 block's and the chain's
transistor points):

![Lower corner against VTUNE](fl-vs-vtune.png)

Input-referred noise density, code 0, VTUNE_LOW_FC (extracted):

![Input noise density](noise-density.png)

THD against output amplitude, code 1 (extracted):

![THD against amplitude](thd-vs-amplitude.png)

The output through the artefact is in section 10. Stage 1 layout (layout/stage1.py):

![Stage 1 layout](stage1-layout.png)

Generators: gain, noise, THD and settle by tools/plots.py from run H's run folders of the ac, noise,
thd and settle benches at tt, ss_cold and ff_hot (before the second cut of the settle path and of
PR2; not drawn again for run J) (`make plots` runs the same benches through
signoff sim); the lower corner by tools/model_sweep.py (`make sweep`, commit aff0a1a, named in
doc/model-sweep.md); the layout by layout/plot.py (`make layout-png`). Each PNG's footer names its run.

## 13. Known limits and open items

- The power-on pulse fires only on a fast supply ramp (the start-up bench's 10 us); on a ramp of
  1 ms or slower, or after a dip to 0.5 V, the stages start without their preset (section 3).
- OTA2's capacitive common-mode path takes its charge at power-up; every bench reads the chain within
  12.3 ms of a supply ramp. A dc operating point at full supply puts its sense nodes where MA1/MA2
  are off (0.315 V at ss_cold); the level the chip holds after seconds to minutes is not simulated
  (signoff/pending, ota2_cm_path_long_run).
- The planted fault settle_stage2_on_por is not caught: with stage 1's output switch holding X1
  during SETTLE, stage 2 has nothing to hold whether its own switches close or not (0 ms at every
  corner with the fault, 0 to 0.04 ms without it, run O). The stage-1 fault
  settle_stage1_out_on_por is caught by pm_settle at tt, ss_cold and fs_cold.
- Crosstalk in pilnoa4 is the route coupling's (0.16 fF from an output route to the next channel's
  input, the floorplan's estimate); 3.3 fF would reach -60 dB (section 4). The substrate is not in
  the bench.
- After a release at VTUNE_HIGH_FC the held offset decays with PR2's own time constant (4.9 to
  5.3 ms), and the window from 9 to 10 ms still reads 0.56 to 0.67 % from the offset's slope across
  it (make settle on 76c971a, section 10); no row reads a release at VTUNE_HIGH_FC.
- CI took 4,392 s on 8 cores in run O against the design review's 45 minutes (2,570 to 2,722 s in
  runs L, M and N on the same machine before it ran some 1.5 times slower, and before the start-up
  row at both temperature ends; signoff/pending, ci_wall_time).
- The benches read the chain 0.3 ms after power-up. The lower corner depends on the offset between
  VG2 and LS2 that the power-on pulse leaves and PR2 then takes out over its own time constant (some
  16 ms at VTUNE_HIGH_FC, seconds at VTUNE_LOW_FC); its settled value is not measured.
- The power-on pulse's Schmitt trigger regenerates within one 0.2 us step of the transient
  operating point at ff_hot; a different step could decide a run there (design review, R18, open).
- Under full swing at VTUNE_HIGH_FC, VG2 drifted some +87 mV in 400 ms (fs_cold, drift runs before
  the bias split) and OTA2's tail kept 0.157 V, under the 0.2 V aim (design review, R21).
- OTA2's outputs reach about 0.2 V from each rail at 1.08 V, not 0.15 V (design notes).
- The bias core and leg, stage 2 and the decoder are not drawn: their wire loads and area are
  estimates.
