v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stage1: capacitively coupled first stage, A1 = Cin1/Cf1 = 80} 0 -260 0 0 0.5 0.5 {}
C {ota1.sym} 0 0 0 0 {name=xota1}
N -90 20 -110 20 {lab=VDD}
C {devices/lab_pin.sym} -110 20 0 0 {name=l_3 sig_type=std_logic lab=VDD}
N -90 40 -110 40 {lab=VSS}
C {devices/lab_pin.sym} -110 40 0 0 {name=l_5 sig_type=std_logic lab=VSS}
N -90 60 -110 60 {lab=VG1P}
C {devices/lab_pin.sym} -110 60 0 0 {name=l_7 sig_type=std_logic lab=VG1P}
N -90 80 -110 80 {lab=VG1N}
C {devices/lab_pin.sym} -110 80 0 0 {name=l_9 sig_type=std_logic lab=VG1N}
N 90 20 110 20 {lab=X1P}
C {devices/lab_pin.sym} 110 20 0 1 {name=l_11 sig_type=std_logic lab=X1P}
N 90 40 110 40 {lab=X1N}
C {devices/lab_pin.sym} 110 40 0 1 {name=l_13 sig_type=std_logic lab=X1N}
N -90 100 -110 100 {lab=VCM1}
C {devices/lab_pin.sym} -110 100 0 0 {name=l_15 sig_type=std_logic lab=VCM1}
N -90 120 -110 120 {lab=IBP1}
C {devices/lab_pin.sym} -110 120 0 0 {name=l_17 sig_type=std_logic lab=IBP1}
N -90 140 -110 140 {lab=IBN1}
C {devices/lab_pin.sym} -110 140 0 0 {name=l_19 sig_type=std_logic lab=IBN1}
T {INP side: VG1P -> X1N, feedback from X1N to VG1P} -100 210 0 0 0.22 0.22 {layer=4}
C {dcfb1.sym} 600 0 0 0 {name=xdcp}
N 510 20 490 20 {lab=VDD}
C {devices/lab_pin.sym} 490 20 0 0 {name=l_25 sig_type=std_logic lab=VDD}
N 510 40 490 40 {lab=VSS}
C {devices/lab_pin.sym} 490 40 0 0 {name=l_27 sig_type=std_logic lab=VSS}
N 510 60 490 60 {lab=X1N}
C {devices/lab_pin.sym} 490 60 0 0 {name=l_29 sig_type=std_logic lab=X1N}
N 690 20 710 20 {lab=VG1P}
C {devices/lab_pin.sym} 710 20 0 1 {name=l_31 sig_type=std_logic lab=VG1P}
N 690 40 710 40 {lab=LS1N}
C {devices/lab_pin.sym} 710 40 0 1 {name=l_33 sig_type=std_logic lab=LS1N}
N 510 80 490 80 {lab=VBW}
C {devices/lab_pin.sym} 490 80 0 0 {name=l_35 sig_type=std_logic lab=VBW}
N 510 100 490 100 {lab=VBQ}
C {devices/lab_pin.sym} 490 100 0 0 {name=l_37 sig_type=std_logic lab=VBQ}
N 510 120 490 120 {lab=POR}
C {devices/lab_pin.sym} 490 120 0 0 {name=l_39 sig_type=std_logic lab=POR}
T {DC feedback of VG1P from X1N through LS1N} 500 170 0 0 0.22 0.22 {layer=4}
C {dcfb1.sym} 600 300 0 0 {name=xdcn}
N 510 320 490 320 {lab=VDD}
C {devices/lab_pin.sym} 490 320 0 0 {name=l_43 sig_type=std_logic lab=VDD}
N 510 340 490 340 {lab=VSS}
C {devices/lab_pin.sym} 490 340 0 0 {name=l_45 sig_type=std_logic lab=VSS}
N 510 360 490 360 {lab=X1P}
C {devices/lab_pin.sym} 490 360 0 0 {name=l_47 sig_type=std_logic lab=X1P}
N 690 320 710 320 {lab=VG1N}
C {devices/lab_pin.sym} 710 320 0 1 {name=l_49 sig_type=std_logic lab=VG1N}
N 690 340 710 340 {lab=LS1P}
C {devices/lab_pin.sym} 710 340 0 1 {name=l_51 sig_type=std_logic lab=LS1P}
N 510 380 490 380 {lab=VBW}
C {devices/lab_pin.sym} 490 380 0 0 {name=l_53 sig_type=std_logic lab=VBW}
N 510 400 490 400 {lab=VBQ}
C {devices/lab_pin.sym} 490 400 0 0 {name=l_55 sig_type=std_logic lab=VBQ}
N 510 420 490 420 {lab=POR}
C {devices/lab_pin.sym} 490 420 0 0 {name=l_57 sig_type=std_logic lab=POR}
T {DC feedback of VG1N from X1P through LS1P} 500 470 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/cap_cmim.sym} -600 0 0 0 {name=CINP model=cap_cmim w=14.09u l=14.09u m=80 spiceprefix=X}
N -600 -30 -600 -50 {lab=VG1P}
C {devices/lab_pin.sym} -600 -50 0 1 {name=l_61 sig_type=std_logic lab=VG1P}
N -600 30 -600 50 {lab=INP}
C {devices/lab_pin.sym} -600 50 0 1 {name=l_63 sig_type=std_logic lab=INP}
T {Cin1 = 80 Cu1 = 24 pF (noise gain 1.2 with 4 pF pair); VG1 on the top plate (TopMetal1), INP on the Metal5 bottom plate with its substrate parasitic (design review, R23)} -520 -20 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/cap_cmim.sym} -600 200 0 0 {name=CINN model=cap_cmim w=14.09u l=14.09u m=80 spiceprefix=X}
N -600 170 -600 150 {lab=VG1N}
C {devices/lab_pin.sym} -600 150 0 1 {name=l_67 sig_type=std_logic lab=VG1N}
N -600 230 -600 250 {lab=INN}
C {devices/lab_pin.sym} -600 250 0 1 {name=l_69 sig_type=std_logic lab=INN}
T {Cin1, N side} -520 180 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/cap_cmim.sym} -600 400 0 0 {name=CFP model=cap_cmim w=14.09u l=14.09u m=1 spiceprefix=X}
N -600 370 -600 350 {lab=VG1P}
C {devices/lab_pin.sym} -600 350 0 1 {name=l_73 sig_type=std_logic lab=VG1P}
N -600 430 -600 450 {lab=X1N}
C {devices/lab_pin.sym} -600 450 0 1 {name=l_75 sig_type=std_logic lab=X1N}
T {Cf1 = Cu1 = 300 fF: gain 80} -520 380 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/cap_cmim.sym} -600 600 0 0 {name=CFN model=cap_cmim w=14.09u l=14.09u m=1 spiceprefix=X}
N -600 570 -600 550 {lab=VG1N}
C {devices/lab_pin.sym} -600 550 0 1 {name=l_79 sig_type=std_logic lab=VG1N}
N -600 630 -600 650 {lab=X1P}
C {devices/lab_pin.sym} -600 650 0 1 {name=l_81 sig_type=std_logic lab=X1P}
T {Cf1, N side} -520 580 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MPREF l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -20 500 -40 500 {lab=IBP1}
C {devices/lab_pin.sym} -40 500 0 0 {name=l_85 sig_type=std_logic lab=IBP1}
N 20 500 40 500 {lab=VDD}
C {devices/lab_pin.sym} 40 500 0 1 {name=l_87 sig_type=std_logic lab=VDD}
N 20 470 20 450 {lab=VDD}
C {devices/lab_pin.sym} 20 450 0 1 {name=l_89 sig_type=std_logic lab=VDD}
N 20 530 20 550 {lab=IBP1}
C {devices/lab_pin.sym} 20 550 0 1 {name=l_91 sig_type=std_logic lab=IBP1}
T {PMOS reference diode, 250 nA; W/L 0.25 keeps mirrored tails near moderate inversion} 110 480 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=MNREF l=40u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -20 700 -40 700 {lab=IBN1}
C {devices/lab_pin.sym} -40 700 0 0 {name=l_95 sig_type=std_logic lab=IBN1}
N 20 700 40 700 {lab=VSS}
C {devices/lab_pin.sym} 40 700 0 1 {name=l_97 sig_type=std_logic lab=VSS}
N 20 670 20 650 {lab=IBN1}
C {devices/lab_pin.sym} 20 650 0 1 {name=l_99 sig_type=std_logic lab=IBN1}
N 20 730 20 750 {lab=VSS}
C {devices/lab_pin.sym} 20 750 0 1 {name=l_101 sig_type=std_logic lab=VSS}
T {NMOS reference diode, 250 nA: the 4u/40u unit finger of the sinks (narrow-width effects cancel)} 110 680 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 700 0 0 {name=MWP1 l=16u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 680 700 660 700 {lab=IBP1}
C {devices/lab_pin.sym} 660 700 0 0 {name=l_105 sig_type=std_logic lab=IBP1}
N 720 700 740 700 {lab=VDD}
C {devices/lab_pin.sym} 740 700 0 1 {name=l_107 sig_type=std_logic lab=VDD}
N 720 670 720 650 {lab=VDD}
C {devices/lab_pin.sym} 720 650 0 1 {name=l_109 sig_type=std_logic lab=VDD}
N 720 730 720 750 {lab=VBW}
C {devices/lab_pin.sym} 720 750 0 1 {name=l_111 sig_type=std_logic lab=VBW}
T {30 nA = 0.1x VBP ref for the follower and CMFB-tail bias} 810 680 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 900 0 0 {name=MWN1 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 680 900 660 900 {lab=VBW}
C {devices/lab_pin.sym} 660 900 0 0 {name=l_115 sig_type=std_logic lab=VBW}
N 720 900 740 900 {lab=VSS}
C {devices/lab_pin.sym} 740 900 0 1 {name=l_117 sig_type=std_logic lab=VSS}
N 720 870 720 850 {lab=VBW}
C {devices/lab_pin.sym} 720 850 0 1 {name=l_119 sig_type=std_logic lab=VBW}
N 720 930 720 950 {lab=VSS}
C {devices/lab_pin.sym} 720 950 0 1 {name=l_121 sig_type=std_logic lab=VSS}
T {VBW diode, weak inversion: follower sinks saturate at 0.1 V} 810 880 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 700 0 0 {name=MWP2 l=16u w=0.16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1380 700 1360 700 {lab=IBP1}
C {devices/lab_pin.sym} 1360 700 0 0 {name=l_125 sig_type=std_logic lab=IBP1}
N 1420 700 1440 700 {lab=VDD}
C {devices/lab_pin.sym} 1440 700 0 1 {name=l_127 sig_type=std_logic lab=VDD}
N 1420 670 1420 650 {lab=VDD}
C {devices/lab_pin.sym} 1420 650 0 1 {name=l_129 sig_type=std_logic lab=VDD}
N 1420 730 1420 750 {lab=VBQ}
C {devices/lab_pin.sym} 1420 750 0 1 {name=l_131 sig_type=std_logic lab=VBQ}
T {12 nA = 0.04x VBP ref for the PR replica} 1510 680 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 900 0 0 {name=MQN l=4u w=120u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1380 900 1360 900 {lab=VBQ}
C {devices/lab_pin.sym} 1360 900 0 0 {name=l_135 sig_type=std_logic lab=VBQ}
N 1420 900 1440 900 {lab=VSS}
C {devices/lab_pin.sym} 1440 900 0 1 {name=l_137 sig_type=std_logic lab=VSS}
N 1420 870 1420 850 {lab=VBQ}
C {devices/lab_pin.sym} 1420 850 0 1 {name=l_139 sig_type=std_logic lab=VBQ}
N 1420 930 1420 950 {lab=VSS}
C {devices/lab_pin.sym} 1420 950 0 1 {name=l_141 sig_type=std_logic lab=VSS}
T {VBQ diode W/L 30, thick oxide: replica sinks (W/L 0.01) carry about 2 pA} 1510 880 0 0 0.22 0.22 {layer=4}
C {devices/iopin.sym} -1100 0 0 0 {name=p_VDD lab=VDD}
C {devices/iopin.sym} -1100 40 0 0 {name=p_VSS lab=VSS}
C {devices/ipin.sym} -1100 80 0 0 {name=p_INP lab=INP}
C {devices/ipin.sym} -1100 120 0 0 {name=p_INN lab=INN}
C {devices/opin.sym} -1100 160 0 0 {name=p_X1P lab=X1P}
C {devices/opin.sym} -1100 200 0 0 {name=p_X1N lab=X1N}
C {devices/ipin.sym} -1100 240 0 0 {name=p_VCM1 lab=VCM1}
C {devices/ipin.sym} -1100 280 0 0 {name=p_POR lab=POR}
C {devices/ipin.sym} -1100 320 0 0 {name=p_PORB lab=PORB}
C {devices/iopin.sym} -1100 360 0 0 {name=p_IBP1 lab=IBP1}
C {devices/iopin.sym} -1100 400 0 0 {name=p_IBN1 lab=IBN1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MON l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2080 0 2060 0 {lab=S1}
C {devices/lab_pin.sym} 2060 0 0 0 {name=l_1001 sig_type=std_logic lab=S1}
N 2120 0 2140 0 {lab=VSS}
C {devices/lab_pin.sym} 2140 0 0 1 {name=l_1002 sig_type=std_logic lab=VSS}
N 2120 -30 2120 -50 {lab=X1P}
C {devices/lab_pin.sym} 2120 -50 0 1 {name=l_1003 sig_type=std_logic lab=X1P}
N 2120 30 2120 50 {lab=X1N}
C {devices/lab_pin.sym} 2120 50 0 1 {name=l_1004 sig_type=std_logic lab=X1N}
T {output switch, n half: 1.6 kOhm at ss_cold, gm1 Ron about 0.13; breaks the differential settle loop while SET is high (design review, R29)} 2210 -20 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 200 0 0 {name=MOP l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2080 200 2060 200 {lab=S1B}
C {devices/lab_pin.sym} 2060 200 0 0 {name=l_1005 sig_type=std_logic lab=S1B}
N 2120 200 2140 200 {lab=VDD}
C {devices/lab_pin.sym} 2140 200 0 1 {name=l_1006 sig_type=std_logic lab=VDD}
N 2120 170 2120 150 {lab=X1N}
C {devices/lab_pin.sym} 2120 150 0 1 {name=l_1007 sig_type=std_logic lab=X1N}
N 2120 230 2120 250 {lab=X1P}
C {devices/lab_pin.sym} 2120 250 0 1 {name=l_1008 sig_type=std_logic lab=X1P}
T {p half, on S1B: the switch opens one slow edge after SET falls, after the input switches} 2210 180 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 400 0 0 {name=MIAP l=20u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2080 400 2060 400 {lab=PORB}
C {devices/lab_pin.sym} 2060 400 0 0 {name=l_1009 sig_type=std_logic lab=PORB}
N 2120 400 2140 400 {lab=VDD}
C {devices/lab_pin.sym} 2140 400 0 1 {name=l_1010 sig_type=std_logic lab=VDD}
N 2120 370 2120 350 {lab=VDD}
C {devices/lab_pin.sym} 2120 350 0 1 {name=l_1011 sig_type=std_logic lab=VDD}
N 2120 430 2120 450 {lab=S1}
C {devices/lab_pin.sym} 2120 450 0 1 {name=l_1012 sig_type=std_logic lab=S1}
T {S1 = SETB inverted, as the bias core's MI2P/N} 2210 380 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 600 0 0 {name=MIAN l=20u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2080 600 2060 600 {lab=PORB}
C {devices/lab_pin.sym} 2060 600 0 0 {name=l_1013 sig_type=std_logic lab=PORB}
N 2120 600 2140 600 {lab=VSS}
C {devices/lab_pin.sym} 2140 600 0 1 {name=l_1014 sig_type=std_logic lab=VSS}
N 2120 570 2120 550 {lab=S1}
C {devices/lab_pin.sym} 2120 550 0 1 {name=l_1015 sig_type=std_logic lab=S1}
N 2120 630 2120 650 {lab=VSS}
C {devices/lab_pin.sym} 2120 650 0 1 {name=l_1016 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 800 0 0 {name=MIBP l=20u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2080 800 2060 800 {lab=POR}
C {devices/lab_pin.sym} 2060 800 0 0 {name=l_1017 sig_type=std_logic lab=POR}
N 2120 800 2140 800 {lab=VDD}
C {devices/lab_pin.sym} 2140 800 0 1 {name=l_1018 sig_type=std_logic lab=VDD}
N 2120 770 2120 750 {lab=VDD}
C {devices/lab_pin.sym} 2120 750 0 1 {name=l_1019 sig_type=std_logic lab=VDD}
N 2120 830 2120 850 {lab=S1B}
C {devices/lab_pin.sym} 2120 850 0 1 {name=l_1020 sig_type=std_logic lab=S1B}
T {S1B = SET inverted: one slow edge after SET} 2210 780 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1000 0 0 {name=MIBN l=20u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2080 1000 2060 1000 {lab=POR}
C {devices/lab_pin.sym} 2060 1000 0 0 {name=l_1021 sig_type=std_logic lab=POR}
N 2120 1000 2140 1000 {lab=VSS}
C {devices/lab_pin.sym} 2140 1000 0 1 {name=l_1022 sig_type=std_logic lab=VSS}
N 2120 970 2120 950 {lab=S1B}
C {devices/lab_pin.sym} 2120 950 0 1 {name=l_1023 sig_type=std_logic lab=S1B}
N 2120 1030 2120 1050 {lab=VSS}
C {devices/lab_pin.sym} 2120 1050 0 1 {name=l_1024 sig_type=std_logic lab=VSS}
N 690 60 710 60 {lab=LSB1}
C {devices/lab_pin.sym} 710 60 0 1 {name=l_1025 sig_type=std_logic lab=LSB1}
N 690 360 710 360 {lab=LSB1}
C {devices/lab_pin.sym} 710 360 0 1 {name=l_1026 sig_type=std_logic lab=LSB1}
T {LSB1 joins both boost followers: VG1P and VG1N settle to one level, not to the followers' VGS mismatch (design review, R34)} 500 530 0 0 0.22 0.22 {layer=4}
