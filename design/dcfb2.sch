v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {dcfb2: stage-2 DC feedback, one a side: follower, replica-biased pseudo-resistor, settle switch} 0 -160 0 0 0.4 0.4 {}
T {LS = OUT shifted down by an lv NMOS follower (50 nA); RT = the opposite output's copy divided by 4 (stage2's string).
PR2 from RT to VG: hv NMOS, gates on PRG = RT + VGS of the replica MRR (design review, R20, R35).
Settle switch VG-VL closed while SET is high; VL is the string's centre, one level for both sides (R34).} 0 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=MF l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 120 170 140 170 {lab=VDD}
C {devices/lab_pin.sym} 140 170 0 1 {name=l1000 sig_type=std_logic lab=VDD}
N 80 200 60 200 {lab=OUT}
C {devices/lab_pin.sym} 60 200 0 0 {name=l1001 sig_type=std_logic lab=OUT}
N 120 230 140 230 {lab=LS}
C {devices/lab_pin.sym} 140 230 0 1 {name=l1002 sig_type=std_logic lab=LS}
N 120 200 140 200 {lab=VSS}
C {devices/lab_pin.sym} 140 200 0 1 {name=l1003 sig_type=std_logic lab=VSS}
T {MF: follower, 50 nA: drives the string} 170 190 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 400 0 0 {name=MS l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 120 370 140 370 {lab=LS}
C {devices/lab_pin.sym} 140 370 0 1 {name=l1004 sig_type=std_logic lab=LS}
N 80 400 60 400 {lab=VBN}
C {devices/lab_pin.sym} 60 400 0 0 {name=l1005 sig_type=std_logic lab=VBN}
N 120 430 140 430 {lab=VSS}
C {devices/lab_pin.sym} 140 430 0 1 {name=l1006 sig_type=std_logic lab=VSS}
N 120 400 140 400 {lab=VSS}
C {devices/lab_pin.sym} 140 400 0 1 {name=l1007 sig_type=std_logic lab=VSS}
T {MS: 50 nA sink, 0.2 x ref (about 60 nA simulated): the string takes 0.4 of it at 2 mVpp in} 170 390 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 150 0 0 {name=MR1 l=20u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 620 120 640 120 {lab=RT}
C {devices/lab_pin.sym} 640 120 0 1 {name=l1008 sig_type=std_logic lab=RT}
N 580 150 560 150 {lab=PRG}
C {devices/lab_pin.sym} 560 150 0 0 {name=l1009 sig_type=std_logic lab=PRG}
N 620 180 640 180 {lab=r1}
C {devices/lab_pin.sym} 640 180 0 1 {name=l1010 sig_type=std_logic lab=r1}
N 620 150 640 150 {lab=VSS}
C {devices/lab_pin.sym} 640 150 0 1 {name=l1011 sig_type=std_logic lab=VSS}
T {MR1..MR4: PR2, 0.5u/80u in all: 4 x the old conductance for the divided return} 670 140 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 300 0 0 {name=MR2 l=20u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 620 270 640 270 {lab=r1}
C {devices/lab_pin.sym} 640 270 0 1 {name=l1012 sig_type=std_logic lab=r1}
N 580 300 560 300 {lab=PRG}
C {devices/lab_pin.sym} 560 300 0 0 {name=l1013 sig_type=std_logic lab=PRG}
N 620 330 640 330 {lab=r2}
C {devices/lab_pin.sym} 640 330 0 1 {name=l1014 sig_type=std_logic lab=r2}
N 620 300 640 300 {lab=VSS}
C {devices/lab_pin.sym} 640 300 0 1 {name=l1015 sig_type=std_logic lab=VSS}
T {MR2: as MR1} 670 290 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 450 0 0 {name=MR3 l=20u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 620 420 640 420 {lab=r2}
C {devices/lab_pin.sym} 640 420 0 1 {name=l1016 sig_type=std_logic lab=r2}
N 580 450 560 450 {lab=PRG}
C {devices/lab_pin.sym} 560 450 0 0 {name=l1017 sig_type=std_logic lab=PRG}
N 620 480 640 480 {lab=r3}
C {devices/lab_pin.sym} 640 480 0 1 {name=l1018 sig_type=std_logic lab=r3}
N 620 450 640 450 {lab=VSS}
C {devices/lab_pin.sym} 640 450 0 1 {name=l1019 sig_type=std_logic lab=VSS}
T {MR3: as MR1} 670 440 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 600 0 0 {name=MR4 l=20u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 620 570 640 570 {lab=r3}
C {devices/lab_pin.sym} 640 570 0 1 {name=l1020 sig_type=std_logic lab=r3}
N 580 600 560 600 {lab=PRG}
C {devices/lab_pin.sym} 560 600 0 0 {name=l1021 sig_type=std_logic lab=PRG}
N 620 630 640 630 {lab=VG}
C {devices/lab_pin.sym} 640 630 0 1 {name=l1022 sig_type=std_logic lab=VG}
N 620 600 640 600 {lab=VSS}
C {devices/lab_pin.sym} 640 600 0 1 {name=l1023 sig_type=std_logic lab=VSS}
T {MR4: drain junction on VG} 670 590 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 150 0 0 {name=MRR l=1u w=200u ng=400 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1120 120 1140 120 {lab=PRG}
C {devices/lab_pin.sym} 1140 120 0 1 {name=l1024 sig_type=std_logic lab=PRG}
N 1080 150 1060 150 {lab=PRG}
C {devices/lab_pin.sym} 1060 150 0 0 {name=l1025 sig_type=std_logic lab=PRG}
N 1120 180 1140 180 {lab=RT}
C {devices/lab_pin.sym} 1140 180 0 1 {name=l1026 sig_type=std_logic lab=RT}
N 1120 150 1140 150 {lab=VSS}
C {devices/lab_pin.sym} 1140 150 0 1 {name=l1027 sig_type=std_logic lab=VSS}
T {MRR: PR gate replica, 400 fingers of 0.5u/1u (W/L 200), source on RT so that PRG follows the return end; stage2 takes its current back out of RT} 1170 140 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 200 0 0 {name=MSN l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1620 170 1640 170 {lab=VG}
C {devices/lab_pin.sym} 1640 170 0 1 {name=l1028 sig_type=std_logic lab=VG}
N 1580 200 1560 200 {lab=SET}
C {devices/lab_pin.sym} 1560 200 0 0 {name=l1029 sig_type=std_logic lab=SET}
N 1620 230 1640 230 {lab=VL}
C {devices/lab_pin.sym} 1640 230 0 1 {name=l1030 sig_type=std_logic lab=VL}
N 1620 200 1640 200 {lab=VSS}
C {devices/lab_pin.sym} 1640 200 0 1 {name=l1031 sig_type=std_logic lab=VSS}
T {MSN: settle switch to VL, minimum size} 1670 190 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 400 0 0 {name=MSP l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1620 370 1640 370 {lab=VL}
C {devices/lab_pin.sym} 1640 370 0 1 {name=l1032 sig_type=std_logic lab=VL}
N 1580 400 1560 400 {lab=SETB}
C {devices/lab_pin.sym} 1560 400 0 0 {name=l1033 sig_type=std_logic lab=SETB}
N 1620 430 1640 430 {lab=VG}
C {devices/lab_pin.sym} 1640 430 0 1 {name=l1034 sig_type=std_logic lab=VG}
N 1620 400 1640 400 {lab=VL}
C {devices/lab_pin.sym} 1640 400 0 1 {name=l1035 sig_type=std_logic lab=VL}
T {MSP: pmos half, well on VL} 1670 390 0 0 0.18 0.18 {}
C {devices/capa.sym} 2100 150 0 0 {name=CW_LS m=1 value=12f footprint=1206 device="ceramic capacitor"}
N 2100 120 2120 120 {lab=LS}
C {devices/lab_pin.sym} 2120 120 0 1 {name=l1036 sig_type=std_logic lab=LS}
N 2100 180 2120 180 {lab=VSS}
C {devices/lab_pin.sym} 2120 180 0 1 {name=l1037 sig_type=std_logic lab=VSS}
T {CW_LS: follower, sink and string end: ~60 um + 6 via stacks} 2140 140 0 0 0.18 0.18 {}
C {devices/capa.sym} 2100 270 0 0 {name=CW_VG m=1 value=4f footprint=1206 device="ceramic capacitor"}
N 2100 240 2120 240 {lab=VG}
C {devices/lab_pin.sym} 2120 240 0 1 {name=l1038 sig_type=std_logic lab=VG}
N 2100 300 2120 300 {lab=VSS}
C {devices/lab_pin.sym} 2120 300 0 1 {name=l1039 sig_type=std_logic lab=VSS}
T {CW_VG: PR end and settle switches to the VG2 route: ~20 um x 0.1 fF/um + 2 via stacks (VG2's array route is in stage2 and capbank)} 2140 260 0 0 0.18 0.18 {}
C {devices/capa.sym} 2100 390 0 0 {name=CW_PRG m=1 value=8f footprint=1206 device="ceramic capacitor"}
N 2100 360 2120 360 {lab=PRG}
C {devices/lab_pin.sym} 2120 360 0 1 {name=l1040 sig_type=std_logic lab=PRG}
N 2100 420 2120 420 {lab=VSS}
C {devices/lab_pin.sym} 2120 420 0 1 {name=l1041 sig_type=std_logic lab=VSS}
T {CW_PRG: replica to the four PR gates, 4 x 20 um side by side: ~60 um x 0.1 fF/um + 2 via stacks} 2140 380 0 0 0.18 0.18 {}
C {devices/capa.sym} 2100 510 0 0 {name=CW_OUT m=1 value=2f footprint=1206 device="ceramic capacitor"}
N 2100 480 2120 480 {lab=OUT}
C {devices/lab_pin.sym} 2120 480 0 1 {name=l1042 sig_type=std_logic lab=OUT}
N 2100 540 2120 540 {lab=VSS}
C {devices/lab_pin.sym} 2120 540 0 1 {name=l1043 sig_type=std_logic lab=VSS}
T {CW_OUT: follower gate from the OUT route: ~10 um + 1 via stack} 2140 500 0 0 0.18 0.18 {}
C {devices/capa.sym} 2100 630 0 0 {name=CW_VBN m=1 value=2f footprint=1206 device="ceramic capacitor"}
N 2100 600 2120 600 {lab=VBN}
C {devices/lab_pin.sym} 2120 600 0 1 {name=l1044 sig_type=std_logic lab=VBN}
N 2100 660 2120 660 {lab=VSS}
C {devices/lab_pin.sym} 2120 660 0 1 {name=l1045 sig_type=std_logic lab=VSS}
T {CW_VBN: sink gate: ~10 um + 1 via stack} 2140 620 0 0 0.18 0.18 {}
C {devices/capa.sym} 2100 750 0 0 {name=CW_SET m=1 value=2f footprint=1206 device="ceramic capacitor"}
N 2100 720 2120 720 {lab=SET}
C {devices/lab_pin.sym} 2120 720 0 1 {name=l1046 sig_type=std_logic lab=SET}
N 2100 780 2120 780 {lab=VSS}
C {devices/lab_pin.sym} 2120 780 0 1 {name=l1047 sig_type=std_logic lab=VSS}
T {CW_SET: switch gate: ~10 um + 1 via stack} 2140 740 0 0 0.18 0.18 {}
C {devices/capa.sym} 2100 870 0 0 {name=CW_SETB m=1 value=2f footprint=1206 device="ceramic capacitor"}
N 2100 840 2120 840 {lab=SETB}
C {devices/lab_pin.sym} 2120 840 0 1 {name=l1048 sig_type=std_logic lab=SETB}
N 2100 900 2120 900 {lab=VSS}
C {devices/lab_pin.sym} 2120 900 0 1 {name=l1049 sig_type=std_logic lab=VSS}
T {CW_SETB: switch gate: ~10 um + 1 via stack} 2140 860 0 0 0.18 0.18 {}
T {The PR elements' inner nodes r1-r3 are shared diffusions of one strip: no route, no wire load} 2100 1040 0 0 0.18 0.18 {}
C {devices/iopin.sym} -200 100 0 0 {name=p33 lab=VDD}
C {devices/iopin.sym} -200 130 0 0 {name=p34 lab=VSS}
C {devices/ipin.sym} -200 160 0 0 {name=p35 lab=OUT}
C {devices/opin.sym} -200 190 0 0 {name=p36 lab=LS}
C {devices/iopin.sym} -200 220 0 0 {name=p37 lab=VG}
C {devices/ipin.sym} -200 250 0 0 {name=p38 lab=PRG}
C {devices/ipin.sym} -200 280 0 0 {name=p39 lab=SET}
C {devices/ipin.sym} -200 310 0 0 {name=p40 lab=SETB}
C {devices/ipin.sym} -200 340 0 0 {name=p41 lab=VBN}
C {devices/iopin.sym} -200 370 0 0 {name=p42 lab=RT}
C {devices/iopin.sym} -200 400 0 0 {name=p43 lab=VL}
