v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pilnoa: one channel: bias core and one leg, stage 1 (x80, drawn), stage 2 (x8/4/2/1), gain decoder (kit cells)
each stage has its own current pair from the leg, so stage 1 sees no stage-2 return current} -200 -800 0 0 0.3 0.3 {}
C {bias_core.sym} 0 -300 0 0 {name=xcore}
C {devices/lab_pin.sym} -140 -440 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -140 -400 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -140 -360 0 1 {name=l3 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} -140 -320 0 1 {name=l53 sig_type=std_logic lab=SETTLE}
C {devices/lab_pin.sym} 140 -440 0 0 {name=l4 sig_type=std_logic lab=SET}
C {devices/lab_pin.sym} 140 -400 0 0 {name=l5 sig_type=std_logic lab=SETB}
C {devices/lab_pin.sym} 140 -360 0 0 {name=l6 sig_type=std_logic lab=VCM1}
C {devices/lab_pin.sym} 140 -320 0 0 {name=l7 sig_type=std_logic lab=VCM2}
C {devices/lab_pin.sym} 140 -280 0 0 {name=l54 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 140 -240 0 0 {name=l55 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 140 -200 0 0 {name=l56 sig_type=std_logic lab=NC}
C {bias_leg.sym} 0 200 0 0 {name=xleg}
C {devices/lab_pin.sym} -140 40 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -140 80 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -140 120 0 1 {name=l59 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} -140 160 0 1 {name=l60 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} -140 200 0 1 {name=l61 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} -140 240 0 1 {name=l62 sig_type=std_logic lab=NC}
C {devices/lab_pin.sym} -140 280 0 1 {name=l63 sig_type=std_logic lab=SET}
C {devices/lab_pin.sym} -140 320 0 1 {name=l64 sig_type=std_logic lab=SETB}
C {devices/lab_pin.sym} 140 40 0 0 {name=l8 sig_type=std_logic lab=VHOLD}
C {devices/lab_pin.sym} 140 80 0 0 {name=l9 sig_type=std_logic lab=IBP1}
C {devices/lab_pin.sym} 140 120 0 0 {name=l10 sig_type=std_logic lab=IBN1}
C {devices/lab_pin.sym} 140 160 0 0 {name=l11 sig_type=std_logic lab=IBP2}
C {devices/lab_pin.sym} 140 200 0 0 {name=l12 sig_type=std_logic lab=IBN2}
C {stage1.sym} 700 -500 0 0 {name=xstage1}
C {devices/lab_pin.sym} 610 -480 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 610 -460 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 610 -440 0 1 {name=l15 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 610 -420 0 1 {name=l16 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 790 -480 0 0 {name=l17 sig_type=std_logic lab=X1P}
C {devices/lab_pin.sym} 790 -460 0 0 {name=l18 sig_type=std_logic lab=X1N}
C {devices/lab_pin.sym} 610 -400 0 1 {name=l19 sig_type=std_logic lab=VCM1}
C {devices/lab_pin.sym} 610 -380 0 1 {name=l20 sig_type=std_logic lab=SET}
C {devices/lab_pin.sym} 610 -360 0 1 {name=l21 sig_type=std_logic lab=SETB}
C {devices/lab_pin.sym} 610 -340 0 1 {name=l22 sig_type=std_logic lab=IBP1}
C {devices/lab_pin.sym} 610 -320 0 1 {name=l23 sig_type=std_logic lab=IBN1}
C {stage2.sym} 1300 100 0 0 {name=xstage2}
C {devices/lab_pin.sym} 1220 -80 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 -60 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 -40 0 1 {name=l26 sig_type=std_logic lab=X1P}
C {devices/lab_pin.sym} 1220 -20 0 1 {name=l27 sig_type=std_logic lab=X1N}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l28 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1220 20 0 1 {name=l29 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1220 40 0 1 {name=l30 sig_type=std_logic lab=VTUNE}
C {devices/lab_pin.sym} 1220 60 0 1 {name=l31 sig_type=std_logic lab=VCM2}
C {devices/lab_pin.sym} 1220 80 0 1 {name=l32 sig_type=std_logic lab=VHOLD}
C {devices/lab_pin.sym} 1220 100 0 1 {name=l33 sig_type=std_logic lab=EN1}
C {devices/lab_pin.sym} 1380 -80 0 0 {name=l34 sig_type=std_logic lab=EN1B}
C {devices/lab_pin.sym} 1380 -60 0 0 {name=l35 sig_type=std_logic lab=EN2}
C {devices/lab_pin.sym} 1380 -40 0 0 {name=l36 sig_type=std_logic lab=EN2B}
C {devices/lab_pin.sym} 1380 -20 0 0 {name=l37 sig_type=std_logic lab=EN3}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l38 sig_type=std_logic lab=EN3B}
C {devices/lab_pin.sym} 1380 20 0 0 {name=l39 sig_type=std_logic lab=SET}
C {devices/lab_pin.sym} 1380 40 0 0 {name=l40 sig_type=std_logic lab=SETB}
C {devices/lab_pin.sym} 1380 60 0 0 {name=l41 sig_type=std_logic lab=IBP2}
C {devices/lab_pin.sym} 1380 80 0 0 {name=l42 sig_type=std_logic lab=IBN2}
C {gain_decoder.sym} 700 500 0 0 {name=xdec}
C {devices/lab_pin.sym} 620 420 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 460 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 500 0 1 {name=l45 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 620 540 0 1 {name=l46 sig_type=std_logic lab=G0}
C {devices/lab_pin.sym} 780 420 0 0 {name=l47 sig_type=std_logic lab=EN1}
C {devices/lab_pin.sym} 780 450 0 0 {name=l48 sig_type=std_logic lab=EN1B}
C {devices/lab_pin.sym} 780 480 0 0 {name=l49 sig_type=std_logic lab=EN2}
C {devices/lab_pin.sym} 780 510 0 0 {name=l50 sig_type=std_logic lab=EN2B}
C {devices/lab_pin.sym} 780 540 0 0 {name=l51 sig_type=std_logic lab=EN3}
C {devices/lab_pin.sym} 780 570 0 0 {name=l52 sig_type=std_logic lab=EN3B}
C {devices/iopin.sym} -500 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -500 -270 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -500 -240 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -500 -210 0 0 {name=p4 lab=INN}
C {devices/opin.sym} -500 -180 0 0 {name=p5 lab=OUTP}
C {devices/opin.sym} -500 -150 0 0 {name=p6 lab=OUTN}
C {devices/ipin.sym} -500 -120 0 0 {name=p7 lab=IREF}
C {devices/ipin.sym} -500 -90 0 0 {name=p8 lab=G1}
C {devices/ipin.sym} -500 -60 0 0 {name=p9 lab=G0}
C {devices/ipin.sym} -500 -30 0 0 {name=p10 lab=VTUNE}
C {devices/ipin.sym} -500 0 0 0 {name=p11 lab=SETTLE}
T {Estimated wire loads between blocks (design review, R11): 0.1 fF/um of route plus 1 fF a via stack, from the floorplan; each leaves the schematic when its route is drawn and extracted} 0 1000 0 0 0.3 0.3 {}
C {devices/capa.sym} 100 1200 0 0 {name=CW_IBP1 m=1 value=17f footprint=1206 device="ceramic capacitor"}
N 100 1170 100 1150 {lab=IBP1}
C {devices/lab_pin.sym} 100 1150 0 1 {name=l_e1 sig_type=std_logic lab=IBP1}
N 100 1230 100 1250 {lab=VSS}
C {devices/lab_pin.sym} 100 1250 0 1 {name=l_e2 sig_type=std_logic lab=VSS}
T {leg to stage 1, about 150 um of route at 0.1 fF/um plus two via stacks} 140 1180 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 500 1200 0 0 {name=CW_IBN1 m=1 value=17f footprint=1206 device="ceramic capacitor"}
N 500 1170 500 1150 {lab=IBN1}
C {devices/lab_pin.sym} 500 1150 0 1 {name=l_e3 sig_type=std_logic lab=IBN1}
N 500 1230 500 1250 {lab=VSS}
C {devices/lab_pin.sym} 500 1250 0 1 {name=l_e4 sig_type=std_logic lab=VSS}
T {as IBP1} 540 1180 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 900 1200 0 0 {name=CW_VCM1 m=1 value=17f footprint=1206 device="ceramic capacitor"}
N 900 1170 900 1150 {lab=VCM1}
C {devices/lab_pin.sym} 900 1150 0 1 {name=l_e5 sig_type=std_logic lab=VCM1}
N 900 1230 900 1250 {lab=VSS}
C {devices/lab_pin.sym} 900 1250 0 1 {name=l_e6 sig_type=std_logic lab=VSS}
T {as IBP1} 940 1180 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 1300 1200 0 0 {name=CW_SET m=1 value=47f footprint=1206 device="ceramic capacitor"}
N 1300 1170 1300 1150 {lab=SET}
C {devices/lab_pin.sym} 1300 1150 0 1 {name=l_e7 sig_type=std_logic lab=SET}
N 1300 1230 1300 1250 {lab=VSS}
C {devices/lab_pin.sym} 1300 1250 0 1 {name=l_e8 sig_type=std_logic lab=VSS}
T {core to stage 1, stage 2 and the leg, about 430 um plus four via stacks} 1340 1180 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 1700 1200 0 0 {name=CW_SETB m=1 value=31f footprint=1206 device="ceramic capacitor"}
N 1700 1170 1700 1150 {lab=SETB}
C {devices/lab_pin.sym} 1700 1150 0 1 {name=l_e9 sig_type=std_logic lab=SETB}
N 1700 1230 1700 1250 {lab=VSS}
C {devices/lab_pin.sym} 1700 1250 0 1 {name=l_e10 sig_type=std_logic lab=VSS}
T {core to stage 2 and the leg, about 280 um plus three via stacks} 1740 1180 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 2100 1200 0 0 {name=CW_IBP2 m=1 value=27f footprint=1206 device="ceramic capacitor"}
N 2100 1170 2100 1150 {lab=IBP2}
C {devices/lab_pin.sym} 2100 1150 0 1 {name=l_e11 sig_type=std_logic lab=IBP2}
N 2100 1230 2100 1250 {lab=VSS}
C {devices/lab_pin.sym} 2100 1250 0 1 {name=l_e12 sig_type=std_logic lab=VSS}
T {leg to stage 2, about 250 um plus two via stacks} 2140 1180 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 2500 1200 0 0 {name=CW_IBN2 m=1 value=27f footprint=1206 device="ceramic capacitor"}
N 2500 1170 2500 1150 {lab=IBN2}
C {devices/lab_pin.sym} 2500 1150 0 1 {name=l_e13 sig_type=std_logic lab=IBN2}
N 2500 1230 2500 1250 {lab=VSS}
C {devices/lab_pin.sym} 2500 1250 0 1 {name=l_e14 sig_type=std_logic lab=VSS}
T {as IBP2} 2540 1180 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 2900 1200 0 0 {name=CW_VCM2 m=1 value=27f footprint=1206 device="ceramic capacitor"}
N 2900 1170 2900 1150 {lab=VCM2}
C {devices/lab_pin.sym} 2900 1150 0 1 {name=l_e15 sig_type=std_logic lab=VCM2}
N 2900 1230 2900 1250 {lab=VSS}
C {devices/lab_pin.sym} 2900 1250 0 1 {name=l_e16 sig_type=std_logic lab=VSS}
T {core to stage 2, as IBP2} 2940 1180 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 3300 1200 0 0 {name=CW_VHOLD m=1 value=27f footprint=1206 device="ceramic capacitor"}
N 3300 1170 3300 1150 {lab=VHOLD}
C {devices/lab_pin.sym} 3300 1150 0 1 {name=l_e17 sig_type=std_logic lab=VHOLD}
N 3300 1230 3300 1250 {lab=VSS}
C {devices/lab_pin.sym} 3300 1250 0 1 {name=l_e18 sig_type=std_logic lab=VSS}
T {leg to stage 2 as IBP2, on the decoupled hold node} 3340 1180 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 100 1500 0 0 {name=CW_X1P m=1 value=17f footprint=1206 device="ceramic capacitor"}
N 100 1470 100 1450 {lab=X1P}
C {devices/lab_pin.sym} 100 1450 0 1 {name=l_e19 sig_type=std_logic lab=X1P}
N 100 1530 100 1550 {lab=VSS}
C {devices/lab_pin.sym} 100 1550 0 1 {name=l_e20 sig_type=std_logic lab=VSS}
T {stage 1 to stage 2, about 150 um plus two via stacks} 140 1480 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 500 1500 0 0 {name=CW_X1N m=1 value=17f footprint=1206 device="ceramic capacitor"}
N 500 1470 500 1450 {lab=X1N}
C {devices/lab_pin.sym} 500 1450 0 1 {name=l_e21 sig_type=std_logic lab=X1N}
N 500 1530 500 1550 {lab=VSS}
C {devices/lab_pin.sym} 500 1550 0 1 {name=l_e22 sig_type=std_logic lab=VSS}
T {as X1P} 540 1480 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 900 1500 0 0 {name=CW_EN1 m=1 value=12f footprint=1206 device="ceramic capacitor"}
N 900 1470 900 1450 {lab=EN1}
C {devices/lab_pin.sym} 900 1450 0 1 {name=l_e23 sig_type=std_logic lab=EN1}
N 900 1530 900 1550 {lab=VSS}
C {devices/lab_pin.sym} 900 1550 0 1 {name=l_e24 sig_type=std_logic lab=VSS}
T {decoder to stage 2, about 100 um plus two via stacks} 940 1480 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 1300 1500 0 0 {name=CW_EN1B m=1 value=12f footprint=1206 device="ceramic capacitor"}
N 1300 1470 1300 1450 {lab=EN1B}
C {devices/lab_pin.sym} 1300 1450 0 1 {name=l_e25 sig_type=std_logic lab=EN1B}
N 1300 1530 1300 1550 {lab=VSS}
C {devices/lab_pin.sym} 1300 1550 0 1 {name=l_e26 sig_type=std_logic lab=VSS}
T {as EN1} 1340 1480 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 1700 1500 0 0 {name=CW_EN2 m=1 value=12f footprint=1206 device="ceramic capacitor"}
N 1700 1470 1700 1450 {lab=EN2}
C {devices/lab_pin.sym} 1700 1450 0 1 {name=l_e27 sig_type=std_logic lab=EN2}
N 1700 1530 1700 1550 {lab=VSS}
C {devices/lab_pin.sym} 1700 1550 0 1 {name=l_e28 sig_type=std_logic lab=VSS}
T {as EN1} 1740 1480 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 2100 1500 0 0 {name=CW_EN2B m=1 value=12f footprint=1206 device="ceramic capacitor"}
N 2100 1470 2100 1450 {lab=EN2B}
C {devices/lab_pin.sym} 2100 1450 0 1 {name=l_e29 sig_type=std_logic lab=EN2B}
N 2100 1530 2100 1550 {lab=VSS}
C {devices/lab_pin.sym} 2100 1550 0 1 {name=l_e30 sig_type=std_logic lab=VSS}
T {as EN1} 2140 1480 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 2500 1500 0 0 {name=CW_EN3 m=1 value=12f footprint=1206 device="ceramic capacitor"}
N 2500 1470 2500 1450 {lab=EN3}
C {devices/lab_pin.sym} 2500 1450 0 1 {name=l_e31 sig_type=std_logic lab=EN3}
N 2500 1530 2500 1550 {lab=VSS}
C {devices/lab_pin.sym} 2500 1550 0 1 {name=l_e32 sig_type=std_logic lab=VSS}
T {as EN1} 2540 1480 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 2900 1500 0 0 {name=CW_EN3B m=1 value=12f footprint=1206 device="ceramic capacitor"}
N 2900 1470 2900 1450 {lab=EN3B}
C {devices/lab_pin.sym} 2900 1450 0 1 {name=l_e33 sig_type=std_logic lab=EN3B}
N 2900 1530 2900 1550 {lab=VSS}
C {devices/lab_pin.sym} 2900 1550 0 1 {name=l_e34 sig_type=std_logic lab=VSS}
T {as EN1} 2940 1480 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 3300 1500 0 0 {name=CW_OUTP m=1 value=12f footprint=1206 device="ceramic capacitor"}
N 3300 1470 3300 1450 {lab=OUTP}
C {devices/lab_pin.sym} 3300 1450 0 1 {name=l_e35 sig_type=std_logic lab=OUTP}
N 3300 1530 3300 1550 {lab=VSS}
C {devices/lab_pin.sym} 3300 1550 0 1 {name=l_e36 sig_type=std_logic lab=VSS}
T {stage 2 to the output pin, about 100 um plus two via stacks} 3340 1480 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 100 1800 0 0 {name=CW_OUTN m=1 value=12f footprint=1206 device="ceramic capacitor"}
N 100 1770 100 1750 {lab=OUTN}
C {devices/lab_pin.sym} 100 1750 0 1 {name=l_e37 sig_type=std_logic lab=OUTN}
N 100 1830 100 1850 {lab=VSS}
C {devices/lab_pin.sym} 100 1850 0 1 {name=l_e38 sig_type=std_logic lab=VSS}
T {as OUTP} 140 1780 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 500 1800 0 0 {name=CW_INP m=1 value=12f footprint=1206 device="ceramic capacitor"}
N 500 1770 500 1750 {lab=INP}
C {devices/lab_pin.sym} 500 1750 0 1 {name=l_e39 sig_type=std_logic lab=INP}
N 500 1830 500 1850 {lab=VSS}
C {devices/lab_pin.sym} 500 1850 0 1 {name=l_e40 sig_type=std_logic lab=VSS}
T {input pin to the array of stage 1, about 100 um plus two via stacks (the array plates are in the layout)} 540 1780 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 900 1800 0 0 {name=CW_INN m=1 value=12f footprint=1206 device="ceramic capacitor"}
N 900 1770 900 1750 {lab=INN}
C {devices/lab_pin.sym} 900 1750 0 1 {name=l_e41 sig_type=std_logic lab=INN}
N 900 1830 900 1850 {lab=VSS}
C {devices/lab_pin.sym} 900 1850 0 1 {name=l_e42 sig_type=std_logic lab=VSS}
T {as INP} 940 1780 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 1300 1800 0 0 {name=CW_IREF m=1 value=15f footprint=1206 device="ceramic capacitor"}
N 1300 1770 1300 1750 {lab=IREF}
C {devices/lab_pin.sym} 1300 1750 0 1 {name=l_e43 sig_type=std_logic lab=IREF}
N 1300 1830 1300 1850 {lab=VSS}
C {devices/lab_pin.sym} 1300 1850 0 1 {name=l_e44 sig_type=std_logic lab=VSS}
T {pin to the core, about 100 um plus two via stacks, and 30 um on to the leg} 1340 1780 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 1700 1800 0 0 {name=CW_VTUNE m=1 value=12f footprint=1206 device="ceramic capacitor"}
N 1700 1770 1700 1750 {lab=VTUNE}
C {devices/lab_pin.sym} 1700 1750 0 1 {name=l_e45 sig_type=std_logic lab=VTUNE}
N 1700 1830 1700 1850 {lab=VSS}
C {devices/lab_pin.sym} 1700 1850 0 1 {name=l_e46 sig_type=std_logic lab=VSS}
T {pin to stage 2, about 100 um plus two via stacks} 1740 1780 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 2100 1800 0 0 {name=CW_G1 m=1 value=12f footprint=1206 device="ceramic capacitor"}
N 2100 1770 2100 1750 {lab=G1}
C {devices/lab_pin.sym} 2100 1750 0 1 {name=l_e47 sig_type=std_logic lab=G1}
N 2100 1830 2100 1850 {lab=VSS}
C {devices/lab_pin.sym} 2100 1850 0 1 {name=l_e48 sig_type=std_logic lab=VSS}
T {pin to the decoder, as VTUNE} 2140 1780 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 2500 1800 0 0 {name=CW_G0 m=1 value=12f footprint=1206 device="ceramic capacitor"}
N 2500 1770 2500 1750 {lab=G0}
C {devices/lab_pin.sym} 2500 1750 0 1 {name=l_e49 sig_type=std_logic lab=G0}
N 2500 1830 2500 1850 {lab=VSS}
C {devices/lab_pin.sym} 2500 1850 0 1 {name=l_e50 sig_type=std_logic lab=VSS}
T {as G1} 2540 1780 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 2900 1800 0 0 {name=CW_PC m=1 value=4f footprint=1206 device="ceramic capacitor"}
N 2900 1770 2900 1750 {lab=PC}
C {devices/lab_pin.sym} 2900 1750 0 1 {name=l_e51 sig_type=std_logic lab=PC}
N 2900 1830 2900 1850 {lab=VSS}
C {devices/lab_pin.sym} 2900 1850 0 1 {name=l_e52 sig_type=std_logic lab=VSS}
T {core to the leg beside it, about 30 um plus one via stack} 2940 1780 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 3300 1800 0 0 {name=CW_NG m=1 value=4f footprint=1206 device="ceramic capacitor"}
N 3300 1770 3300 1750 {lab=NG}
C {devices/lab_pin.sym} 3300 1750 0 1 {name=l_e53 sig_type=std_logic lab=NG}
N 3300 1830 3300 1850 {lab=VSS}
C {devices/lab_pin.sym} 3300 1850 0 1 {name=l_e54 sig_type=std_logic lab=VSS}
T {as PC} 3340 1780 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 100 2100 0 0 {name=CW_NC m=1 value=4f footprint=1206 device="ceramic capacitor"}
N 100 2070 100 2050 {lab=NC}
C {devices/lab_pin.sym} 100 2050 0 1 {name=l_e55 sig_type=std_logic lab=NC}
N 100 2130 100 2150 {lab=VSS}
C {devices/lab_pin.sym} 100 2150 0 1 {name=l_e56 sig_type=std_logic lab=VSS}
T {as PC} 140 2180 0 0 0.22 0.22 {layer=4}
