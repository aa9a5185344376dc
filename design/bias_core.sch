v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias core: IREF diode, references, VCM1, VCM2, power-on pulse, SET} 0 -420 0 0 0.5 0.5 {}
T {all currents from IREF (500 nA out of the pin), no start-up loop; unit 125 nA: lv PMOS 20u/4u, hv NMOS 40u/8u
gate lines to the legs: IREF (PMOS mirror), PC, NG, NC} 0 -370 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -240 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -200 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 -160 0 0 {name=p3 lab=IREF}
C {devices/ipin.sym} -200 -120 0 0 {name=p4 lab=SETTLE}
C {devices/opin.sym} -100 -80 0 0 {name=p5 lab=SET}
C {devices/opin.sym} -100 -40 0 0 {name=p6 lab=SETB}
C {devices/opin.sym} -100 0 0 0 {name=p7 lab=VCM1}
C {devices/opin.sym} -100 40 0 0 {name=p8 lab=VCM2}
C {devices/opin.sym} -100 80 0 0 {name=p9 lab=PC}
C {devices/opin.sym} -100 120 0 0 {name=p10 lab=NG}
C {devices/opin.sym} -100 160 0 0 {name=p11 lab=NC}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -160 0 0 {name=MP0 l=4u w=80u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 180 -160 140 -160 {lab=IREF}
C {devices/lab_pin.sym} 140 -160 0 0 {name=l1 sig_type=std_logic lab=IREF}
N 220 -190 220 -220 {lab=VDD}
C {devices/lab_pin.sym} 220 -220 1 0 {name=l2 sig_type=std_logic lab=VDD}
N 220 -130 220 -100 {lab=IREF}
C {devices/lab_pin.sym} 220 -100 3 0 {name=l3 sig_type=std_logic lab=IREF}
N 220 -160 260 -160 {lab=VDD}
C {devices/lab_pin.sym} 260 -160 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {IREF diode: 500 nA in 4 units of 20u/4u,
25 nA/sq = weak inversion; L=4u: matching, low DIBL} 310 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 840 0 0 {name=MP3 l=4u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 180 840 140 840 {lab=IREF}
C {devices/lab_pin.sym} 140 840 0 0 {name=l21 sig_type=std_logic lab=IREF}
N 220 810 220 780 {lab=VDD}
C {devices/lab_pin.sym} 220 780 1 0 {name=l22 sig_type=std_logic lab=VDD}
N 220 870 220 900 {lab=NG}
C {devices/lab_pin.sym} 220 900 3 0 {name=l23 sig_type=std_logic lab=NG}
N 220 840 260 840 {lab=VDD}
C {devices/lab_pin.sym} 260 840 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {1 unit = 125 nA into the NMOS reference;
no cascode, so no loop through PC (start-up)} 310 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1040 0 0 {name=MP4 l=4u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 180 1040 140 1040 {lab=IREF}
C {devices/lab_pin.sym} 140 1040 0 0 {name=l25 sig_type=std_logic lab=IREF}
N 220 1010 220 980 {lab=VDD}
C {devices/lab_pin.sym} 220 980 1 0 {name=l26 sig_type=std_logic lab=VDD}
N 220 1070 220 1100 {lab=NC}
C {devices/lab_pin.sym} 220 1100 3 0 {name=l27 sig_type=std_logic lab=NC}
N 220 1040 260 1040 {lab=VDD}
C {devices/lab_pin.sym} 260 1040 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {1/4 unit = 31 nA for the NMOS cascode bias} 310 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1240 0 0 {name=MP5 l=4u w=1.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 180 1240 140 1240 {lab=IREF}
C {devices/lab_pin.sym} 140 1240 0 0 {name=l29 sig_type=std_logic lab=IREF}
N 220 1210 220 1180 {lab=VDD}
C {devices/lab_pin.sym} 220 1180 1 0 {name=l30 sig_type=std_logic lab=VDD}
N 220 1270 220 1300 {lab=VC}
C {devices/lab_pin.sym} 220 1300 3 0 {name=l31 sig_type=std_logic lab=VC}
N 220 1240 260 1240 {lab=VDD}
C {devices/lab_pin.sym} 260 1240 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {1/16 unit = 8 nA charges CP:
sets the POR width (C*Vtrip/I): POR falls 116 to 140 us after a 10 us ramp at the five corners,
97 us at ff, 70 C, 1.08 V and 162 us at ss, 0 C, 1.32 V (the bias block alone)} 310 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1440 0 0 {name=MPB1 l=4u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 180 1440 140 1440 {lab=PB}
C {devices/lab_pin.sym} 140 1440 0 0 {name=l33 sig_type=std_logic lab=PB}
N 220 1410 220 1380 {lab=VDD}
C {devices/lab_pin.sym} 220 1380 1 0 {name=l34 sig_type=std_logic lab=VDD}
N 220 1470 220 1500 {lab=PB}
C {devices/lab_pin.sym} 220 1500 3 0 {name=l35 sig_type=std_logic lab=PB}
N 220 1440 260 1440 {lab=VDD}
C {devices/lab_pin.sym} 260 1440 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {PC bias, upper diode: same 25 nA/sq as MP0,
so MP1/MP2 get VSD = VSG of MP0} 310 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -160 0 0 {name=MPB2 l=4u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 700 -160 660 -160 {lab=PC}
C {devices/lab_pin.sym} 660 -160 0 0 {name=l37 sig_type=std_logic lab=PC}
N 740 -190 740 -220 {lab=PB}
C {devices/lab_pin.sym} 740 -220 1 0 {name=l38 sig_type=std_logic lab=PB}
N 740 -130 740 -100 {lab=PC}
C {devices/lab_pin.sym} 740 -100 3 0 {name=l39 sig_type=std_logic lab=PC}
N 740 -160 780 -160 {lab=VDD}
C {devices/lab_pin.sym} 780 -160 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {PC bias, lower diode: body as MP1C,
so VSG(MPB2) ~ VSG(MP1C)} 830 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 40 0 0 {name=MNPB l=4u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 700 40 660 40 {lab=NG}
C {devices/lab_pin.sym} 660 40 0 0 {name=l41 sig_type=std_logic lab=NG}
N 740 10 740 -20 {lab=PC}
C {devices/lab_pin.sym} 740 -20 1 0 {name=l42 sig_type=std_logic lab=PC}
N 740 70 740 100 {lab=VSS}
C {devices/lab_pin.sym} 740 100 3 0 {name=l43 sig_type=std_logic lab=VSS}
N 740 40 780 40 {lab=VSS}
C {devices/lab_pin.sym} 780 40 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {1/4 unit = 31 nA sink for the PC diodes} 830 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 240 0 0 {name=MN0 l=8u w=40u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 700 240 660 240 {lab=NG}
C {devices/lab_pin.sym} 660 240 0 0 {name=l45 sig_type=std_logic lab=NG}
N 740 210 740 180 {lab=NX0}
C {devices/lab_pin.sym} 740 180 1 0 {name=l46 sig_type=std_logic lab=NX0}
N 740 270 740 300 {lab=VSS}
C {devices/lab_pin.sym} 740 300 3 0 {name=l47 sig_type=std_logic lab=VSS}
N 740 240 780 240 {lab=VSS}
C {devices/lab_pin.sym} 780 240 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {NMOS reference unit, 125 nA, W/L=5 (weak inv.);
hv for low DIBL (lv NMOS Rout 10x lower);
L=8u: 4x area halves the hv mismatch} 830 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 440 0 0 {name=MN0C l=2u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 700 440 660 440 {lab=NC}
C {devices/lab_pin.sym} 660 440 0 0 {name=l49 sig_type=std_logic lab=NC}
N 740 410 740 380 {lab=NG}
C {devices/lab_pin.sym} 740 380 1 0 {name=l50 sig_type=std_logic lab=NG}
N 740 470 740 500 {lab=NX0}
C {devices/lab_pin.sym} 740 500 3 0 {name=l51 sig_type=std_logic lab=NX0}
N 740 440 780 440 {lab=VSS}
C {devices/lab_pin.sym} 780 440 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {reference cascode: MN0 sees the same VDS
as MN1/MN2 (wide-swing mirror)} 830 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1440 0 0 {name=MNB l=4u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 700 1440 660 1440 {lab=NC}
C {devices/lab_pin.sym} 660 1440 0 0 {name=l69 sig_type=std_logic lab=NC}
N 740 1410 740 1380 {lab=NC}
C {devices/lab_pin.sym} 740 1380 1 0 {name=l70 sig_type=std_logic lab=NC}
N 740 1470 740 1500 {lab=VSS}
C {devices/lab_pin.sym} 740 1500 3 0 {name=l71 sig_type=std_logic lab=VSS}
N 740 1440 780 1440 {lab=VSS}
C {devices/lab_pin.sym} 780 1440 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {NC = VGS of an hv diode at 3 nA/sq:
MN0C keeps VDS > 60 mV at ff 70 C} 830 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -160 0 0 {name=MA1 l=2u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1380 -160 1340 -160 {lab=K3}
C {devices/lab_pin.sym} 1340 -160 0 0 {name=l73 sig_type=std_logic lab=K3}
N 1420 -190 1420 -220 {lab=VDD}
C {devices/lab_pin.sym} 1420 -220 1 0 {name=l74 sig_type=std_logic lab=VDD}
N 1420 -130 1420 -100 {lab=K3}
C {devices/lab_pin.sym} 1420 -100 3 0 {name=l75 sig_type=std_logic lab=K3}
N 1420 -160 1460 -160 {lab=VDD}
C {devices/lab_pin.sym} 1460 -160 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {VCM1 = 2/5 VDD: 5 identical diodes, wells
on sources; W/L=8: 40 nA tt, settles
in 85 us at ss 0 C} 1510 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 40 0 0 {name=MA2 l=2u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1380 40 1340 40 {lab=K2}
C {devices/lab_pin.sym} 1340 40 0 0 {name=l77 sig_type=std_logic lab=K2}
N 1420 10 1420 -20 {lab=K3}
C {devices/lab_pin.sym} 1420 -20 1 0 {name=l78 sig_type=std_logic lab=K3}
N 1420 70 1420 100 {lab=K2}
C {devices/lab_pin.sym} 1420 100 3 0 {name=l79 sig_type=std_logic lab=K2}
N 1420 40 1460 40 {lab=K3}
C {devices/lab_pin.sym} 1460 40 0 1 {name=l80 sig_type=std_logic lab=K3}
T {identical to MA1, well on its source} 1510 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 240 0 0 {name=MA3 l=2u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1380 240 1340 240 {lab=VCM1}
C {devices/lab_pin.sym} 1340 240 0 0 {name=l81 sig_type=std_logic lab=VCM1}
N 1420 210 1420 180 {lab=K2}
C {devices/lab_pin.sym} 1420 180 1 0 {name=l82 sig_type=std_logic lab=K2}
N 1420 270 1420 300 {lab=VCM1}
C {devices/lab_pin.sym} 1420 300 3 0 {name=l83 sig_type=std_logic lab=VCM1}
N 1420 240 1460 240 {lab=K2}
C {devices/lab_pin.sym} 1460 240 0 1 {name=l84 sig_type=std_logic lab=K2}
T {identical to MA1, well on its source} 1510 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 440 0 0 {name=MA4 l=2u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1380 440 1340 440 {lab=K1}
C {devices/lab_pin.sym} 1340 440 0 0 {name=l85 sig_type=std_logic lab=K1}
N 1420 410 1420 380 {lab=VCM1}
C {devices/lab_pin.sym} 1420 380 1 0 {name=l86 sig_type=std_logic lab=VCM1}
N 1420 470 1420 500 {lab=K1}
C {devices/lab_pin.sym} 1420 500 3 0 {name=l87 sig_type=std_logic lab=K1}
N 1420 440 1460 440 {lab=VCM1}
C {devices/lab_pin.sym} 1460 440 0 1 {name=l88 sig_type=std_logic lab=VCM1}
T {identical to MA1, well on its source} 1510 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 640 0 0 {name=MA5 l=2u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1380 640 1340 640 {lab=VSS}
C {devices/lab_pin.sym} 1340 640 0 0 {name=l89 sig_type=std_logic lab=VSS}
N 1420 610 1420 580 {lab=K1}
C {devices/lab_pin.sym} 1420 580 1 0 {name=l90 sig_type=std_logic lab=K1}
N 1420 670 1420 700 {lab=VSS}
C {devices/lab_pin.sym} 1420 700 3 0 {name=l91 sig_type=std_logic lab=VSS}
N 1420 640 1460 640 {lab=K1}
C {devices/lab_pin.sym} 1460 640 0 1 {name=l92 sig_type=std_logic lab=K1}
T {identical to MA1, well on its source} 1510 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 -160 0 0 {name=MB1 l=8u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1900 -160 1860 -160 {lab=L2}
C {devices/lab_pin.sym} 1860 -160 0 0 {name=l93 sig_type=std_logic lab=L2}
N 1940 -190 1940 -220 {lab=VDD}
C {devices/lab_pin.sym} 1940 -220 1 0 {name=l94 sig_type=std_logic lab=VDD}
N 1940 -130 1940 -100 {lab=L2}
C {devices/lab_pin.sym} 1940 -100 3 0 {name=l95 sig_type=std_logic lab=L2}
N 1940 -160 1980 -160 {lab=VDD}
C {devices/lab_pin.sym} 1980 -160 0 1 {name=l96 sig_type=std_logic lab=VDD}
T {VCM2 = VDD/2, own unloaded stack (R9);
W/L=1: 33 nA tt} 2030 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 40 0 0 {name=MB2 l=8u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1900 40 1860 40 {lab=VCM2}
C {devices/lab_pin.sym} 1860 40 0 0 {name=l97 sig_type=std_logic lab=VCM2}
N 1940 10 1940 -20 {lab=L2}
C {devices/lab_pin.sym} 1940 -20 1 0 {name=l98 sig_type=std_logic lab=L2}
N 1940 70 1940 100 {lab=VCM2}
C {devices/lab_pin.sym} 1940 100 3 0 {name=l99 sig_type=std_logic lab=VCM2}
N 1940 40 1980 40 {lab=L2}
C {devices/lab_pin.sym} 1980 40 0 1 {name=l100 sig_type=std_logic lab=L2}
T {identical to MB1, well on its source} 2030 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 240 0 0 {name=MB3 l=8u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1900 240 1860 240 {lab=L1}
C {devices/lab_pin.sym} 1860 240 0 0 {name=l101 sig_type=std_logic lab=L1}
N 1940 210 1940 180 {lab=VCM2}
C {devices/lab_pin.sym} 1940 180 1 0 {name=l102 sig_type=std_logic lab=VCM2}
N 1940 270 1940 300 {lab=L1}
C {devices/lab_pin.sym} 1940 300 3 0 {name=l103 sig_type=std_logic lab=L1}
N 1940 240 1980 240 {lab=VCM2}
C {devices/lab_pin.sym} 1980 240 0 1 {name=l104 sig_type=std_logic lab=VCM2}
T {identical to MB1, well on its source} 2030 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 440 0 0 {name=MB4 l=8u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1900 440 1860 440 {lab=VSS}
C {devices/lab_pin.sym} 1860 440 0 0 {name=l105 sig_type=std_logic lab=VSS}
N 1940 410 1940 380 {lab=L1}
C {devices/lab_pin.sym} 1940 380 1 0 {name=l106 sig_type=std_logic lab=L1}
N 1940 470 1940 500 {lab=VSS}
C {devices/lab_pin.sym} 1940 500 3 0 {name=l107 sig_type=std_logic lab=VSS}
N 1940 440 1980 440 {lab=L1}
C {devices/lab_pin.sym} 1980 440 0 1 {name=l108 sig_type=std_logic lab=L1}
T {identical to MB1, well on its source} 2030 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2500 1300 0 0 {name=CP model=cap_cmim w=32.6u l=32.6u m=1 spiceprefix=X}
N 2500 1270 2500 1240 {lab=VC}
C {devices/lab_pin.sym} 2500 1240 1 0 {name=l129 sig_type=std_logic lab=VC}
N 2500 1330 2500 1360 {lab=VSS}
C {devices/lab_pin.sym} 2500 1360 3 0 {name=l130 sig_type=std_logic lab=VSS}
T {POR timing, 1.6 pF: a pulse of 67 us at ff, 70 C, 1.08 V left X1 and VG1 unsettled (VG1 51 mV off LS1 on the extraction); 1.6x that} 2540 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3100 -160 0 0 {name=MS1 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3080 -160 3040 -160 {lab=VC}
C {devices/lab_pin.sym} 3040 -160 0 0 {name=l131 sig_type=std_logic lab=VC}
N 3120 -190 3120 -220 {lab=VDD}
C {devices/lab_pin.sym} 3120 -220 1 0 {name=l132 sig_type=std_logic lab=VDD}
N 3120 -130 3120 -100 {lab=SP}
C {devices/lab_pin.sym} 3120 -100 3 0 {name=l133 sig_type=std_logic lab=SP}
N 3120 -160 3160 -160 {lab=VDD}
C {devices/lab_pin.sym} 3160 -160 0 1 {name=l134 sig_type=std_logic lab=VDD}
T {Schmitt input: hv, W/L=1/4 keeps the
crowbar under 3 uA while VC ramps} 3210 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3100 40 0 0 {name=MS2 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3080 40 3040 40 {lab=VC}
C {devices/lab_pin.sym} 3040 40 0 0 {name=l135 sig_type=std_logic lab=VC}
N 3120 10 3120 -20 {lab=SP}
C {devices/lab_pin.sym} 3120 -20 1 0 {name=l136 sig_type=std_logic lab=SP}
N 3120 70 3120 100 {lab=SO}
C {devices/lab_pin.sym} 3120 100 3 0 {name=l137 sig_type=std_logic lab=SO}
N 3120 40 3160 40 {lab=VDD}
C {devices/lab_pin.sym} 3160 40 0 1 {name=l138 sig_type=std_logic lab=VDD}
T {as MS1} 3210 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 240 0 0 {name=MS3 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3080 240 3040 240 {lab=VC}
C {devices/lab_pin.sym} 3040 240 0 0 {name=l139 sig_type=std_logic lab=VC}
N 3120 210 3120 180 {lab=SO}
C {devices/lab_pin.sym} 3120 180 1 0 {name=l140 sig_type=std_logic lab=SO}
N 3120 270 3120 300 {lab=SN}
C {devices/lab_pin.sym} 3120 300 3 0 {name=l141 sig_type=std_logic lab=SN}
N 3120 240 3160 240 {lab=VSS}
C {devices/lab_pin.sym} 3160 240 0 1 {name=l142 sig_type=std_logic lab=VSS}
T {as MS1} 3210 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 440 0 0 {name=MS4 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3080 440 3040 440 {lab=VC}
C {devices/lab_pin.sym} 3040 440 0 0 {name=l143 sig_type=std_logic lab=VC}
N 3120 410 3120 380 {lab=SN}
C {devices/lab_pin.sym} 3120 380 1 0 {name=l144 sig_type=std_logic lab=SN}
N 3120 470 3120 500 {lab=VSS}
C {devices/lab_pin.sym} 3120 500 3 0 {name=l145 sig_type=std_logic lab=VSS}
N 3120 440 3160 440 {lab=VSS}
C {devices/lab_pin.sym} 3160 440 0 1 {name=l146 sig_type=std_logic lab=VSS}
T {as MS1} 3210 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3100 640 0 0 {name=MS5 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3080 640 3040 640 {lab=SO}
C {devices/lab_pin.sym} 3040 640 0 0 {name=l147 sig_type=std_logic lab=SO}
N 3120 610 3120 580 {lab=SP}
C {devices/lab_pin.sym} 3120 580 1 0 {name=l148 sig_type=std_logic lab=SP}
N 3120 670 3120 700 {lab=VSS}
C {devices/lab_pin.sym} 3120 700 3 0 {name=l149 sig_type=std_logic lab=VSS}
N 3120 640 3160 640 {lab=VDD}
C {devices/lab_pin.sym} 3160 640 0 1 {name=l150 sig_type=std_logic lab=VDD}
T {hysteresis feedback: lowers the falling
trip point, the output snaps} 3210 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 840 0 0 {name=MS6 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3080 840 3040 840 {lab=SO}
C {devices/lab_pin.sym} 3040 840 0 0 {name=l151 sig_type=std_logic lab=SO}
N 3120 810 3120 780 {lab=VDD}
C {devices/lab_pin.sym} 3120 780 1 0 {name=l152 sig_type=std_logic lab=VDD}
N 3120 870 3120 900 {lab=SN}
C {devices/lab_pin.sym} 3120 900 3 0 {name=l153 sig_type=std_logic lab=SN}
N 3120 840 3160 840 {lab=VSS}
C {devices/lab_pin.sym} 3160 840 0 1 {name=l154 sig_type=std_logic lab=VSS}
T {hysteresis feedback: raises the rising
trip point of VC} 3210 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3620 -160 0 0 {name=MI1P l=20u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3600 -160 3560 -160 {lab=SO}
C {devices/lab_pin.sym} 3560 -160 0 0 {name=l155 sig_type=std_logic lab=SO}
N 3640 -190 3640 -220 {lab=VDD}
C {devices/lab_pin.sym} 3640 -220 1 0 {name=l156 sig_type=std_logic lab=VDD}
N 3640 -130 3640 -100 {lab=NR}
C {devices/lab_pin.sym} 3640 -100 3 0 {name=l157 sig_type=std_logic lab=NR}
N 3640 -160 3680 -160 {lab=VDD}
C {devices/lab_pin.sym} 3680 -160 0 1 {name=l158 sig_type=std_logic lab=VDD}
T {buffer: hv, no standby leakage; W/L 0.3/20 on purpose: edges of about 1 us
into the switch gates, so less charge lands on VG and no picosecond edge
sits beside femtoampere nodes (the transient stalled on it: design notes)} 3730 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3620 40 0 0 {name=MI1N l=20u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3600 40 3560 40 {lab=SO}
C {devices/lab_pin.sym} 3560 40 0 0 {name=l159 sig_type=std_logic lab=SO}
N 3640 10 3640 -20 {lab=SETB}
C {devices/lab_pin.sym} 3640 -20 1 0 {name=l160 sig_type=std_logic lab=SETB}
N 3640 70 3640 100 {lab=VSS}
C {devices/lab_pin.sym} 3640 100 3 0 {name=l161 sig_type=std_logic lab=VSS}
N 3640 40 3680 40 {lab=VSS}
C {devices/lab_pin.sym} 3680 40 0 1 {name=l162 sig_type=std_logic lab=VSS}
T {as MI1P} 3730 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4220 -160 0 0 {name=MI1Q l=20u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 4200 -160 4160 -160 {lab=SETTLE}
C {devices/lab_pin.sym} 4160 -160 0 0 {name=l171 sig_type=std_logic lab=SETTLE}
N 4240 -190 4240 -220 {lab=NR}
C {devices/lab_pin.sym} 4240 -220 1 0 {name=l172 sig_type=std_logic lab=NR}
N 4240 -130 4240 -100 {lab=SETB}
C {devices/lab_pin.sym} 4240 -100 3 0 {name=l173 sig_type=std_logic lab=SETB}
N 4240 -160 4280 -160 {lab=VDD}
C {devices/lab_pin.sym} 4280 -160 0 1 {name=l174 sig_type=std_logic lab=VDD}
T {nor with MI1P: SET = POR or SETTLE, same slow devices} 4330 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4220 40 0 0 {name=MI1M l=20u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 4200 40 4160 40 {lab=SETTLE}
C {devices/lab_pin.sym} 4160 40 0 0 {name=l175 sig_type=std_logic lab=SETTLE}
N 4240 10 4240 -20 {lab=SETB}
C {devices/lab_pin.sym} 4240 -20 1 0 {name=l176 sig_type=std_logic lab=SETB}
N 4240 70 4240 100 {lab=VSS}
C {devices/lab_pin.sym} 4240 100 3 0 {name=l177 sig_type=std_logic lab=VSS}
N 4240 40 4280 40 {lab=VSS}
C {devices/lab_pin.sym} 4280 40 0 1 {name=l178 sig_type=std_logic lab=VSS}
T {as MI1P} 4330 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3620 240 0 0 {name=MI2P l=20u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3600 240 3560 240 {lab=SETB}
C {devices/lab_pin.sym} 3560 240 0 0 {name=l163 sig_type=std_logic lab=SETB}
N 3640 210 3640 180 {lab=VDD}
C {devices/lab_pin.sym} 3640 180 1 0 {name=l164 sig_type=std_logic lab=VDD}
N 3640 270 3640 300 {lab=SET}
C {devices/lab_pin.sym} 3640 300 3 0 {name=l165 sig_type=std_logic lab=SET}
N 3640 240 3680 240 {lab=VDD}
C {devices/lab_pin.sym} 3680 240 0 1 {name=l166 sig_type=std_logic lab=VDD}
T {as MI1P} 3730 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3620 440 0 0 {name=MI2N l=20u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3600 440 3560 440 {lab=SETB}
C {devices/lab_pin.sym} 3560 440 0 0 {name=l167 sig_type=std_logic lab=SETB}
N 3640 410 3640 380 {lab=SET}
C {devices/lab_pin.sym} 3640 380 1 0 {name=l168 sig_type=std_logic lab=SET}
N 3640 470 3640 500 {lab=VSS}
C {devices/lab_pin.sym} 3640 500 3 0 {name=l169 sig_type=std_logic lab=VSS}
N 3640 440 3680 440 {lab=VSS}
C {devices/lab_pin.sym} 3680 440 0 1 {name=l170 sig_type=std_logic lab=VSS}
T {as MI1P} 3730 400 0 0 0.2 0.2 {}
C {devices/capa.sym} 700 2200 0 0 {name=CW_PC m=1 value=3f footprint=1206 device="ceramic capacitor"}
N 700 2170 700 2150 {lab=PC}
C {devices/lab_pin.sym} 700 2150 0 1 {name=l_e55 sig_type=std_logic lab=PC}
N 700 2230 700 2250 {lab=VSS}
C {devices/lab_pin.sym} 700 2250 0 1 {name=l_e56 sig_type=std_logic lab=VSS}
T {inside the block} 740 2180 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 1000 2200 0 0 {name=CW_PB m=1 value=3f footprint=1206 device="ceramic capacitor"}
N 1000 2170 1000 2150 {lab=PB}
C {devices/lab_pin.sym} 1000 2150 0 1 {name=l_e57 sig_type=std_logic lab=PB}
N 1000 2230 1000 2250 {lab=VSS}
C {devices/lab_pin.sym} 1000 2250 0 1 {name=l_e58 sig_type=std_logic lab=VSS}
T {inside the block} 1040 2180 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 1300 2200 0 0 {name=CW_NG m=1 value=3f footprint=1206 device="ceramic capacitor"}
N 1300 2170 1300 2150 {lab=NG}
C {devices/lab_pin.sym} 1300 2150 0 1 {name=l_e59 sig_type=std_logic lab=NG}
N 1300 2230 1300 2250 {lab=VSS}
C {devices/lab_pin.sym} 1300 2250 0 1 {name=l_e60 sig_type=std_logic lab=VSS}
T {inside the block} 1340 2180 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 1600 2200 0 0 {name=CW_NC m=1 value=3f footprint=1206 device="ceramic capacitor"}
N 1600 2170 1600 2150 {lab=NC}
C {devices/lab_pin.sym} 1600 2150 0 1 {name=l_e61 sig_type=std_logic lab=NC}
N 1600 2230 1600 2250 {lab=VSS}
C {devices/lab_pin.sym} 1600 2250 0 1 {name=l_e62 sig_type=std_logic lab=VSS}
T {inside the block} 1640 2180 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 1900 2200 0 0 {name=CW_NX0 m=1 value=3f footprint=1206 device="ceramic capacitor"}
N 1900 2170 1900 2150 {lab=NX0}
C {devices/lab_pin.sym} 1900 2150 0 1 {name=l_e63 sig_type=std_logic lab=NX0}
N 1900 2230 1900 2250 {lab=VSS}
C {devices/lab_pin.sym} 1900 2250 0 1 {name=l_e64 sig_type=std_logic lab=VSS}
T {inside the block} 1940 2180 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 2800 2200 0 0 {name=CW_VC m=1 value=3f footprint=1206 device="ceramic capacitor"}
N 2800 2170 2800 2150 {lab=VC}
C {devices/lab_pin.sym} 2800 2150 0 1 {name=l_e69 sig_type=std_logic lab=VC}
N 2800 2230 2800 2250 {lab=VSS}
C {devices/lab_pin.sym} 2800 2250 0 1 {name=l_e70 sig_type=std_logic lab=VSS}
T {inside the block} 2840 2180 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 100 2500 0 0 {name=CW_K1 m=1 value=3f footprint=1206 device="ceramic capacitor"}
N 100 2470 100 2450 {lab=K1}
C {devices/lab_pin.sym} 100 2450 0 1 {name=l_e71 sig_type=std_logic lab=K1}
N 100 2530 100 2550 {lab=VSS}
C {devices/lab_pin.sym} 100 2550 0 1 {name=l_e72 sig_type=std_logic lab=VSS}
T {inside the block} 140 2480 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 400 2500 0 0 {name=CW_K2 m=1 value=3f footprint=1206 device="ceramic capacitor"}
N 400 2470 400 2450 {lab=K2}
C {devices/lab_pin.sym} 400 2450 0 1 {name=l_e73 sig_type=std_logic lab=K2}
N 400 2530 400 2550 {lab=VSS}
C {devices/lab_pin.sym} 400 2550 0 1 {name=l_e74 sig_type=std_logic lab=VSS}
T {inside the block} 440 2480 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 700 2500 0 0 {name=CW_K3 m=1 value=3f footprint=1206 device="ceramic capacitor"}
N 700 2470 700 2450 {lab=K3}
C {devices/lab_pin.sym} 700 2450 0 1 {name=l_e75 sig_type=std_logic lab=K3}
N 700 2530 700 2550 {lab=VSS}
C {devices/lab_pin.sym} 700 2550 0 1 {name=l_e76 sig_type=std_logic lab=VSS}
T {inside the block} 740 2480 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 1000 2500 0 0 {name=CW_L1 m=1 value=3f footprint=1206 device="ceramic capacitor"}
N 1000 2470 1000 2450 {lab=L1}
C {devices/lab_pin.sym} 1000 2450 0 1 {name=l_e77 sig_type=std_logic lab=L1}
N 1000 2530 1000 2550 {lab=VSS}
C {devices/lab_pin.sym} 1000 2550 0 1 {name=l_e78 sig_type=std_logic lab=VSS}
T {inside the block} 1040 2480 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 1300 2500 0 0 {name=CW_L2 m=1 value=3f footprint=1206 device="ceramic capacitor"}
N 1300 2470 1300 2450 {lab=L2}
C {devices/lab_pin.sym} 1300 2450 0 1 {name=l_e79 sig_type=std_logic lab=L2}
N 1300 2530 1300 2550 {lab=VSS}
C {devices/lab_pin.sym} 1300 2550 0 1 {name=l_e80 sig_type=std_logic lab=VSS}
T {inside the block} 1340 2480 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 2200 2500 0 0 {name=CW_SP m=1 value=3f footprint=1206 device="ceramic capacitor"}
N 2200 2470 2200 2450 {lab=SP}
C {devices/lab_pin.sym} 2200 2450 0 1 {name=l_e85 sig_type=std_logic lab=SP}
N 2200 2530 2200 2550 {lab=VSS}
C {devices/lab_pin.sym} 2200 2550 0 1 {name=l_e86 sig_type=std_logic lab=VSS}
T {inside the block} 2240 2480 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 2500 2500 0 0 {name=CW_SO m=1 value=3f footprint=1206 device="ceramic capacitor"}
N 2500 2470 2500 2450 {lab=SO}
C {devices/lab_pin.sym} 2500 2450 0 1 {name=l_e87 sig_type=std_logic lab=SO}
N 2500 2530 2500 2550 {lab=VSS}
C {devices/lab_pin.sym} 2500 2550 0 1 {name=l_e88 sig_type=std_logic lab=VSS}
T {inside the block} 2540 2480 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 2800 2500 0 0 {name=CW_SN m=1 value=3f footprint=1206 device="ceramic capacitor"}
N 2800 2470 2800 2450 {lab=SN}
C {devices/lab_pin.sym} 2800 2450 0 1 {name=l_e89 sig_type=std_logic lab=SN}
N 2800 2530 2800 2550 {lab=VSS}
C {devices/lab_pin.sym} 2800 2550 0 1 {name=l_e90 sig_type=std_logic lab=VSS}
T {inside the block} 2840 2480 0 0 0.22 0.22 {layer=4}
T {ratio stacks: identical lv PMOS diodes, wells on sources} 1400 -260 0 0 0.3 0.3 {}
T {power-on pulse: MP5 into CP, Schmitt MS1-MS6, nor and inverter (hv)} 3100 -260 0 0 0.3 0.3 {}
T {references and cascode biases (weak inversion)} 200 -260 0 0 0.3 0.3 {}
T {wire loads inside the core (R11): some 20 um at 0.1 fF/um plus a via stack, 3 fF a net (core about 150 x 100 um)} 0 2000 0 0 0.3 0.3 {}
