v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {capbank: Cf2 = Cu2 (1 + en1 + 2 en2 + 4 en3), Cu2 = 100 fF} 0 -120 0 0 0.4 0.4 {}
T {Every segment keeps one plate (PLUS, c0) on VG; its other plate goes to OUT (enabled) or VHOLD (disabled)
through lv transmission gates, so switch leakage lands on driven nodes. Unit caps drawn one by one
(common centroid later). TG per unit Cu2: 0.5u/0.13u NMOS + 1u/0.13u PMOS, < 20 kOhm at ss 0 C 1.08 V:
pole with 400 fF > 20 MHz, far above the 0.4 MHz loop crossover.} 0 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 200 0 0 {name=C0 model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
N 100 170 100 150 {lab=VG}
C {devices/lab_pin.sym} 100 150 1 0 {name=l1 sig_type=std_logic lab=VG}
N 100 230 100 250 {lab=OUT}
C {devices/lab_pin.sym} 100 250 3 0 {name=l2 sig_type=std_logic lab=OUT}
T {C0: always VG-OUT (Cu2)} 120 190 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 300 200 0 0 {name=C1a model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
N 300 170 300 150 {lab=VG}
C {devices/lab_pin.sym} 300 150 1 0 {name=l3 sig_type=std_logic lab=VG}
N 300 230 300 250 {lab=P1}
C {devices/lab_pin.sym} 300 250 3 0 {name=l4 sig_type=std_logic lab=P1}
T {C1a: segment 1 unit} 320 190 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 450 200 0 0 {name=C2a model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
N 450 170 450 150 {lab=VG}
C {devices/lab_pin.sym} 450 150 1 0 {name=l5 sig_type=std_logic lab=VG}
N 450 230 450 250 {lab=P2}
C {devices/lab_pin.sym} 450 250 3 0 {name=l6 sig_type=std_logic lab=P2}
T {C2a: segment 2 unit} 470 190 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 600 200 0 0 {name=C2b model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
N 600 170 600 150 {lab=VG}
C {devices/lab_pin.sym} 600 150 1 0 {name=l7 sig_type=std_logic lab=VG}
N 600 230 600 250 {lab=P2}
C {devices/lab_pin.sym} 600 250 3 0 {name=l8 sig_type=std_logic lab=P2}
T {C2b: segment 2 unit} 620 190 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 750 200 0 0 {name=C3a model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
N 750 170 750 150 {lab=VG}
C {devices/lab_pin.sym} 750 150 1 0 {name=l9 sig_type=std_logic lab=VG}
N 750 230 750 250 {lab=P3}
C {devices/lab_pin.sym} 750 250 3 0 {name=l10 sig_type=std_logic lab=P3}
T {C3a: segment 3 unit} 770 190 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 900 200 0 0 {name=C3b model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
N 900 170 900 150 {lab=VG}
C {devices/lab_pin.sym} 900 150 1 0 {name=l11 sig_type=std_logic lab=VG}
N 900 230 900 250 {lab=P3}
C {devices/lab_pin.sym} 900 250 3 0 {name=l12 sig_type=std_logic lab=P3}
T {C3b: segment 3 unit} 920 190 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1050 200 0 0 {name=C3c model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
N 1050 170 1050 150 {lab=VG}
C {devices/lab_pin.sym} 1050 150 1 0 {name=l13 sig_type=std_logic lab=VG}
N 1050 230 1050 250 {lab=P3}
C {devices/lab_pin.sym} 1050 250 3 0 {name=l14 sig_type=std_logic lab=P3}
T {C3c: segment 3 unit} 1070 190 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1200 200 0 0 {name=C3d model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
N 1200 170 1200 150 {lab=VG}
C {devices/lab_pin.sym} 1200 150 1 0 {name=l15 sig_type=std_logic lab=VG}
N 1200 230 1200 250 {lab=P3}
C {devices/lab_pin.sym} 1200 250 3 0 {name=l16 sig_type=std_logic lab=P3}
T {C3d: segment 3 unit} 1220 190 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 500 0 0 {name=MN1O l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 120 470 140 470 {lab=P1}
C {devices/lab_pin.sym} 140 470 0 1 {name=l17 sig_type=std_logic lab=P1}
N 80 500 60 500 {lab=EN1}
C {devices/lab_pin.sym} 60 500 0 0 {name=l18 sig_type=std_logic lab=EN1}
N 120 530 140 530 {lab=OUT}
C {devices/lab_pin.sym} 140 530 0 1 {name=l19 sig_type=std_logic lab=OUT}
N 120 500 140 500 {lab=VSS}
C {devices/lab_pin.sym} 140 500 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {MN1O: TG to OUT, 1x unit} 170 490 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 500 0 0 {name=MP1O l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 370 530 390 530 {lab=P1}
C {devices/lab_pin.sym} 390 530 0 1 {name=l21 sig_type=std_logic lab=P1}
N 330 500 310 500 {lab=EN1B}
C {devices/lab_pin.sym} 310 500 0 0 {name=l22 sig_type=std_logic lab=EN1B}
N 370 470 390 470 {lab=OUT}
C {devices/lab_pin.sym} 390 470 0 1 {name=l23 sig_type=std_logic lab=OUT}
N 370 500 390 500 {lab=VDD}
C {devices/lab_pin.sym} 390 500 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {MP1O: TG to OUT, 1x unit} 420 490 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 700 0 0 {name=MN1H l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 120 670 140 670 {lab=P1}
C {devices/lab_pin.sym} 140 670 0 1 {name=l25 sig_type=std_logic lab=P1}
N 80 700 60 700 {lab=EN1B}
C {devices/lab_pin.sym} 60 700 0 0 {name=l26 sig_type=std_logic lab=EN1B}
N 120 730 140 730 {lab=VHOLD}
C {devices/lab_pin.sym} 140 730 0 1 {name=l27 sig_type=std_logic lab=VHOLD}
N 120 700 140 700 {lab=VSS}
C {devices/lab_pin.sym} 140 700 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {MN1H: TG to VHOLD} 170 690 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 700 0 0 {name=MP1H l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 370 730 390 730 {lab=P1}
C {devices/lab_pin.sym} 390 730 0 1 {name=l29 sig_type=std_logic lab=P1}
N 330 700 310 700 {lab=EN1}
C {devices/lab_pin.sym} 310 700 0 0 {name=l30 sig_type=std_logic lab=EN1}
N 370 670 390 670 {lab=VHOLD}
C {devices/lab_pin.sym} 390 670 0 1 {name=l31 sig_type=std_logic lab=VHOLD}
N 370 700 390 700 {lab=VDD}
C {devices/lab_pin.sym} 390 700 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {MP1H: TG to VHOLD} 420 690 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 500 0 0 {name=MN2O l=0.13u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 720 470 740 470 {lab=P2}
C {devices/lab_pin.sym} 740 470 0 1 {name=l33 sig_type=std_logic lab=P2}
N 680 500 660 500 {lab=EN2}
C {devices/lab_pin.sym} 660 500 0 0 {name=l34 sig_type=std_logic lab=EN2}
N 720 530 740 530 {lab=OUT}
C {devices/lab_pin.sym} 740 530 0 1 {name=l35 sig_type=std_logic lab=OUT}
N 720 500 740 500 {lab=VSS}
C {devices/lab_pin.sym} 740 500 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {MN2O: TG to OUT, 2x unit} 770 490 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 500 0 0 {name=MP2O l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 970 530 990 530 {lab=P2}
C {devices/lab_pin.sym} 990 530 0 1 {name=l37 sig_type=std_logic lab=P2}
N 930 500 910 500 {lab=EN2B}
C {devices/lab_pin.sym} 910 500 0 0 {name=l38 sig_type=std_logic lab=EN2B}
N 970 470 990 470 {lab=OUT}
C {devices/lab_pin.sym} 990 470 0 1 {name=l39 sig_type=std_logic lab=OUT}
N 970 500 990 500 {lab=VDD}
C {devices/lab_pin.sym} 990 500 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {MP2O: TG to OUT, 2x unit} 1020 490 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 700 0 0 {name=MN2H l=0.13u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 720 670 740 670 {lab=P2}
C {devices/lab_pin.sym} 740 670 0 1 {name=l41 sig_type=std_logic lab=P2}
N 680 700 660 700 {lab=EN2B}
C {devices/lab_pin.sym} 660 700 0 0 {name=l42 sig_type=std_logic lab=EN2B}
N 720 730 740 730 {lab=VHOLD}
C {devices/lab_pin.sym} 740 730 0 1 {name=l43 sig_type=std_logic lab=VHOLD}
N 720 700 740 700 {lab=VSS}
C {devices/lab_pin.sym} 740 700 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {MN2H: TG to VHOLD} 770 690 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 700 0 0 {name=MP2H l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 970 730 990 730 {lab=P2}
C {devices/lab_pin.sym} 990 730 0 1 {name=l45 sig_type=std_logic lab=P2}
N 930 700 910 700 {lab=EN2}
C {devices/lab_pin.sym} 910 700 0 0 {name=l46 sig_type=std_logic lab=EN2}
N 970 670 990 670 {lab=VHOLD}
C {devices/lab_pin.sym} 990 670 0 1 {name=l47 sig_type=std_logic lab=VHOLD}
N 970 700 990 700 {lab=VDD}
C {devices/lab_pin.sym} 990 700 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {MP2H: TG to VHOLD} 1020 690 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 500 0 0 {name=MN3O l=0.13u w=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1320 470 1340 470 {lab=P3}
C {devices/lab_pin.sym} 1340 470 0 1 {name=l49 sig_type=std_logic lab=P3}
N 1280 500 1260 500 {lab=EN3}
C {devices/lab_pin.sym} 1260 500 0 0 {name=l50 sig_type=std_logic lab=EN3}
N 1320 530 1340 530 {lab=OUT}
C {devices/lab_pin.sym} 1340 530 0 1 {name=l51 sig_type=std_logic lab=OUT}
N 1320 500 1340 500 {lab=VSS}
C {devices/lab_pin.sym} 1340 500 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {MN3O: TG to OUT, 4x unit} 1370 490 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1550 500 0 0 {name=MP3O l=0.13u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1570 530 1590 530 {lab=P3}
C {devices/lab_pin.sym} 1590 530 0 1 {name=l53 sig_type=std_logic lab=P3}
N 1530 500 1510 500 {lab=EN3B}
C {devices/lab_pin.sym} 1510 500 0 0 {name=l54 sig_type=std_logic lab=EN3B}
N 1570 470 1590 470 {lab=OUT}
C {devices/lab_pin.sym} 1590 470 0 1 {name=l55 sig_type=std_logic lab=OUT}
N 1570 500 1590 500 {lab=VDD}
C {devices/lab_pin.sym} 1590 500 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {MP3O: TG to OUT, 4x unit} 1620 490 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 700 0 0 {name=MN3H l=0.13u w=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1320 670 1340 670 {lab=P3}
C {devices/lab_pin.sym} 1340 670 0 1 {name=l57 sig_type=std_logic lab=P3}
N 1280 700 1260 700 {lab=EN3B}
C {devices/lab_pin.sym} 1260 700 0 0 {name=l58 sig_type=std_logic lab=EN3B}
N 1320 730 1340 730 {lab=VHOLD}
C {devices/lab_pin.sym} 1340 730 0 1 {name=l59 sig_type=std_logic lab=VHOLD}
N 1320 700 1340 700 {lab=VSS}
C {devices/lab_pin.sym} 1340 700 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {MN3H: TG to VHOLD} 1370 690 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1550 700 0 0 {name=MP3H l=0.13u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1570 730 1590 730 {lab=P3}
C {devices/lab_pin.sym} 1590 730 0 1 {name=l61 sig_type=std_logic lab=P3}
N 1530 700 1510 700 {lab=EN3}
C {devices/lab_pin.sym} 1510 700 0 0 {name=l62 sig_type=std_logic lab=EN3}
N 1570 670 1590 670 {lab=VHOLD}
C {devices/lab_pin.sym} 1590 670 0 1 {name=l63 sig_type=std_logic lab=VHOLD}
N 1570 700 1590 700 {lab=VDD}
C {devices/lab_pin.sym} 1590 700 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {MP3H: TG to VHOLD} 1620 690 0 0 0.18 0.18 {}
C {devices/iopin.sym} -200 100 0 0 {name=p65 lab=VDD}
C {devices/iopin.sym} -200 130 0 0 {name=p66 lab=VSS}
C {devices/iopin.sym} -200 160 0 0 {name=p67 lab=VG}
C {devices/iopin.sym} -200 190 0 0 {name=p68 lab=OUT}
C {devices/ipin.sym} -200 220 0 0 {name=p69 lab=VHOLD}
C {devices/ipin.sym} -200 250 0 0 {name=p70 lab=EN1}
C {devices/ipin.sym} -200 280 0 0 {name=p71 lab=EN1B}
C {devices/ipin.sym} -200 310 0 0 {name=p72 lab=EN2}
C {devices/ipin.sym} -200 340 0 0 {name=p73 lab=EN2B}
C {devices/ipin.sym} -200 370 0 0 {name=p74 lab=EN3}
C {devices/ipin.sym} -200 400 0 0 {name=p75 lab=EN3B}
T {Wire loads (design review, R11), from a floorplan of one row of 8 units (10 um pitch) with the switches under it: 0.1 fF/um of
route plus 1 fF a via stack; cap_cmim's Metal5 bottom plate has about 7 aF/um2 to substrate (65.6 um2 a unit: 0.46 fF).
VG is on the top plates (TopMetal1), shielded by the bottom plates: it carries its route only.} 2000 100 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 300 0 0 {name=CW_VG m=1 value=9f footprint=1206 device="ceramic capacitor"}
N 2000 270 2020 270 {lab=VG}
C {devices/lab_pin.sym} 2020 270 0 1 {name=l1000 sig_type=std_logic lab=VG}
N 2000 330 2020 330 {lab=VSS}
C {devices/lab_pin.sym} 2020 330 0 1 {name=l1001 sig_type=std_logic lab=VSS}
T {CW_VG: TopMetal1 across the 8 top plates: 80 um + 1 via stack} 2040 290 0 0 0.18 0.18 {}
C {devices/capa.sym} 2000 400 0 0 {name=CW_OUT m=1 value=10f footprint=1206 device="ceramic capacitor"}
N 2000 370 2020 370 {lab=OUT}
C {devices/lab_pin.sym} 2020 370 0 1 {name=l1002 sig_type=std_logic lab=OUT}
N 2000 430 2020 430 {lab=VSS}
C {devices/lab_pin.sym} 2020 430 0 1 {name=l1003 sig_type=std_logic lab=VSS}
T {CW_OUT: C0's bottom plate 0.46 fF + 60 um to C0 and the three OUT switches + 3 via stacks} 2040 390 0 0 0.18 0.18 {}
C {devices/capa.sym} 2000 500 0 0 {name=CW_P1 m=1 value=3.5f footprint=1206 device="ceramic capacitor"}
N 2000 470 2020 470 {lab=P1}
C {devices/lab_pin.sym} 2020 470 0 1 {name=l1004 sig_type=std_logic lab=P1}
N 2000 530 2020 530 {lab=VSS}
C {devices/lab_pin.sym} 2020 530 0 1 {name=l1005 sig_type=std_logic lab=VSS}
T {CW_P1: 1 bottom plate 0.46 fF + 20 um to its switches + 1 via stack} 2040 490 0 0 0.18 0.18 {}
C {devices/capa.sym} 2000 600 0 0 {name=CW_P2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
N 2000 570 2020 570 {lab=P2}
C {devices/lab_pin.sym} 2020 570 0 1 {name=l1006 sig_type=std_logic lab=P2}
N 2000 630 2020 630 {lab=VSS}
C {devices/lab_pin.sym} 2020 630 0 1 {name=l1007 sig_type=std_logic lab=VSS}
T {CW_P2: 2 bottom plates 0.92 fF + 30 um + 1 via stack} 2040 590 0 0 0.18 0.18 {}
C {devices/capa.sym} 2000 700 0 0 {name=CW_P3 m=1 value=8f footprint=1206 device="ceramic capacitor"}
N 2000 670 2020 670 {lab=P3}
C {devices/lab_pin.sym} 2020 670 0 1 {name=l1008 sig_type=std_logic lab=P3}
N 2000 730 2020 730 {lab=VSS}
C {devices/lab_pin.sym} 2020 730 0 1 {name=l1009 sig_type=std_logic lab=VSS}
T {CW_P3: 4 bottom plates 1.84 fF + 50 um + 1 via stack} 2040 690 0 0 0.18 0.18 {}
C {devices/capa.sym} 2000 800 0 0 {name=CW_VHOLD m=1 value=5f footprint=1206 device="ceramic capacitor"}
N 2000 770 2020 770 {lab=VHOLD}
C {devices/lab_pin.sym} 2020 770 0 1 {name=l1010 sig_type=std_logic lab=VHOLD}
N 2000 830 2020 830 {lab=VSS}
C {devices/lab_pin.sym} 2020 830 0 1 {name=l1011 sig_type=std_logic lab=VSS}
T {CW_VHOLD: 40 um along the hold switches + 1 via stack} 2040 790 0 0 0.18 0.18 {}
C {devices/capa.sym} 2000 900 0 0 {name=CW_EN1 m=1 value=4f footprint=1206 device="ceramic capacitor"}
N 2000 870 2020 870 {lab=EN1}
C {devices/lab_pin.sym} 2020 870 0 1 {name=l1012 sig_type=std_logic lab=EN1}
N 2000 930 2020 930 {lab=VSS}
C {devices/lab_pin.sym} 2020 930 0 1 {name=l1013 sig_type=std_logic lab=VSS}
T {CW_EN1: 30 um to its switch gates + 1 via stack} 2040 890 0 0 0.18 0.18 {}
C {devices/capa.sym} 2000 1000 0 0 {name=CW_EN1B m=1 value=4f footprint=1206 device="ceramic capacitor"}
N 2000 970 2020 970 {lab=EN1B}
C {devices/lab_pin.sym} 2020 970 0 1 {name=l1014 sig_type=std_logic lab=EN1B}
N 2000 1030 2020 1030 {lab=VSS}
C {devices/lab_pin.sym} 2020 1030 0 1 {name=l1015 sig_type=std_logic lab=VSS}
T {CW_EN1B: as CW_EN1} 2040 990 0 0 0.18 0.18 {}
C {devices/capa.sym} 2000 1100 0 0 {name=CW_EN2 m=1 value=4f footprint=1206 device="ceramic capacitor"}
N 2000 1070 2020 1070 {lab=EN2}
C {devices/lab_pin.sym} 2020 1070 0 1 {name=l1016 sig_type=std_logic lab=EN2}
N 2000 1130 2020 1130 {lab=VSS}
C {devices/lab_pin.sym} 2020 1130 0 1 {name=l1017 sig_type=std_logic lab=VSS}
T {CW_EN2: as CW_EN1} 2040 1090 0 0 0.18 0.18 {}
C {devices/capa.sym} 2000 1200 0 0 {name=CW_EN2B m=1 value=4f footprint=1206 device="ceramic capacitor"}
N 2000 1170 2020 1170 {lab=EN2B}
C {devices/lab_pin.sym} 2020 1170 0 1 {name=l1018 sig_type=std_logic lab=EN2B}
N 2000 1230 2020 1230 {lab=VSS}
C {devices/lab_pin.sym} 2020 1230 0 1 {name=l1019 sig_type=std_logic lab=VSS}
T {CW_EN2B: as CW_EN1} 2040 1190 0 0 0.18 0.18 {}
C {devices/capa.sym} 2000 1300 0 0 {name=CW_EN3 m=1 value=4f footprint=1206 device="ceramic capacitor"}
N 2000 1270 2020 1270 {lab=EN3}
C {devices/lab_pin.sym} 2020 1270 0 1 {name=l1020 sig_type=std_logic lab=EN3}
N 2000 1330 2020 1330 {lab=VSS}
C {devices/lab_pin.sym} 2020 1330 0 1 {name=l1021 sig_type=std_logic lab=VSS}
T {CW_EN3: as CW_EN1} 2040 1290 0 0 0.18 0.18 {}
C {devices/capa.sym} 2000 1400 0 0 {name=CW_EN3B m=1 value=4f footprint=1206 device="ceramic capacitor"}
N 2000 1370 2020 1370 {lab=EN3B}
C {devices/lab_pin.sym} 2020 1370 0 1 {name=l1022 sig_type=std_logic lab=EN3B}
N 2000 1430 2020 1430 {lab=VSS}
C {devices/lab_pin.sym} 2020 1430 0 1 {name=l1023 sig_type=std_logic lab=VSS}
T {CW_EN3B: as CW_EN1} 2040 1390 0 0 0.18 0.18 {}
