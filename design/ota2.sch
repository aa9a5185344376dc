v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {ota2: fully differential mirror OTA, hv PMOS pair, cascoded outputs, NMOS difference-pair CMFB} 0 -120 0 0 0.4 0.4 {}
T {Tail 1 uA from VBP (4x ref); each pair half mirrored 1:1 into a cascoded output branch of 0.5 uA.
CMFB: two lv NMOS pairs (OUTP-VCM, OUTN-VCM), 100 nA each; the VCM-side drains (CMC) feed the
PMOS load diode, so a CM rise cuts the load current (negative loop). OTA input pair is thick oxide:
no gate current into the pseudo-resistor nodes.} 0 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=MT l=4u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 320 230 340 230 {lab=tail}
C {devices/lab_pin.sym} 340 230 0 1 {name=l1 sig_type=std_logic lab=tail}
N 280 200 260 200 {lab=VBP}
C {devices/lab_pin.sym} 260 200 0 0 {name=l2 sig_type=std_logic lab=VBP}
N 320 170 340 170 {lab=VDD}
C {devices/lab_pin.sym} 340 170 0 1 {name=l3 sig_type=std_logic lab=VDD}
N 320 200 340 200 {lab=VDD}
C {devices/lab_pin.sym} 340 200 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {MT: 1 uA tail = 4 x the 2u/4u ref; L 4u for ro, VSD ~0.15 V at ss 1.08 V} 370 190 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 150 400 0 0 {name=M1 l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 170 430 190 430 {lab=a}
C {devices/lab_pin.sym} 190 430 0 1 {name=l5 sig_type=std_logic lab=a}
N 130 400 110 400 {lab=INP}
C {devices/lab_pin.sym} 110 400 0 0 {name=l6 sig_type=std_logic lab=INP}
N 170 370 190 370 {lab=tail}
C {devices/lab_pin.sym} 190 370 0 1 {name=l7 sig_type=std_logic lab=tail}
N 170 400 190 400 {lab=tail}
C {devices/lab_pin.sym} 190 400 0 1 {name=l8 sig_type=std_logic lab=tail}
T {M1: hv (no gate leak on VG2); W/L 40 weak inversion: gm ~11.6 uS at 0.5 uA; well on tail: no body effect} 220 390 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 450 400 0 0 {name=M2 l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 470 430 490 430 {lab=b}
C {devices/lab_pin.sym} 490 430 0 1 {name=l9 sig_type=std_logic lab=b}
N 430 400 410 400 {lab=INN}
C {devices/lab_pin.sym} 410 400 0 0 {name=l10 sig_type=std_logic lab=INN}
N 470 370 490 370 {lab=tail}
C {devices/lab_pin.sym} 490 370 0 1 {name=l11 sig_type=std_logic lab=tail}
N 470 400 490 400 {lab=tail}
C {devices/lab_pin.sym} 490 400 0 1 {name=l12 sig_type=std_logic lab=tail}
T {M2: matched to M1, separate instance} 520 390 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 600 0 0 {name=M3 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 170 570 190 570 {lab=a}
C {devices/lab_pin.sym} 190 570 0 1 {name=l13 sig_type=std_logic lab=a}
N 130 600 110 600 {lab=a}
C {devices/lab_pin.sym} 110 600 0 0 {name=l14 sig_type=std_logic lab=a}
N 170 630 190 630 {lab=VSS}
C {devices/lab_pin.sym} 190 630 0 1 {name=l15 sig_type=std_logic lab=VSS}
N 170 600 190 600 {lab=VSS}
C {devices/lab_pin.sym} 190 600 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {M3: mirror diode 0.5 uA; L 4u: matching and pole ~9 MHz} 220 590 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 600 0 0 {name=M4 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 470 570 490 570 {lab=b}
C {devices/lab_pin.sym} 490 570 0 1 {name=l17 sig_type=std_logic lab=b}
N 430 600 410 600 {lab=b}
C {devices/lab_pin.sym} 410 600 0 0 {name=l18 sig_type=std_logic lab=b}
N 470 630 490 630 {lab=VSS}
C {devices/lab_pin.sym} 490 630 0 1 {name=l19 sig_type=std_logic lab=VSS}
N 470 600 490 600 {lab=VSS}
C {devices/lab_pin.sym} 490 600 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {M4: as M3} 520 590 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 700 0 0 {name=M5 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 820 670 840 670 {lab=c5}
C {devices/lab_pin.sym} 840 670 0 1 {name=l21 sig_type=std_logic lab=c5}
N 780 700 760 700 {lab=a}
C {devices/lab_pin.sym} 760 700 0 0 {name=l22 sig_type=std_logic lab=a}
N 820 730 840 730 {lab=VSS}
C {devices/lab_pin.sym} 840 730 0 1 {name=l23 sig_type=std_logic lab=VSS}
N 820 700 840 700 {lab=VSS}
C {devices/lab_pin.sym} 840 700 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {M5: ratio 1 copy of M3} 870 690 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 700 0 0 {name=M6 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1220 670 1240 670 {lab=c6}
C {devices/lab_pin.sym} 1240 670 0 1 {name=l25 sig_type=std_logic lab=c6}
N 1180 700 1160 700 {lab=b}
C {devices/lab_pin.sym} 1160 700 0 0 {name=l26 sig_type=std_logic lab=b}
N 1220 730 1240 730 {lab=VSS}
C {devices/lab_pin.sym} 1240 730 0 1 {name=l27 sig_type=std_logic lab=VSS}
N 1220 700 1240 700 {lab=VSS}
C {devices/lab_pin.sym} 1240 700 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {M6: ratio 1 copy of M4} 1270 690 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 550 0 0 {name=M5C l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 820 520 840 520 {lab=OUTP}
C {devices/lab_pin.sym} 840 520 0 1 {name=l29 sig_type=std_logic lab=OUTP}
N 780 550 760 550 {lab=VBC}
C {devices/lab_pin.sym} 760 550 0 0 {name=l30 sig_type=std_logic lab=VBC}
N 820 580 840 580 {lab=c5}
C {devices/lab_pin.sym} 840 580 0 1 {name=l31 sig_type=std_logic lab=c5}
N 820 550 840 550 {lab=VSS}
C {devices/lab_pin.sym} 840 550 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {M5C: cascode: lv NMOS ro only ~5 MOhm, gm*ro lifts it >300 MOhm} 870 540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 550 0 0 {name=M6C l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1220 520 1240 520 {lab=OUTN}
C {devices/lab_pin.sym} 1240 520 0 1 {name=l33 sig_type=std_logic lab=OUTN}
N 1180 550 1160 550 {lab=VBC}
C {devices/lab_pin.sym} 1160 550 0 0 {name=l34 sig_type=std_logic lab=VBC}
N 1220 580 1240 580 {lab=c6}
C {devices/lab_pin.sym} 1240 580 0 1 {name=l35 sig_type=std_logic lab=c6}
N 1220 550 1240 550 {lab=VSS}
C {devices/lab_pin.sym} 1240 550 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {M6C: as M5C} 1270 540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 250 0 0 {name=M7 l=2u w=4u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
N 820 280 840 280 {lab=p7}
C {devices/lab_pin.sym} 840 280 0 1 {name=l37 sig_type=std_logic lab=p7}
N 780 250 760 250 {lab=CMC}
C {devices/lab_pin.sym} 760 250 0 0 {name=l38 sig_type=std_logic lab=CMC}
N 820 220 840 220 {lab=VDD}
C {devices/lab_pin.sym} 840 220 0 1 {name=l39 sig_type=std_logic lab=VDD}
N 820 250 840 250 {lab=VDD}
C {devices/lab_pin.sym} 840 250 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {M7: 0.5 uA load = 5 x MPY; CM-controlled} 870 240 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 250 0 0 {name=M8 l=2u w=4u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1220 280 1240 280 {lab=p8}
C {devices/lab_pin.sym} 1240 280 0 1 {name=l41 sig_type=std_logic lab=p8}
N 1180 250 1160 250 {lab=CMC}
C {devices/lab_pin.sym} 1160 250 0 0 {name=l42 sig_type=std_logic lab=CMC}
N 1220 220 1240 220 {lab=VDD}
C {devices/lab_pin.sym} 1240 220 0 1 {name=l43 sig_type=std_logic lab=VDD}
N 1220 250 1240 250 {lab=VDD}
C {devices/lab_pin.sym} 1240 250 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {M8: as M7} 1270 240 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=M7C l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 820 430 840 430 {lab=OUTP}
C {devices/lab_pin.sym} 840 430 0 1 {name=l45 sig_type=std_logic lab=OUTP}
N 780 400 760 400 {lab=VBPC}
C {devices/lab_pin.sym} 760 400 0 0 {name=l46 sig_type=std_logic lab=VBPC}
N 820 370 840 370 {lab=p7}
C {devices/lab_pin.sym} 840 370 0 1 {name=l47 sig_type=std_logic lab=p7}
N 820 400 840 400 {lab=VDD}
C {devices/lab_pin.sym} 840 400 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {M7C: cascode, weak inversion: VSD ~0.1 V leaves OUT +0.16 V at 1.08 V} 870 390 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=M8C l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1220 430 1240 430 {lab=OUTN}
C {devices/lab_pin.sym} 1240 430 0 1 {name=l49 sig_type=std_logic lab=OUTN}
N 1180 400 1160 400 {lab=VBPC}
C {devices/lab_pin.sym} 1160 400 0 0 {name=l50 sig_type=std_logic lab=VBPC}
N 1220 370 1240 370 {lab=p8}
C {devices/lab_pin.sym} 1240 370 0 1 {name=l51 sig_type=std_logic lab=p8}
N 1220 400 1240 400 {lab=VDD}
C {devices/lab_pin.sym} 1240 400 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {M8C: as M7C} 1270 390 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 450 0 0 {name=MC1 l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1720 420 1740 420 {lab=X}
C {devices/lab_pin.sym} 1740 420 0 1 {name=l53 sig_type=std_logic lab=X}
N 1680 450 1660 450 {lab=OUTP}
C {devices/lab_pin.sym} 1660 450 0 0 {name=l54 sig_type=std_logic lab=OUTP}
N 1720 480 1740 480 {lab=sa}
C {devices/lab_pin.sym} 1740 480 0 1 {name=l55 sig_type=std_logic lab=sa}
N 1720 450 1740 450 {lab=VSS}
C {devices/lab_pin.sym} 1740 450 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {MC1: CMFB pair, long and narrow: strong inversion, linear over +-0.16 V} 1770 440 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 450 0 0 {name=MC2 l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1920 420 1940 420 {lab=CMC}
C {devices/lab_pin.sym} 1940 420 0 1 {name=l57 sig_type=std_logic lab=CMC}
N 1880 450 1860 450 {lab=VCM}
C {devices/lab_pin.sym} 1860 450 0 0 {name=l58 sig_type=std_logic lab=VCM}
N 1920 480 1940 480 {lab=sa}
C {devices/lab_pin.sym} 1940 480 0 1 {name=l59 sig_type=std_logic lab=sa}
N 1920 450 1940 450 {lab=VSS}
C {devices/lab_pin.sym} 1940 450 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {MC2: as MC1} 1970 440 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 450 0 0 {name=MC3 l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2120 420 2140 420 {lab=X}
C {devices/lab_pin.sym} 2140 420 0 1 {name=l61 sig_type=std_logic lab=X}
N 2080 450 2060 450 {lab=OUTN}
C {devices/lab_pin.sym} 2060 450 0 0 {name=l62 sig_type=std_logic lab=OUTN}
N 2120 480 2140 480 {lab=sb}
C {devices/lab_pin.sym} 2140 480 0 1 {name=l63 sig_type=std_logic lab=sb}
N 2120 450 2140 450 {lab=VSS}
C {devices/lab_pin.sym} 2140 450 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {MC3: as MC1} 2170 440 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 450 0 0 {name=MC4 l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2320 420 2340 420 {lab=CMC}
C {devices/lab_pin.sym} 2340 420 0 1 {name=l65 sig_type=std_logic lab=CMC}
N 2280 450 2260 450 {lab=VCM}
C {devices/lab_pin.sym} 2260 450 0 0 {name=l66 sig_type=std_logic lab=VCM}
N 2320 480 2340 480 {lab=sb}
C {devices/lab_pin.sym} 2340 480 0 1 {name=l67 sig_type=std_logic lab=sb}
N 2320 450 2340 450 {lab=VSS}
C {devices/lab_pin.sym} 2340 450 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {MC4: as MC1} 2370 440 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 650 0 0 {name=MCT1 l=4u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1820 620 1840 620 {lab=sa}
C {devices/lab_pin.sym} 1840 620 0 1 {name=l69 sig_type=std_logic lab=sa}
N 1780 650 1760 650 {lab=VBN}
C {devices/lab_pin.sym} 1760 650 0 0 {name=l70 sig_type=std_logic lab=VBN}
N 1820 680 1840 680 {lab=VSS}
C {devices/lab_pin.sym} 1840 680 0 1 {name=l71 sig_type=std_logic lab=VSS}
N 1820 650 1840 650 {lab=VSS}
C {devices/lab_pin.sym} 1840 650 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {MCT1: 100 nA = 0.4 x the 10u/4u ref} 1870 640 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 650 0 0 {name=MCT2 l=4u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2220 620 2240 620 {lab=sb}
C {devices/lab_pin.sym} 2240 620 0 1 {name=l73 sig_type=std_logic lab=sb}
N 2180 650 2160 650 {lab=VBN}
C {devices/lab_pin.sym} 2160 650 0 0 {name=l74 sig_type=std_logic lab=VBN}
N 2220 680 2240 680 {lab=VSS}
C {devices/lab_pin.sym} 2240 680 0 1 {name=l75 sig_type=std_logic lab=VSS}
N 2220 650 2240 650 {lab=VSS}
C {devices/lab_pin.sym} 2240 650 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {MCT2: as MCT1} 2270 640 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 250 0 0 {name=MPX l=2u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1720 280 1740 280 {lab=X}
C {devices/lab_pin.sym} 1740 280 0 1 {name=l77 sig_type=std_logic lab=X}
N 1680 250 1660 250 {lab=X}
C {devices/lab_pin.sym} 1660 250 0 0 {name=l78 sig_type=std_logic lab=X}
N 1720 220 1740 220 {lab=VDD}
C {devices/lab_pin.sym} 1740 220 0 1 {name=l79 sig_type=std_logic lab=VDD}
N 1720 250 1740 250 {lab=VDD}
C {devices/lab_pin.sym} 1740 250 0 1 {name=l80 sig_type=std_logic lab=VDD}
T {MPX: dummy diode: keeps the sense drains at the CMC level} 1770 240 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 250 0 0 {name=MPY l=2u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2320 280 2340 280 {lab=CMC}
C {devices/lab_pin.sym} 2340 280 0 1 {name=l81 sig_type=std_logic lab=CMC}
N 2280 250 2260 250 {lab=CMC}
C {devices/lab_pin.sym} 2260 250 0 0 {name=l82 sig_type=std_logic lab=CMC}
N 2320 220 2340 220 {lab=VDD}
C {devices/lab_pin.sym} 2340 220 0 1 {name=l83 sig_type=std_logic lab=VDD}
N 2320 250 2340 250 {lab=VDD}
C {devices/lab_pin.sym} 2340 250 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {MPY: CMC diode, 100 nA at balance; M7/M8 = 5x} 2370 240 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 250 0 0 {name=MBC1 l=4u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2720 280 2740 280 {lab=VBC}
C {devices/lab_pin.sym} 2740 280 0 1 {name=l85 sig_type=std_logic lab=VBC}
N 2680 250 2660 250 {lab=VBP}
C {devices/lab_pin.sym} 2660 250 0 0 {name=l86 sig_type=std_logic lab=VBP}
N 2720 220 2740 220 {lab=VDD}
C {devices/lab_pin.sym} 2740 220 0 1 {name=l87 sig_type=std_logic lab=VDD}
N 2720 250 2740 250 {lab=VDD}
C {devices/lab_pin.sym} 2740 250 0 1 {name=l88 sig_type=std_logic lab=VDD}
T {MBC1: 50 nA = 0.2 x ref} 2770 240 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 450 0 0 {name=MBC2 l=1u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2720 420 2740 420 {lab=VBC}
C {devices/lab_pin.sym} 2740 420 0 1 {name=l89 sig_type=std_logic lab=VBC}
N 2680 450 2660 450 {lab=VBC}
C {devices/lab_pin.sym} 2660 450 0 0 {name=l90 sig_type=std_logic lab=VBC}
N 2720 480 2740 480 {lab=nbc}
C {devices/lab_pin.sym} 2740 480 0 1 {name=l91 sig_type=std_logic lab=nbc}
N 2720 450 2740 450 {lab=VSS}
C {devices/lab_pin.sym} 2740 450 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {MBC2: same density as M5C: VGS tracks the cascode} 2770 440 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 600 0 0 {name=MBC3 l=4u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2720 570 2740 570 {lab=nbc}
C {devices/lab_pin.sym} 2740 570 0 1 {name=l93 sig_type=std_logic lab=nbc}
N 2680 600 2660 600 {lab=nbc}
C {devices/lab_pin.sym} 2660 600 0 0 {name=l94 sig_type=std_logic lab=nbc}
N 2720 630 2740 630 {lab=VSS}
C {devices/lab_pin.sym} 2740 630 0 1 {name=l95 sig_type=std_logic lab=VSS}
N 2720 600 2740 600 {lab=VSS}
C {devices/lab_pin.sym} 2740 600 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {MBC3: sets VDS of M5/M6 ~ VGS of M3 (ratio accuracy)} 2770 590 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 250 0 0 {name=MBPC3 l=2u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3120 280 3140 280 {lab=pbc}
C {devices/lab_pin.sym} 3140 280 0 1 {name=l97 sig_type=std_logic lab=pbc}
N 3080 250 3060 250 {lab=pbc}
C {devices/lab_pin.sym} 3060 250 0 0 {name=l98 sig_type=std_logic lab=pbc}
N 3120 220 3140 220 {lab=VDD}
C {devices/lab_pin.sym} 3140 220 0 1 {name=l99 sig_type=std_logic lab=VDD}
N 3120 250 3140 250 {lab=VDD}
C {devices/lab_pin.sym} 3140 250 0 1 {name=l100 sig_type=std_logic lab=VDD}
T {MBPC3: half the M7 density: VSD of M7/M8 ~0.2 V} 3170 240 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 400 0 0 {name=MBPC2 l=1u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3120 430 3140 430 {lab=VBPC}
C {devices/lab_pin.sym} 3140 430 0 1 {name=l101 sig_type=std_logic lab=VBPC}
N 3080 400 3060 400 {lab=VBPC}
C {devices/lab_pin.sym} 3060 400 0 0 {name=l102 sig_type=std_logic lab=VBPC}
N 3120 370 3140 370 {lab=pbc}
C {devices/lab_pin.sym} 3140 370 0 1 {name=l103 sig_type=std_logic lab=pbc}
N 3120 400 3140 400 {lab=VDD}
C {devices/lab_pin.sym} 3140 400 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {MBPC2: same density as M7C} 3170 390 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 600 0 0 {name=MBPC1 l=4u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3120 570 3140 570 {lab=VBPC}
C {devices/lab_pin.sym} 3140 570 0 1 {name=l105 sig_type=std_logic lab=VBPC}
N 3080 600 3060 600 {lab=VBN}
C {devices/lab_pin.sym} 3060 600 0 0 {name=l106 sig_type=std_logic lab=VBN}
N 3120 630 3140 630 {lab=VSS}
C {devices/lab_pin.sym} 3140 630 0 1 {name=l107 sig_type=std_logic lab=VSS}
N 3120 600 3140 600 {lab=VSS}
C {devices/lab_pin.sym} 3140 600 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {MBPC1: 50 nA = 0.2 x ref} 3170 590 0 0 0.18 0.18 {}
C {devices/iopin.sym} -200 100 0 0 {name=p109 lab=VDD}
C {devices/iopin.sym} -200 130 0 0 {name=p110 lab=VSS}
C {devices/ipin.sym} -200 160 0 0 {name=p111 lab=INP}
C {devices/ipin.sym} -200 190 0 0 {name=p112 lab=INN}
C {devices/opin.sym} -200 220 0 0 {name=p113 lab=OUTP}
C {devices/opin.sym} -200 250 0 0 {name=p114 lab=OUTN}
C {devices/ipin.sym} -200 280 0 0 {name=p115 lab=VCM}
C {devices/ipin.sym} -200 310 0 0 {name=p116 lab=VBP}
C {devices/ipin.sym} -200 340 0 0 {name=p117 lab=VBN}
