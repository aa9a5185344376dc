v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pilnoa4: four channels on one bias core and one decoder; each channel has its own bias leg and VHOLD (R28)} -400 -1400 0 0 0.4 0.4 {}
C {devices/iopin.sym} -800 -1170 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -800 -1140 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -800 -1110 0 0 {name=p3 lab=INP0}
C {devices/ipin.sym} -800 -1080 0 0 {name=p4 lab=INN0}
C {devices/opin.sym} -800 -1050 0 0 {name=p5 lab=OUTP0}
C {devices/opin.sym} -800 -1020 0 0 {name=p6 lab=OUTN0}
C {devices/ipin.sym} -800 -990 0 0 {name=p7 lab=INP1}
C {devices/ipin.sym} -800 -960 0 0 {name=p8 lab=INN1}
C {devices/opin.sym} -800 -930 0 0 {name=p9 lab=OUTP1}
C {devices/opin.sym} -800 -900 0 0 {name=p10 lab=OUTN1}
C {devices/ipin.sym} -800 -870 0 0 {name=p11 lab=INP2}
C {devices/ipin.sym} -800 -840 0 0 {name=p12 lab=INN2}
C {devices/opin.sym} -800 -810 0 0 {name=p13 lab=OUTP2}
C {devices/opin.sym} -800 -780 0 0 {name=p14 lab=OUTN2}
C {devices/ipin.sym} -800 -750 0 0 {name=p15 lab=INP3}
C {devices/ipin.sym} -800 -720 0 0 {name=p16 lab=INN3}
C {devices/opin.sym} -800 -690 0 0 {name=p17 lab=OUTP3}
C {devices/opin.sym} -800 -660 0 0 {name=p18 lab=OUTN3}
C {devices/ipin.sym} -800 -630 0 0 {name=p19 lab=IREF}
C {devices/ipin.sym} -800 -600 0 0 {name=p20 lab=G1}
C {devices/ipin.sym} -800 -570 0 0 {name=p21 lab=G0}
C {devices/ipin.sym} -800 -540 0 0 {name=p22 lab=VTUNE}
C {devices/ipin.sym} -800 -510 0 0 {name=p23 lab=SETTLE}
C {bias_core.sym} 0 -300 0 0 {name=xcore}
C {devices/lab_pin.sym} -140 -440 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -140 -400 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -140 -360 0 1 {name=l3 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} -140 -320 0 1 {name=l4 sig_type=std_logic lab=SETTLE}
C {devices/lab_pin.sym} 140 -440 0 0 {name=l5 sig_type=std_logic lab=SET}
C {devices/lab_pin.sym} 140 -400 0 0 {name=l6 sig_type=std_logic lab=SETB}
C {devices/lab_pin.sym} 140 -360 0 0 {name=l7 sig_type=std_logic lab=VCM1}
C {devices/lab_pin.sym} 140 -320 0 0 {name=l8 sig_type=std_logic lab=VCM2}
C {devices/lab_pin.sym} 140 -280 0 0 {name=l9 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 140 -240 0 0 {name=l10 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 140 -200 0 0 {name=l11 sig_type=std_logic lab=NC}
C {gain_decoder.sym} 0 300 0 0 {name=xdec}
C {devices/lab_pin.sym} -80 220 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -80 260 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -80 300 0 1 {name=l14 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} -80 340 0 1 {name=l15 sig_type=std_logic lab=G0}
C {devices/lab_pin.sym} 80 220 0 0 {name=l16 sig_type=std_logic lab=EN1}
C {devices/lab_pin.sym} 80 250 0 0 {name=l17 sig_type=std_logic lab=EN1B}
C {devices/lab_pin.sym} 80 280 0 0 {name=l18 sig_type=std_logic lab=EN2}
C {devices/lab_pin.sym} 80 310 0 0 {name=l19 sig_type=std_logic lab=EN2B}
C {devices/lab_pin.sym} 80 340 0 0 {name=l20 sig_type=std_logic lab=EN3}
C {devices/lab_pin.sym} 80 370 0 0 {name=l21 sig_type=std_logic lab=EN3B}
C {bias_leg.sym} 800 600 0 0 {name=xleg0}
C {devices/lab_pin.sym} 660 440 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 660 480 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 660 520 0 1 {name=l24 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 660 560 0 1 {name=l25 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 660 600 0 1 {name=l26 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 660 640 0 1 {name=l27 sig_type=std_logic lab=NC}
C {devices/lab_pin.sym} 660 680 0 1 {name=l28 sig_type=std_logic lab=SET}
C {devices/lab_pin.sym} 660 720 0 1 {name=l29 sig_type=std_logic lab=SETB}
C {devices/lab_pin.sym} 940 440 0 0 {name=l30 sig_type=std_logic lab=VHOLD0}
C {devices/lab_pin.sym} 940 480 0 0 {name=l31 sig_type=std_logic lab=IBP1_0}
C {devices/lab_pin.sym} 940 520 0 0 {name=l32 sig_type=std_logic lab=IBN1_0}
C {devices/lab_pin.sym} 940 560 0 0 {name=l33 sig_type=std_logic lab=IBP2_0}
C {devices/lab_pin.sym} 940 600 0 0 {name=l34 sig_type=std_logic lab=IBN2_0}
C {stage1.sym} 800 -900 0 0 {name=xstage1_0}
C {devices/lab_pin.sym} 710 -880 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 710 -860 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 710 -840 0 1 {name=l37 sig_type=std_logic lab=INP0}
C {devices/lab_pin.sym} 710 -820 0 1 {name=l38 sig_type=std_logic lab=INN0}
C {devices/lab_pin.sym} 890 -880 0 0 {name=l39 sig_type=std_logic lab=X1P0}
C {devices/lab_pin.sym} 890 -860 0 0 {name=l40 sig_type=std_logic lab=X1N0}
C {devices/lab_pin.sym} 710 -800 0 1 {name=l41 sig_type=std_logic lab=VCM1}
C {devices/lab_pin.sym} 710 -780 0 1 {name=l42 sig_type=std_logic lab=SET}
C {devices/lab_pin.sym} 710 -760 0 1 {name=l43 sig_type=std_logic lab=SETB}
C {devices/lab_pin.sym} 710 -740 0 1 {name=l44 sig_type=std_logic lab=IBP1_0}
C {devices/lab_pin.sym} 710 -720 0 1 {name=l45 sig_type=std_logic lab=IBN1_0}
C {stage2.sym} 1200 -200 0 0 {name=xstage2_0}
C {devices/lab_pin.sym} 1120 -380 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 -360 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 -340 0 1 {name=l48 sig_type=std_logic lab=X1P0}
C {devices/lab_pin.sym} 1120 -320 0 1 {name=l49 sig_type=std_logic lab=X1N0}
C {devices/lab_pin.sym} 1120 -300 0 1 {name=l50 sig_type=std_logic lab=OUTP0}
C {devices/lab_pin.sym} 1120 -280 0 1 {name=l51 sig_type=std_logic lab=OUTN0}
C {devices/lab_pin.sym} 1120 -260 0 1 {name=l52 sig_type=std_logic lab=VTUNE}
C {devices/lab_pin.sym} 1120 -240 0 1 {name=l53 sig_type=std_logic lab=VCM2}
C {devices/lab_pin.sym} 1120 -220 0 1 {name=l54 sig_type=std_logic lab=VHOLD0}
C {devices/lab_pin.sym} 1120 -200 0 1 {name=l55 sig_type=std_logic lab=EN1}
C {devices/lab_pin.sym} 1280 -380 0 0 {name=l56 sig_type=std_logic lab=EN1B}
C {devices/lab_pin.sym} 1280 -360 0 0 {name=l57 sig_type=std_logic lab=EN2}
C {devices/lab_pin.sym} 1280 -340 0 0 {name=l58 sig_type=std_logic lab=EN2B}
C {devices/lab_pin.sym} 1280 -320 0 0 {name=l59 sig_type=std_logic lab=EN3}
C {devices/lab_pin.sym} 1280 -300 0 0 {name=l60 sig_type=std_logic lab=EN3B}
C {devices/lab_pin.sym} 1280 -280 0 0 {name=l61 sig_type=std_logic lab=SET}
C {devices/lab_pin.sym} 1280 -260 0 0 {name=l62 sig_type=std_logic lab=SETB}
C {devices/lab_pin.sym} 1280 -240 0 0 {name=l63 sig_type=std_logic lab=IBP2_0}
C {devices/lab_pin.sym} 1280 -220 0 0 {name=l64 sig_type=std_logic lab=IBN2_0}
C {bias_leg.sym} 2200 600 0 0 {name=xleg1}
C {devices/lab_pin.sym} 2060 440 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2060 480 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2060 520 0 1 {name=l67 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 2060 560 0 1 {name=l68 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 2060 600 0 1 {name=l69 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 2060 640 0 1 {name=l70 sig_type=std_logic lab=NC}
C {devices/lab_pin.sym} 2060 680 0 1 {name=l71 sig_type=std_logic lab=SET}
C {devices/lab_pin.sym} 2060 720 0 1 {name=l72 sig_type=std_logic lab=SETB}
C {devices/lab_pin.sym} 2340 440 0 0 {name=l73 sig_type=std_logic lab=VHOLD1}
C {devices/lab_pin.sym} 2340 480 0 0 {name=l74 sig_type=std_logic lab=IBP1_1}
C {devices/lab_pin.sym} 2340 520 0 0 {name=l75 sig_type=std_logic lab=IBN1_1}
C {devices/lab_pin.sym} 2340 560 0 0 {name=l76 sig_type=std_logic lab=IBP2_1}
C {devices/lab_pin.sym} 2340 600 0 0 {name=l77 sig_type=std_logic lab=IBN2_1}
C {stage1.sym} 2200 -900 0 0 {name=xstage1_1}
C {devices/lab_pin.sym} 2110 -880 0 1 {name=l78 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2110 -860 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2110 -840 0 1 {name=l80 sig_type=std_logic lab=INP1}
C {devices/lab_pin.sym} 2110 -820 0 1 {name=l81 sig_type=std_logic lab=INN1}
C {devices/lab_pin.sym} 2290 -880 0 0 {name=l82 sig_type=std_logic lab=X1P1}
C {devices/lab_pin.sym} 2290 -860 0 0 {name=l83 sig_type=std_logic lab=X1N1}
C {devices/lab_pin.sym} 2110 -800 0 1 {name=l84 sig_type=std_logic lab=VCM1}
C {devices/lab_pin.sym} 2110 -780 0 1 {name=l85 sig_type=std_logic lab=SET}
C {devices/lab_pin.sym} 2110 -760 0 1 {name=l86 sig_type=std_logic lab=SETB}
C {devices/lab_pin.sym} 2110 -740 0 1 {name=l87 sig_type=std_logic lab=IBP1_1}
C {devices/lab_pin.sym} 2110 -720 0 1 {name=l88 sig_type=std_logic lab=IBN1_1}
C {stage2.sym} 2600 -200 0 0 {name=xstage2_1}
C {devices/lab_pin.sym} 2520 -380 0 1 {name=l89 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2520 -360 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2520 -340 0 1 {name=l91 sig_type=std_logic lab=X1P1}
C {devices/lab_pin.sym} 2520 -320 0 1 {name=l92 sig_type=std_logic lab=X1N1}
C {devices/lab_pin.sym} 2520 -300 0 1 {name=l93 sig_type=std_logic lab=OUTP1}
C {devices/lab_pin.sym} 2520 -280 0 1 {name=l94 sig_type=std_logic lab=OUTN1}
C {devices/lab_pin.sym} 2520 -260 0 1 {name=l95 sig_type=std_logic lab=VTUNE}
C {devices/lab_pin.sym} 2520 -240 0 1 {name=l96 sig_type=std_logic lab=VCM2}
C {devices/lab_pin.sym} 2520 -220 0 1 {name=l97 sig_type=std_logic lab=VHOLD1}
C {devices/lab_pin.sym} 2520 -200 0 1 {name=l98 sig_type=std_logic lab=EN1}
C {devices/lab_pin.sym} 2680 -380 0 0 {name=l99 sig_type=std_logic lab=EN1B}
C {devices/lab_pin.sym} 2680 -360 0 0 {name=l100 sig_type=std_logic lab=EN2}
C {devices/lab_pin.sym} 2680 -340 0 0 {name=l101 sig_type=std_logic lab=EN2B}
C {devices/lab_pin.sym} 2680 -320 0 0 {name=l102 sig_type=std_logic lab=EN3}
C {devices/lab_pin.sym} 2680 -300 0 0 {name=l103 sig_type=std_logic lab=EN3B}
C {devices/lab_pin.sym} 2680 -280 0 0 {name=l104 sig_type=std_logic lab=SET}
C {devices/lab_pin.sym} 2680 -260 0 0 {name=l105 sig_type=std_logic lab=SETB}
C {devices/lab_pin.sym} 2680 -240 0 0 {name=l106 sig_type=std_logic lab=IBP2_1}
C {devices/lab_pin.sym} 2680 -220 0 0 {name=l107 sig_type=std_logic lab=IBN2_1}
C {bias_leg.sym} 3600 600 0 0 {name=xleg2}
C {devices/lab_pin.sym} 3460 440 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3460 480 0 1 {name=l109 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3460 520 0 1 {name=l110 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 3460 560 0 1 {name=l111 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 3460 600 0 1 {name=l112 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 3460 640 0 1 {name=l113 sig_type=std_logic lab=NC}
C {devices/lab_pin.sym} 3460 680 0 1 {name=l114 sig_type=std_logic lab=SET}
C {devices/lab_pin.sym} 3460 720 0 1 {name=l115 sig_type=std_logic lab=SETB}
C {devices/lab_pin.sym} 3740 440 0 0 {name=l116 sig_type=std_logic lab=VHOLD2}
C {devices/lab_pin.sym} 3740 480 0 0 {name=l117 sig_type=std_logic lab=IBP1_2}
C {devices/lab_pin.sym} 3740 520 0 0 {name=l118 sig_type=std_logic lab=IBN1_2}
C {devices/lab_pin.sym} 3740 560 0 0 {name=l119 sig_type=std_logic lab=IBP2_2}
C {devices/lab_pin.sym} 3740 600 0 0 {name=l120 sig_type=std_logic lab=IBN2_2}
C {stage1.sym} 3600 -900 0 0 {name=xstage1_2}
C {devices/lab_pin.sym} 3510 -880 0 1 {name=l121 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3510 -860 0 1 {name=l122 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3510 -840 0 1 {name=l123 sig_type=std_logic lab=INP2}
C {devices/lab_pin.sym} 3510 -820 0 1 {name=l124 sig_type=std_logic lab=INN2}
C {devices/lab_pin.sym} 3690 -880 0 0 {name=l125 sig_type=std_logic lab=X1P2}
C {devices/lab_pin.sym} 3690 -860 0 0 {name=l126 sig_type=std_logic lab=X1N2}
C {devices/lab_pin.sym} 3510 -800 0 1 {name=l127 sig_type=std_logic lab=VCM1}
C {devices/lab_pin.sym} 3510 -780 0 1 {name=l128 sig_type=std_logic lab=SET}
C {devices/lab_pin.sym} 3510 -760 0 1 {name=l129 sig_type=std_logic lab=SETB}
C {devices/lab_pin.sym} 3510 -740 0 1 {name=l130 sig_type=std_logic lab=IBP1_2}
C {devices/lab_pin.sym} 3510 -720 0 1 {name=l131 sig_type=std_logic lab=IBN1_2}
C {stage2.sym} 4000 -200 0 0 {name=xstage2_2}
C {devices/lab_pin.sym} 3920 -380 0 1 {name=l132 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3920 -360 0 1 {name=l133 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3920 -340 0 1 {name=l134 sig_type=std_logic lab=X1P2}
C {devices/lab_pin.sym} 3920 -320 0 1 {name=l135 sig_type=std_logic lab=X1N2}
C {devices/lab_pin.sym} 3920 -300 0 1 {name=l136 sig_type=std_logic lab=OUTP2}
C {devices/lab_pin.sym} 3920 -280 0 1 {name=l137 sig_type=std_logic lab=OUTN2}
C {devices/lab_pin.sym} 3920 -260 0 1 {name=l138 sig_type=std_logic lab=VTUNE}
C {devices/lab_pin.sym} 3920 -240 0 1 {name=l139 sig_type=std_logic lab=VCM2}
C {devices/lab_pin.sym} 3920 -220 0 1 {name=l140 sig_type=std_logic lab=VHOLD2}
C {devices/lab_pin.sym} 3920 -200 0 1 {name=l141 sig_type=std_logic lab=EN1}
C {devices/lab_pin.sym} 4080 -380 0 0 {name=l142 sig_type=std_logic lab=EN1B}
C {devices/lab_pin.sym} 4080 -360 0 0 {name=l143 sig_type=std_logic lab=EN2}
C {devices/lab_pin.sym} 4080 -340 0 0 {name=l144 sig_type=std_logic lab=EN2B}
C {devices/lab_pin.sym} 4080 -320 0 0 {name=l145 sig_type=std_logic lab=EN3}
C {devices/lab_pin.sym} 4080 -300 0 0 {name=l146 sig_type=std_logic lab=EN3B}
C {devices/lab_pin.sym} 4080 -280 0 0 {name=l147 sig_type=std_logic lab=SET}
C {devices/lab_pin.sym} 4080 -260 0 0 {name=l148 sig_type=std_logic lab=SETB}
C {devices/lab_pin.sym} 4080 -240 0 0 {name=l149 sig_type=std_logic lab=IBP2_2}
C {devices/lab_pin.sym} 4080 -220 0 0 {name=l150 sig_type=std_logic lab=IBN2_2}
C {bias_leg.sym} 5000 600 0 0 {name=xleg3}
C {devices/lab_pin.sym} 4860 440 0 1 {name=l151 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4860 480 0 1 {name=l152 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4860 520 0 1 {name=l153 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 4860 560 0 1 {name=l154 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 4860 600 0 1 {name=l155 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 4860 640 0 1 {name=l156 sig_type=std_logic lab=NC}
C {devices/lab_pin.sym} 4860 680 0 1 {name=l157 sig_type=std_logic lab=SET}
C {devices/lab_pin.sym} 4860 720 0 1 {name=l158 sig_type=std_logic lab=SETB}
C {devices/lab_pin.sym} 5140 440 0 0 {name=l159 sig_type=std_logic lab=VHOLD3}
C {devices/lab_pin.sym} 5140 480 0 0 {name=l160 sig_type=std_logic lab=IBP1_3}
C {devices/lab_pin.sym} 5140 520 0 0 {name=l161 sig_type=std_logic lab=IBN1_3}
C {devices/lab_pin.sym} 5140 560 0 0 {name=l162 sig_type=std_logic lab=IBP2_3}
C {devices/lab_pin.sym} 5140 600 0 0 {name=l163 sig_type=std_logic lab=IBN2_3}
C {stage1.sym} 5000 -900 0 0 {name=xstage1_3}
C {devices/lab_pin.sym} 4910 -880 0 1 {name=l164 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4910 -860 0 1 {name=l165 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4910 -840 0 1 {name=l166 sig_type=std_logic lab=INP3}
C {devices/lab_pin.sym} 4910 -820 0 1 {name=l167 sig_type=std_logic lab=INN3}
C {devices/lab_pin.sym} 5090 -880 0 0 {name=l168 sig_type=std_logic lab=X1P3}
C {devices/lab_pin.sym} 5090 -860 0 0 {name=l169 sig_type=std_logic lab=X1N3}
C {devices/lab_pin.sym} 4910 -800 0 1 {name=l170 sig_type=std_logic lab=VCM1}
C {devices/lab_pin.sym} 4910 -780 0 1 {name=l171 sig_type=std_logic lab=SET}
C {devices/lab_pin.sym} 4910 -760 0 1 {name=l172 sig_type=std_logic lab=SETB}
C {devices/lab_pin.sym} 4910 -740 0 1 {name=l173 sig_type=std_logic lab=IBP1_3}
C {devices/lab_pin.sym} 4910 -720 0 1 {name=l174 sig_type=std_logic lab=IBN1_3}
C {stage2.sym} 5400 -200 0 0 {name=xstage2_3}
C {devices/lab_pin.sym} 5320 -380 0 1 {name=l175 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 5320 -360 0 1 {name=l176 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5320 -340 0 1 {name=l177 sig_type=std_logic lab=X1P3}
C {devices/lab_pin.sym} 5320 -320 0 1 {name=l178 sig_type=std_logic lab=X1N3}
C {devices/lab_pin.sym} 5320 -300 0 1 {name=l179 sig_type=std_logic lab=OUTP3}
C {devices/lab_pin.sym} 5320 -280 0 1 {name=l180 sig_type=std_logic lab=OUTN3}
C {devices/lab_pin.sym} 5320 -260 0 1 {name=l181 sig_type=std_logic lab=VTUNE}
C {devices/lab_pin.sym} 5320 -240 0 1 {name=l182 sig_type=std_logic lab=VCM2}
C {devices/lab_pin.sym} 5320 -220 0 1 {name=l183 sig_type=std_logic lab=VHOLD3}
C {devices/lab_pin.sym} 5320 -200 0 1 {name=l184 sig_type=std_logic lab=EN1}
C {devices/lab_pin.sym} 5480 -380 0 0 {name=l185 sig_type=std_logic lab=EN1B}
C {devices/lab_pin.sym} 5480 -360 0 0 {name=l186 sig_type=std_logic lab=EN2}
C {devices/lab_pin.sym} 5480 -340 0 0 {name=l187 sig_type=std_logic lab=EN2B}
C {devices/lab_pin.sym} 5480 -320 0 0 {name=l188 sig_type=std_logic lab=EN3}
C {devices/lab_pin.sym} 5480 -300 0 0 {name=l189 sig_type=std_logic lab=EN3B}
C {devices/lab_pin.sym} 5480 -280 0 0 {name=l190 sig_type=std_logic lab=SET}
C {devices/lab_pin.sym} 5480 -260 0 0 {name=l191 sig_type=std_logic lab=SETB}
C {devices/lab_pin.sym} 5480 -240 0 0 {name=l192 sig_type=std_logic lab=IBP2_3}
C {devices/lab_pin.sym} 5480 -220 0 0 {name=l193 sig_type=std_logic lab=IBN2_3}
T {floorplan for the wire loads (R11: 0.1 fF/um of route plus 1 fF a via stack): four channel columns at 500 um pitch,
each stage 1 (drawn, 500 x 570 um) over its stage 2 and leg (500 x 250 um); a 30 um bus strip along the foot of the
columns carries the shared nets, 1,500 um from channel 0 to channel 3, with the core and the decoder at its middle;
a branch up to each stage 2 or leg is some 100 um, up to each stage 1 some 300 um; pins on the strip's ends, 100 um;
a channel's own nets as in pilnoa, its inputs along its column's left edge and its outputs along the right} 0 1250 0 0 0.3 0.3 {}
C {devices/capa.sym} 100 1600 0 0 {name=CW_VCM1 m=1 value=275f footprint=1206 device="ceramic capacitor"}
N 100 1570 100 1550 {lab=VCM1}
C {devices/lab_pin.sym} 100 1550 0 1 {name=l194 sig_type=std_logic lab=VCM1}
N 100 1630 100 1650 {lab=VSS}
C {devices/lab_pin.sym} 100 1650 0 1 {name=l195 sig_type=std_logic lab=VSS}
T {core to four stage 1s: 1,500 um strip + 4 x 300 um, 5 via stacks} 140 1580 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 500 1600 0 0 {name=CW_SET m=1 value=331f footprint=1206 device="ceramic capacitor"}
N 500 1570 500 1550 {lab=SET}
C {devices/lab_pin.sym} 500 1550 0 1 {name=l196 sig_type=std_logic lab=SET}
N 500 1630 500 1650 {lab=VSS}
C {devices/lab_pin.sym} 500 1650 0 1 {name=l197 sig_type=std_logic lab=VSS}
T {core to four stage 1s, stage 2s and legs: 1,500 um + 4 x (300 + 100 + 20) um, 13 via stacks} 540 1580 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 900 1600 0 0 {name=CW_SETB m=1 value=331f footprint=1206 device="ceramic capacitor"}
N 900 1570 900 1550 {lab=SETB}
C {devices/lab_pin.sym} 900 1550 0 1 {name=l198 sig_type=std_logic lab=SETB}
N 900 1630 900 1650 {lab=VSS}
C {devices/lab_pin.sym} 900 1650 0 1 {name=l199 sig_type=std_logic lab=VSS}
T {as SET} 940 1580 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 1300 1600 0 0 {name=CW_VCM2 m=1 value=195f footprint=1206 device="ceramic capacitor"}
N 1300 1570 1300 1550 {lab=VCM2}
C {devices/lab_pin.sym} 1300 1550 0 1 {name=l200 sig_type=std_logic lab=VCM2}
N 1300 1630 1300 1650 {lab=VSS}
C {devices/lab_pin.sym} 1300 1650 0 1 {name=l201 sig_type=std_logic lab=VSS}
T {core to four stage 2s: 1,500 um + 4 x 100 um, 5 via stacks} 1340 1580 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 1700 1600 0 0 {name=CW_IREF m=1 value=175f footprint=1206 device="ceramic capacitor"}
N 1700 1570 1700 1550 {lab=IREF}
C {devices/lab_pin.sym} 1700 1550 0 1 {name=l202 sig_type=std_logic lab=IREF}
N 1700 1630 1700 1650 {lab=VSS}
C {devices/lab_pin.sym} 1700 1650 0 1 {name=l203 sig_type=std_logic lab=VSS}
T {pin 100 um and 2 via stacks, then the PMOS gate line to four legs: 1,500 um + 4 x 20 um, 5 via stacks} 1740 1580 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 2100 1600 0 0 {name=CW_PC m=1 value=163f footprint=1206 device="ceramic capacitor"}
N 2100 1570 2100 1550 {lab=PC}
C {devices/lab_pin.sym} 2100 1550 0 1 {name=l204 sig_type=std_logic lab=PC}
N 2100 1630 2100 1650 {lab=VSS}
C {devices/lab_pin.sym} 2100 1650 0 1 {name=l205 sig_type=std_logic lab=VSS}
T {gate line to four legs: 1,500 um + 4 x 20 um, 5 via stacks} 2140 1580 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 2500 1600 0 0 {name=CW_NG m=1 value=163f footprint=1206 device="ceramic capacitor"}
N 2500 1570 2500 1550 {lab=NG}
C {devices/lab_pin.sym} 2500 1550 0 1 {name=l206 sig_type=std_logic lab=NG}
N 2500 1630 2500 1650 {lab=VSS}
C {devices/lab_pin.sym} 2500 1650 0 1 {name=l207 sig_type=std_logic lab=VSS}
T {as PC} 2540 1580 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 2900 1600 0 0 {name=CW_NC m=1 value=163f footprint=1206 device="ceramic capacitor"}
N 2900 1570 2900 1550 {lab=NC}
C {devices/lab_pin.sym} 2900 1550 0 1 {name=l208 sig_type=std_logic lab=NC}
N 2900 1630 2900 1650 {lab=VSS}
C {devices/lab_pin.sym} 2900 1650 0 1 {name=l209 sig_type=std_logic lab=VSS}
T {as PC} 2940 1580 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 3300 1600 0 0 {name=CW_EN1 m=1 value=195f footprint=1206 device="ceramic capacitor"}
N 3300 1570 3300 1550 {lab=EN1}
C {devices/lab_pin.sym} 3300 1550 0 1 {name=l210 sig_type=std_logic lab=EN1}
N 3300 1630 3300 1650 {lab=VSS}
C {devices/lab_pin.sym} 3300 1650 0 1 {name=l211 sig_type=std_logic lab=VSS}
T {decoder to four stage 2s: as VCM2} 3340 1580 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 100 1900 0 0 {name=CW_EN1B m=1 value=195f footprint=1206 device="ceramic capacitor"}
N 100 1870 100 1850 {lab=EN1B}
C {devices/lab_pin.sym} 100 1850 0 1 {name=l212 sig_type=std_logic lab=EN1B}
N 100 1930 100 1950 {lab=VSS}
C {devices/lab_pin.sym} 100 1950 0 1 {name=l213 sig_type=std_logic lab=VSS}
T {as EN1} 140 1880 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 500 1900 0 0 {name=CW_EN2 m=1 value=195f footprint=1206 device="ceramic capacitor"}
N 500 1870 500 1850 {lab=EN2}
C {devices/lab_pin.sym} 500 1850 0 1 {name=l214 sig_type=std_logic lab=EN2}
N 500 1930 500 1950 {lab=VSS}
C {devices/lab_pin.sym} 500 1950 0 1 {name=l215 sig_type=std_logic lab=VSS}
T {as EN1} 540 1880 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 900 1900 0 0 {name=CW_EN2B m=1 value=195f footprint=1206 device="ceramic capacitor"}
N 900 1870 900 1850 {lab=EN2B}
C {devices/lab_pin.sym} 900 1850 0 1 {name=l216 sig_type=std_logic lab=EN2B}
N 900 1930 900 1950 {lab=VSS}
C {devices/lab_pin.sym} 900 1950 0 1 {name=l217 sig_type=std_logic lab=VSS}
T {as EN1} 940 1880 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 1300 1900 0 0 {name=CW_EN3 m=1 value=195f footprint=1206 device="ceramic capacitor"}
N 1300 1870 1300 1850 {lab=EN3}
C {devices/lab_pin.sym} 1300 1850 0 1 {name=l218 sig_type=std_logic lab=EN3}
N 1300 1930 1300 1950 {lab=VSS}
C {devices/lab_pin.sym} 1300 1950 0 1 {name=l219 sig_type=std_logic lab=VSS}
T {as EN1} 1340 1880 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 1700 1900 0 0 {name=CW_EN3B m=1 value=195f footprint=1206 device="ceramic capacitor"}
N 1700 1870 1700 1850 {lab=EN3B}
C {devices/lab_pin.sym} 1700 1850 0 1 {name=l220 sig_type=std_logic lab=EN3B}
N 1700 1930 1700 1950 {lab=VSS}
C {devices/lab_pin.sym} 1700 1950 0 1 {name=l221 sig_type=std_logic lab=VSS}
T {as EN1} 1740 1880 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 2100 1900 0 0 {name=CW_VTUNE m=1 value=206f footprint=1206 device="ceramic capacitor"}
N 2100 1870 2100 1850 {lab=VTUNE}
C {devices/lab_pin.sym} 2100 1850 0 1 {name=l222 sig_type=std_logic lab=VTUNE}
N 2100 1930 2100 1950 {lab=VSS}
C {devices/lab_pin.sym} 2100 1950 0 1 {name=l223 sig_type=std_logic lab=VSS}
T {pin 100 um, then to four stage 2s as VCM2, 6 via stacks} 2140 1880 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 2500 1900 0 0 {name=CW_G1 m=1 value=12f footprint=1206 device="ceramic capacitor"}
N 2500 1870 2500 1850 {lab=G1}
C {devices/lab_pin.sym} 2500 1850 0 1 {name=l224 sig_type=std_logic lab=G1}
N 2500 1930 2500 1950 {lab=VSS}
C {devices/lab_pin.sym} 2500 1950 0 1 {name=l225 sig_type=std_logic lab=VSS}
T {pin to the decoder, 100 um plus two via stacks} 2540 1880 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 2900 1900 0 0 {name=CW_G0 m=1 value=12f footprint=1206 device="ceramic capacitor"}
N 2900 1870 2900 1850 {lab=G0}
C {devices/lab_pin.sym} 2900 1850 0 1 {name=l226 sig_type=std_logic lab=G0}
N 2900 1930 2900 1950 {lab=VSS}
C {devices/lab_pin.sym} 2900 1950 0 1 {name=l227 sig_type=std_logic lab=VSS}
T {as G1} 2940 1880 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 3300 1900 0 0 {name=CW_SETTLE m=1 value=12f footprint=1206 device="ceramic capacitor"}
N 3300 1870 3300 1850 {lab=SETTLE}
C {devices/lab_pin.sym} 3300 1850 0 1 {name=l228 sig_type=std_logic lab=SETTLE}
N 3300 1930 3300 1950 {lab=VSS}
C {devices/lab_pin.sym} 3300 1950 0 1 {name=l229 sig_type=std_logic lab=VSS}
T {pin to the core, as G1} 3340 1880 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 100 2200 0 0 {name=CW_IBP1_0 m=1 value=17f footprint=1206 device="ceramic capacitor"}
N 100 2170 100 2150 {lab=IBP1_0}
C {devices/lab_pin.sym} 100 2150 0 1 {name=l230 sig_type=std_logic lab=IBP1_0}
N 100 2230 100 2250 {lab=VSS}
C {devices/lab_pin.sym} 100 2250 0 1 {name=l231 sig_type=std_logic lab=VSS}
T {leg to stage 1, as pilnoa} 140 2180 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 500 2200 0 0 {name=CW_IBN1_0 m=1 value=17f footprint=1206 device="ceramic capacitor"}
N 500 2170 500 2150 {lab=IBN1_0}
C {devices/lab_pin.sym} 500 2150 0 1 {name=l232 sig_type=std_logic lab=IBN1_0}
N 500 2230 500 2250 {lab=VSS}
C {devices/lab_pin.sym} 500 2250 0 1 {name=l233 sig_type=std_logic lab=VSS}
T {as IBP1} 540 2180 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 900 2200 0 0 {name=CW_IBP2_0 m=1 value=27f footprint=1206 device="ceramic capacitor"}
N 900 2170 900 2150 {lab=IBP2_0}
C {devices/lab_pin.sym} 900 2150 0 1 {name=l234 sig_type=std_logic lab=IBP2_0}
N 900 2230 900 2250 {lab=VSS}
C {devices/lab_pin.sym} 900 2250 0 1 {name=l235 sig_type=std_logic lab=VSS}
T {leg to stage 2, as pilnoa} 940 2180 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 1300 2200 0 0 {name=CW_IBN2_0 m=1 value=27f footprint=1206 device="ceramic capacitor"}
N 1300 2170 1300 2150 {lab=IBN2_0}
C {devices/lab_pin.sym} 1300 2150 0 1 {name=l236 sig_type=std_logic lab=IBN2_0}
N 1300 2230 1300 2250 {lab=VSS}
C {devices/lab_pin.sym} 1300 2250 0 1 {name=l237 sig_type=std_logic lab=VSS}
T {as IBP2} 1340 2180 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 1700 2200 0 0 {name=CW_VHOLD0 m=1 value=27f footprint=1206 device="ceramic capacitor"}
N 1700 2170 1700 2150 {lab=VHOLD0}
C {devices/lab_pin.sym} 1700 2150 0 1 {name=l238 sig_type=std_logic lab=VHOLD0}
N 1700 2230 1700 2250 {lab=VSS}
C {devices/lab_pin.sym} 1700 2250 0 1 {name=l239 sig_type=std_logic lab=VSS}
T {as pilnoa} 1740 2180 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 2100 2200 0 0 {name=CW_X1P0 m=1 value=17f footprint=1206 device="ceramic capacitor"}
N 2100 2170 2100 2150 {lab=X1P0}
C {devices/lab_pin.sym} 2100 2150 0 1 {name=l240 sig_type=std_logic lab=X1P0}
N 2100 2230 2100 2250 {lab=VSS}
C {devices/lab_pin.sym} 2100 2250 0 1 {name=l241 sig_type=std_logic lab=VSS}
T {stage 1 to stage 2, as pilnoa} 2140 2180 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 2500 2200 0 0 {name=CW_X1N0 m=1 value=17f footprint=1206 device="ceramic capacitor"}
N 2500 2170 2500 2150 {lab=X1N0}
C {devices/lab_pin.sym} 2500 2150 0 1 {name=l242 sig_type=std_logic lab=X1N0}
N 2500 2230 2500 2250 {lab=VSS}
C {devices/lab_pin.sym} 2500 2250 0 1 {name=l243 sig_type=std_logic lab=VSS}
T {as X1P} 2540 2180 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 2900 2200 0 0 {name=CW_OUTP0 m=1 value=12f footprint=1206 device="ceramic capacitor"}
N 2900 2170 2900 2150 {lab=OUTP0}
C {devices/lab_pin.sym} 2900 2150 0 1 {name=l244 sig_type=std_logic lab=OUTP0}
N 2900 2230 2900 2250 {lab=VSS}
C {devices/lab_pin.sym} 2900 2250 0 1 {name=l245 sig_type=std_logic lab=VSS}
T {to the output pin, as pilnoa} 2940 2180 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 3300 2200 0 0 {name=CW_OUTN0 m=1 value=12f footprint=1206 device="ceramic capacitor"}
N 3300 2170 3300 2150 {lab=OUTN0}
C {devices/lab_pin.sym} 3300 2150 0 1 {name=l246 sig_type=std_logic lab=OUTN0}
N 3300 2230 3300 2250 {lab=VSS}
C {devices/lab_pin.sym} 3300 2250 0 1 {name=l247 sig_type=std_logic lab=VSS}
T {as OUTP} 3340 2180 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 100 2500 0 0 {name=CW_INP0 m=1 value=12f footprint=1206 device="ceramic capacitor"}
N 100 2470 100 2450 {lab=INP0}
C {devices/lab_pin.sym} 100 2450 0 1 {name=l248 sig_type=std_logic lab=INP0}
N 100 2530 100 2550 {lab=VSS}
C {devices/lab_pin.sym} 100 2550 0 1 {name=l249 sig_type=std_logic lab=VSS}
T {input pin to stage 1, as pilnoa} 140 2480 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 500 2500 0 0 {name=CW_INN0 m=1 value=12f footprint=1206 device="ceramic capacitor"}
N 500 2470 500 2450 {lab=INN0}
C {devices/lab_pin.sym} 500 2450 0 1 {name=l250 sig_type=std_logic lab=INN0}
N 500 2530 500 2550 {lab=VSS}
C {devices/lab_pin.sym} 500 2550 0 1 {name=l251 sig_type=std_logic lab=VSS}
T {as INP} 540 2480 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 900 2500 0 0 {name=CW_IBP1_1 m=1 value=17f footprint=1206 device="ceramic capacitor"}
N 900 2470 900 2450 {lab=IBP1_1}
C {devices/lab_pin.sym} 900 2450 0 1 {name=l252 sig_type=std_logic lab=IBP1_1}
N 900 2530 900 2550 {lab=VSS}
C {devices/lab_pin.sym} 900 2550 0 1 {name=l253 sig_type=std_logic lab=VSS}
T {as channel 0} 940 2480 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 1300 2500 0 0 {name=CW_IBN1_1 m=1 value=17f footprint=1206 device="ceramic capacitor"}
N 1300 2470 1300 2450 {lab=IBN1_1}
C {devices/lab_pin.sym} 1300 2450 0 1 {name=l254 sig_type=std_logic lab=IBN1_1}
N 1300 2530 1300 2550 {lab=VSS}
C {devices/lab_pin.sym} 1300 2550 0 1 {name=l255 sig_type=std_logic lab=VSS}
T {as channel 0} 1340 2480 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 1700 2500 0 0 {name=CW_IBP2_1 m=1 value=27f footprint=1206 device="ceramic capacitor"}
N 1700 2470 1700 2450 {lab=IBP2_1}
C {devices/lab_pin.sym} 1700 2450 0 1 {name=l256 sig_type=std_logic lab=IBP2_1}
N 1700 2530 1700 2550 {lab=VSS}
C {devices/lab_pin.sym} 1700 2550 0 1 {name=l257 sig_type=std_logic lab=VSS}
T {as channel 0} 1740 2480 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 2100 2500 0 0 {name=CW_IBN2_1 m=1 value=27f footprint=1206 device="ceramic capacitor"}
N 2100 2470 2100 2450 {lab=IBN2_1}
C {devices/lab_pin.sym} 2100 2450 0 1 {name=l258 sig_type=std_logic lab=IBN2_1}
N 2100 2530 2100 2550 {lab=VSS}
C {devices/lab_pin.sym} 2100 2550 0 1 {name=l259 sig_type=std_logic lab=VSS}
T {as channel 0} 2140 2480 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 2500 2500 0 0 {name=CW_VHOLD1 m=1 value=27f footprint=1206 device="ceramic capacitor"}
N 2500 2470 2500 2450 {lab=VHOLD1}
C {devices/lab_pin.sym} 2500 2450 0 1 {name=l260 sig_type=std_logic lab=VHOLD1}
N 2500 2530 2500 2550 {lab=VSS}
C {devices/lab_pin.sym} 2500 2550 0 1 {name=l261 sig_type=std_logic lab=VSS}
T {as channel 0} 2540 2480 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 2900 2500 0 0 {name=CW_X1P1 m=1 value=17f footprint=1206 device="ceramic capacitor"}
N 2900 2470 2900 2450 {lab=X1P1}
C {devices/lab_pin.sym} 2900 2450 0 1 {name=l262 sig_type=std_logic lab=X1P1}
N 2900 2530 2900 2550 {lab=VSS}
C {devices/lab_pin.sym} 2900 2550 0 1 {name=l263 sig_type=std_logic lab=VSS}
T {as channel 0} 2940 2480 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 3300 2500 0 0 {name=CW_X1N1 m=1 value=17f footprint=1206 device="ceramic capacitor"}
N 3300 2470 3300 2450 {lab=X1N1}
C {devices/lab_pin.sym} 3300 2450 0 1 {name=l264 sig_type=std_logic lab=X1N1}
N 3300 2530 3300 2550 {lab=VSS}
C {devices/lab_pin.sym} 3300 2550 0 1 {name=l265 sig_type=std_logic lab=VSS}
T {as channel 0} 3340 2480 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 100 2800 0 0 {name=CW_OUTP1 m=1 value=12f footprint=1206 device="ceramic capacitor"}
N 100 2770 100 2750 {lab=OUTP1}
C {devices/lab_pin.sym} 100 2750 0 1 {name=l266 sig_type=std_logic lab=OUTP1}
N 100 2830 100 2850 {lab=VSS}
C {devices/lab_pin.sym} 100 2850 0 1 {name=l267 sig_type=std_logic lab=VSS}
T {as channel 0} 140 2780 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 500 2800 0 0 {name=CW_OUTN1 m=1 value=12f footprint=1206 device="ceramic capacitor"}
N 500 2770 500 2750 {lab=OUTN1}
C {devices/lab_pin.sym} 500 2750 0 1 {name=l268 sig_type=std_logic lab=OUTN1}
N 500 2830 500 2850 {lab=VSS}
C {devices/lab_pin.sym} 500 2850 0 1 {name=l269 sig_type=std_logic lab=VSS}
T {as channel 0} 540 2780 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 900 2800 0 0 {name=CW_INP1 m=1 value=12f footprint=1206 device="ceramic capacitor"}
N 900 2770 900 2750 {lab=INP1}
C {devices/lab_pin.sym} 900 2750 0 1 {name=l270 sig_type=std_logic lab=INP1}
N 900 2830 900 2850 {lab=VSS}
C {devices/lab_pin.sym} 900 2850 0 1 {name=l271 sig_type=std_logic lab=VSS}
T {as channel 0} 940 2780 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 1300 2800 0 0 {name=CW_INN1 m=1 value=12f footprint=1206 device="ceramic capacitor"}
N 1300 2770 1300 2750 {lab=INN1}
C {devices/lab_pin.sym} 1300 2750 0 1 {name=l272 sig_type=std_logic lab=INN1}
N 1300 2830 1300 2850 {lab=VSS}
C {devices/lab_pin.sym} 1300 2850 0 1 {name=l273 sig_type=std_logic lab=VSS}
T {as channel 0} 1340 2780 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 1700 2800 0 0 {name=CW_IBP1_2 m=1 value=17f footprint=1206 device="ceramic capacitor"}
N 1700 2770 1700 2750 {lab=IBP1_2}
C {devices/lab_pin.sym} 1700 2750 0 1 {name=l274 sig_type=std_logic lab=IBP1_2}
N 1700 2830 1700 2850 {lab=VSS}
C {devices/lab_pin.sym} 1700 2850 0 1 {name=l275 sig_type=std_logic lab=VSS}
T {as channel 0} 1740 2780 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 2100 2800 0 0 {name=CW_IBN1_2 m=1 value=17f footprint=1206 device="ceramic capacitor"}
N 2100 2770 2100 2750 {lab=IBN1_2}
C {devices/lab_pin.sym} 2100 2750 0 1 {name=l276 sig_type=std_logic lab=IBN1_2}
N 2100 2830 2100 2850 {lab=VSS}
C {devices/lab_pin.sym} 2100 2850 0 1 {name=l277 sig_type=std_logic lab=VSS}
T {as channel 0} 2140 2780 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 2500 2800 0 0 {name=CW_IBP2_2 m=1 value=27f footprint=1206 device="ceramic capacitor"}
N 2500 2770 2500 2750 {lab=IBP2_2}
C {devices/lab_pin.sym} 2500 2750 0 1 {name=l278 sig_type=std_logic lab=IBP2_2}
N 2500 2830 2500 2850 {lab=VSS}
C {devices/lab_pin.sym} 2500 2850 0 1 {name=l279 sig_type=std_logic lab=VSS}
T {as channel 0} 2540 2780 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 2900 2800 0 0 {name=CW_IBN2_2 m=1 value=27f footprint=1206 device="ceramic capacitor"}
N 2900 2770 2900 2750 {lab=IBN2_2}
C {devices/lab_pin.sym} 2900 2750 0 1 {name=l280 sig_type=std_logic lab=IBN2_2}
N 2900 2830 2900 2850 {lab=VSS}
C {devices/lab_pin.sym} 2900 2850 0 1 {name=l281 sig_type=std_logic lab=VSS}
T {as channel 0} 2940 2780 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 3300 2800 0 0 {name=CW_VHOLD2 m=1 value=27f footprint=1206 device="ceramic capacitor"}
N 3300 2770 3300 2750 {lab=VHOLD2}
C {devices/lab_pin.sym} 3300 2750 0 1 {name=l282 sig_type=std_logic lab=VHOLD2}
N 3300 2830 3300 2850 {lab=VSS}
C {devices/lab_pin.sym} 3300 2850 0 1 {name=l283 sig_type=std_logic lab=VSS}
T {as channel 0} 3340 2780 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 100 3100 0 0 {name=CW_X1P2 m=1 value=17f footprint=1206 device="ceramic capacitor"}
N 100 3070 100 3050 {lab=X1P2}
C {devices/lab_pin.sym} 100 3050 0 1 {name=l284 sig_type=std_logic lab=X1P2}
N 100 3130 100 3150 {lab=VSS}
C {devices/lab_pin.sym} 100 3150 0 1 {name=l285 sig_type=std_logic lab=VSS}
T {as channel 0} 140 3080 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 500 3100 0 0 {name=CW_X1N2 m=1 value=17f footprint=1206 device="ceramic capacitor"}
N 500 3070 500 3050 {lab=X1N2}
C {devices/lab_pin.sym} 500 3050 0 1 {name=l286 sig_type=std_logic lab=X1N2}
N 500 3130 500 3150 {lab=VSS}
C {devices/lab_pin.sym} 500 3150 0 1 {name=l287 sig_type=std_logic lab=VSS}
T {as channel 0} 540 3080 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 900 3100 0 0 {name=CW_OUTP2 m=1 value=12f footprint=1206 device="ceramic capacitor"}
N 900 3070 900 3050 {lab=OUTP2}
C {devices/lab_pin.sym} 900 3050 0 1 {name=l288 sig_type=std_logic lab=OUTP2}
N 900 3130 900 3150 {lab=VSS}
C {devices/lab_pin.sym} 900 3150 0 1 {name=l289 sig_type=std_logic lab=VSS}
T {as channel 0} 940 3080 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 1300 3100 0 0 {name=CW_OUTN2 m=1 value=12f footprint=1206 device="ceramic capacitor"}
N 1300 3070 1300 3050 {lab=OUTN2}
C {devices/lab_pin.sym} 1300 3050 0 1 {name=l290 sig_type=std_logic lab=OUTN2}
N 1300 3130 1300 3150 {lab=VSS}
C {devices/lab_pin.sym} 1300 3150 0 1 {name=l291 sig_type=std_logic lab=VSS}
T {as channel 0} 1340 3080 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 1700 3100 0 0 {name=CW_INP2 m=1 value=12f footprint=1206 device="ceramic capacitor"}
N 1700 3070 1700 3050 {lab=INP2}
C {devices/lab_pin.sym} 1700 3050 0 1 {name=l292 sig_type=std_logic lab=INP2}
N 1700 3130 1700 3150 {lab=VSS}
C {devices/lab_pin.sym} 1700 3150 0 1 {name=l293 sig_type=std_logic lab=VSS}
T {as channel 0} 1740 3080 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 2100 3100 0 0 {name=CW_INN2 m=1 value=12f footprint=1206 device="ceramic capacitor"}
N 2100 3070 2100 3050 {lab=INN2}
C {devices/lab_pin.sym} 2100 3050 0 1 {name=l294 sig_type=std_logic lab=INN2}
N 2100 3130 2100 3150 {lab=VSS}
C {devices/lab_pin.sym} 2100 3150 0 1 {name=l295 sig_type=std_logic lab=VSS}
T {as channel 0} 2140 3080 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 2500 3100 0 0 {name=CW_IBP1_3 m=1 value=17f footprint=1206 device="ceramic capacitor"}
N 2500 3070 2500 3050 {lab=IBP1_3}
C {devices/lab_pin.sym} 2500 3050 0 1 {name=l296 sig_type=std_logic lab=IBP1_3}
N 2500 3130 2500 3150 {lab=VSS}
C {devices/lab_pin.sym} 2500 3150 0 1 {name=l297 sig_type=std_logic lab=VSS}
T {as channel 0} 2540 3080 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 2900 3100 0 0 {name=CW_IBN1_3 m=1 value=17f footprint=1206 device="ceramic capacitor"}
N 2900 3070 2900 3050 {lab=IBN1_3}
C {devices/lab_pin.sym} 2900 3050 0 1 {name=l298 sig_type=std_logic lab=IBN1_3}
N 2900 3130 2900 3150 {lab=VSS}
C {devices/lab_pin.sym} 2900 3150 0 1 {name=l299 sig_type=std_logic lab=VSS}
T {as channel 0} 2940 3080 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 3300 3100 0 0 {name=CW_IBP2_3 m=1 value=27f footprint=1206 device="ceramic capacitor"}
N 3300 3070 3300 3050 {lab=IBP2_3}
C {devices/lab_pin.sym} 3300 3050 0 1 {name=l300 sig_type=std_logic lab=IBP2_3}
N 3300 3130 3300 3150 {lab=VSS}
C {devices/lab_pin.sym} 3300 3150 0 1 {name=l301 sig_type=std_logic lab=VSS}
T {as channel 0} 3340 3080 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 100 3400 0 0 {name=CW_IBN2_3 m=1 value=27f footprint=1206 device="ceramic capacitor"}
N 100 3370 100 3350 {lab=IBN2_3}
C {devices/lab_pin.sym} 100 3350 0 1 {name=l302 sig_type=std_logic lab=IBN2_3}
N 100 3430 100 3450 {lab=VSS}
C {devices/lab_pin.sym} 100 3450 0 1 {name=l303 sig_type=std_logic lab=VSS}
T {as channel 0} 140 3380 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 500 3400 0 0 {name=CW_VHOLD3 m=1 value=27f footprint=1206 device="ceramic capacitor"}
N 500 3370 500 3350 {lab=VHOLD3}
C {devices/lab_pin.sym} 500 3350 0 1 {name=l304 sig_type=std_logic lab=VHOLD3}
N 500 3430 500 3450 {lab=VSS}
C {devices/lab_pin.sym} 500 3450 0 1 {name=l305 sig_type=std_logic lab=VSS}
T {as channel 0} 540 3380 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 900 3400 0 0 {name=CW_X1P3 m=1 value=17f footprint=1206 device="ceramic capacitor"}
N 900 3370 900 3350 {lab=X1P3}
C {devices/lab_pin.sym} 900 3350 0 1 {name=l306 sig_type=std_logic lab=X1P3}
N 900 3430 900 3450 {lab=VSS}
C {devices/lab_pin.sym} 900 3450 0 1 {name=l307 sig_type=std_logic lab=VSS}
T {as channel 0} 940 3380 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 1300 3400 0 0 {name=CW_X1N3 m=1 value=17f footprint=1206 device="ceramic capacitor"}
N 1300 3370 1300 3350 {lab=X1N3}
C {devices/lab_pin.sym} 1300 3350 0 1 {name=l308 sig_type=std_logic lab=X1N3}
N 1300 3430 1300 3450 {lab=VSS}
C {devices/lab_pin.sym} 1300 3450 0 1 {name=l309 sig_type=std_logic lab=VSS}
T {as channel 0} 1340 3380 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 1700 3400 0 0 {name=CW_OUTP3 m=1 value=12f footprint=1206 device="ceramic capacitor"}
N 1700 3370 1700 3350 {lab=OUTP3}
C {devices/lab_pin.sym} 1700 3350 0 1 {name=l310 sig_type=std_logic lab=OUTP3}
N 1700 3430 1700 3450 {lab=VSS}
C {devices/lab_pin.sym} 1700 3450 0 1 {name=l311 sig_type=std_logic lab=VSS}
T {as channel 0} 1740 3380 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 2100 3400 0 0 {name=CW_OUTN3 m=1 value=12f footprint=1206 device="ceramic capacitor"}
N 2100 3370 2100 3350 {lab=OUTN3}
C {devices/lab_pin.sym} 2100 3350 0 1 {name=l312 sig_type=std_logic lab=OUTN3}
N 2100 3430 2100 3450 {lab=VSS}
C {devices/lab_pin.sym} 2100 3450 0 1 {name=l313 sig_type=std_logic lab=VSS}
T {as channel 0} 2140 3380 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 2500 3400 0 0 {name=CW_INP3 m=1 value=12f footprint=1206 device="ceramic capacitor"}
N 2500 3370 2500 3350 {lab=INP3}
C {devices/lab_pin.sym} 2500 3350 0 1 {name=l314 sig_type=std_logic lab=INP3}
N 2500 3430 2500 3450 {lab=VSS}
C {devices/lab_pin.sym} 2500 3450 0 1 {name=l315 sig_type=std_logic lab=VSS}
T {as channel 0} 2540 3380 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 2900 3400 0 0 {name=CW_INN3 m=1 value=12f footprint=1206 device="ceramic capacitor"}
N 2900 3370 2900 3350 {lab=INN3}
C {devices/lab_pin.sym} 2900 3350 0 1 {name=l316 sig_type=std_logic lab=INN3}
N 2900 3430 2900 3450 {lab=VSS}
C {devices/lab_pin.sym} 2900 3450 0 1 {name=l317 sig_type=std_logic lab=VSS}
T {as channel 0} 2940 3380 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 100 3700 0 0 {name=CX01 m=1 value=0.16f footprint=1206 device="ceramic capacitor"}
N 100 3670 100 3650 {lab=OUTN0}
C {devices/lab_pin.sym} 100 3650 0 1 {name=l318 sig_type=std_logic lab=OUTN0}
N 100 3730 100 3750 {lab=INP1}
C {devices/lab_pin.sym} 100 3750 0 1 {name=l319 sig_type=std_logic lab=INP1}
T {channel 0 output to channel 1 input across the abutting columns: 100 um side by side at 20 um,
3 um over the substrate (two 1 um wires: pi eps ln(1 + 4h^2/s^2) / ln(4h/w)^2 = 1.6 aF/um)} 140 3680 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 500 3700 0 0 {name=CX12 m=1 value=0.16f footprint=1206 device="ceramic capacitor"}
N 500 3670 500 3650 {lab=OUTN1}
C {devices/lab_pin.sym} 500 3650 0 1 {name=l320 sig_type=std_logic lab=OUTN1}
N 500 3730 500 3750 {lab=INP2}
C {devices/lab_pin.sym} 500 3750 0 1 {name=l321 sig_type=std_logic lab=INP2}
T {as CX01} 540 3680 0 0 0.22 0.22 {layer=4}
C {devices/capa.sym} 900 3700 0 0 {name=CX23 m=1 value=0.16f footprint=1206 device="ceramic capacitor"}
N 900 3670 900 3650 {lab=OUTN2}
C {devices/lab_pin.sym} 900 3650 0 1 {name=l322 sig_type=std_logic lab=OUTN2}
N 900 3730 900 3750 {lab=INP3}
C {devices/lab_pin.sym} 900 3750 0 1 {name=l323 sig_type=std_logic lab=INP3}
T {as CX01} 940 3680 0 0 0.22 0.22 {layer=4}
