v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dcfb1: follower, pseudo-resistor with replica-biased gates, settle switch} 0 -260 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MF l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -20 0 -40 0 {lab=X}
C {devices/lab_pin.sym} -40 0 0 0 {name=l_3 sig_type=std_logic lab=X}
N 20 0 40 0 {lab=VSS}
C {devices/lab_pin.sym} 40 0 0 1 {name=l_5 sig_type=std_logic lab=VSS}
N 20 -30 20 -50 {lab=VDD}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l_7 sig_type=std_logic lab=VDD}
N 20 30 20 50 {lab=LS}
C {devices/lab_pin.sym} 20 50 0 1 {name=l_9 sig_type=std_logic lab=LS}
T {follower from X: LS = X - VGS, about 0.25 V at tt: the OTA input level (hv pair headroom)} 110 -20 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MFS l=4u w=4.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -20 200 -40 200 {lab=VBW}
C {devices/lab_pin.sym} -40 200 0 0 {name=l_13 sig_type=std_logic lab=VBW}
N 20 200 40 200 {lab=VSS}
C {devices/lab_pin.sym} 40 200 0 1 {name=l_15 sig_type=std_logic lab=VSS}
N 20 170 20 150 {lab=LS}
C {devices/lab_pin.sym} 20 150 0 1 {name=l_17 sig_type=std_logic lab=LS}
N 20 230 20 250 {lab=VSS}
C {devices/lab_pin.sym} 20 250 0 1 {name=l_19 sig_type=std_logic lab=VSS}
T {follower sink 36 nA from the VBW diode: LS settles VG1 (24 pF) within the POR pulse; weak inversion} 110 180 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 0 0 0 {name=MR1 l=40u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 680 0 660 0 {lab=PRG}
C {devices/lab_pin.sym} 660 0 0 0 {name=l_23 sig_type=std_logic lab=PRG}
N 720 0 740 0 {lab=LS}
C {devices/lab_pin.sym} 740 0 0 1 {name=l_25 sig_type=std_logic lab=LS}
N 720 -30 720 -50 {lab=LS}
C {devices/lab_pin.sym} 720 -50 0 1 {name=l_27 sig_type=std_logic lab=LS}
N 720 30 720 50 {lab=m1}
C {devices/lab_pin.sym} 720 50 0 1 {name=l_29 sig_type=std_logic lab=m1}
T {PR element 1 of 8: thick oxide, well on LS (the local common mode)} 810 -20 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 200 0 0 {name=MR2 l=40u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 680 200 660 200 {lab=PRG}
C {devices/lab_pin.sym} 660 200 0 0 {name=l_33 sig_type=std_logic lab=PRG}
N 720 200 740 200 {lab=LS}
C {devices/lab_pin.sym} 740 200 0 1 {name=l_35 sig_type=std_logic lab=LS}
N 720 170 720 150 {lab=m1}
C {devices/lab_pin.sym} 720 150 0 1 {name=l_37 sig_type=std_logic lab=m1}
N 720 230 720 250 {lab=m2}
C {devices/lab_pin.sym} 720 250 0 1 {name=l_39 sig_type=std_logic lab=m2}
T {PR element 2} 810 180 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 400 0 0 {name=MR3 l=40u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 680 400 660 400 {lab=PRG}
C {devices/lab_pin.sym} 660 400 0 0 {name=l_43 sig_type=std_logic lab=PRG}
N 720 400 740 400 {lab=LS}
C {devices/lab_pin.sym} 740 400 0 1 {name=l_45 sig_type=std_logic lab=LS}
N 720 370 720 350 {lab=m2}
C {devices/lab_pin.sym} 720 350 0 1 {name=l_47 sig_type=std_logic lab=m2}
N 720 430 720 450 {lab=m3}
C {devices/lab_pin.sym} 720 450 0 1 {name=l_49 sig_type=std_logic lab=m3}
T {PR element 3} 810 380 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 600 0 0 {name=MR4 l=40u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 680 600 660 600 {lab=PRG}
C {devices/lab_pin.sym} 660 600 0 0 {name=l_53 sig_type=std_logic lab=PRG}
N 720 600 740 600 {lab=LS}
C {devices/lab_pin.sym} 740 600 0 1 {name=l_55 sig_type=std_logic lab=LS}
N 720 570 720 550 {lab=m3}
C {devices/lab_pin.sym} 720 550 0 1 {name=l_57 sig_type=std_logic lab=m3}
N 720 630 720 650 {lab=m4}
C {devices/lab_pin.sym} 720 650 0 1 {name=l_59 sig_type=std_logic lab=m4}
T {PR element 4} 810 580 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 800 0 0 {name=MR5 l=40u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 680 800 660 800 {lab=PRG}
C {devices/lab_pin.sym} 660 800 0 0 {name=l_63 sig_type=std_logic lab=PRG}
N 720 800 740 800 {lab=LS}
C {devices/lab_pin.sym} 740 800 0 1 {name=l_65 sig_type=std_logic lab=LS}
N 720 770 720 750 {lab=m4}
C {devices/lab_pin.sym} 720 750 0 1 {name=l_67 sig_type=std_logic lab=m4}
N 720 830 720 850 {lab=m5}
C {devices/lab_pin.sym} 720 850 0 1 {name=l_69 sig_type=std_logic lab=m5}
T {PR element 5} 810 780 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 1000 0 0 {name=MR6 l=40u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 680 1000 660 1000 {lab=PRG}
C {devices/lab_pin.sym} 660 1000 0 0 {name=l_73 sig_type=std_logic lab=PRG}
N 720 1000 740 1000 {lab=LS}
C {devices/lab_pin.sym} 740 1000 0 1 {name=l_75 sig_type=std_logic lab=LS}
N 720 970 720 950 {lab=m5}
C {devices/lab_pin.sym} 720 950 0 1 {name=l_77 sig_type=std_logic lab=m5}
N 720 1030 720 1050 {lab=m6}
C {devices/lab_pin.sym} 720 1050 0 1 {name=l_79 sig_type=std_logic lab=m6}
T {PR element 6} 810 980 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 1200 0 0 {name=MR7 l=40u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 680 1200 660 1200 {lab=PRG}
C {devices/lab_pin.sym} 660 1200 0 0 {name=l_83 sig_type=std_logic lab=PRG}
N 720 1200 740 1200 {lab=LS}
C {devices/lab_pin.sym} 740 1200 0 1 {name=l_85 sig_type=std_logic lab=LS}
N 720 1170 720 1150 {lab=m6}
C {devices/lab_pin.sym} 720 1150 0 1 {name=l_87 sig_type=std_logic lab=m6}
N 720 1230 720 1250 {lab=m7}
C {devices/lab_pin.sym} 720 1250 0 1 {name=l_89 sig_type=std_logic lab=m7}
T {PR element 7} 810 1180 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 1400 0 0 {name=MR8 l=40u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 680 1400 660 1400 {lab=PRG}
C {devices/lab_pin.sym} 660 1400 0 0 {name=l_93 sig_type=std_logic lab=PRG}
N 720 1400 740 1400 {lab=LS}
C {devices/lab_pin.sym} 740 1400 0 1 {name=l_95 sig_type=std_logic lab=LS}
N 720 1370 720 1350 {lab=m7}
C {devices/lab_pin.sym} 720 1350 0 1 {name=l_97 sig_type=std_logic lab=m7}
N 720 1430 720 1450 {lab=VG}
C {devices/lab_pin.sym} 720 1450 0 1 {name=l_99 sig_type=std_logic lab=VG}
T {PR element 8: 8 x 0.3/40: R1 86 TOhm at tt, 7.9 TOhm at ff 70 C where the replica runs out of VSG} 810 1380 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 0 0 0 {name=MRR l=2u w=34u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1380 0 1360 0 {lab=PRG}
C {devices/lab_pin.sym} 1360 0 0 0 {name=l_103 sig_type=std_logic lab=PRG}
N 1420 0 1440 0 {lab=LS}
C {devices/lab_pin.sym} 1440 0 0 1 {name=l_105 sig_type=std_logic lab=LS}
N 1420 -30 1420 -50 {lab=LS}
C {devices/lab_pin.sym} 1420 -50 0 1 {name=l_107 sig_type=std_logic lab=LS}
N 1420 30 1420 50 {lab=PRG}
C {devices/lab_pin.sym} 1420 50 0 1 {name=l_109 sig_type=std_logic lab=PRG}
T {PR gate replica W/L 17 in ten 3.4u fingers (MRF is one of them), source and well on LS: VSG set by the pA sink (about 0.11 V at tt), so R does not follow VDD} 1510 -20 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 200 0 0 {name=MQS l=30u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1380 200 1360 200 {lab=VBQ}
C {devices/lab_pin.sym} 1360 200 0 0 {name=l_113 sig_type=std_logic lab=VBQ}
N 1420 200 1440 200 {lab=VSS}
C {devices/lab_pin.sym} 1440 200 0 1 {name=l_115 sig_type=std_logic lab=VSS}
N 1420 170 1420 150 {lab=PRG}
C {devices/lab_pin.sym} 1420 150 0 1 {name=l_117 sig_type=std_logic lab=PRG}
N 1420 230 1420 250 {lab=VSS}
C {devices/lab_pin.sym} 1420 250 0 1 {name=l_119 sig_type=std_logic lab=VSS}
T {replica sink, about 2 pA from the VBQ diode (W/L 1/3000); thick oxide: no gate current} 1510 180 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 400 0 0 {name=MSW l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1380 400 1360 400 {lab=POR}
C {devices/lab_pin.sym} 1360 400 0 0 {name=l_123 sig_type=std_logic lab=POR}
N 1420 400 1440 400 {lab=VSS}
C {devices/lab_pin.sym} 1440 400 0 1 {name=l_125 sig_type=std_logic lab=VSS}
N 1420 370 1420 350 {lab=VG}
C {devices/lab_pin.sym} 1420 350 0 1 {name=l_127 sig_type=std_logic lab=VG}
N 1420 430 1420 450 {lab=LSB}
C {devices/lab_pin.sym} 1420 450 0 1 {name=l_129 sig_type=std_logic lab=LSB}
T {settle switch to the boost follower LSB, thick oxide, minimum size: least junction area on VG; LSB is joined to the other side, so both VG1 take one level (design review, R34)} 1510 380 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 600 0 0 {name=MPRS l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1380 600 1360 600 {lab=POR}
C {devices/lab_pin.sym} 1360 600 0 0 {name=l_133 sig_type=std_logic lab=POR}
N 1420 600 1440 600 {lab=VSS}
C {devices/lab_pin.sym} 1440 600 0 1 {name=l_135 sig_type=std_logic lab=VSS}
N 1420 570 1420 550 {lab=PRG}
C {devices/lab_pin.sym} 1420 550 0 1 {name=l_137 sig_type=std_logic lab=PRG}
N 1420 630 1420 650 {lab=PRF}
C {devices/lab_pin.sym} 1420 650 0 1 {name=l_139 sig_type=std_logic lab=PRF}
T {PR gate preset during POR to PRF, the fast replica level: at release PRG starts near its own level, so that R1 needs no slow settling after the pulse} 1510 580 0 0 0.22 0.22 {layer=4}
C {devices/iopin.sym} -400 0 0 0 {name=p_VDD lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p_VSS lab=VSS}
C {devices/ipin.sym} -400 80 0 0 {name=p_X lab=X}
C {devices/iopin.sym} -400 120 0 0 {name=p_VG lab=VG}
C {devices/opin.sym} -400 160 0 0 {name=p_LS lab=LS}
C {devices/ipin.sym} -400 200 0 0 {name=p_VBW lab=VBW}
C {devices/ipin.sym} -400 240 0 0 {name=p_VBQ lab=VBQ}
C {devices/ipin.sym} -400 280 0 0 {name=p_POR lab=POR}
C {devices/iopin.sym} -400 320 0 0 {name=p_LSB lab=LSB}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MFB l=4u w=5u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
N -20 400 -40 400 {lab=X}
C {devices/lab_pin.sym} -40 400 0 0 {name=l_MFB_0 sig_type=std_logic lab=X}
N 20 400 40 400 {lab=VSS}
C {devices/lab_pin.sym} 40 400 0 1 {name=l_MFB_1 sig_type=std_logic lab=VSS}
N 20 370 20 350 {lab=VDD}
C {devices/lab_pin.sym} 20 350 0 1 {name=l_MFB_2 sig_type=std_logic lab=VDD}
N 20 430 20 450 {lab=LSB}
C {devices/lab_pin.sym} 20 450 0 1 {name=l_MFB_3 sig_type=std_logic lab=LSB}
T {boost follower, 10 fingers of MF (same 0.5 um finger: same narrow-width VT) at 10 x its current: the same VGS, so LSB = LS within mismatch; slews VG1 (28 pF) 10 x faster during POR} 110 380 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MFBS l=4u w=42u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
N -20 600 -40 600 {lab=VBW}
C {devices/lab_pin.sym} -40 600 0 0 {name=l_MFBS_0 sig_type=std_logic lab=VBW}
N 20 600 40 600 {lab=VSS}
C {devices/lab_pin.sym} 40 600 0 1 {name=l_MFBS_1 sig_type=std_logic lab=VSS}
N 20 570 20 550 {lab=LSB}
C {devices/lab_pin.sym} 20 550 0 1 {name=l_MFBS_2 sig_type=std_logic lab=LSB}
N 20 630 20 650 {lab=bsx}
C {devices/lab_pin.sym} 20 650 0 1 {name=l_MFBS_3 sig_type=std_logic lab=bsx}
T {boost sink, 10 x MFS (260 nA, during POR only): VG1 follows the stage-1 output's start-up overshoot back down before release} 110 580 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=MFBE l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -20 800 -40 800 {lab=POR}
C {devices/lab_pin.sym} -40 800 0 0 {name=l_MFBE_0 sig_type=std_logic lab=POR}
N 20 800 40 800 {lab=VSS}
C {devices/lab_pin.sym} 40 800 0 1 {name=l_MFBE_1 sig_type=std_logic lab=VSS}
N 20 770 20 750 {lab=bsx}
C {devices/lab_pin.sym} 20 750 0 1 {name=l_MFBE_2 sig_type=std_logic lab=bsx}
N 20 830 20 850 {lab=VSS}
C {devices/lab_pin.sym} 20 850 0 1 {name=l_MFBE_3 sig_type=std_logic lab=VSS}
T {boost enable on POR, in the sink's source: off after release, so the boost draws nothing and LSB floats} 110 780 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 800 0 0 {name=MRF l=2u w=3.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1380 800 1360 800 {lab=PRF}
C {devices/lab_pin.sym} 1360 800 0 0 {name=l_e1 sig_type=std_logic lab=PRF}
N 1420 800 1440 800 {lab=LS}
C {devices/lab_pin.sym} 1440 800 0 1 {name=l_e2 sig_type=std_logic lab=LS}
N 1420 770 1420 750 {lab=LS}
C {devices/lab_pin.sym} 1420 750 0 1 {name=l_e3 sig_type=std_logic lab=LS}
N 1420 830 1420 850 {lab=PRF}
C {devices/lab_pin.sym} 1420 850 0 1 {name=l_e4 sig_type=std_logic lab=PRF}
T {fast replica: one 3.4u finger of the ten of MRR, at 10x its current: the same finger and current density, so the same VSG at every corner (a 0.34u device against 34u lost its level to narrow-width effects at ff, 70 C), on a node that settles within the pulse} 1510 780 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1000 0 0 {name=MQF l=30u w=3u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1380 1000 1360 1000 {lab=VBQ}
C {devices/lab_pin.sym} 1360 1000 0 0 {name=l_e5 sig_type=std_logic lab=VBQ}
N 1420 1000 1440 1000 {lab=VSS}
C {devices/lab_pin.sym} 1440 1000 0 1 {name=l_e6 sig_type=std_logic lab=VSS}
N 1420 970 1420 950 {lab=PRF}
C {devices/lab_pin.sym} 1420 950 0 1 {name=l_e7 sig_type=std_logic lab=PRF}
N 1420 1030 1420 1050 {lab=VSS}
C {devices/lab_pin.sym} 1420 1050 0 1 {name=l_e8 sig_type=std_logic lab=VSS}
T {ten 0.3u fingers of the MQS unit (same L): 10x its current} 1510 980 0 0 0.22 0.22 {layer=4}
