v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {dcfb2: stage-2 DC feedback, one a side: follower, VTUNE pseudo-resistor, settle switch} 0 -120 0 0 0.4 0.4 {}
T {LS = OUT shifted down by an lv NMOS follower (25 nA), so that VG sits 0.2-0.45 V, under the hv pair.
PR: four series hv PMOS, gates on VTUNE, wells on LS (the local common mode, driven; never VG).
Settle switch VG-LS (hv NMOS + hv PMOS) closed while POR is high; thick oxide, no gate leak into VG.} 0 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=MF l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 120 170 140 170 {lab=VDD}
C {devices/lab_pin.sym} 140 170 0 1 {name=l1 sig_type=std_logic lab=VDD}
N 80 200 60 200 {lab=OUT}
C {devices/lab_pin.sym} 60 200 0 0 {name=l2 sig_type=std_logic lab=OUT}
N 120 230 140 230 {lab=LS}
C {devices/lab_pin.sym} 140 230 0 1 {name=l3 sig_type=std_logic lab=LS}
N 120 200 140 200 {lab=VSS}
C {devices/lab_pin.sym} 140 200 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {MF: follower: VGS ~0.25 V at 25 nA; gate on a driven node, thin oxide is fine} 170 190 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 400 0 0 {name=MS l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 120 370 140 370 {lab=LS}
C {devices/lab_pin.sym} 140 370 0 1 {name=l5 sig_type=std_logic lab=LS}
N 80 400 60 400 {lab=VBN}
C {devices/lab_pin.sym} 60 400 0 0 {name=l6 sig_type=std_logic lab=VBN}
N 120 430 140 430 {lab=VSS}
C {devices/lab_pin.sym} 140 430 0 1 {name=l7 sig_type=std_logic lab=VSS}
N 120 400 140 400 {lab=VSS}
C {devices/lab_pin.sym} 140 400 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {MS: 25 nA = 0.1 x the 10u/4u ref} 170 390 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 150 0 0 {name=MR1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 620 180 640 180 {lab=LS}
C {devices/lab_pin.sym} 640 180 0 1 {name=l9 sig_type=std_logic lab=LS}
N 580 150 560 150 {lab=VTUNE}
C {devices/lab_pin.sym} 560 150 0 0 {name=l10 sig_type=std_logic lab=VTUNE}
N 620 120 640 120 {lab=r1}
C {devices/lab_pin.sym} 640 120 0 1 {name=l11 sig_type=std_logic lab=r1}
N 620 150 640 150 {lab=LS}
C {devices/lab_pin.sym} 640 150 0 1 {name=l12 sig_type=std_logic lab=LS}
T {MR1: PR element: short and narrow, so that the window fits 0..VDD; wells on LS} 670 140 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 300 0 0 {name=MR2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 620 330 640 330 {lab=r1}
C {devices/lab_pin.sym} 640 330 0 1 {name=l13 sig_type=std_logic lab=r1}
N 580 300 560 300 {lab=VTUNE}
C {devices/lab_pin.sym} 560 300 0 0 {name=l14 sig_type=std_logic lab=VTUNE}
N 620 270 640 270 {lab=r2}
C {devices/lab_pin.sym} 640 270 0 1 {name=l15 sig_type=std_logic lab=r2}
N 620 300 640 300 {lab=LS}
C {devices/lab_pin.sym} 640 300 0 1 {name=l16 sig_type=std_logic lab=LS}
T {MR2: as MR1} 670 290 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 450 0 0 {name=MR3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 620 480 640 480 {lab=r2}
C {devices/lab_pin.sym} 640 480 0 1 {name=l17 sig_type=std_logic lab=r2}
N 580 450 560 450 {lab=VTUNE}
C {devices/lab_pin.sym} 560 450 0 0 {name=l18 sig_type=std_logic lab=VTUNE}
N 620 420 640 420 {lab=r3}
C {devices/lab_pin.sym} 640 420 0 1 {name=l19 sig_type=std_logic lab=r3}
N 620 450 640 450 {lab=LS}
C {devices/lab_pin.sym} 640 450 0 1 {name=l20 sig_type=std_logic lab=LS}
T {MR3: as MR1} 670 440 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 600 0 0 {name=MR4 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 620 630 640 630 {lab=r3}
C {devices/lab_pin.sym} 640 630 0 1 {name=l21 sig_type=std_logic lab=r3}
N 580 600 560 600 {lab=VTUNE}
C {devices/lab_pin.sym} 560 600 0 0 {name=l22 sig_type=std_logic lab=VTUNE}
N 620 570 640 570 {lab=VG}
C {devices/lab_pin.sym} 640 570 0 1 {name=l23 sig_type=std_logic lab=VG}
N 620 600 640 600 {lab=LS}
C {devices/lab_pin.sym} 640 600 0 1 {name=l24 sig_type=std_logic lab=LS}
T {MR4: as MR1} 670 590 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 200 0 0 {name=MSN l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1120 170 1140 170 {lab=VG}
C {devices/lab_pin.sym} 1140 170 0 1 {name=l25 sig_type=std_logic lab=VG}
N 1080 200 1060 200 {lab=POR}
C {devices/lab_pin.sym} 1060 200 0 0 {name=l26 sig_type=std_logic lab=POR}
N 1120 230 1140 230 {lab=LS}
C {devices/lab_pin.sym} 1140 230 0 1 {name=l27 sig_type=std_logic lab=LS}
N 1120 200 1140 200 {lab=VSS}
C {devices/lab_pin.sym} 1140 200 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {MSN: settle switch, minimum size: junction leak into VG < 1 fA} 1170 190 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 400 0 0 {name=MSP l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1120 430 1140 430 {lab=VG}
C {devices/lab_pin.sym} 1140 430 0 1 {name=l29 sig_type=std_logic lab=VG}
N 1080 400 1060 400 {lab=PORB}
C {devices/lab_pin.sym} 1060 400 0 0 {name=l30 sig_type=std_logic lab=PORB}
N 1120 370 1140 370 {lab=LS}
C {devices/lab_pin.sym} 1140 370 0 1 {name=l31 sig_type=std_logic lab=LS}
N 1120 400 1140 400 {lab=LS}
C {devices/lab_pin.sym} 1140 400 0 1 {name=l32 sig_type=std_logic lab=LS}
T {MSP: PMOS half: closes if VG starts high; well on LS} 1170 390 0 0 0.18 0.18 {}
C {devices/iopin.sym} -200 100 0 0 {name=p33 lab=VDD}
C {devices/iopin.sym} -200 130 0 0 {name=p34 lab=VSS}
C {devices/ipin.sym} -200 160 0 0 {name=p35 lab=OUT}
C {devices/opin.sym} -200 190 0 0 {name=p36 lab=LS}
C {devices/iopin.sym} -200 220 0 0 {name=p37 lab=VG}
C {devices/ipin.sym} -200 250 0 0 {name=p38 lab=VTUNE}
C {devices/ipin.sym} -200 280 0 0 {name=p39 lab=POR}
C {devices/ipin.sym} -200 310 0 0 {name=p40 lab=PORB}
C {devices/ipin.sym} -200 340 0 0 {name=p41 lab=VBN}
