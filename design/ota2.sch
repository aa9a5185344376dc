v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {ota2: fully differential mirror OTA, hv PMOS pair, uncascoded PMOS loads, low-voltage NMOS cascodes, NMOS difference-pair CMFB} 0 -160 0 0 0.4 0.4 {}
T {Tail 1 uA from VBP (4x ref); each pair half (0.5 uA) is mirrored 1:1 by a low-voltage cascode mirror (M3/M3C -> M5/M5C)
into its output; the PMOS loads M7/M8 are uncascoded and long (design review, R16; the cascoded loads of the first
cut left M7C 4 mV at +160 mV). For 0.5 % THD each output swings to about 0.2 V from either rail at 1.08 V (thd
bench, fs_cold: 1.37 Vpp differential); the CMFB's hold on the CM at the peaks sets that (design notes).
The NMOS side keeps a cascode: an lv NMOS of L 4 to 16 um has only 3 to 10 MOhm at 0.5 uA (DIBL), 40 dB with the loads;
its source sits at about 4 to 6 kT/q (VBC from the self-cascode MBC2/MBC3), and the diode side M3C holds M3 at the
same VDS as M5, so the 1:1 ratio holds at every corner.
CMFB, dc: two lv NMOS pairs (OUTP-VCM, OUTN-VCM), 50 nA each; the VCM-side drains (CMC) feed the PMOS load diode MPY,
so a CM rise cuts the load current (negative loop). Their hv NMOS tails (MCT1/MCT2) mirror MCR, fed from VBP by
the stack MR1..MR4: the CMFB current follows the OTA tail (both from VBP), and the hv tails do not move with VDS
as an lv NMOS does (lv tails from VBN left the output CM 26 mV high at ff_hot). VBN is not used inside ota2 any more;
the port stays so that stage2 is unchanged while dcfb2 is redesigned.
CMFB, capacitive: CSP/CSN average the outputs onto CMS, CRC copies VCM onto CMR, with the same VDD share (CSU, CRU);
the hv pair MA1/MA2 (100 nA) compares them into X and CMC. Charge set at power-up; the pseudo-resistors to VRR give
the dc point and move CMS and CMR together. It holds the CM over +-0.33 V a side at ss_cold, where the dc pairs saturate.
A dc operating point at full supply leaves CMS and CMR at leakage level with MA1/MA2 off: start benches from a supply ramp.
Input pair thick oxide: no gate current into the pseudo-resistor nodes.
Wire loads (architecture, 'Wire loads', R11): CW_<net> to VSS, 0.1 fF/um of route plus 1 fF a via stack, from a
floorplan of about 70 x 50 um (pair as ABBA 30 x 15 um, mirrors and cascodes 25 x 20 um, loads and CMFB 30 x 15 um).
Series-stack nodes (c3..c6, r1..r3, nbc) are shared diffusion between stacked devices: no route, no estimate.} 0 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 250 0 0 {name=MT l=4u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 320 220 340 220 {lab=VDD}
C {devices/lab_pin.sym} 340 220 0 1 {name=l1 sig_type=std_logic lab=VDD}
N 280 250 260 250 {lab=VBP}
C {devices/lab_pin.sym} 260 250 0 0 {name=l2 sig_type=std_logic lab=VBP}
N 320 280 340 280 {lab=tail}
C {devices/lab_pin.sym} 340 280 0 1 {name=l3 sig_type=std_logic lab=tail}
N 320 250 340 250 {lab=VDD}
C {devices/lab_pin.sym} 340 250 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {MT: 1 uA tail = 4 x the 2u/4u ref (same 2u fingers); L 4u for ro} 370 240 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 430 0 0 {name=M1 l=0.5u w=200u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
N 320 400 340 400 {lab=tail}
C {devices/lab_pin.sym} 340 400 0 1 {name=l5 sig_type=std_logic lab=tail}
N 280 430 260 430 {lab=INP}
C {devices/lab_pin.sym} 260 430 0 0 {name=l6 sig_type=std_logic lab=INP}
N 320 460 340 460 {lab=a}
C {devices/lab_pin.sym} 340 460 0 1 {name=l7 sig_type=std_logic lab=a}
N 320 430 340 430 {lab=tail}
C {devices/lab_pin.sym} 340 430 0 1 {name=l8 sig_type=std_logic lab=tail}
T {M1: hv (no gate leak on VG2); W/L 400 deep weak inversion: VSG 0.11 V below W/L 40 at 0.5 uA, so the tail keeps >= 0.2 V at ss/fs cold with VG2 near 0.27 V (R21); Cgg ~0.14 pF; gm ~14 uS} 370 420 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 610 0 0 {name=M2 l=0.5u w=200u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
N 320 580 340 580 {lab=tail}
C {devices/lab_pin.sym} 340 580 0 1 {name=l9 sig_type=std_logic lab=tail}
N 280 610 260 610 {lab=INN}
C {devices/lab_pin.sym} 260 610 0 0 {name=l10 sig_type=std_logic lab=INN}
N 320 640 340 640 {lab=b}
C {devices/lab_pin.sym} 340 640 0 1 {name=l11 sig_type=std_logic lab=b}
N 320 610 340 610 {lab=tail}
C {devices/lab_pin.sym} 340 610 0 1 {name=l12 sig_type=std_logic lab=tail}
T {M2: matched to M1, separate instance} 370 600 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 790 0 0 {name=M3 l=8u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 760 340 760 {lab=c3}
C {devices/lab_pin.sym} 340 760 0 1 {name=l13 sig_type=std_logic lab=c3}
N 280 790 260 790 {lab=a}
C {devices/lab_pin.sym} 260 790 0 0 {name=l14 sig_type=std_logic lab=a}
N 320 820 340 820 {lab=VSS}
C {devices/lab_pin.sym} 340 820 0 1 {name=l15 sig_type=std_logic lab=VSS}
N 320 790 340 790 {lab=VSS}
C {devices/lab_pin.sym} 340 790 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {M3: mirror input 0.5 uA, gate on a through M3C; L 8u: matching, mirror pole ~7 MHz} 370 780 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 970 0 0 {name=M4 l=8u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 940 340 940 {lab=c4}
C {devices/lab_pin.sym} 340 940 0 1 {name=l17 sig_type=std_logic lab=c4}
N 280 970 260 970 {lab=b}
C {devices/lab_pin.sym} 260 970 0 0 {name=l18 sig_type=std_logic lab=b}
N 320 1000 340 1000 {lab=VSS}
C {devices/lab_pin.sym} 340 1000 0 1 {name=l19 sig_type=std_logic lab=VSS}
N 320 970 340 970 {lab=VSS}
C {devices/lab_pin.sym} 340 970 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {M4: as M3} 370 960 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1150 0 0 {name=M3C l=4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 1120 340 1120 {lab=a}
C {devices/lab_pin.sym} 340 1120 0 1 {name=l21 sig_type=std_logic lab=a}
N 280 1150 260 1150 {lab=VBC}
C {devices/lab_pin.sym} 260 1150 0 0 {name=l22 sig_type=std_logic lab=VBC}
N 320 1180 340 1180 {lab=c3}
C {devices/lab_pin.sym} 340 1180 0 1 {name=l23 sig_type=std_logic lab=c3}
N 320 1150 340 1150 {lab=VSS}
C {devices/lab_pin.sym} 340 1150 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {M3C: as M5C: M3 sits at the VDS of M5 (ratio 1 at every corner)} 370 1140 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1330 0 0 {name=M4C l=4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 1300 340 1300 {lab=b}
C {devices/lab_pin.sym} 340 1300 0 1 {name=l25 sig_type=std_logic lab=b}
N 280 1330 260 1330 {lab=VBC}
C {devices/lab_pin.sym} 260 1330 0 0 {name=l26 sig_type=std_logic lab=VBC}
N 320 1360 340 1360 {lab=c4}
C {devices/lab_pin.sym} 340 1360 0 1 {name=l27 sig_type=std_logic lab=c4}
N 320 1330 340 1330 {lab=VSS}
C {devices/lab_pin.sym} 340 1330 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {M4C: as M3C} 370 1320 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1510 0 0 {name=M5 l=8u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 1480 340 1480 {lab=c5}
C {devices/lab_pin.sym} 340 1480 0 1 {name=l29 sig_type=std_logic lab=c5}
N 280 1510 260 1510 {lab=a}
C {devices/lab_pin.sym} 260 1510 0 0 {name=l30 sig_type=std_logic lab=a}
N 320 1540 340 1540 {lab=VSS}
C {devices/lab_pin.sym} 340 1540 0 1 {name=l31 sig_type=std_logic lab=VSS}
N 320 1510 340 1510 {lab=VSS}
C {devices/lab_pin.sym} 340 1510 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {M5: ratio 1 copy of M3; VDS 0.12 to 0.17 V, over 4 kT/q} 370 1500 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1690 0 0 {name=M6 l=8u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 1660 340 1660 {lab=c6}
C {devices/lab_pin.sym} 340 1660 0 1 {name=l33 sig_type=std_logic lab=c6}
N 280 1690 260 1690 {lab=b}
C {devices/lab_pin.sym} 260 1690 0 0 {name=l34 sig_type=std_logic lab=b}
N 320 1720 340 1720 {lab=VSS}
C {devices/lab_pin.sym} 340 1720 0 1 {name=l35 sig_type=std_logic lab=VSS}
N 320 1690 340 1690 {lab=VSS}
C {devices/lab_pin.sym} 340 1690 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {M6: ratio 1 copy of M4} 370 1680 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1870 0 0 {name=M5C l=4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 1840 340 1840 {lab=OUTP}
C {devices/lab_pin.sym} 340 1840 0 1 {name=l37 sig_type=std_logic lab=OUTP}
N 280 1870 260 1870 {lab=VBC}
C {devices/lab_pin.sym} 260 1870 0 0 {name=l38 sig_type=std_logic lab=VBC}
N 320 1900 340 1900 {lab=c5}
C {devices/lab_pin.sym} 340 1900 0 1 {name=l39 sig_type=std_logic lab=c5}
N 320 1870 340 1870 {lab=VSS}
C {devices/lab_pin.sym} 340 1870 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {M5C: cascode, W/L 4 deep weak inversion (VDSsat ~0.1 V); lifts the NMOS side from 3 MOhm (M5 alone at 0.14 V) to ~140 MOhm (op, tt)} 370 1860 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2050 0 0 {name=M6C l=4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 2020 340 2020 {lab=OUTN}
C {devices/lab_pin.sym} 340 2020 0 1 {name=l41 sig_type=std_logic lab=OUTN}
N 280 2050 260 2050 {lab=VBC}
C {devices/lab_pin.sym} 260 2050 0 0 {name=l42 sig_type=std_logic lab=VBC}
N 320 2080 340 2080 {lab=c6}
C {devices/lab_pin.sym} 340 2080 0 1 {name=l43 sig_type=std_logic lab=c6}
N 320 2050 340 2050 {lab=VSS}
C {devices/lab_pin.sym} 340 2050 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {M6C: as M5C} 370 2040 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2230 0 0 {name=M7 l=8u w=1.5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
N 320 2200 340 2200 {lab=VDD}
C {devices/lab_pin.sym} 340 2200 0 1 {name=l45 sig_type=std_logic lab=VDD}
N 280 2230 260 2230 {lab=CMC}
C {devices/lab_pin.sym} 260 2230 0 0 {name=l46 sig_type=std_logic lab=CMC}
N 320 2260 340 2260 {lab=OUTP}
C {devices/lab_pin.sym} 340 2260 0 1 {name=l47 sig_type=std_logic lab=OUTP}
N 320 2230 340 2230 {lab=VDD}
C {devices/lab_pin.sym} 340 2230 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {M7: 0.5 uA load = 5 x MPY (0.3u fingers as MPY); no cascode; L 8u: 150 MOhm (op, tt), so gm1 Rout ~900; narrow fingers keep the CMC node small: with 0.8u fingers pm2_cm was 50 deg (CMC pole near 300 kHz), with 0.3u 61 deg (tt, code 0)} 370 2220 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2410 0 0 {name=M8 l=8u w=1.5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
N 320 2380 340 2380 {lab=VDD}
C {devices/lab_pin.sym} 340 2380 0 1 {name=l49 sig_type=std_logic lab=VDD}
N 280 2410 260 2410 {lab=CMC}
C {devices/lab_pin.sym} 260 2410 0 0 {name=l50 sig_type=std_logic lab=CMC}
N 320 2440 340 2440 {lab=OUTN}
C {devices/lab_pin.sym} 340 2440 0 1 {name=l51 sig_type=std_logic lab=OUTN}
N 320 2410 340 2410 {lab=VDD}
C {devices/lab_pin.sym} 340 2410 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {M8: as M7} 370 2400 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2590 0 0 {name=MC1 l=20u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 2560 340 2560 {lab=X}
C {devices/lab_pin.sym} 340 2560 0 1 {name=l53 sig_type=std_logic lab=X}
N 280 2590 260 2590 {lab=OUTP}
C {devices/lab_pin.sym} 260 2590 0 0 {name=l54 sig_type=std_logic lab=OUTP}
N 320 2620 340 2620 {lab=sa}
C {devices/lab_pin.sym} 340 2620 0 1 {name=l55 sig_type=std_logic lab=sa}
N 320 2590 340 2590 {lab=VSS}
C {devices/lab_pin.sym} 340 2590 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {MC1: dc CMFB pair, W/L 1/67, 6 um2 for matching; saturates beyond about +-0.13 V a side at ss_cold, where MA1/MA2 hold the CM} 370 2580 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2770 0 0 {name=MC2 l=20u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 2740 340 2740 {lab=CMC}
C {devices/lab_pin.sym} 340 2740 0 1 {name=l57 sig_type=std_logic lab=CMC}
N 280 2770 260 2770 {lab=VCM}
C {devices/lab_pin.sym} 260 2770 0 0 {name=l58 sig_type=std_logic lab=VCM}
N 320 2800 340 2800 {lab=sa}
C {devices/lab_pin.sym} 340 2800 0 1 {name=l59 sig_type=std_logic lab=sa}
N 320 2770 340 2770 {lab=VSS}
C {devices/lab_pin.sym} 340 2770 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {MC2: as MC1} 370 2760 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 250 0 0 {name=MC3 l=20u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2720 220 2740 220 {lab=X}
C {devices/lab_pin.sym} 2740 220 0 1 {name=l61 sig_type=std_logic lab=X}
N 2680 250 2660 250 {lab=OUTN}
C {devices/lab_pin.sym} 2660 250 0 0 {name=l62 sig_type=std_logic lab=OUTN}
N 2720 280 2740 280 {lab=sb}
C {devices/lab_pin.sym} 2740 280 0 1 {name=l63 sig_type=std_logic lab=sb}
N 2720 250 2740 250 {lab=VSS}
C {devices/lab_pin.sym} 2740 250 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {MC3: as MC1} 2770 240 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 430 0 0 {name=MC4 l=20u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2720 400 2740 400 {lab=CMC}
C {devices/lab_pin.sym} 2740 400 0 1 {name=l65 sig_type=std_logic lab=CMC}
N 2680 430 2660 430 {lab=VCM}
C {devices/lab_pin.sym} 2660 430 0 0 {name=l66 sig_type=std_logic lab=VCM}
N 2720 460 2740 460 {lab=sb}
C {devices/lab_pin.sym} 2740 460 0 1 {name=l67 sig_type=std_logic lab=sb}
N 2720 430 2740 430 {lab=VSS}
C {devices/lab_pin.sym} 2740 430 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {MC4: as MC1} 2770 420 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 610 0 0 {name=MCT1 l=4u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2720 580 2740 580 {lab=sa}
C {devices/lab_pin.sym} 2740 580 0 1 {name=l69 sig_type=std_logic lab=sa}
N 2680 610 2660 610 {lab=VBR}
C {devices/lab_pin.sym} 2660 610 0 0 {name=l70 sig_type=std_logic lab=VBR}
N 2720 640 2740 640 {lab=VSS}
C {devices/lab_pin.sym} 2740 640 0 1 {name=l71 sig_type=std_logic lab=VSS}
N 2720 610 2740 610 {lab=VSS}
C {devices/lab_pin.sym} 2740 610 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {MCT1: 50 nA = 4/5 x MCR; hv: ~7%/V against VDS (lv NMOS: 180%/V at ff_hot)} 2770 600 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 790 0 0 {name=MCT2 l=4u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2720 760 2740 760 {lab=sb}
C {devices/lab_pin.sym} 2740 760 0 1 {name=l73 sig_type=std_logic lab=sb}
N 2680 790 2660 790 {lab=VBR}
C {devices/lab_pin.sym} 2660 790 0 0 {name=l74 sig_type=std_logic lab=VBR}
N 2720 820 2740 820 {lab=VSS}
C {devices/lab_pin.sym} 2740 820 0 1 {name=l75 sig_type=std_logic lab=VSS}
N 2720 790 2740 790 {lab=VSS}
C {devices/lab_pin.sym} 2740 790 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {MCT2: as MCT1} 2770 780 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 970 0 0 {name=MCR l=4u w=10u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2720 940 2740 940 {lab=VBR}
C {devices/lab_pin.sym} 2740 940 0 1 {name=l77 sig_type=std_logic lab=VBR}
N 2680 970 2660 970 {lab=VBR}
C {devices/lab_pin.sym} 2660 970 0 0 {name=l78 sig_type=std_logic lab=VBR}
N 2720 1000 2740 1000 {lab=VSS}
C {devices/lab_pin.sym} 2740 1000 0 1 {name=l79 sig_type=std_logic lab=VSS}
N 2720 970 2740 970 {lab=VSS}
C {devices/lab_pin.sym} 2740 970 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {MCR: hv diode at 62.5 nA, 5 fingers of the MCT finger; VGS 0.4 to 0.6 V} 2770 960 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1150 0 0 {name=MR1 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2720 1120 2740 1120 {lab=VDD}
C {devices/lab_pin.sym} 2740 1120 0 1 {name=l81 sig_type=std_logic lab=VDD}
N 2680 1150 2660 1150 {lab=VBP}
C {devices/lab_pin.sym} 2660 1150 0 0 {name=l82 sig_type=std_logic lab=VBP}
N 2720 1180 2740 1180 {lab=r1}
C {devices/lab_pin.sym} 2740 1180 0 1 {name=l83 sig_type=std_logic lab=r1}
N 2720 1150 2740 1150 {lab=VDD}
C {devices/lab_pin.sym} 2740 1150 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {MR1..MR4: four ref units (2u/4u) in series: 1/4 of the 250 nA ref, 62.5 nA, tracking the tail MT} 2770 1140 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1330 0 0 {name=MR2 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2720 1300 2740 1300 {lab=r1}
C {devices/lab_pin.sym} 2740 1300 0 1 {name=l85 sig_type=std_logic lab=r1}
N 2680 1330 2660 1330 {lab=VBP}
C {devices/lab_pin.sym} 2660 1330 0 0 {name=l86 sig_type=std_logic lab=VBP}
N 2720 1360 2740 1360 {lab=r2}
C {devices/lab_pin.sym} 2740 1360 0 1 {name=l87 sig_type=std_logic lab=r2}
N 2720 1330 2740 1330 {lab=VDD}
C {devices/lab_pin.sym} 2740 1330 0 1 {name=l88 sig_type=std_logic lab=VDD}
T {MR2: as MR1} 2770 1320 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1510 0 0 {name=MR3 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2720 1480 2740 1480 {lab=r2}
C {devices/lab_pin.sym} 2740 1480 0 1 {name=l89 sig_type=std_logic lab=r2}
N 2680 1510 2660 1510 {lab=VBP}
C {devices/lab_pin.sym} 2660 1510 0 0 {name=l90 sig_type=std_logic lab=VBP}
N 2720 1540 2740 1540 {lab=r3}
C {devices/lab_pin.sym} 2740 1540 0 1 {name=l91 sig_type=std_logic lab=r3}
N 2720 1510 2740 1510 {lab=VDD}
C {devices/lab_pin.sym} 2740 1510 0 1 {name=l92 sig_type=std_logic lab=VDD}
T {MR3: as MR1} 2770 1500 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1690 0 0 {name=MR4 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2720 1660 2740 1660 {lab=r3}
C {devices/lab_pin.sym} 2740 1660 0 1 {name=l93 sig_type=std_logic lab=r3}
N 2680 1690 2660 1690 {lab=VBP}
C {devices/lab_pin.sym} 2660 1690 0 0 {name=l94 sig_type=std_logic lab=VBP}
N 2720 1720 2740 1720 {lab=VBR}
C {devices/lab_pin.sym} 2740 1720 0 1 {name=l95 sig_type=std_logic lab=VBR}
N 2720 1690 2740 1690 {lab=VDD}
C {devices/lab_pin.sym} 2740 1690 0 1 {name=l96 sig_type=std_logic lab=VDD}
T {MR4: as MR1} 2770 1680 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1870 0 0 {name=MPX l=8u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2720 1840 2740 1840 {lab=VDD}
C {devices/lab_pin.sym} 2740 1840 0 1 {name=l97 sig_type=std_logic lab=VDD}
N 2680 1870 2660 1870 {lab=X}
C {devices/lab_pin.sym} 2660 1870 0 0 {name=l98 sig_type=std_logic lab=X}
N 2720 1900 2740 1900 {lab=X}
C {devices/lab_pin.sym} 2740 1900 0 1 {name=l99 sig_type=std_logic lab=X}
N 2720 1870 2740 1870 {lab=VDD}
C {devices/lab_pin.sym} 2740 1870 0 1 {name=l100 sig_type=std_logic lab=VDD}
T {MPX: dummy diode: keeps the sense drains at the CMC level} 2770 1860 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 2050 0 0 {name=MPY l=8u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2720 2020 2740 2020 {lab=VDD}
C {devices/lab_pin.sym} 2740 2020 0 1 {name=l101 sig_type=std_logic lab=VDD}
N 2680 2050 2660 2050 {lab=CMC}
C {devices/lab_pin.sym} 2660 2050 0 0 {name=l102 sig_type=std_logic lab=CMC}
N 2720 2080 2740 2080 {lab=CMC}
C {devices/lab_pin.sym} 2740 2080 0 1 {name=l103 sig_type=std_logic lab=CMC}
N 2720 2050 2740 2050 {lab=VDD}
C {devices/lab_pin.sym} 2740 2050 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {MPY: CMC diode, 100 nA at balance; M7/M8 = 5x (same finger)} 2770 2040 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 2230 0 0 {name=MBC1 l=4u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2720 2200 2740 2200 {lab=VDD}
C {devices/lab_pin.sym} 2740 2200 0 1 {name=l105 sig_type=std_logic lab=VDD}
N 2680 2230 2660 2230 {lab=VBP}
C {devices/lab_pin.sym} 2660 2230 0 0 {name=l106 sig_type=std_logic lab=VBP}
N 2720 2260 2740 2260 {lab=VBC}
C {devices/lab_pin.sym} 2740 2260 0 1 {name=l107 sig_type=std_logic lab=VBC}
N 2720 2230 2740 2230 {lab=VDD}
C {devices/lab_pin.sym} 2740 2230 0 1 {name=l108 sig_type=std_logic lab=VDD}
T {MBC1: 50 nA = 0.2 x ref} 2770 2220 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 2410 0 0 {name=MBC2 l=4u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2720 2380 2740 2380 {lab=VBC}
C {devices/lab_pin.sym} 2740 2380 0 1 {name=l109 sig_type=std_logic lab=VBC}
N 2680 2410 2660 2410 {lab=VBC}
C {devices/lab_pin.sym} 2660 2410 0 0 {name=l110 sig_type=std_logic lab=VBC}
N 2720 2440 2740 2440 {lab=nbc}
C {devices/lab_pin.sym} 2740 2440 0 1 {name=l111 sig_type=std_logic lab=nbc}
N 2720 2410 2740 2410 {lab=VSS}
C {devices/lab_pin.sym} 2740 2410 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {MBC2: diode of the self-cascode VBC} 2770 2400 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 2590 0 0 {name=MBC3 l=16u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2720 2560 2740 2560 {lab=nbc}
C {devices/lab_pin.sym} 2740 2560 0 1 {name=l113 sig_type=std_logic lab=nbc}
N 2680 2590 2660 2590 {lab=VBC}
C {devices/lab_pin.sym} 2660 2590 0 0 {name=l114 sig_type=std_logic lab=VBC}
N 2720 2620 2740 2620 {lab=VSS}
C {devices/lab_pin.sym} 2740 2620 0 1 {name=l115 sig_type=std_logic lab=VSS}
N 2720 2590 2740 2590 {lab=VSS}
C {devices/lab_pin.sym} 2740 2590 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {MBC3: gate on VBC, 4x MBC2's L: VBC = VGS(M5C) + 0.12 to 0.17 V, so M5/M6 sit at 5 to 6 kT/q} 2770 2580 0 0 0.18 0.18 {}
C {devices/capa.sym} 300 3100 0 0 {name=CW_OUTP m=1 value=10f footprint=1206 device="wire estimate"}
N 300 3070 300 3050 {lab=OUTP}
C {devices/lab_pin.sym} 300 3050 1 0 {name=l117 sig_type=std_logic lab=OUTP}
N 300 3130 300 3150 {lab=VSS}
C {devices/lab_pin.sym} 300 3150 3 0 {name=l118 sig_type=std_logic lab=VSS}
T {CW_OUTP: 70 um (M5C, M7, MC1, pin) + 3 vias} 320 3090 0 0 0.15 0.15 {}
C {devices/capa.sym} 300 3300 0 0 {name=CW_OUTN m=1 value=10f footprint=1206 device="wire estimate"}
N 300 3270 300 3250 {lab=OUTN}
C {devices/lab_pin.sym} 300 3250 1 0 {name=l119 sig_type=std_logic lab=OUTN}
N 300 3330 300 3350 {lab=VSS}
C {devices/lab_pin.sym} 300 3350 3 0 {name=l120 sig_type=std_logic lab=VSS}
T {CW_OUTN: as CW_OUTP} 320 3290 0 0 0.15 0.15 {}
C {devices/capa.sym} 300 3500 0 0 {name=CW_a m=1 value=7f footprint=1206 device="wire estimate"}
N 300 3470 300 3450 {lab=a}
C {devices/lab_pin.sym} 300 3450 1 0 {name=l121 sig_type=std_logic lab=a}
N 300 3530 300 3550 {lab=VSS}
C {devices/lab_pin.sym} 300 3550 3 0 {name=l122 sig_type=std_logic lab=VSS}
T {CW_a: 40 um (M1, M3C, M3/M5 gates) + 3 vias} 320 3490 0 0 0.15 0.15 {}
C {devices/capa.sym} 300 3700 0 0 {name=CW_b m=1 value=7f footprint=1206 device="wire estimate"}
N 300 3670 300 3650 {lab=b}
C {devices/lab_pin.sym} 300 3650 1 0 {name=l123 sig_type=std_logic lab=b}
N 300 3730 300 3750 {lab=VSS}
C {devices/lab_pin.sym} 300 3750 3 0 {name=l124 sig_type=std_logic lab=VSS}
T {CW_b: as CW_a} 320 3690 0 0 0.15 0.15 {}
C {devices/capa.sym} 300 3900 0 0 {name=CW_tail m=1 value=6f footprint=1206 device="wire estimate"}
N 300 3870 300 3850 {lab=tail}
C {devices/lab_pin.sym} 300 3850 1 0 {name=l125 sig_type=std_logic lab=tail}
N 300 3930 300 3950 {lab=VSS}
C {devices/lab_pin.sym} 300 3950 3 0 {name=l126 sig_type=std_logic lab=VSS}
T {CW_tail: 40 um across the ABBA pair + 2 vias} 320 3890 0 0 0.15 0.15 {}
C {devices/capa.sym} 300 4100 0 0 {name=CW_CMC m=1 value=10f footprint=1206 device="wire estimate"}
N 300 4070 300 4050 {lab=CMC}
C {devices/lab_pin.sym} 300 4050 1 0 {name=l127 sig_type=std_logic lab=CMC}
N 300 4130 300 4150 {lab=VSS}
C {devices/lab_pin.sym} 300 4150 3 0 {name=l128 sig_type=std_logic lab=VSS}
T {CW_CMC: 60 um (MPY, M7, M8, MC2, MC4) + 4 vias} 320 4090 0 0 0.15 0.15 {}
C {devices/capa.sym} 300 4300 0 0 {name=CW_X m=1 value=4.5f footprint=1206 device="wire estimate"}
N 300 4270 300 4250 {lab=X}
C {devices/lab_pin.sym} 300 4250 1 0 {name=l129 sig_type=std_logic lab=X}
N 300 4330 300 4350 {lab=VSS}
C {devices/lab_pin.sym} 300 4350 3 0 {name=l130 sig_type=std_logic lab=VSS}
T {CW_X: 25 um + 2 vias} 320 4290 0 0 0.15 0.15 {}
C {devices/capa.sym} 2700 3100 0 0 {name=CW_sa m=1 value=2f footprint=1206 device="wire estimate"}
N 2700 3070 2700 3050 {lab=sa}
C {devices/lab_pin.sym} 2700 3050 1 0 {name=l131 sig_type=std_logic lab=sa}
N 2700 3130 2700 3150 {lab=VSS}
C {devices/lab_pin.sym} 2700 3150 3 0 {name=l132 sig_type=std_logic lab=VSS}
T {CW_sa: 10 um + 1 via} 2720 3090 0 0 0.15 0.15 {}
C {devices/capa.sym} 2700 3300 0 0 {name=CW_sb m=1 value=2f footprint=1206 device="wire estimate"}
N 2700 3270 2700 3250 {lab=sb}
C {devices/lab_pin.sym} 2700 3250 1 0 {name=l133 sig_type=std_logic lab=sb}
N 2700 3330 2700 3350 {lab=VSS}
C {devices/lab_pin.sym} 2700 3350 3 0 {name=l134 sig_type=std_logic lab=VSS}
T {CW_sb: 10 um + 1 via} 2720 3290 0 0 0.15 0.15 {}
C {devices/capa.sym} 2700 3500 0 0 {name=CW_VBC m=1 value=9f footprint=1206 device="wire estimate"}
N 2700 3470 2700 3450 {lab=VBC}
C {devices/lab_pin.sym} 2700 3450 1 0 {name=l135 sig_type=std_logic lab=VBC}
N 2700 3530 2700 3550 {lab=VSS}
C {devices/lab_pin.sym} 2700 3550 3 0 {name=l136 sig_type=std_logic lab=VSS}
T {CW_VBC: 60 um to four cascode gates + 3 vias} 2720 3490 0 0 0.15 0.15 {}
C {devices/capa.sym} 2700 3700 0 0 {name=CW_VBR m=1 value=6f footprint=1206 device="wire estimate"}
N 2700 3670 2700 3650 {lab=VBR}
C {devices/lab_pin.sym} 2700 3650 1 0 {name=l137 sig_type=std_logic lab=VBR}
N 2700 3730 2700 3750 {lab=VSS}
C {devices/lab_pin.sym} 2700 3750 3 0 {name=l138 sig_type=std_logic lab=VSS}
T {CW_VBR: 40 um (MCR, MCT1, MCT2) + 2 vias} 2720 3690 0 0 0.15 0.15 {}
C {devices/capa.sym} 2700 3900 0 0 {name=CW_VBP m=1 value=8f footprint=1206 device="wire estimate"}
N 2700 3870 2700 3850 {lab=VBP}
C {devices/lab_pin.sym} 2700 3850 1 0 {name=l139 sig_type=std_logic lab=VBP}
N 2700 3930 2700 3950 {lab=VSS}
C {devices/lab_pin.sym} 2700 3950 3 0 {name=l140 sig_type=std_logic lab=VSS}
T {CW_VBP: 50 um (MT, MR1..4, MBC1) + 3 vias} 2720 3890 0 0 0.15 0.15 {}
C {devices/capa.sym} 2700 4100 0 0 {name=CW_VCM m=1 value=5f footprint=1206 device="wire estimate"}
N 2700 4070 2700 4050 {lab=VCM}
C {devices/lab_pin.sym} 2700 4050 1 0 {name=l141 sig_type=std_logic lab=VCM}
N 2700 4130 2700 4150 {lab=VSS}
C {devices/lab_pin.sym} 2700 4150 3 0 {name=l142 sig_type=std_logic lab=VSS}
T {CW_VCM: 30 um (MC2, MC4) + 2 vias} 2720 4090 0 0 0.15 0.15 {}
C {devices/iopin.sym} -200 100 0 0 {name=p200 lab=VDD}
C {devices/iopin.sym} -200 130 0 0 {name=p201 lab=VSS}
C {devices/ipin.sym} -200 160 0 0 {name=p202 lab=INP}
C {devices/ipin.sym} -200 190 0 0 {name=p203 lab=INN}
C {devices/opin.sym} -200 220 0 0 {name=p204 lab=OUTP}
C {devices/opin.sym} -200 250 0 0 {name=p205 lab=OUTN}
C {devices/ipin.sym} -200 280 0 0 {name=p206 lab=VCM}
C {devices/ipin.sym} -200 310 0 0 {name=p207 lab=VBP}
C {devices/ipin.sym} -200 340 0 0 {name=p208 lab=VBN}
C {sg13g2_pr/cap_cmim.sym} 5000 250 0 0 {name=CSP model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
N 5000 220 5000 200 {lab=CMS}
C {devices/lab_pin.sym} 5000 200 1 0 {name=l300 sig_type=std_logic lab=CMS}
N 5000 280 5000 300 {lab=OUTP}
C {devices/lab_pin.sym} 5000 300 3 0 {name=l301 sig_type=std_logic lab=OUTP}
T {CSP: 200 fF, top plate on CMS; 1.3 pF of Cf2 and load beside it} 5020 240 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 5000 450 0 0 {name=CSN model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
N 5000 420 5000 400 {lab=CMS}
C {devices/lab_pin.sym} 5000 400 1 0 {name=l302 sig_type=std_logic lab=CMS}
N 5000 480 5000 500 {lab=OUTN}
C {devices/lab_pin.sym} 5000 500 3 0 {name=l303 sig_type=std_logic lab=OUTN}
T {CSN: as CSP} 5020 440 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 5000 650 0 0 {name=CSU model=cap_cmim w=16.3u l=16.3u m=1 spiceprefix=X}
N 5000 620 5000 600 {lab=CMS}
C {devices/lab_pin.sym} 5000 600 1 0 {name=l304 sig_type=std_logic lab=CMS}
N 5000 680 5000 700 {lab=VDD}
C {devices/lab_pin.sym} 5000 700 3 0 {name=l305 sig_type=std_logic lab=VDD}
T {CSU: 400 fF: CMS at about (VDD/2 + VDD)/2, where the hv pair conducts; CM sense gain 1/2} 5020 640 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 5000 850 0 0 {name=CRC model=cap_cmim w=16.3u l=16.3u m=1 spiceprefix=X}
N 5000 820 5000 800 {lab=CMR}
C {devices/lab_pin.sym} 5000 800 1 0 {name=l306 sig_type=std_logic lab=CMR}
N 5000 880 5000 900 {lab=VCM}
C {devices/lab_pin.sym} 5000 900 3 0 {name=l307 sig_type=std_logic lab=VCM}
T {CRC: 400 fF = CSP + CSN} 5020 840 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 5000 1050 0 0 {name=CRU model=cap_cmim w=16.3u l=16.3u m=1 spiceprefix=X}
N 5000 1020 5000 1000 {lab=CMR}
C {devices/lab_pin.sym} 5000 1000 1 0 {name=l308 sig_type=std_logic lab=CMR}
N 5000 1080 5000 1100 {lab=VDD}
C {devices/lab_pin.sym} 5000 1100 3 0 {name=l309 sig_type=std_logic lab=VDD}
T {CRU: as CSU, so VDD moves CMS and CMR alike} 5020 1040 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5800 250 0 0 {name=MA1 l=0.5u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 5820 220 5840 220 {lab=X}
C {devices/lab_pin.sym} 5840 220 0 1 {name=l310 sig_type=std_logic lab=X}
N 5780 250 5760 250 {lab=CMS}
C {devices/lab_pin.sym} 5760 250 0 0 {name=l311 sig_type=std_logic lab=CMS}
N 5820 280 5840 280 {lab=sc}
C {devices/lab_pin.sym} 5840 280 0 1 {name=l312 sig_type=std_logic lab=sc}
N 5820 250 5840 250 {lab=VSS}
C {devices/lab_pin.sym} 5840 250 0 1 {name=l313 sig_type=std_logic lab=VSS}
T {MA1: hv, no gate current into CMS; weak inversion, VGS 0.57 V at ss_cold} 5870 240 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5800 430 0 0 {name=MA2 l=0.5u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 5820 400 5840 400 {lab=CMC}
C {devices/lab_pin.sym} 5840 400 0 1 {name=l314 sig_type=std_logic lab=CMC}
N 5780 430 5760 430 {lab=CMR}
C {devices/lab_pin.sym} 5760 430 0 0 {name=l315 sig_type=std_logic lab=CMR}
N 5820 460 5840 460 {lab=sc}
C {devices/lab_pin.sym} 5840 460 0 1 {name=l316 sig_type=std_logic lab=sc}
N 5820 430 5840 430 {lab=VSS}
C {devices/lab_pin.sym} 5840 430 0 1 {name=l317 sig_type=std_logic lab=VSS}
T {MA2: as MA1} 5870 420 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5800 610 0 0 {name=MAT l=4u w=16u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
N 5820 580 5840 580 {lab=sc}
C {devices/lab_pin.sym} 5840 580 0 1 {name=l318 sig_type=std_logic lab=sc}
N 5780 610 5760 610 {lab=VBR}
C {devices/lab_pin.sym} 5760 610 0 0 {name=l319 sig_type=std_logic lab=VBR}
N 5820 640 5840 640 {lab=VSS}
C {devices/lab_pin.sym} 5840 640 0 1 {name=l320 sig_type=std_logic lab=VSS}
N 5820 610 5840 610 {lab=VSS}
C {devices/lab_pin.sym} 5840 610 0 1 {name=l321 sig_type=std_logic lab=VSS}
T {MAT: 100 nA = 8/5 x MCR; with MCT1/MCT2 the CMC diode keeps 100 nA at balance} 5870 600 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5800 790 0 0 {name=MPS1 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 5820 760 5840 760 {lab=ps}
C {devices/lab_pin.sym} 5840 760 0 1 {name=l322 sig_type=std_logic lab=ps}
N 5780 790 5760 790 {lab=ps}
C {devices/lab_pin.sym} 5760 790 0 0 {name=l323 sig_type=std_logic lab=ps}
N 5820 820 5840 820 {lab=CMS}
C {devices/lab_pin.sym} 5840 820 0 1 {name=l324 sig_type=std_logic lab=CMS}
N 5820 790 5840 790 {lab=ps}
C {devices/lab_pin.sym} 5840 790 0 1 {name=l325 sig_type=std_logic lab=ps}
T {MPS1/MPS2: back-to-back pseudo-resistor, CMS to VRR, dc point only} 5870 780 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5800 970 0 0 {name=MPS2 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 5820 940 5840 940 {lab=ps}
C {devices/lab_pin.sym} 5840 940 0 1 {name=l326 sig_type=std_logic lab=ps}
N 5780 970 5760 970 {lab=ps}
C {devices/lab_pin.sym} 5760 970 0 0 {name=l327 sig_type=std_logic lab=ps}
N 5820 1000 5840 1000 {lab=VRR}
C {devices/lab_pin.sym} 5840 1000 0 1 {name=l328 sig_type=std_logic lab=VRR}
N 5820 970 5840 970 {lab=ps}
C {devices/lab_pin.sym} 5840 970 0 1 {name=l329 sig_type=std_logic lab=ps}
T {MPS2: as MPS1} 5870 960 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5800 1150 0 0 {name=MPR1 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 5820 1120 5840 1120 {lab=pr}
C {devices/lab_pin.sym} 5840 1120 0 1 {name=l330 sig_type=std_logic lab=pr}
N 5780 1150 5760 1150 {lab=pr}
C {devices/lab_pin.sym} 5760 1150 0 0 {name=l331 sig_type=std_logic lab=pr}
N 5820 1180 5840 1180 {lab=CMR}
C {devices/lab_pin.sym} 5840 1180 0 1 {name=l332 sig_type=std_logic lab=CMR}
N 5820 1150 5840 1150 {lab=pr}
C {devices/lab_pin.sym} 5840 1150 0 1 {name=l333 sig_type=std_logic lab=pr}
T {MPR1: as MPS1, CMR side} 5870 1140 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5800 1330 0 0 {name=MPR2 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 5820 1300 5840 1300 {lab=pr}
C {devices/lab_pin.sym} 5840 1300 0 1 {name=l334 sig_type=std_logic lab=pr}
N 5780 1330 5760 1330 {lab=pr}
C {devices/lab_pin.sym} 5760 1330 0 0 {name=l335 sig_type=std_logic lab=pr}
N 5820 1360 5840 1360 {lab=VRR}
C {devices/lab_pin.sym} 5840 1360 0 1 {name=l336 sig_type=std_logic lab=VRR}
N 5820 1330 5840 1330 {lab=pr}
C {devices/lab_pin.sym} 5840 1330 0 1 {name=l337 sig_type=std_logic lab=pr}
T {MPR2: as MPS1} 5870 1320 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5800 1510 0 0 {name=MRP l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 5820 1480 5840 1480 {lab=VDD}
C {devices/lab_pin.sym} 5840 1480 0 1 {name=l338 sig_type=std_logic lab=VDD}
N 5780 1510 5760 1510 {lab=VBP}
C {devices/lab_pin.sym} 5760 1510 0 0 {name=l339 sig_type=std_logic lab=VBP}
N 5820 1540 5840 1540 {lab=VRR}
C {devices/lab_pin.sym} 5840 1540 0 1 {name=l340 sig_type=std_logic lab=VRR}
N 5820 1510 5840 1510 {lab=VDD}
C {devices/lab_pin.sym} 5840 1510 0 1 {name=l341 sig_type=std_logic lab=VDD}
T {MRP: about 60 nA, 1/4 of a ref unit} 5870 1500 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5800 1690 0 0 {name=MRA l=0.5u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 5820 1660 5840 1660 {lab=VRR}
C {devices/lab_pin.sym} 5840 1660 0 1 {name=l342 sig_type=std_logic lab=VRR}
N 5780 1690 5760 1690 {lab=VRR}
C {devices/lab_pin.sym} 5760 1690 0 0 {name=l343 sig_type=std_logic lab=VRR}
N 5820 1720 5840 1720 {lab=rr}
C {devices/lab_pin.sym} 5840 1720 0 1 {name=l344 sig_type=std_logic lab=rr}
N 5820 1690 5840 1690 {lab=VSS}
C {devices/lab_pin.sym} 5840 1690 0 1 {name=l345 sig_type=std_logic lab=VSS}
T {MRA: replica of MA1 on MRB: VRR = VGS(MA) + 0.2 to 0.3 V} 5870 1680 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5800 1870 0 0 {name=MRB l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 5820 1840 5840 1840 {lab=rr}
C {devices/lab_pin.sym} 5840 1840 0 1 {name=l346 sig_type=std_logic lab=rr}
N 5780 1870 5760 1870 {lab=rr}
C {devices/lab_pin.sym} 5760 1870 0 0 {name=l347 sig_type=std_logic lab=rr}
N 5820 1900 5840 1900 {lab=VSS}
C {devices/lab_pin.sym} 5840 1900 0 1 {name=l348 sig_type=std_logic lab=VSS}
N 5820 1870 5840 1870 {lab=VSS}
C {devices/lab_pin.sym} 5840 1870 0 1 {name=l349 sig_type=std_logic lab=VSS}
T {MRB: diode, room for MAT} 5870 1860 0 0 0.18 0.18 {}
C {devices/capa.sym} 5000 1400 0 0 {name=CW_CMS m=1 value=3f footprint=1206 device="wire estimate"}
N 5000 1370 5000 1350 {lab=CMS}
N 5000 1430 5000 1450 {lab=VSS}
C {devices/lab_pin.sym} 5000 1350 1 0 {name=l350 sig_type=std_logic lab=CMS}
C {devices/lab_pin.sym} 5000 1450 3 0 {name=l351 sig_type=std_logic lab=VSS}
T {CW_CMS: 15 um + 1 via} 5020 1390 0 0 0.15 0.15 {}
C {devices/capa.sym} 5000 1600 0 0 {name=CW_CMR m=1 value=3f footprint=1206 device="wire estimate"}
N 5000 1570 5000 1550 {lab=CMR}
N 5000 1630 5000 1650 {lab=VSS}
C {devices/lab_pin.sym} 5000 1550 1 0 {name=l352 sig_type=std_logic lab=CMR}
C {devices/lab_pin.sym} 5000 1650 3 0 {name=l353 sig_type=std_logic lab=VSS}
T {CW_CMR: as CW_CMS} 5020 1590 0 0 0.15 0.15 {}
C {devices/capa.sym} 5000 1800 0 0 {name=CW_sc m=1 value=3f footprint=1206 device="wire estimate"}
N 5000 1770 5000 1750 {lab=sc}
N 5000 1830 5000 1850 {lab=VSS}
C {devices/lab_pin.sym} 5000 1750 1 0 {name=l354 sig_type=std_logic lab=sc}
C {devices/lab_pin.sym} 5000 1850 3 0 {name=l355 sig_type=std_logic lab=VSS}
T {CW_sc: 15 um + 1 via} 5020 1790 0 0 0.15 0.15 {}
C {devices/capa.sym} 5000 2000 0 0 {name=CW_VRR m=1 value=4f footprint=1206 device="wire estimate"}
N 5000 1970 5000 1950 {lab=VRR}
N 5000 2030 5000 2050 {lab=VSS}
C {devices/lab_pin.sym} 5000 1950 1 0 {name=l356 sig_type=std_logic lab=VRR}
C {devices/lab_pin.sym} 5000 2050 3 0 {name=l357 sig_type=std_logic lab=VSS}
T {CW_VRR: 25 um + 2 vias} 5020 1990 0 0 0.15 0.15 {}
