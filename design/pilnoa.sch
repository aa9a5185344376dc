v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pilnoa: the top cell. bias (IREF mirrors, VCM1, VCM2, VHOLD, power-on pulse) feeds stage 1 (x80, drawn core)
and stage 2 (x8/4/2/1 by the capbank); the gain decoder (kit cells) turns G1 G0 into the capbank enables.
Each block keeps its own current references (IBP/IBN pairs) so that stage 1 sees no stage-2 return current.} -200 -800 0 0 0.3 0.3 {}
C {bias.sym} 0 0 0 0 {name=xbias}
C {devices/lab_pin.sym} -140 -160 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -140 -120 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -140 -80 0 1 {name=l3 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 140 -160 0 0 {name=l4 sig_type=std_logic lab=POR}
C {devices/lab_pin.sym} 140 -120 0 0 {name=l5 sig_type=std_logic lab=PORB}
C {devices/lab_pin.sym} 140 -80 0 0 {name=l6 sig_type=std_logic lab=VCM1}
C {devices/lab_pin.sym} 140 -40 0 0 {name=l7 sig_type=std_logic lab=VCM2}
C {devices/lab_pin.sym} 140 0 0 0 {name=l8 sig_type=std_logic lab=VHOLD}
C {devices/lab_pin.sym} 140 40 0 0 {name=l9 sig_type=std_logic lab=IBP1}
C {devices/lab_pin.sym} 140 80 0 0 {name=l10 sig_type=std_logic lab=IBN1}
C {devices/lab_pin.sym} 140 120 0 0 {name=l11 sig_type=std_logic lab=IBP2}
C {devices/lab_pin.sym} 140 160 0 0 {name=l12 sig_type=std_logic lab=IBN2}
C {stage1.sym} 700 -500 0 0 {name=xstage1}
C {devices/lab_pin.sym} 610 -480 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 610 -460 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 610 -440 0 1 {name=l15 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 610 -420 0 1 {name=l16 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 790 -480 0 0 {name=l17 sig_type=std_logic lab=X1P}
C {devices/lab_pin.sym} 790 -460 0 0 {name=l18 sig_type=std_logic lab=X1N}
C {devices/lab_pin.sym} 610 -400 0 1 {name=l19 sig_type=std_logic lab=VCM1}
C {devices/lab_pin.sym} 610 -380 0 1 {name=l20 sig_type=std_logic lab=POR}
C {devices/lab_pin.sym} 610 -360 0 1 {name=l21 sig_type=std_logic lab=PORB}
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
C {devices/lab_pin.sym} 1380 20 0 0 {name=l39 sig_type=std_logic lab=POR}
C {devices/lab_pin.sym} 1380 40 0 0 {name=l40 sig_type=std_logic lab=PORB}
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
