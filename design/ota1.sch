v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota1: fully differential folded cascode, PMOS difference-pair CMFB acting on a tail share (design review, R13)} 0 -260 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MT l=8u w=52u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N -20 0 -40 0 {lab=VBP}
C {devices/lab_pin.sym} -40 0 0 0 {name=l_3 sig_type=std_logic lab=VBP}
N 20 0 40 0 {lab=VDD}
C {devices/lab_pin.sym} 40 0 0 1 {name=l_5 sig_type=std_logic lab=VDD}
N 20 -30 20 -50 {lab=VDD}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l_7 sig_type=std_logic lab=VDD}
N 20 30 20 50 {lab=tail}
C {devices/lab_pin.sym} 20 50 0 1 {name=l_9 sig_type=std_logic lab=tail}
T {fixed tail 5.9 uA from the VBP reference (4 fingers), 0.45 uA of it for MNS; noise is common mode} 110 -20 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -250 0 0 {name=MTC l=4u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -20 -250 -40 -250 {lab=VCMFB}
C {devices/lab_pin.sym} -40 -250 0 0 {name=l_13 sig_type=std_logic lab=VCMFB}
N 20 -250 40 -250 {lab=VDD}
C {devices/lab_pin.sym} 40 -250 0 1 {name=l_15 sig_type=std_logic lab=VDD}
N 20 -280 20 -300 {lab=VDD}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l_17 sig_type=std_logic lab=VDD}
N 20 -220 20 -200 {lab=tail}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l_19 sig_type=std_logic lab=tail}
T {CMFB tail share 0.71 uA at balance (range 0 to about 1.4 uA): 3.5x the MDP diode; short, so that VCMFB stays a fast node} 110 -270 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MP1 l=3u w=800u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
N -20 200 -40 200 {lab=INP}
C {devices/lab_pin.sym} -40 200 0 0 {name=l_23 sig_type=std_logic lab=INP}
N 20 200 40 200 {lab=tail}
C {devices/lab_pin.sym} 40 200 0 1 {name=l_25 sig_type=std_logic lab=tail}
N 20 170 20 150 {lab=tail}
C {devices/lab_pin.sym} 20 150 0 1 {name=l_27 sig_type=std_logic lab=tail}
N 20 230 20 250 {lab=fn}
C {devices/lab_pin.sym} 20 250 0 1 {name=l_29 sig_type=std_logic lab=fn}
T {pair, thick oxide: no gate current into VG1; 2400 um2 for flicker, weak inversion gm/Id ~23 at 3 uA} 110 180 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MP2 l=3u w=800u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
N -20 400 -40 400 {lab=INN}
C {devices/lab_pin.sym} -40 400 0 0 {name=l_33 sig_type=std_logic lab=INN}
N 20 400 40 400 {lab=tail}
C {devices/lab_pin.sym} 40 400 0 1 {name=l_35 sig_type=std_logic lab=tail}
N 20 370 20 350 {lab=tail}
C {devices/lab_pin.sym} 20 350 0 1 {name=l_37 sig_type=std_logic lab=tail}
N 20 430 20 450 {lab=fp}
C {devices/lab_pin.sym} 20 450 0 1 {name=l_39 sig_type=std_logic lab=fp}
T {pair device B, separate instance (own mismatch draw); well on tail (no body effect, headroom)} 110 380 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MSN l=40u w=56u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
N -20 600 -40 600 {lab=VBN}
C {devices/lab_pin.sym} -40 600 0 0 {name=l_43 sig_type=std_logic lab=VBN}
N 20 600 40 600 {lab=VSS}
C {devices/lab_pin.sym} 40 600 0 1 {name=l_45 sig_type=std_logic lab=VSS}
N 20 570 20 550 {lab=fn}
C {devices/lab_pin.sym} 20 550 0 1 {name=l_47 sig_type=std_logic lab=fn}
N 20 630 20 650 {lab=VSS}
C {devices/lab_pin.sym} 20 650 0 1 {name=l_49 sig_type=std_logic lab=VSS}
T {sink 3.5 uA: 14 fingers of the 4u/40u VBN reference unit; strong inversion (VDS(sat) 0.16 V), low gm, 2240 um2 for flicker} 110 580 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MSP l=40u w=56u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
N -20 800 -40 800 {lab=VBN}
C {devices/lab_pin.sym} -40 800 0 0 {name=l_53 sig_type=std_logic lab=VBN}
N 20 800 40 800 {lab=VSS}
C {devices/lab_pin.sym} 40 800 0 1 {name=l_55 sig_type=std_logic lab=VSS}
N 20 770 20 750 {lab=fp}
C {devices/lab_pin.sym} 20 750 0 1 {name=l_57 sig_type=std_logic lab=fp}
N 20 830 20 850 {lab=VSS}
C {devices/lab_pin.sym} 20 850 0 1 {name=l_59 sig_type=std_logic lab=VSS}
T {sink B, separate instance} 110 780 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 600 0 0 {name=MNCN l=10u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 680 600 660 600 {lab=VBNC}
C {devices/lab_pin.sym} 660 600 0 0 {name=l_63 sig_type=std_logic lab=VBNC}
N 720 600 740 600 {lab=VSS}
C {devices/lab_pin.sym} 740 600 0 1 {name=l_65 sig_type=std_logic lab=VSS}
N 720 570 720 550 {lab=OUTN}
C {devices/lab_pin.sym} 720 550 0 1 {name=l_67 sig_type=std_logic lab=OUTN}
N 720 630 720 650 {lab=fn}
C {devices/lab_pin.sym} 720 650 0 1 {name=l_69 sig_type=std_logic lab=fn}
T {NMOS cascode 0.37 uA, thick oxide L 10u, weak inversion: gm/gds about 300 at 0.2 V VDS (lv gives 50)} 810 580 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 800 0 0 {name=MNCP l=10u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 680 800 660 800 {lab=VBNC}
C {devices/lab_pin.sym} 660 800 0 0 {name=l_73 sig_type=std_logic lab=VBNC}
N 720 800 740 800 {lab=VSS}
C {devices/lab_pin.sym} 740 800 0 1 {name=l_75 sig_type=std_logic lab=VSS}
N 720 770 720 750 {lab=OUTP}
C {devices/lab_pin.sym} 720 750 0 1 {name=l_77 sig_type=std_logic lab=OUTP}
N 720 830 720 850 {lab=fp}
C {devices/lab_pin.sym} 720 850 0 1 {name=l_79 sig_type=std_logic lab=fp}
T {NMOS cascode B} 810 780 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 200 0 0 {name=MPCN l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 680 200 660 200 {lab=VBPC}
C {devices/lab_pin.sym} 660 200 0 0 {name=l_83 sig_type=std_logic lab=VBPC}
N 720 200 740 200 {lab=VDD}
C {devices/lab_pin.sym} 740 200 0 1 {name=l_85 sig_type=std_logic lab=VDD}
N 720 170 720 150 {lab=topn}
C {devices/lab_pin.sym} 720 150 0 1 {name=l_87 sig_type=std_logic lab=topn}
N 720 230 720 250 {lab=OUTN}
C {devices/lab_pin.sym} 720 250 0 1 {name=l_89 sig_type=std_logic lab=OUTN}
T {PMOS cascode 0.37 uA, weak inversion} 810 180 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 400 0 0 {name=MPCP l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 680 400 660 400 {lab=VBPC}
C {devices/lab_pin.sym} 660 400 0 0 {name=l_93 sig_type=std_logic lab=VBPC}
N 720 400 740 400 {lab=VDD}
C {devices/lab_pin.sym} 740 400 0 1 {name=l_95 sig_type=std_logic lab=VDD}
N 720 370 720 350 {lab=topp}
C {devices/lab_pin.sym} 720 350 0 1 {name=l_97 sig_type=std_logic lab=topp}
N 720 430 720 450 {lab=OUTP}
C {devices/lab_pin.sym} 720 450 0 1 {name=l_99 sig_type=std_logic lab=OUTP}
T {PMOS cascode B} 810 380 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MTN l=40u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 680 0 660 0 {lab=VBT}
C {devices/lab_pin.sym} 660 0 0 0 {name=l_103 sig_type=std_logic lab=VBT}
N 720 0 740 0 {lab=VDD}
C {devices/lab_pin.sym} 740 0 0 1 {name=l_105 sig_type=std_logic lab=VDD}
N 720 -30 720 -50 {lab=VDD}
C {devices/lab_pin.sym} 720 -50 0 1 {name=l_107 sig_type=std_logic lab=VDD}
N 720 30 720 50 {lab=topn}
C {devices/lab_pin.sym} 720 50 0 1 {name=l_109 sig_type=std_logic lab=topn}
T {folded source 0.37 uA = 5x VBT diode; L 40u strong inversion: low gm and flicker} 810 -20 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MTP l=40u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1380 0 1360 0 {lab=VBT}
C {devices/lab_pin.sym} 1360 0 0 0 {name=l_113 sig_type=std_logic lab=VBT}
N 1420 0 1440 0 {lab=VDD}
C {devices/lab_pin.sym} 1440 0 0 1 {name=l_115 sig_type=std_logic lab=VDD}
N 1420 -30 1420 -50 {lab=VDD}
C {devices/lab_pin.sym} 1420 -50 0 1 {name=l_117 sig_type=std_logic lab=VDD}
N 1420 30 1420 50 {lab=topp}
C {devices/lab_pin.sym} 1420 50 0 1 {name=l_119 sig_type=std_logic lab=topp}
T {folded source B} 1510 -20 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -250 0 0 {name=MBTD l=40u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1380 -250 1360 -250 {lab=VBT}
C {devices/lab_pin.sym} 1360 -250 0 0 {name=l_123 sig_type=std_logic lab=VBT}
N 1420 -250 1440 -250 {lab=VDD}
C {devices/lab_pin.sym} 1440 -250 0 1 {name=l_125 sig_type=std_logic lab=VDD}
N 1420 -280 1420 -300 {lab=VDD}
C {devices/lab_pin.sym} 1420 -300 0 1 {name=l_127 sig_type=std_logic lab=VDD}
N 1420 -220 1420 -200 {lab=VBT}
C {devices/lab_pin.sym} 1420 -200 0 1 {name=l_129 sig_type=std_logic lab=VBT}
T {VBT diode, 1/5 of a folded source at 90 nA} 1510 -270 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -250 0 0 {name=MBTN l=40u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2080 -250 2060 -250 {lab=VBN}
C {devices/lab_pin.sym} 2060 -250 0 0 {name=l_133 sig_type=std_logic lab=VBN}
N 2120 -250 2140 -250 {lab=VSS}
C {devices/lab_pin.sym} 2140 -250 0 1 {name=l_135 sig_type=std_logic lab=VSS}
N 2120 -280 2120 -300 {lab=VBT}
C {devices/lab_pin.sym} 2120 -300 0 1 {name=l_137 sig_type=std_logic lab=VBT}
N 2120 -220 2120 -200 {lab=VSS}
C {devices/lab_pin.sym} 2120 -200 0 1 {name=l_139 sig_type=std_logic lab=VSS}
T {90 nA = 0.4x VBN ref} 2210 -270 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=MBNP l=8u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1380 200 1360 200 {lab=VBP}
C {devices/lab_pin.sym} 1360 200 0 0 {name=l_143 sig_type=std_logic lab=VBP}
N 1420 200 1440 200 {lab=VDD}
C {devices/lab_pin.sym} 1440 200 0 1 {name=l_145 sig_type=std_logic lab=VDD}
N 1420 170 1420 150 {lab=VDD}
C {devices/lab_pin.sym} 1420 150 0 1 {name=l_147 sig_type=std_logic lab=VDD}
N 1420 230 1420 250 {lab=VBNC}
C {devices/lab_pin.sym} 1420 250 0 1 {name=l_149 sig_type=std_logic lab=VBNC}
T {100 nA = 0.4x VBP ref into the VBNC diode} 1510 180 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1400 0 0 {name=MBNH l=10u w=5.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2080 1400 2060 1400 {lab=VBNC}
C {devices/lab_pin.sym} 2060 1400 0 0 {name=l_153 sig_type=std_logic lab=VBNC}
N 2120 1400 2140 1400 {lab=VSS}
C {devices/lab_pin.sym} 2140 1400 0 1 {name=l_155 sig_type=std_logic lab=VSS}
N 2120 1370 2120 1350 {lab=VBNC}
C {devices/lab_pin.sym} 2120 1350 0 1 {name=l_157 sig_type=std_logic lab=VBNC}
N 2120 1430 2120 1450 {lab=nb1}
C {devices/lab_pin.sym} 2120 1450 0 1 {name=l_159 sig_type=std_logic lab=nb1}
T {VBNC diode: copy of the cascode at its current density (same VGS and body effect)} 2210 1380 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 0 0 {name=MBND l=40u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1380 400 1360 400 {lab=nb1}
C {devices/lab_pin.sym} 1360 400 0 0 {name=l_163 sig_type=std_logic lab=nb1}
N 1420 400 1440 400 {lab=VSS}
C {devices/lab_pin.sym} 1440 400 0 1 {name=l_165 sig_type=std_logic lab=VSS}
N 1420 370 1420 350 {lab=nb1}
C {devices/lab_pin.sym} 1420 350 0 1 {name=l_167 sig_type=std_logic lab=nb1}
N 1420 430 1420 450 {lab=VSS}
C {devices/lab_pin.sym} 1420 450 0 1 {name=l_169 sig_type=std_logic lab=VSS}
T {diode at half the sink unit's width, MBNE beside it: fp 0.19 to 0.23 V at every corner, within 0.02 to 0.09 V of the sinks' VDS(sat) (design review, R30)} 1510 380 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1600 0 0 {name=MBNE l=200u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2080 1600 2060 1600 {lab=VBNC}
C {devices/lab_pin.sym} 2060 1600 0 0 {name=l_mbne1 sig_type=std_logic lab=VBNC}
N 2120 1600 2140 1600 {lab=VSS}
C {devices/lab_pin.sym} 2140 1600 0 1 {name=l_mbne2 sig_type=std_logic lab=VSS}
N 2120 1570 2120 1550 {lab=nb1}
C {devices/lab_pin.sym} 2120 1550 0 1 {name=l_mbne3 sig_type=std_logic lab=nb1}
N 2120 1630 2120 1650 {lab=VSS}
C {devices/lab_pin.sym} 2120 1650 0 1 {name=l_mbne4 sig_type=std_logic lab=VSS}
T {triode path beside MBND, a self-cascode with MBNH: rises with temperature as the diode falls} 2210 1580 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 600 0 0 {name=MBPD l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1380 600 1360 600 {lab=VBPC}
C {devices/lab_pin.sym} 1360 600 0 0 {name=l_173 sig_type=std_logic lab=VBPC}
N 1420 600 1440 600 {lab=VDD}
C {devices/lab_pin.sym} 1440 600 0 1 {name=l_175 sig_type=std_logic lab=VDD}
N 1420 570 1420 550 {lab=VDD}
C {devices/lab_pin.sym} 1420 550 0 1 {name=l_177 sig_type=std_logic lab=VDD}
N 1420 630 1420 650 {lab=VBPC}
C {devices/lab_pin.sym} 1420 650 0 1 {name=l_179 sig_type=std_logic lab=VBPC}
T {VBPC diode at 100 nA: folded sources keep about 0.35 V VSD} 1510 580 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 800 0 0 {name=MBPN l=40u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1380 800 1360 800 {lab=VBN}
C {devices/lab_pin.sym} 1360 800 0 0 {name=l_183 sig_type=std_logic lab=VBN}
N 1420 800 1440 800 {lab=VSS}
C {devices/lab_pin.sym} 1440 800 0 1 {name=l_185 sig_type=std_logic lab=VSS}
N 1420 770 1420 750 {lab=VBPC}
C {devices/lab_pin.sym} 1420 750 0 1 {name=l_187 sig_type=std_logic lab=VBPC}
N 1420 830 1420 850 {lab=VSS}
C {devices/lab_pin.sym} 1420 850 0 1 {name=l_189 sig_type=std_logic lab=VSS}
T {90 nA = 0.4x VBN ref} 1510 780 0 0 0.22 0.22 {layer=4}
C {devices/iopin.sym} -400 0 0 0 {name=p_VDD lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p_VSS lab=VSS}
C {devices/ipin.sym} -400 80 0 0 {name=p_INP lab=INP}
C {devices/ipin.sym} -400 120 0 0 {name=p_INN lab=INN}
C {devices/opin.sym} -400 160 0 0 {name=p_OUTP lab=OUTP}
C {devices/opin.sym} -400 200 0 0 {name=p_OUTN lab=OUTN}
C {devices/ipin.sym} -400 240 0 0 {name=p_VCM lab=VCM}
C {devices/ipin.sym} -400 280 0 0 {name=p_VBP lab=VBP}
C {devices/ipin.sym} -400 320 0 0 {name=p_VBN lab=VBN}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1000 0 0 {name=MCT1 l=8u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2080 1000 2060 1000 {lab=VBP}
C {devices/lab_pin.sym} 2060 1000 0 0 {name=l_e1 sig_type=std_logic lab=VBP}
N 2120 1000 2140 1000 {lab=VDD}
C {devices/lab_pin.sym} 2140 1000 0 1 {name=l_e2 sig_type=std_logic lab=VDD}
N 2120 970 2120 950 {lab=VDD}
C {devices/lab_pin.sym} 2120 950 0 1 {name=l_e3 sig_type=std_logic lab=VDD}
N 2120 1030 2120 1050 {lab=cs1}
C {devices/lab_pin.sym} 2120 1050 0 1 {name=l_e4 sig_type=std_logic lab=cs1}
T {CMFB tail 0.2 uA from VBP, as the main tail MT, so that the balanced share tracks MT (an NMOS tail from VBW had no headroom at 0.4 VDD, 0 C: R13)} 2210 980 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1200 0 0 {name=MCT2 l=8u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2080 1200 2060 1200 {lab=VBP}
C {devices/lab_pin.sym} 2060 1200 0 0 {name=l_e5 sig_type=std_logic lab=VBP}
N 2120 1200 2140 1200 {lab=VDD}
C {devices/lab_pin.sym} 2140 1200 0 1 {name=l_e6 sig_type=std_logic lab=VDD}
N 2120 1170 2120 1150 {lab=VDD}
C {devices/lab_pin.sym} 2120 1150 0 1 {name=l_e7 sig_type=std_logic lab=VDD}
N 2120 1230 2120 1250 {lab=cs2}
C {devices/lab_pin.sym} 2120 1250 0 1 {name=l_e8 sig_type=std_logic lab=cs2}
T {CMFB tail B} 2210 1180 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 200 0 0 {name=MD1 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2080 200 2060 200 {lab=OUTP}
C {devices/lab_pin.sym} 2060 200 0 0 {name=l_e9 sig_type=std_logic lab=OUTP}
N 2120 200 2140 200 {lab=cs1}
C {devices/lab_pin.sym} 2140 200 0 1 {name=l_e10 sig_type=std_logic lab=cs1}
N 2120 170 2120 150 {lab=cs1}
C {devices/lab_pin.sym} 2120 150 0 1 {name=l_e11 sig_type=std_logic lab=cs1}
N 2120 230 2120 250 {lab=cma}
C {devices/lab_pin.sym} 2120 250 0 1 {name=l_e12 sig_type=std_logic lab=cma}
T {CMFB pair, PMOS W/L 1/4 (moderate inversion: lower gm, the CM loop crosses near 450 kHz; 2/2 gave 680 kHz and 43 deg), well on its source: the tail keeps 0.18 V at 1.08 V, 0 C; gates on the outputs, never via PR nodes} 2210 180 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 400 0 0 {name=MD2 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2080 400 2060 400 {lab=VCM}
C {devices/lab_pin.sym} 2060 400 0 0 {name=l_e13 sig_type=std_logic lab=VCM}
N 2120 400 2140 400 {lab=cs1}
C {devices/lab_pin.sym} 2140 400 0 1 {name=l_e14 sig_type=std_logic lab=cs1}
N 2120 370 2120 350 {lab=cs1}
C {devices/lab_pin.sym} 2120 350 0 1 {name=l_e15 sig_type=std_logic lab=cs1}
N 2120 430 2120 450 {lab=cmb}
C {devices/lab_pin.sym} 2120 450 0 1 {name=l_e16 sig_type=std_logic lab=cmb}
T {CMFB reference side} 2210 380 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 600 0 0 {name=MD3 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2080 600 2060 600 {lab=OUTN}
C {devices/lab_pin.sym} 2060 600 0 0 {name=l_e17 sig_type=std_logic lab=OUTN}
N 2120 600 2140 600 {lab=cs2}
C {devices/lab_pin.sym} 2140 600 0 1 {name=l_e18 sig_type=std_logic lab=cs2}
N 2120 570 2120 550 {lab=cs2}
C {devices/lab_pin.sym} 2120 550 0 1 {name=l_e19 sig_type=std_logic lab=cs2}
N 2120 630 2120 650 {lab=cma}
C {devices/lab_pin.sym} 2120 650 0 1 {name=l_e20 sig_type=std_logic lab=cma}
T {CMFB pair: OUTN} 2210 580 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 800 0 0 {name=MD4 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2080 800 2060 800 {lab=VCM}
C {devices/lab_pin.sym} 2060 800 0 0 {name=l_e21 sig_type=std_logic lab=VCM}
N 2120 800 2140 800 {lab=cs2}
C {devices/lab_pin.sym} 2140 800 0 1 {name=l_e22 sig_type=std_logic lab=cs2}
N 2120 770 2120 750 {lab=cs2}
C {devices/lab_pin.sym} 2120 750 0 1 {name=l_e23 sig_type=std_logic lab=cs2}
N 2120 830 2120 850 {lab=cmb}
C {devices/lab_pin.sym} 2120 850 0 1 {name=l_e24 sig_type=std_logic lab=cmb}
T {CMFB reference side} 2210 780 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=MDA l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2780 0 2760 0 {lab=cma}
C {devices/lab_pin.sym} 2760 0 0 0 {name=l_e25 sig_type=std_logic lab=cma}
N 2820 0 2840 0 {lab=VSS}
C {devices/lab_pin.sym} 2840 0 0 1 {name=l_e26 sig_type=std_logic lab=VSS}
N 2820 -30 2820 -50 {lab=cma}
C {devices/lab_pin.sym} 2820 -50 0 1 {name=l_e27 sig_type=std_logic lab=cma}
N 2820 30 2820 50 {lab=VSS}
C {devices/lab_pin.sym} 2820 50 0 1 {name=l_e28 sig_type=std_logic lab=VSS}
T {sensed-side diode 0.2 uA at balance: output CM up -> less current here} 2910 -20 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 200 0 0 {name=MDB l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2780 200 2760 200 {lab=cmh}
C {devices/lab_pin.sym} 2760 200 0 0 {name=l_e29 sig_type=std_logic lab=cmh}
N 2820 200 2840 200 {lab=VSS}
C {devices/lab_pin.sym} 2840 200 0 1 {name=l_e30 sig_type=std_logic lab=VSS}
N 2820 170 2820 150 {lab=cmb}
C {devices/lab_pin.sym} 2820 150 0 1 {name=l_e31 sig_type=std_logic lab=cmb}
N 2820 230 2820 250 {lab=VSS}
C {devices/lab_pin.sym} 2820 250 0 1 {name=l_e32 sig_type=std_logic lab=VSS}
T {reference-side load: a diode above 8 kHz (gate on cmb through CCH), at DC a mirror of MDA, so cmb carries the sense error with high gain (design review, R13)} 2910 180 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 400 0 0 {name=MDM l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2780 400 2760 400 {lab=cma}
C {devices/lab_pin.sym} 2760 400 0 0 {name=l_e33 sig_type=std_logic lab=cma}
N 2820 400 2840 400 {lab=VSS}
C {devices/lab_pin.sym} 2840 400 0 1 {name=l_e34 sig_type=std_logic lab=VSS}
N 2820 370 2820 350 {lab=VCMFB}
C {devices/lab_pin.sym} 2820 350 0 1 {name=l_e35 sig_type=std_logic lab=VCMFB}
N 2820 430 2820 450 {lab=VSS}
C {devices/lab_pin.sym} 2820 450 0 1 {name=l_e36 sig_type=std_logic lab=VSS}
T {mirror of MDA, ratio 1, into the MDP diode} 2910 380 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 600 0 0 {name=MDP l=4u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2780 600 2760 600 {lab=VCMFB}
C {devices/lab_pin.sym} 2760 600 0 0 {name=l_e37 sig_type=std_logic lab=VCMFB}
N 2820 600 2840 600 {lab=VDD}
C {devices/lab_pin.sym} 2840 600 0 1 {name=l_e38 sig_type=std_logic lab=VDD}
N 2820 570 2820 550 {lab=VDD}
C {devices/lab_pin.sym} 2820 550 0 1 {name=l_e39 sig_type=std_logic lab=VDD}
N 2820 630 2820 650 {lab=VCMFB}
C {devices/lab_pin.sym} 2820 650 0 1 {name=l_e40 sig_type=std_logic lab=VCMFB}
T {VCMFB diode 0.2 uA: output CM up -> less current -> MTC share down -> CM down} 2910 580 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 3400 0 0 0 {name=CFF1 model=cap_cmim w=11.6u l=11.6u m=1 spiceprefix=X}
N 3400 -30 3400 -50 {lab=VCMFB}
C {devices/lab_pin.sym} 3400 -50 0 1 {name=l_e1 sig_type=std_logic lab=VCMFB}
N 3400 30 3400 50 {lab=OUTP}
C {devices/lab_pin.sym} 3400 50 0 1 {name=l_e2 sig_type=std_logic lab=OUTP}
T {CM-loop lead, 200 fF: a zero near gm(MD)/(2 pi 2 Cff): on the extracted stage 1 pm1_cm 60 deg at tt with the cma-VCMFB coupling kept apart (100 fF gave 55; loop bench); DM cancels at VCMFB} 3440 -20 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 3400 200 0 0 {name=CFF2 model=cap_cmim w=11.6u l=11.6u m=1 spiceprefix=X}
N 3400 170 3400 150 {lab=VCMFB}
C {devices/lab_pin.sym} 3400 150 0 1 {name=l_e3 sig_type=std_logic lab=VCMFB}
N 3400 230 3400 250 {lab=OUTN}
C {devices/lab_pin.sym} 3400 250 0 1 {name=l_e4 sig_type=std_logic lab=OUTN}
T {as CFF1} 3440 180 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/rhigh.sym} 3400 600 0 0 {name=RCH w=0.5e-6 l=41.6e-6 model=rhigh body=VSS spiceprefix=X b=39 m=1}
N 3400 570 3400 550 {lab=cma}
C {devices/lab_pin.sym} 3400 550 0 1 {name=l_g1 sig_type=std_logic lab=cma}
N 3400 630 3400 650 {lab=cmh}
C {devices/lab_pin.sym} 3400 650 0 1 {name=l_g2 sig_type=std_logic lab=cmh}
T {5 MOhm with CCH: MDB's gate returns to cma in 20 us; 10 MOhm put 160 fF on cma and cost 4 deg of CM margin} 3440 580 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 3400 800 0 0 {name=CCH model=cap_cmim w=25.8u l=25.8u m=4 spiceprefix=X}
N 3400 770 3400 750 {lab=cmh}
C {devices/lab_pin.sym} 3400 750 0 1 {name=l_g3 sig_type=std_logic lab=cmh}
N 3400 830 3400 850 {lab=cmb}
C {devices/lab_pin.sym} 3400 850 0 1 {name=l_g4 sig_type=std_logic lab=cmb}
T {4 pF, cmh on the top plate} 3440 780 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 1000 0 0 {name=MNS l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3380 1000 3360 1000 {lab=cmi}
C {devices/lab_pin.sym} 3360 1000 0 0 {name=l_g5 sig_type=std_logic lab=cmi}
N 3420 1000 3440 1000 {lab=VSS}
C {devices/lab_pin.sym} 3440 1000 0 1 {name=l_g6 sig_type=std_logic lab=VSS}
N 3420 970 3420 950 {lab=tail}
C {devices/lab_pin.sym} 3420 950 0 1 {name=l_g7 sig_type=std_logic lab=tail}
N 3420 1030 3420 1050 {lab=VSS}
C {devices/lab_pin.sym} 3420 1050 0 1 {name=l_g8 sig_type=std_logic lab=VSS}
T {slow CM path: takes 0.45 uA from the tail at balance, 2x MDA so cmb sits near cma; output CM up -> cmb up -> less pair current} 3510 980 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/rhigh.sym} 3400 1200 0 0 {name=RCI w=0.5e-6 l=41.6e-6 model=rhigh body=VSS spiceprefix=X b=39 m=1}
N 3400 1170 3400 1150 {lab=cmb}
C {devices/lab_pin.sym} 3400 1150 0 1 {name=l_g9 sig_type=std_logic lab=cmb}
N 3400 1230 3400 1250 {lab=cmi}
C {devices/lab_pin.sym} 3400 1250 0 1 {name=l_g10 sig_type=std_logic lab=cmi}
T {5 MOhm with CCI: a 16 kHz low-pass, so MNS adds little to the CM loop near its crossing} 3440 1180 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 3400 1400 0 0 {name=CCI model=cap_cmim w=25.8u l=25.8u m=2 spiceprefix=X}
N 3400 1370 3400 1350 {lab=cmi}
C {devices/lab_pin.sym} 3400 1350 0 1 {name=l_g11 sig_type=std_logic lab=cmi}
N 3400 1430 3400 1450 {lab=VSS}
C {devices/lab_pin.sym} 3400 1450 0 1 {name=l_g12 sig_type=std_logic lab=VSS}
T {2 pF} 3440 1380 0 0 0.22 0.22 {layer=4}
