v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias leg: one channel's IBP1, IBN1, IBP2, IBN2 and its own VHOLD} 0 -420 0 0 0.5 0.5 {}
T {currents, not gates, leave the leg: each stage has its own diode
unit 125 nA: lv PMOS 20u/4u on PG (the core's IREF diode), hv NMOS 40u/8u on NG; cascodes on PC, NC} 0 -370 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -240 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -200 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 -160 0 0 {name=p3 lab=PG}
C {devices/ipin.sym} -200 -120 0 0 {name=p4 lab=PC}
C {devices/ipin.sym} -200 -80 0 0 {name=p5 lab=NG}
C {devices/ipin.sym} -200 -40 0 0 {name=p6 lab=NC}
C {devices/opin.sym} -100 0 0 0 {name=p7 lab=VHOLD}
C {devices/opin.sym} -100 40 0 0 {name=p8 lab=IBP1}
C {devices/opin.sym} -100 80 0 0 {name=p9 lab=IBN1}
C {devices/opin.sym} -100 120 0 0 {name=p10 lab=IBP2}
C {devices/opin.sym} -100 160 0 0 {name=p11 lab=IBN2}
C {devices/ipin.sym} -200 200 0 0 {name=p12 lab=SET}
C {devices/ipin.sym} -200 240 0 0 {name=p13 lab=SETB}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 40 0 0 {name=MP1 l=4u w=40u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 180 40 140 40 {lab=PG}
C {devices/lab_pin.sym} 140 40 0 0 {name=l5 sig_type=std_logic lab=PG}
N 220 10 220 -20 {lab=VDD}
C {devices/lab_pin.sym} 220 -20 1 0 {name=l6 sig_type=std_logic lab=VDD}
N 220 70 220 100 {lab=P1}
C {devices/lab_pin.sym} 220 100 3 0 {name=l7 sig_type=std_logic lab=P1}
N 220 40 260 40 {lab=VDD}
C {devices/lab_pin.sym} 260 40 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {2 units = 250 nA for IBN1} 310 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 240 0 0 {name=MP1C l=2u w=40u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 180 240 140 240 {lab=PC}
C {devices/lab_pin.sym} 140 240 0 0 {name=l9 sig_type=std_logic lab=PC}
N 220 210 220 180 {lab=P1}
C {devices/lab_pin.sym} 220 180 1 0 {name=l10 sig_type=std_logic lab=P1}
N 220 270 220 300 {lab=IBN1}
C {devices/lab_pin.sym} 220 300 3 0 {name=l11 sig_type=std_logic lab=IBN1}
N 220 240 260 240 {lab=VDD}
C {devices/lab_pin.sym} 260 240 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {cascode: Rout so IBN1 holds over VDD;
12.5 nA/sq keeps its VSG small} 310 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 440 0 0 {name=MP2 l=4u w=40u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 180 440 140 440 {lab=PG}
C {devices/lab_pin.sym} 140 440 0 0 {name=l13 sig_type=std_logic lab=PG}
N 220 410 220 380 {lab=VDD}
C {devices/lab_pin.sym} 220 380 1 0 {name=l14 sig_type=std_logic lab=VDD}
N 220 470 220 500 {lab=P2}
C {devices/lab_pin.sym} 220 500 3 0 {name=l15 sig_type=std_logic lab=P2}
N 220 440 260 440 {lab=VDD}
C {devices/lab_pin.sym} 260 440 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {2 units = 250 nA for IBN2} 310 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 640 0 0 {name=MP2C l=2u w=40u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 180 640 140 640 {lab=PC}
C {devices/lab_pin.sym} 140 640 0 0 {name=l17 sig_type=std_logic lab=PC}
N 220 610 220 580 {lab=P2}
C {devices/lab_pin.sym} 220 580 1 0 {name=l18 sig_type=std_logic lab=P2}
N 220 670 220 700 {lab=IBN2}
C {devices/lab_pin.sym} 220 700 3 0 {name=l19 sig_type=std_logic lab=IBN2}
N 220 640 260 640 {lab=VDD}
C {devices/lab_pin.sym} 260 640 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {cascode of MP2, as MP1C} 310 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 640 0 0 {name=MN1 l=8u w=80u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N 700 640 660 640 {lab=NG}
C {devices/lab_pin.sym} 660 640 0 0 {name=l53 sig_type=std_logic lab=NG}
N 740 610 740 580 {lab=X1}
C {devices/lab_pin.sym} 740 580 1 0 {name=l54 sig_type=std_logic lab=X1}
N 740 670 740 700 {lab=VSS}
C {devices/lab_pin.sym} 740 700 3 0 {name=l55 sig_type=std_logic lab=VSS}
N 740 640 780 640 {lab=VSS}
C {devices/lab_pin.sym} 780 640 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {2 units = 250 nA out of IBP1} 830 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 840 0 0 {name=MN1C l=2u w=40u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 700 840 660 840 {lab=NC}
C {devices/lab_pin.sym} 660 840 0 0 {name=l57 sig_type=std_logic lab=NC}
N 740 810 740 780 {lab=IBP1}
C {devices/lab_pin.sym} 740 780 1 0 {name=l58 sig_type=std_logic lab=IBP1}
N 740 870 740 900 {lab=X1}
C {devices/lab_pin.sym} 740 900 3 0 {name=l59 sig_type=std_logic lab=X1}
N 740 840 780 840 {lab=VSS}
C {devices/lab_pin.sym} 780 840 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {lv cascode: VGS ~0.1 V leaves headroom
at IBP1 down to 0.5 V} 830 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1040 0 0 {name=MN2 l=8u w=80u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N 700 1040 660 1040 {lab=NG}
C {devices/lab_pin.sym} 660 1040 0 0 {name=l61 sig_type=std_logic lab=NG}
N 740 1010 740 980 {lab=X2}
C {devices/lab_pin.sym} 740 980 1 0 {name=l62 sig_type=std_logic lab=X2}
N 740 1070 740 1100 {lab=VSS}
C {devices/lab_pin.sym} 740 1100 3 0 {name=l63 sig_type=std_logic lab=VSS}
N 740 1040 780 1040 {lab=VSS}
C {devices/lab_pin.sym} 780 1040 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {2 units = 250 nA out of IBP2} 830 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1240 0 0 {name=MN2C l=2u w=40u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 700 1240 660 1240 {lab=NC}
C {devices/lab_pin.sym} 660 1240 0 0 {name=l65 sig_type=std_logic lab=NC}
N 740 1210 740 1180 {lab=IBP2}
C {devices/lab_pin.sym} 740 1180 1 0 {name=l66 sig_type=std_logic lab=IBP2}
N 740 1270 740 1300 {lab=X2}
C {devices/lab_pin.sym} 740 1300 3 0 {name=l67 sig_type=std_logic lab=X2}
N 740 1240 780 1240 {lab=VSS}
C {devices/lab_pin.sym} 780 1240 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {cascode of MN2, as MN1C} 830 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 640 0 0 {name=MH1 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1900 640 1860 640 {lab=H2}
C {devices/lab_pin.sym} 1860 640 0 0 {name=l109 sig_type=std_logic lab=H2}
N 1940 610 1940 580 {lab=VDD}
C {devices/lab_pin.sym} 1940 580 1 0 {name=l110 sig_type=std_logic lab=VDD}
N 1940 670 1940 700 {lab=H2}
C {devices/lab_pin.sym} 1940 700 3 0 {name=l111 sig_type=std_logic lab=H2}
N 1940 640 1980 640 {lab=VDD}
C {devices/lab_pin.sym} 1980 640 0 1 {name=l112 sig_type=std_logic lab=VDD}
T {VHOLD = VDD/2, separate stack;
W/L=1: 33 nA tt} 2030 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 -160 0 0 {name=MH2 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2420 -160 2380 -160 {lab=VHOLD}
C {devices/lab_pin.sym} 2380 -160 0 0 {name=l113 sig_type=std_logic lab=VHOLD}
N 2460 -190 2460 -220 {lab=H2}
C {devices/lab_pin.sym} 2460 -220 1 0 {name=l114 sig_type=std_logic lab=H2}
N 2460 -130 2460 -100 {lab=VHOLD}
C {devices/lab_pin.sym} 2460 -100 3 0 {name=l115 sig_type=std_logic lab=VHOLD}
N 2460 -160 2500 -160 {lab=H2}
C {devices/lab_pin.sym} 2500 -160 0 1 {name=l116 sig_type=std_logic lab=H2}
T {identical to MH1, well on its source} 2550 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 40 0 0 {name=MH3 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2420 40 2380 40 {lab=H1}
C {devices/lab_pin.sym} 2380 40 0 0 {name=l117 sig_type=std_logic lab=H1}
N 2460 10 2460 -20 {lab=VHOLD}
C {devices/lab_pin.sym} 2460 -20 1 0 {name=l118 sig_type=std_logic lab=VHOLD}
N 2460 70 2460 100 {lab=H1}
C {devices/lab_pin.sym} 2460 100 3 0 {name=l119 sig_type=std_logic lab=H1}
N 2460 40 2500 40 {lab=VHOLD}
C {devices/lab_pin.sym} 2500 40 0 1 {name=l120 sig_type=std_logic lab=VHOLD}
T {identical to MH1, well on its source} 2550 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 240 0 0 {name=MH4 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2420 240 2380 240 {lab=VSS}
C {devices/lab_pin.sym} 2380 240 0 0 {name=l121 sig_type=std_logic lab=VSS}
N 2460 210 2460 180 {lab=H1}
C {devices/lab_pin.sym} 2460 180 1 0 {name=l122 sig_type=std_logic lab=H1}
N 2460 270 2460 300 {lab=VSS}
C {devices/lab_pin.sym} 2460 300 3 0 {name=l123 sig_type=std_logic lab=VSS}
N 2460 240 2500 240 {lab=H1}
C {devices/lab_pin.sym} 2500 240 0 1 {name=l124 sig_type=std_logic lab=H1}
T {identical to MH1, well on its source} 2550 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2500 900 0 0 {name=CH1 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
N 2500 870 2500 840 {lab=VHOLD}
C {devices/lab_pin.sym} 2500 840 1 0 {name=l125 sig_type=std_logic lab=VHOLD}
N 2500 930 2500 960 {lab=VSS}
C {devices/lab_pin.sym} 2500 960 3 0 {name=l126 sig_type=std_logic lab=VSS}
T {VHOLD decoupling, 2 pF to VSS} 2540 880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2500 1100 0 0 {name=CH2 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
N 2500 1070 2500 1040 {lab=VDD}
C {devices/lab_pin.sym} 2500 1040 1 0 {name=l127 sig_type=std_logic lab=VDD}
N 2500 1130 2500 1160 {lab=VHOLD}
C {devices/lab_pin.sym} 2500 1160 3 0 {name=l128 sig_type=std_logic lab=VHOLD}
T {2 pF to VDD, equal to CH1: VHOLD starts
at VDD/2 during the ramp} 2540 1080 0 0 0.2 0.2 {}
C {devices/capa.sym} 100 2200 0 0 {name=CW_P1 m=1 value=3f footprint=1206 device="ceramic capacitor"}
N 100 2170 100 2150 {lab=P1}
C {devices/lab_pin.sym} 100 2150 0 1 {name=l_e51 sig_type=std_logic lab=P1}
N 100 2230 100 2250 {lab=VSS}
C {devices/lab_pin.sym} 100 2250 0 1 {name=l_e52 sig_type=std_logic lab=VSS}
T {20 um + 1 via stack} 140 2180 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 400 2200 0 0 {name=CW_P2 m=1 value=3f footprint=1206 device="ceramic capacitor"}
N 400 2170 400 2150 {lab=P2}
C {devices/lab_pin.sym} 400 2150 0 1 {name=l_e53 sig_type=std_logic lab=P2}
N 400 2230 400 2250 {lab=VSS}
C {devices/lab_pin.sym} 400 2250 0 1 {name=l_e54 sig_type=std_logic lab=VSS}
T {inside the block} 440 2180 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 2200 2200 0 0 {name=CW_X1 m=1 value=3f footprint=1206 device="ceramic capacitor"}
N 2200 2170 2200 2150 {lab=X1}
C {devices/lab_pin.sym} 2200 2150 0 1 {name=l_e65 sig_type=std_logic lab=X1}
N 2200 2230 2200 2250 {lab=VSS}
C {devices/lab_pin.sym} 2200 2250 0 1 {name=l_e66 sig_type=std_logic lab=VSS}
T {inside the block} 2240 2180 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 2500 2200 0 0 {name=CW_X2 m=1 value=3f footprint=1206 device="ceramic capacitor"}
N 2500 2170 2500 2150 {lab=X2}
C {devices/lab_pin.sym} 2500 2150 0 1 {name=l_e67 sig_type=std_logic lab=X2}
N 2500 2230 2500 2250 {lab=VSS}
C {devices/lab_pin.sym} 2500 2250 0 1 {name=l_e68 sig_type=std_logic lab=VSS}
T {inside the block} 2540 2180 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 1600 2500 0 0 {name=CW_H1 m=1 value=3f footprint=1206 device="ceramic capacitor"}
N 1600 2470 1600 2450 {lab=H1}
C {devices/lab_pin.sym} 1600 2450 0 1 {name=l_e81 sig_type=std_logic lab=H1}
N 1600 2530 1600 2550 {lab=VSS}
C {devices/lab_pin.sym} 1600 2550 0 1 {name=l_e82 sig_type=std_logic lab=VSS}
T {inside the block} 1640 2480 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 1900 2500 0 0 {name=CW_H2 m=1 value=3f footprint=1206 device="ceramic capacitor"}
N 1900 2470 1900 2450 {lab=H2}
C {devices/lab_pin.sym} 1900 2450 0 1 {name=l_e83 sig_type=std_logic lab=H2}
N 1900 2530 1900 2550 {lab=VSS}
C {devices/lab_pin.sym} 1900 2550 0 1 {name=l_e84 sig_type=std_logic lab=VSS}
T {inside the block} 1940 2480 0 0 0.22 0.22 {layer=4}
T {mirrors (weak inversion), cascoded} 200 -260 0 0 0.3 0.3 {}
T {VHOLD a channel (R28): the off capbank plates load it} 1900 -260 0 0 0.3 0.3 {}
T {wire loads inside the leg (R11): some 20 um at 0.1 fF/um plus a via stack, 3 fF a net (leg about 60 x 100 um)} 0 2000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 40 0 0 {name=MHF1 l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3180 40 3140 40 {lab=F2}
C {devices/lab_pin.sym} 3140 40 0 0 {name=l905 sig_type=std_logic lab=F2}
N 3220 10 3220 -20 {lab=F3}
C {devices/lab_pin.sym} 3220 -20 1 0 {name=l906 sig_type=std_logic lab=F3}
N 3220 70 3220 100 {lab=F2}
C {devices/lab_pin.sym} 3220 100 3 0 {name=l907 sig_type=std_logic lab=F2}
N 3220 40 3260 40 {lab=F3}
C {devices/lab_pin.sym} 3260 40 0 1 {name=l908 sig_type=std_logic lab=F3}
T {preset stack: 16x the W/L of MH1, L 1u: less
load on VHOLD; 16x faster (R28)} 3310 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 240 0 0 {name=MHF2 l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3180 240 3140 240 {lab=M}
C {devices/lab_pin.sym} 3140 240 0 0 {name=l909 sig_type=std_logic lab=M}
N 3220 210 3220 180 {lab=F2}
C {devices/lab_pin.sym} 3220 180 1 0 {name=l910 sig_type=std_logic lab=F2}
N 3220 270 3220 300 {lab=M}
C {devices/lab_pin.sym} 3220 300 3 0 {name=l911 sig_type=std_logic lab=M}
N 3220 240 3260 240 {lab=F2}
C {devices/lab_pin.sym} 3260 240 0 1 {name=l912 sig_type=std_logic lab=F2}
T {identical to MHF1, well on its source} 3310 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 440 0 0 {name=MHF3 l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3180 440 3140 440 {lab=F1}
C {devices/lab_pin.sym} 3140 440 0 0 {name=l913 sig_type=std_logic lab=F1}
N 3220 410 3220 380 {lab=M}
C {devices/lab_pin.sym} 3220 380 1 0 {name=l914 sig_type=std_logic lab=M}
N 3220 470 3220 500 {lab=F1}
C {devices/lab_pin.sym} 3220 500 3 0 {name=l915 sig_type=std_logic lab=F1}
N 3220 440 3260 440 {lab=M}
C {devices/lab_pin.sym} 3260 440 0 1 {name=l916 sig_type=std_logic lab=M}
T {identical to MHF1, well on its source} 3310 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 640 0 0 {name=MHF4 l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3180 640 3140 640 {lab=F0}
C {devices/lab_pin.sym} 3140 640 0 0 {name=l917 sig_type=std_logic lab=F0}
N 3220 610 3220 580 {lab=F1}
C {devices/lab_pin.sym} 3220 580 1 0 {name=l918 sig_type=std_logic lab=F1}
N 3220 670 3220 700 {lab=F0}
C {devices/lab_pin.sym} 3220 700 3 0 {name=l919 sig_type=std_logic lab=F0}
N 3220 640 3260 640 {lab=F1}
C {devices/lab_pin.sym} 3260 640 0 1 {name=l920 sig_type=std_logic lab=F1}
T {identical to MHF1, well on its source} 3310 600 0 0 0.2 0.2 {}
T {VHOLD preset while SET (R28): the off capbank plates start VHOLD low; no current after SET} 3200 -260 0 0 0.3 0.3 {}
C {devices/capa.sym} 2500 2500 0 0 {name=CW_M m=1 value=3f footprint=1206 device="ceramic capacitor"}
N 2500 2470 2500 2450 {lab=M}
C {devices/lab_pin.sym} 2500 2450 0 1 {name=l925 sig_type=std_logic lab=M}
N 2500 2530 2500 2550 {lab=VSS}
C {devices/lab_pin.sym} 2500 2550 0 1 {name=l926 sig_type=std_logic lab=VSS}
T {inside the leg} 2540 2480 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 2800 2500 0 0 {name=CW_F1 m=1 value=3f footprint=1206 device="ceramic capacitor"}
N 2800 2470 2800 2450 {lab=F1}
C {devices/lab_pin.sym} 2800 2450 0 1 {name=l927 sig_type=std_logic lab=F1}
N 2800 2530 2800 2550 {lab=VSS}
C {devices/lab_pin.sym} 2800 2550 0 1 {name=l928 sig_type=std_logic lab=VSS}
T {inside the leg} 2840 2480 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 3100 2500 0 0 {name=CW_F2 m=1 value=3f footprint=1206 device="ceramic capacitor"}
N 3100 2470 3100 2450 {lab=F2}
C {devices/lab_pin.sym} 3100 2450 0 1 {name=l929 sig_type=std_logic lab=F2}
N 3100 2530 3100 2550 {lab=VSS}
C {devices/lab_pin.sym} 3100 2550 0 1 {name=l930 sig_type=std_logic lab=VSS}
T {inside the leg} 3140 2480 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 3400 2500 0 0 {name=CW_F3 m=1 value=3f footprint=1206 device="ceramic capacitor"}
N 3400 2470 3400 2450 {lab=F3}
C {devices/lab_pin.sym} 3400 2450 0 1 {name=l931 sig_type=std_logic lab=F3}
N 3400 2530 3400 2550 {lab=VSS}
C {devices/lab_pin.sym} 3400 2550 0 1 {name=l932 sig_type=std_logic lab=VSS}
T {inside the leg} 3440 2480 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -160 0 0 {name=MHT l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3180 -160 3140 -160 {lab=SETB}
C {devices/lab_pin.sym} 3140 -160 0 0 {name=l981 sig_type=std_logic lab=SETB}
N 3220 -190 3220 -220 {lab=VDD}
C {devices/lab_pin.sym} 3220 -220 1 0 {name=l982 sig_type=std_logic lab=VDD}
N 3220 -130 3220 -100 {lab=F3}
C {devices/lab_pin.sym} 3220 -100 3 0 {name=l983 sig_type=std_logic lab=F3}
N 3220 -160 3260 -160 {lab=VDD}
C {devices/lab_pin.sym} 3260 -160 0 1 {name=l984 sig_type=std_logic lab=VDD}
T {preset stack on while SET; lv: drops of
under 1 mV at ss, 0 C (hv left M 5 mV high)} 3310 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 840 0 0 {name=MHB l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3180 840 3140 840 {lab=SET}
C {devices/lab_pin.sym} 3140 840 0 0 {name=l985 sig_type=std_logic lab=SET}
N 3220 810 3220 780 {lab=F0}
C {devices/lab_pin.sym} 3220 780 1 0 {name=l986 sig_type=std_logic lab=F0}
N 3220 870 3220 900 {lab=VSS}
C {devices/lab_pin.sym} 3220 900 3 0 {name=l987 sig_type=std_logic lab=VSS}
N 3220 840 3260 840 {lab=VSS}
C {devices/lab_pin.sym} 3260 840 0 1 {name=l988 sig_type=std_logic lab=VSS}
T {as MHT: no current after SET} 3310 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 240 0 0 {name=MHS l=0.5u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3680 240 3640 240 {lab=SETB}
C {devices/lab_pin.sym} 3640 240 0 0 {name=l989 sig_type=std_logic lab=SETB}
N 3720 210 3720 180 {lab=VHOLD}
C {devices/lab_pin.sym} 3720 180 1 0 {name=l990 sig_type=std_logic lab=VHOLD}
N 3720 270 3720 300 {lab=M}
C {devices/lab_pin.sym} 3720 300 3 0 {name=l991 sig_type=std_logic lab=M}
N 3720 240 3760 240 {lab=VHOLD}
C {devices/lab_pin.sym} 3760 240 0 1 {name=l992 sig_type=std_logic lab=VHOLD}
T {preset to VHOLD: opens at SETB of some 0.2 V,
before MHT and MHB, so neither half pulls VHOLD;
well on VHOLD, wide: on at 0.54 V at ss, 0 C} 3810 200 0 0 0.2 0.2 {}
C {devices/capa.sym} 3700 2500 0 0 {name=CW_F0 m=1 value=3f footprint=1206 device="ceramic capacitor"}
N 3700 2470 3700 2450 {lab=F0}
C {devices/lab_pin.sym} 3700 2450 0 1 {name=l999 sig_type=std_logic lab=F0}
N 3700 2530 3700 2550 {lab=VSS}
C {devices/lab_pin.sym} 3700 2550 0 1 {name=l998 sig_type=std_logic lab=VSS}
T {inside the leg} 3740 2480 0 0 0.22 0.22 {layer=4}
