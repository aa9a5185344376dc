v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {ota2: fully differential mirror OTA, hv PMOS pair, uncascoded PMOS loads, low-voltage NMOS cascodes, NMOS difference-pair CMFB} 0 -160 0 0 0.4 0.4 {}
T {Tail 1 uA from VBP (4x ref); each pair half (0.5 uA) is mirrored 1:1 by a low-voltage cascode mirror (M3/M3C -> M5/M5C)
into its output; the PMOS loads M7/M8 are uncascoded and long, so each output swings to within about 0.15 V of VDD
and 0.25 V of VSS at 1.08 V (design review, R16; the cascoded loads of the first cut left M7C 4 mV at +160 mV).
The NMOS side keeps a cascode: an lv NMOS of L 4 to 16 um has only 3 to 10 MOhm at 0.5 uA (DIBL), 40 dB with the loads;
its source sits at about 4 to 6 kT/q (VBC from the self-cascode MBC2/MBC3), and the diode side M3C holds M3 at the
same VDS as M5, so the 1:1 ratio holds at every corner.
CMFB: two lv NMOS pairs (OUTP-VCM, OUTN-VCM), 100 nA each; the VCM-side drains (CMC) feed the PMOS load diode MPY,
so a CM rise cuts the load current (negative loop). Their hv NMOS tails (MCT1/MCT2) mirror MCR, fed from VBP by
the stack MR1..MR4: the CMFB current follows the OTA tail (both from VBP), and the hv tails do not move with VDS
as an lv NMOS does (lv tails from VBN left the output CM 26 mV high at ff_hot). VBN is not used inside ota2 any more;
the port stays so that stage2 is unchanged while dcfb2 is redesigned.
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
C {sg13g2_pr/sg13_hv_pmos.sym} 150 450 0 0 {name=M1 l=0.5u w=200u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
N 170 420 190 420 {lab=tail}
C {devices/lab_pin.sym} 190 420 0 1 {name=l5 sig_type=std_logic lab=tail}
N 130 450 110 450 {lab=INP}
C {devices/lab_pin.sym} 110 450 0 0 {name=l6 sig_type=std_logic lab=INP}
N 170 480 190 480 {lab=a}
C {devices/lab_pin.sym} 190 480 0 1 {name=l7 sig_type=std_logic lab=a}
N 170 450 190 450 {lab=tail}
C {devices/lab_pin.sym} 190 450 0 1 {name=l8 sig_type=std_logic lab=tail}
T {M1: hv (no gate leak on VG2); W/L 400 deep weak inversion: VSG 0.11 V below W/L 40 at 0.5 uA, so the tail keeps >= 0.2 V at ss/fs cold with VG2 near 0.27 V (R21); Cgg ~0.14 pF; gm ~14 uS} 220 440 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 450 450 0 0 {name=M2 l=0.5u w=200u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
N 470 420 490 420 {lab=tail}
C {devices/lab_pin.sym} 490 420 0 1 {name=l9 sig_type=std_logic lab=tail}
N 430 450 410 450 {lab=INN}
C {devices/lab_pin.sym} 410 450 0 0 {name=l10 sig_type=std_logic lab=INN}
N 470 480 490 480 {lab=b}
C {devices/lab_pin.sym} 490 480 0 1 {name=l11 sig_type=std_logic lab=b}
N 470 450 490 450 {lab=tail}
C {devices/lab_pin.sym} 490 450 0 1 {name=l12 sig_type=std_logic lab=tail}
T {M2: matched to M1, separate instance} 520 440 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 850 0 0 {name=M3 l=8u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 170 820 190 820 {lab=c3}
C {devices/lab_pin.sym} 190 820 0 1 {name=l13 sig_type=std_logic lab=c3}
N 130 850 110 850 {lab=a}
C {devices/lab_pin.sym} 110 850 0 0 {name=l14 sig_type=std_logic lab=a}
N 170 880 190 880 {lab=VSS}
C {devices/lab_pin.sym} 190 880 0 1 {name=l15 sig_type=std_logic lab=VSS}
N 170 850 190 850 {lab=VSS}
C {devices/lab_pin.sym} 190 850 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {M3: mirror input 0.5 uA, gate on a through M3C; L 8u: matching, mirror pole ~7 MHz} 220 840 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 850 0 0 {name=M4 l=8u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 470 820 490 820 {lab=c4}
C {devices/lab_pin.sym} 490 820 0 1 {name=l17 sig_type=std_logic lab=c4}
N 430 850 410 850 {lab=b}
C {devices/lab_pin.sym} 410 850 0 0 {name=l18 sig_type=std_logic lab=b}
N 470 880 490 880 {lab=VSS}
C {devices/lab_pin.sym} 490 880 0 1 {name=l19 sig_type=std_logic lab=VSS}
N 470 850 490 850 {lab=VSS}
C {devices/lab_pin.sym} 490 850 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {M4: as M3} 520 840 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 700 0 0 {name=M3C l=4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 170 670 190 670 {lab=a}
C {devices/lab_pin.sym} 190 670 0 1 {name=l21 sig_type=std_logic lab=a}
N 130 700 110 700 {lab=VBC}
C {devices/lab_pin.sym} 110 700 0 0 {name=l22 sig_type=std_logic lab=VBC}
N 170 730 190 730 {lab=c3}
C {devices/lab_pin.sym} 190 730 0 1 {name=l23 sig_type=std_logic lab=c3}
N 170 700 190 700 {lab=VSS}
C {devices/lab_pin.sym} 190 700 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {M3C: as M5C: M3 sits at the VDS of M5 (ratio 1 at every corner)} 220 690 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 700 0 0 {name=M4C l=4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 470 670 490 670 {lab=b}
C {devices/lab_pin.sym} 490 670 0 1 {name=l25 sig_type=std_logic lab=b}
N 430 700 410 700 {lab=VBC}
C {devices/lab_pin.sym} 410 700 0 0 {name=l26 sig_type=std_logic lab=VBC}
N 470 730 490 730 {lab=c4}
C {devices/lab_pin.sym} 490 730 0 1 {name=l27 sig_type=std_logic lab=c4}
N 470 700 490 700 {lab=VSS}
C {devices/lab_pin.sym} 490 700 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {M4C: as M3C} 520 690 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 850 0 0 {name=M5 l=8u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 820 820 840 820 {lab=c5}
C {devices/lab_pin.sym} 840 820 0 1 {name=l29 sig_type=std_logic lab=c5}
N 780 850 760 850 {lab=a}
C {devices/lab_pin.sym} 760 850 0 0 {name=l30 sig_type=std_logic lab=a}
N 820 880 840 880 {lab=VSS}
C {devices/lab_pin.sym} 840 880 0 1 {name=l31 sig_type=std_logic lab=VSS}
N 820 850 840 850 {lab=VSS}
C {devices/lab_pin.sym} 840 850 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {M5: ratio 1 copy of M3; VDS 0.12 to 0.17 V, over 4 kT/q} 870 840 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 850 0 0 {name=M6 l=8u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1220 820 1240 820 {lab=c6}
C {devices/lab_pin.sym} 1240 820 0 1 {name=l33 sig_type=std_logic lab=c6}
N 1180 850 1160 850 {lab=b}
C {devices/lab_pin.sym} 1160 850 0 0 {name=l34 sig_type=std_logic lab=b}
N 1220 880 1240 880 {lab=VSS}
C {devices/lab_pin.sym} 1240 880 0 1 {name=l35 sig_type=std_logic lab=VSS}
N 1220 850 1240 850 {lab=VSS}
C {devices/lab_pin.sym} 1240 850 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {M6: ratio 1 copy of M4} 1270 840 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 700 0 0 {name=M5C l=4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 820 670 840 670 {lab=OUTP}
C {devices/lab_pin.sym} 840 670 0 1 {name=l37 sig_type=std_logic lab=OUTP}
N 780 700 760 700 {lab=VBC}
C {devices/lab_pin.sym} 760 700 0 0 {name=l38 sig_type=std_logic lab=VBC}
N 820 730 840 730 {lab=c5}
C {devices/lab_pin.sym} 840 730 0 1 {name=l39 sig_type=std_logic lab=c5}
N 820 700 840 700 {lab=VSS}
C {devices/lab_pin.sym} 840 700 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {M5C: cascode, W/L 4 deep weak inversion (VDSsat ~0.1 V); lifts the NMOS side from ~5 MOhm to >100 MOhm} 870 690 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 700 0 0 {name=M6C l=4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1220 670 1240 670 {lab=OUTN}
C {devices/lab_pin.sym} 1240 670 0 1 {name=l41 sig_type=std_logic lab=OUTN}
N 1180 700 1160 700 {lab=VBC}
C {devices/lab_pin.sym} 1160 700 0 0 {name=l42 sig_type=std_logic lab=VBC}
N 1220 730 1240 730 {lab=c6}
C {devices/lab_pin.sym} 1240 730 0 1 {name=l43 sig_type=std_logic lab=c6}
N 1220 700 1240 700 {lab=VSS}
C {devices/lab_pin.sym} 1240 700 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {M6C: as M5C} 1270 690 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=M7 l=8u w=1.5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
N 820 370 840 370 {lab=VDD}
C {devices/lab_pin.sym} 840 370 0 1 {name=l45 sig_type=std_logic lab=VDD}
N 780 400 760 400 {lab=CMC}
C {devices/lab_pin.sym} 760 400 0 0 {name=l46 sig_type=std_logic lab=CMC}
N 820 430 840 430 {lab=OUTP}
C {devices/lab_pin.sym} 840 430 0 1 {name=l47 sig_type=std_logic lab=OUTP}
N 820 400 840 400 {lab=VDD}
C {devices/lab_pin.sym} 840 400 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {M7: 0.5 uA load = 5 x MPY (0.3u fingers as MPY); no cascode; L 8u for ro; narrow fingers keep the CMC node small: with 0.8u fingers pm2_cm was 50 deg (CMC pole near 300 kHz), with 0.3u 61 to 65 deg} 870 390 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=M8 l=8u w=1.5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1220 370 1240 370 {lab=VDD}
C {devices/lab_pin.sym} 1240 370 0 1 {name=l49 sig_type=std_logic lab=VDD}
N 1180 400 1160 400 {lab=CMC}
C {devices/lab_pin.sym} 1160 400 0 0 {name=l50 sig_type=std_logic lab=CMC}
N 1220 430 1240 430 {lab=OUTN}
C {devices/lab_pin.sym} 1240 430 0 1 {name=l51 sig_type=std_logic lab=OUTN}
N 1220 400 1240 400 {lab=VDD}
C {devices/lab_pin.sym} 1240 400 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {M8: as M7} 1270 390 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 450 0 0 {name=MC1 l=20u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1720 420 1740 420 {lab=X}
C {devices/lab_pin.sym} 1740 420 0 1 {name=l53 sig_type=std_logic lab=X}
N 1680 450 1660 450 {lab=OUTP}
C {devices/lab_pin.sym} 1660 450 0 0 {name=l54 sig_type=std_logic lab=OUTP}
N 1720 480 1740 480 {lab=sa}
C {devices/lab_pin.sym} 1740 480 0 1 {name=l55 sig_type=std_logic lab=sa}
N 1720 450 1740 450 {lab=VSS}
C {devices/lab_pin.sym} 1740 450 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {MC1: CMFB pair, W/L 1/67: strong inversion, so the CM sense stays linear over about +-0.3 V a side (at 0.5u/10u the output CM sagged 110 mV at the peaks of 1.2 Vpp); lower gm also takes pm2_cm from 61 to 66 deg (tt, code 0); 6 um2 for matching} 1770 440 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 450 0 0 {name=MC2 l=20u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1920 420 1940 420 {lab=CMC}
C {devices/lab_pin.sym} 1940 420 0 1 {name=l57 sig_type=std_logic lab=CMC}
N 1880 450 1860 450 {lab=VCM}
C {devices/lab_pin.sym} 1860 450 0 0 {name=l58 sig_type=std_logic lab=VCM}
N 1920 480 1940 480 {lab=sa}
C {devices/lab_pin.sym} 1940 480 0 1 {name=l59 sig_type=std_logic lab=sa}
N 1920 450 1940 450 {lab=VSS}
C {devices/lab_pin.sym} 1940 450 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {MC2: as MC1} 1970 440 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 450 0 0 {name=MC3 l=20u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2120 420 2140 420 {lab=X}
C {devices/lab_pin.sym} 2140 420 0 1 {name=l61 sig_type=std_logic lab=X}
N 2080 450 2060 450 {lab=OUTN}
C {devices/lab_pin.sym} 2060 450 0 0 {name=l62 sig_type=std_logic lab=OUTN}
N 2120 480 2140 480 {lab=sb}
C {devices/lab_pin.sym} 2140 480 0 1 {name=l63 sig_type=std_logic lab=sb}
N 2120 450 2140 450 {lab=VSS}
C {devices/lab_pin.sym} 2140 450 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {MC3: as MC1} 2170 440 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 450 0 0 {name=MC4 l=20u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2320 420 2340 420 {lab=CMC}
C {devices/lab_pin.sym} 2340 420 0 1 {name=l65 sig_type=std_logic lab=CMC}
N 2280 450 2260 450 {lab=VCM}
C {devices/lab_pin.sym} 2260 450 0 0 {name=l66 sig_type=std_logic lab=VCM}
N 2320 480 2340 480 {lab=sb}
C {devices/lab_pin.sym} 2340 480 0 1 {name=l67 sig_type=std_logic lab=sb}
N 2320 450 2340 450 {lab=VSS}
C {devices/lab_pin.sym} 2340 450 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {MC4: as MC1} 2370 440 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 650 0 0 {name=MCT1 l=4u w=16u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1820 620 1840 620 {lab=sa}
C {devices/lab_pin.sym} 1840 620 0 1 {name=l69 sig_type=std_logic lab=sa}
N 1780 650 1760 650 {lab=VBR}
C {devices/lab_pin.sym} 1760 650 0 0 {name=l70 sig_type=std_logic lab=VBR}
N 1820 680 1840 680 {lab=VSS}
C {devices/lab_pin.sym} 1840 680 0 1 {name=l71 sig_type=std_logic lab=VSS}
N 1820 650 1840 650 {lab=VSS}
C {devices/lab_pin.sym} 1840 650 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {MCT1: 100 nA = 8/5 x MCR; hv: ~7%/V against VDS (lv NMOS: 180%/V at ff_hot)} 1870 640 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 650 0 0 {name=MCT2 l=4u w=16u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2220 620 2240 620 {lab=sb}
C {devices/lab_pin.sym} 2240 620 0 1 {name=l73 sig_type=std_logic lab=sb}
N 2180 650 2160 650 {lab=VBR}
C {devices/lab_pin.sym} 2160 650 0 0 {name=l74 sig_type=std_logic lab=VBR}
N 2220 680 2240 680 {lab=VSS}
C {devices/lab_pin.sym} 2240 680 0 1 {name=l75 sig_type=std_logic lab=VSS}
N 2220 650 2240 650 {lab=VSS}
C {devices/lab_pin.sym} 2240 650 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {MCT2: as MCT1} 2270 640 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 650 0 0 {name=MCR l=4u w=10u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2620 620 2640 620 {lab=VBR}
C {devices/lab_pin.sym} 2640 620 0 1 {name=l77 sig_type=std_logic lab=VBR}
N 2580 650 2560 650 {lab=VBR}
C {devices/lab_pin.sym} 2560 650 0 0 {name=l78 sig_type=std_logic lab=VBR}
N 2620 680 2640 680 {lab=VSS}
C {devices/lab_pin.sym} 2640 680 0 1 {name=l79 sig_type=std_logic lab=VSS}
N 2620 650 2640 650 {lab=VSS}
C {devices/lab_pin.sym} 2640 650 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {MCR: hv diode at 62.5 nA, 5 fingers of the MCT finger; VGS 0.4 to 0.6 V} 2670 640 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 250 0 0 {name=MR1 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2620 220 2640 220 {lab=VDD}
C {devices/lab_pin.sym} 2640 220 0 1 {name=l81 sig_type=std_logic lab=VDD}
N 2580 250 2560 250 {lab=VBP}
C {devices/lab_pin.sym} 2560 250 0 0 {name=l82 sig_type=std_logic lab=VBP}
N 2620 280 2640 280 {lab=r1}
C {devices/lab_pin.sym} 2640 280 0 1 {name=l83 sig_type=std_logic lab=r1}
N 2620 250 2640 250 {lab=VDD}
C {devices/lab_pin.sym} 2640 250 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {MR1..MR4: four ref units (2u/4u) in series: 1/4 of the 250 nA ref, 62.5 nA, tracking the tail MT} 2670 240 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 350 0 0 {name=MR2 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2620 320 2640 320 {lab=r1}
C {devices/lab_pin.sym} 2640 320 0 1 {name=l85 sig_type=std_logic lab=r1}
N 2580 350 2560 350 {lab=VBP}
C {devices/lab_pin.sym} 2560 350 0 0 {name=l86 sig_type=std_logic lab=VBP}
N 2620 380 2640 380 {lab=r2}
C {devices/lab_pin.sym} 2640 380 0 1 {name=l87 sig_type=std_logic lab=r2}
N 2620 350 2640 350 {lab=VDD}
C {devices/lab_pin.sym} 2640 350 0 1 {name=l88 sig_type=std_logic lab=VDD}
T {MR2: as MR1} 2670 340 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 450 0 0 {name=MR3 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2620 420 2640 420 {lab=r2}
C {devices/lab_pin.sym} 2640 420 0 1 {name=l89 sig_type=std_logic lab=r2}
N 2580 450 2560 450 {lab=VBP}
C {devices/lab_pin.sym} 2560 450 0 0 {name=l90 sig_type=std_logic lab=VBP}
N 2620 480 2640 480 {lab=r3}
C {devices/lab_pin.sym} 2640 480 0 1 {name=l91 sig_type=std_logic lab=r3}
N 2620 450 2640 450 {lab=VDD}
C {devices/lab_pin.sym} 2640 450 0 1 {name=l92 sig_type=std_logic lab=VDD}
T {MR3: as MR1} 2670 440 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 550 0 0 {name=MR4 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2620 520 2640 520 {lab=r3}
C {devices/lab_pin.sym} 2640 520 0 1 {name=l93 sig_type=std_logic lab=r3}
N 2580 550 2560 550 {lab=VBP}
C {devices/lab_pin.sym} 2560 550 0 0 {name=l94 sig_type=std_logic lab=VBP}
N 2620 580 2640 580 {lab=VBR}
C {devices/lab_pin.sym} 2640 580 0 1 {name=l95 sig_type=std_logic lab=VBR}
N 2620 550 2640 550 {lab=VDD}
C {devices/lab_pin.sym} 2640 550 0 1 {name=l96 sig_type=std_logic lab=VDD}
T {MR4: as MR1} 2670 540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 250 0 0 {name=MPX l=8u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1720 220 1740 220 {lab=VDD}
C {devices/lab_pin.sym} 1740 220 0 1 {name=l97 sig_type=std_logic lab=VDD}
N 1680 250 1660 250 {lab=X}
C {devices/lab_pin.sym} 1660 250 0 0 {name=l98 sig_type=std_logic lab=X}
N 1720 280 1740 280 {lab=X}
C {devices/lab_pin.sym} 1740 280 0 1 {name=l99 sig_type=std_logic lab=X}
N 1720 250 1740 250 {lab=VDD}
C {devices/lab_pin.sym} 1740 250 0 1 {name=l100 sig_type=std_logic lab=VDD}
T {MPX: dummy diode: keeps the sense drains at the CMC level} 1770 240 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 250 0 0 {name=MPY l=8u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2320 220 2340 220 {lab=VDD}
C {devices/lab_pin.sym} 2340 220 0 1 {name=l101 sig_type=std_logic lab=VDD}
N 2280 250 2260 250 {lab=CMC}
C {devices/lab_pin.sym} 2260 250 0 0 {name=l102 sig_type=std_logic lab=CMC}
N 2320 280 2340 280 {lab=CMC}
C {devices/lab_pin.sym} 2340 280 0 1 {name=l103 sig_type=std_logic lab=CMC}
N 2320 250 2340 250 {lab=VDD}
C {devices/lab_pin.sym} 2340 250 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {MPY: CMC diode, 100 nA at balance; M7/M8 = 5x (same finger)} 2370 240 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 250 0 0 {name=MBC1 l=4u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3120 220 3140 220 {lab=VDD}
C {devices/lab_pin.sym} 3140 220 0 1 {name=l105 sig_type=std_logic lab=VDD}
N 3080 250 3060 250 {lab=VBP}
C {devices/lab_pin.sym} 3060 250 0 0 {name=l106 sig_type=std_logic lab=VBP}
N 3120 280 3140 280 {lab=VBC}
C {devices/lab_pin.sym} 3140 280 0 1 {name=l107 sig_type=std_logic lab=VBC}
N 3120 250 3140 250 {lab=VDD}
C {devices/lab_pin.sym} 3140 250 0 1 {name=l108 sig_type=std_logic lab=VDD}
T {MBC1: 50 nA = 0.2 x ref} 3170 240 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 450 0 0 {name=MBC2 l=4u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3120 420 3140 420 {lab=VBC}
C {devices/lab_pin.sym} 3140 420 0 1 {name=l109 sig_type=std_logic lab=VBC}
N 3080 450 3060 450 {lab=VBC}
C {devices/lab_pin.sym} 3060 450 0 0 {name=l110 sig_type=std_logic lab=VBC}
N 3120 480 3140 480 {lab=nbc}
C {devices/lab_pin.sym} 3140 480 0 1 {name=l111 sig_type=std_logic lab=nbc}
N 3120 450 3140 450 {lab=VSS}
C {devices/lab_pin.sym} 3140 450 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {MBC2: diode of the self-cascode VBC} 3170 440 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 650 0 0 {name=MBC3 l=16u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3120 620 3140 620 {lab=nbc}
C {devices/lab_pin.sym} 3140 620 0 1 {name=l113 sig_type=std_logic lab=nbc}
N 3080 650 3060 650 {lab=VBC}
C {devices/lab_pin.sym} 3060 650 0 0 {name=l114 sig_type=std_logic lab=VBC}
N 3120 680 3140 680 {lab=VSS}
C {devices/lab_pin.sym} 3140 680 0 1 {name=l115 sig_type=std_logic lab=VSS}
N 3120 650 3140 650 {lab=VSS}
C {devices/lab_pin.sym} 3140 650 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {MBC3: gate on VBC, 4x MBC2's L: VBC = VGS(M5C) + 0.12 to 0.17 V, so M5/M6 sit at 5 to 6 kT/q} 3170 640 0 0 0.18 0.18 {}
C {devices/capa.sym} 200 1150 0 0 {name=CW_OUTP m=1 value=10f footprint=1206 device="wire estimate"}
N 200 1120 200 1100 {lab=OUTP}
C {devices/lab_pin.sym} 200 1100 1 0 {name=l117 sig_type=std_logic lab=OUTP}
N 200 1180 200 1200 {lab=VSS}
C {devices/lab_pin.sym} 200 1200 3 0 {name=l118 sig_type=std_logic lab=VSS}
T {CW_OUTP: 70 um (M5C, M7, MC1, pin) + 3 vias} 220 1140 0 0 0.15 0.15 {}
C {devices/capa.sym} 500 1150 0 0 {name=CW_OUTN m=1 value=10f footprint=1206 device="wire estimate"}
N 500 1120 500 1100 {lab=OUTN}
C {devices/lab_pin.sym} 500 1100 1 0 {name=l119 sig_type=std_logic lab=OUTN}
N 500 1180 500 1200 {lab=VSS}
C {devices/lab_pin.sym} 500 1200 3 0 {name=l120 sig_type=std_logic lab=VSS}
T {CW_OUTN: as CW_OUTP} 520 1140 0 0 0.15 0.15 {}
C {devices/capa.sym} 800 1150 0 0 {name=CW_a m=1 value=7f footprint=1206 device="wire estimate"}
N 800 1120 800 1100 {lab=a}
C {devices/lab_pin.sym} 800 1100 1 0 {name=l121 sig_type=std_logic lab=a}
N 800 1180 800 1200 {lab=VSS}
C {devices/lab_pin.sym} 800 1200 3 0 {name=l122 sig_type=std_logic lab=VSS}
T {CW_a: 40 um (M1, M3C, M3/M5 gates) + 3 vias} 820 1140 0 0 0.15 0.15 {}
C {devices/capa.sym} 1100 1150 0 0 {name=CW_b m=1 value=7f footprint=1206 device="wire estimate"}
N 1100 1120 1100 1100 {lab=b}
C {devices/lab_pin.sym} 1100 1100 1 0 {name=l123 sig_type=std_logic lab=b}
N 1100 1180 1100 1200 {lab=VSS}
C {devices/lab_pin.sym} 1100 1200 3 0 {name=l124 sig_type=std_logic lab=VSS}
T {CW_b: as CW_a} 1120 1140 0 0 0.15 0.15 {}
C {devices/capa.sym} 1400 1150 0 0 {name=CW_tail m=1 value=6f footprint=1206 device="wire estimate"}
N 1400 1120 1400 1100 {lab=tail}
C {devices/lab_pin.sym} 1400 1100 1 0 {name=l125 sig_type=std_logic lab=tail}
N 1400 1180 1400 1200 {lab=VSS}
C {devices/lab_pin.sym} 1400 1200 3 0 {name=l126 sig_type=std_logic lab=VSS}
T {CW_tail: 40 um across the ABBA pair + 2 vias} 1420 1140 0 0 0.15 0.15 {}
C {devices/capa.sym} 1700 1150 0 0 {name=CW_CMC m=1 value=10f footprint=1206 device="wire estimate"}
N 1700 1120 1700 1100 {lab=CMC}
C {devices/lab_pin.sym} 1700 1100 1 0 {name=l127 sig_type=std_logic lab=CMC}
N 1700 1180 1700 1200 {lab=VSS}
C {devices/lab_pin.sym} 1700 1200 3 0 {name=l128 sig_type=std_logic lab=VSS}
T {CW_CMC: 60 um (MPY, M7, M8, MC2, MC4) + 4 vias} 1720 1140 0 0 0.15 0.15 {}
C {devices/capa.sym} 2000 1150 0 0 {name=CW_X m=1 value=4.5f footprint=1206 device="wire estimate"}
N 2000 1120 2000 1100 {lab=X}
C {devices/lab_pin.sym} 2000 1100 1 0 {name=l129 sig_type=std_logic lab=X}
N 2000 1180 2000 1200 {lab=VSS}
C {devices/lab_pin.sym} 2000 1200 3 0 {name=l130 sig_type=std_logic lab=VSS}
T {CW_X: 25 um + 2 vias} 2020 1140 0 0 0.15 0.15 {}
C {devices/capa.sym} 2300 1150 0 0 {name=CW_sa m=1 value=2f footprint=1206 device="wire estimate"}
N 2300 1120 2300 1100 {lab=sa}
C {devices/lab_pin.sym} 2300 1100 1 0 {name=l131 sig_type=std_logic lab=sa}
N 2300 1180 2300 1200 {lab=VSS}
C {devices/lab_pin.sym} 2300 1200 3 0 {name=l132 sig_type=std_logic lab=VSS}
T {CW_sa: 10 um + 1 via} 2320 1140 0 0 0.15 0.15 {}
C {devices/capa.sym} 2600 1150 0 0 {name=CW_sb m=1 value=2f footprint=1206 device="wire estimate"}
N 2600 1120 2600 1100 {lab=sb}
C {devices/lab_pin.sym} 2600 1100 1 0 {name=l133 sig_type=std_logic lab=sb}
N 2600 1180 2600 1200 {lab=VSS}
C {devices/lab_pin.sym} 2600 1200 3 0 {name=l134 sig_type=std_logic lab=VSS}
T {CW_sb: 10 um + 1 via} 2620 1140 0 0 0.15 0.15 {}
C {devices/capa.sym} 2900 1150 0 0 {name=CW_VBC m=1 value=9f footprint=1206 device="wire estimate"}
N 2900 1120 2900 1100 {lab=VBC}
C {devices/lab_pin.sym} 2900 1100 1 0 {name=l135 sig_type=std_logic lab=VBC}
N 2900 1180 2900 1200 {lab=VSS}
C {devices/lab_pin.sym} 2900 1200 3 0 {name=l136 sig_type=std_logic lab=VSS}
T {CW_VBC: 60 um to four cascode gates + 3 vias} 2920 1140 0 0 0.15 0.15 {}
C {devices/capa.sym} 3200 1150 0 0 {name=CW_VBR m=1 value=6f footprint=1206 device="wire estimate"}
N 3200 1120 3200 1100 {lab=VBR}
C {devices/lab_pin.sym} 3200 1100 1 0 {name=l137 sig_type=std_logic lab=VBR}
N 3200 1180 3200 1200 {lab=VSS}
C {devices/lab_pin.sym} 3200 1200 3 0 {name=l138 sig_type=std_logic lab=VSS}
T {CW_VBR: 40 um (MCR, MCT1, MCT2) + 2 vias} 3220 1140 0 0 0.15 0.15 {}
C {devices/capa.sym} 3500 1150 0 0 {name=CW_VBP m=1 value=8f footprint=1206 device="wire estimate"}
N 3500 1120 3500 1100 {lab=VBP}
C {devices/lab_pin.sym} 3500 1100 1 0 {name=l139 sig_type=std_logic lab=VBP}
N 3500 1180 3500 1200 {lab=VSS}
C {devices/lab_pin.sym} 3500 1200 3 0 {name=l140 sig_type=std_logic lab=VSS}
T {CW_VBP: 50 um (MT, MR1..4, MBC1) + 3 vias} 3520 1140 0 0 0.15 0.15 {}
C {devices/capa.sym} 3800 1150 0 0 {name=CW_VCM m=1 value=5f footprint=1206 device="wire estimate"}
N 3800 1120 3800 1100 {lab=VCM}
C {devices/lab_pin.sym} 3800 1100 1 0 {name=l141 sig_type=std_logic lab=VCM}
N 3800 1180 3800 1200 {lab=VSS}
C {devices/lab_pin.sym} 3800 1200 3 0 {name=l142 sig_type=std_logic lab=VSS}
T {CW_VCM: 30 um (MC2, MC4) + 2 vias} 3820 1140 0 0 0.15 0.15 {}
C {devices/iopin.sym} -200 100 0 0 {name=p200 lab=VDD}
C {devices/iopin.sym} -200 130 0 0 {name=p201 lab=VSS}
C {devices/ipin.sym} -200 160 0 0 {name=p202 lab=INP}
C {devices/ipin.sym} -200 190 0 0 {name=p203 lab=INN}
C {devices/opin.sym} -200 220 0 0 {name=p204 lab=OUTP}
C {devices/opin.sym} -200 250 0 0 {name=p205 lab=OUTN}
C {devices/ipin.sym} -200 280 0 0 {name=p206 lab=VCM}
C {devices/ipin.sym} -200 310 0 0 {name=p207 lab=VBP}
C {devices/ipin.sym} -200 340 0 0 {name=p208 lab=VBN}
