# Pilnoa: two-stage capacitively coupled biopotential amplifier, IHP SG13G2

Reference manual of the IP block `pilnoa` (design/pilnoa.sch), release candidate. Every figure names
the run that made it; each is marked by its source:

- **extracted**: the transistor chain in ngspice 45 with stage 1 as the capacitance extraction of its
  layout (Magic, from layout/stage1.py), the bias block, stage 2 and the decoder as schematics with
  estimated wire loads (design review, R11);
- **schematic**: the transistor chain with every block as its schematic;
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
10 Hz. The bias block mirrors every current from the reference current IREF and issues a power-on
pulse that settles the pseudo-resistor nodes. A two-bit static code selects 56, 50, 44 or 38 dB.

```
        electrode model              STAGE 1 (drawn)                            STAGE 2
 vin+ -10k-1n- INP -||Cin1 (80 Cu1)-+ VG1P                                 +-||Cin2 (8 Cu2)-+ VG2P
                                    |--||Cf1---------------+               |                |--capbank (1,2,4,8 Cu2)--+
                                    |--PR1--LS1N<-follower-+ X1N           |                |--PR2--LS2N<-follower---+ OUTN
                                    +->| OTA1 folded cascode |-> X1P/X1N --+                +->| OTA2 mirror |-> OUTP/OUTN
 vin- -10k-1n- INN -||Cin1 ---------+->| hv PMOS pair, CMFB1 |                                 | hv PMOS pair, CMFB2 |  2 pF
                                         settle switches VG1-LS1 on POR          settle switches VG2-LS2 on POR
 IREF -> BIAS -> tail, sink, cascode, follower and PR1 biases; VCM1 = 0.4 VDD; VCM2, VHOLD = VDD/2; POR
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

## 3. Operating conditions

| Condition | Value |
|---|---|
| Supply VDD | 1.08 to 1.32 V (typical 1.2 V) |
| Temperature | 0 to 70 C (typical 27 C) |
| Process | SG13G2 MOS corners tt, ss, ff, sf, fs; passives at their bcs and wcs ends |
| IREF | 500 nA, drawn out of the pin (in the start-up bench it rises with VDD) |
| Electrode model (bench) | per input: 10 kOhm (noiseless) in series with 1 nF from the source, 1 TOhm (noiseless) from the pin to ground; the differential source drives the two in antiphase |
| Load | 2 pF from each output to VSS |
| VTUNE window | VTUNE_HIGH_FC = VDD/2 - 0.2 V (highest lower corner) to VTUNE_LOW_FC = VDD/2 + 0.3 V (lowest); both within VSS to VDD at every supply |
| Gain code | G1, G0 static at VSS or VDD |

The five corners of every figure: tt (1.2 V, 27 C, typical passives); ss_cold and fs_cold (1.08 V,
0 C, wcs passives); ff_hot and sf_hot (1.32 V, 70 C, bcs passives). Rows marked "both supply ends"
run each corner at 1.08 V and at 1.32 V. Benches read the chain 0.3 ms after power-up (ngspice's
transient operating point with the supply ramping inside it), past the power-on pulse (97 to 162 us).

## 4. Electrical characteristics

Min and max are the least and greatest over the runs that the "Over" column names, with the run's
corner; Typ is tt (for the mismatch samples, their median). Gains are from the differential source,
before the electrode model. Source: see the top of this manual.

<!-- tables: begin -->
<!-- tables: end -->

## 5. Power

Power at 1.2 V, 27 C, tt, from a transient 1 to 2 ms after a 10 us supply ramp, IREF and both
common-mode feedback loops included: see section 4 (power_uw). The supply current at each corner is
in section 4 too (the noise bench's settled transient). Budget (architecture, 'Power budget'): about
12.5 uW; the chain's total current at tt is the noise bench's itot_ua.

## 6. Area

| Block | Area | How |
|---|---|---|
| Stage 1 (OTA1, CMFB1, two dcfb1, Cin1 and Cf1 arrays, local bias) | 282,090 um2 | drawn: layout/stage1.py, stage1.area_um2 of `signoff run signoff/stage1.toml` (run B) |
| Bias block | 43,209 um2 | estimated |
| Stage 2 (OTA2, CMFB2, Cin2, two capbanks, two dcfb2, VTUNE converter) | 41,552 um2 | estimated |
| Gain decoder (six kit cells) | 251 um2 | estimated |
| Total | about 367,000 um2 (0.37 mm2) | stage 1 drawn, the rest estimated |

The estimate (tools/area_estimate.py on the netlists of this release) sums each device's own
footprint (a MOS finger's channel with 0.3 um of diffusion each way, a MIM unit with its spacing, a
kit cell's LEF size) and scales it by stage 1's ratio of drawn area to the same sum (282,090 um2 over
50,969 um2: 5.53), which holds the wiring, wells, guard rings, dummies and spacing that stage 1
needed. The gain decoder through the stock flow: 13 cells, 96.2 um2 of standard cells (flow bench).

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
  steers a 25 nA tail against VHOLD = VDD/2; one side feeds the PR2 replicas at full weight, the other
  at 1/128, so each end of the window sets a current ratio, which holds across corners.
- **The PR2 elements** are sg13_hv_nmos, not sg13_hv_pmos: with the replica on LS2 (0.25 to 0.5 V) a
  PMOS gate would have to sit below VSS for 130 GOhm at ss, 0 C, while an NMOS gate sits above LS2
  with 0.25 V to spare at 1.08 V (design notes, stage 2's replica-biased PR).

## 8. Behavioural model

`model/pilnoa.va` (OpenVAF; `make model` writes build/model/pilnoa.osdi; continuous time only) on the
transistor cell's ports, VDD VSS INP INN OUTP OUTN IREF G1 G0 VTUNE:

    Vout(s) = A2(code) HP(s, fl2) LP(s, fh2) * A1 HP(s, fl1) LP(s, fh1) * (Vin + vn)
    fl2 = k2(code) fl2_max (x + (1 - x) / fl2_ratio),  x = 1 / (1 + exp((VTUNE - VDD/2 - vt_off) / vt_slope))
    S_vn(f) = sw + kf / f at the pins;  each pin loads its source with cin;  OUTP/OUTN = VDD/2 +- Vout/2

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
instantiate `xamp VDD VSS INP INN OUTP OUTN IREF G1 G0 VTUNE pilnoa`. Not modelled: distortion and
output swing (section 4 gives the largest outputs), offset and mismatch, supply and common-mode
rejection, the power-on pulse, the supply current beyond IREF (parameter idd, default 0).

The model's lower corner comes from the stage-2 block 0.3 ms after power-up, whose VG2 - LS2 offset
differs from the chain's; the chain's and the model's lower corners stand side by side in section 4
and in docs/model-sweep.md (design notes, 'The model bench's first runs').

`make sweep` (tools/model_sweep.py) fits the model at tt and sweeps it over 26 VTUNE points of the
window at each code: docs/model-sweep.md (the table, and the model against the chain's tune bench)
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

## 10. Plots

Gain against frequency at each code (extracted; tt solid, ss_cold dashed, ff_hot dotted):

![Gain against frequency](gain-vs-frequency.png)

Lower corner against VTUNE (model, tt, each code; the stage-2 block's and the chain's transistor
points):

![Lower corner against VTUNE](fl-vs-vtune.png)

Input-referred noise density, code 0, VTUNE_LOW_FC (extracted):

![Input noise density](noise-density.png)

THD against output amplitude, code 1 (extracted):

![THD against amplitude](thd-vs-amplitude.png)

Stage 1 layout (layout/stage1.py):

![Stage 1 layout](stage1-layout.png)

Generators: gain, noise and THD by tools/plots.py (`make plots`: signoff sim of the ac, noise and thd
benches at tt, ss_cold and ff_hot, commit ff8fdd4, 25 Dec 2026 07:47 UTC; the circuits and benches of
this release but for the loads' move to benches/load.inc, which leaves the netlists the same); the
lower corner by tools/model_sweep.py (`make sweep`, named in docs/model-sweep.md); the layout by
layout/plot.py (`make layout-png`). Each PNG's footer names its run.

## 11. Known limits and open items

- The benches read the chain 0.3 ms after power-up. The lower corner depends on the offset between
  VG2 and LS2 that the power-on pulse leaves and PR2 then takes out over its own time constant (some
  16 ms at VTUNE_HIGH_FC, seconds at VTUNE_LOW_FC): the chain's corner at VTUNE_HIGH_FC at ss_cold is
  18.6 Hz after 0.3 ms, 15.2 Hz after 3 ms and 16.8 Hz after 30 ms (design notes, 'The model bench's
  first runs'); its settled value is not measured.
- The power-on pulse's Schmitt trigger regenerates within one 0.2 us step of the transient
  operating point at ff_hot; a different step could decide a run there (design review, R18, open).
- Under full swing at VTUNE_HIGH_FC, VG2 drifts some +87 mV in 400 ms (fs_cold) and OTA2's tail
  keeps 0.157 V, under the 0.2 V aim (design review, R21).
- OTA2's outputs reach about 0.2 V from each rail at 1.08 V, not 0.15 V (design notes).
- Stage 2 and the bias block are not drawn: their wire loads and area are estimates.
