v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {stage2: OUTP-OUTN = A2 (X1P-X1N), A2 = 8/4/2/1 for EN = 000/100/110/111} 0 -120 0 0 0.4 0.4 {}
T {Cin2 = 8 Cu2 a side; capbank feedback; dcfb2 DC feedback from the opposite output's follower.
VG2P: Cin2 from X1P, feedback from OUTN (PR returns to LS2N). VG2N mirror image.
Reference diodes take the bias block's 250 nA each; every other stage-2 bias is mirrored from them.} 0 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 200 0 0 {name=MBP l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 120 230 140 230 {lab=IBP2}
C {devices/lab_pin.sym} 140 230 0 1 {name=l1 sig_type=std_logic lab=IBP2}
N 80 200 60 200 {lab=IBP2}
C {devices/lab_pin.sym} 60 200 0 0 {name=l2 sig_type=std_logic lab=IBP2}
N 120 170 140 170 {lab=VDD}
C {devices/lab_pin.sym} 140 170 0 1 {name=l3 sig_type=std_logic lab=VDD}
N 120 200 140 200 {lab=VDD}
C {devices/lab_pin.sym} 140 200 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {MBP: PMOS ref diode 250 nA (125 nA/um): tail and cascode-bias mirrors} 170 190 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 400 0 0 {name=MBN l=4u w=10u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
N 120 370 140 370 {lab=IBN2}
C {devices/lab_pin.sym} 140 370 0 1 {name=l5 sig_type=std_logic lab=IBN2}
N 80 400 60 400 {lab=IBN2}
C {devices/lab_pin.sym} 60 400 0 0 {name=l6 sig_type=std_logic lab=IBN2}
N 120 430 140 430 {lab=VSS}
C {devices/lab_pin.sym} 140 430 0 1 {name=l7 sig_type=std_logic lab=VSS}
N 120 400 140 400 {lab=VSS}
C {devices/lab_pin.sym} 140 400 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {MBN: NMOS ref diode 250 nA (25 nA/um): CMFB tails, followers, cascode bias} 170 390 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 400 200 0 0 {name=CINP1 model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
N 400 170 400 150 {lab=VG2P}
C {devices/lab_pin.sym} 400 150 1 0 {name=l9 sig_type=std_logic lab=VG2P}
N 400 230 400 250 {lab=X1P}
C {devices/lab_pin.sym} 400 250 3 0 {name=l10 sig_type=std_logic lab=X1P}
T {CINP1: Cin2 unit} 420 190 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 400 450 0 0 {name=CINN1 model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
N 400 420 400 400 {lab=VG2N}
C {devices/lab_pin.sym} 400 400 1 0 {name=l11 sig_type=std_logic lab=VG2N}
N 400 480 400 500 {lab=X1N}
C {devices/lab_pin.sym} 400 500 3 0 {name=l12 sig_type=std_logic lab=X1N}
T {CINN1: Cin2 unit} 420 440 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 500 200 0 0 {name=CINP2 model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
N 500 170 500 150 {lab=VG2P}
C {devices/lab_pin.sym} 500 150 1 0 {name=l13 sig_type=std_logic lab=VG2P}
N 500 230 500 250 {lab=X1P}
C {devices/lab_pin.sym} 500 250 3 0 {name=l14 sig_type=std_logic lab=X1P}
C {sg13g2_pr/cap_cmim.sym} 500 450 0 0 {name=CINN2 model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
N 500 420 500 400 {lab=VG2N}
C {devices/lab_pin.sym} 500 400 1 0 {name=l15 sig_type=std_logic lab=VG2N}
N 500 480 500 500 {lab=X1N}
C {devices/lab_pin.sym} 500 500 3 0 {name=l16 sig_type=std_logic lab=X1N}
C {sg13g2_pr/cap_cmim.sym} 600 200 0 0 {name=CINP3 model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
N 600 170 600 150 {lab=VG2P}
C {devices/lab_pin.sym} 600 150 1 0 {name=l17 sig_type=std_logic lab=VG2P}
N 600 230 600 250 {lab=X1P}
C {devices/lab_pin.sym} 600 250 3 0 {name=l18 sig_type=std_logic lab=X1P}
C {sg13g2_pr/cap_cmim.sym} 600 450 0 0 {name=CINN3 model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
N 600 420 600 400 {lab=VG2N}
C {devices/lab_pin.sym} 600 400 1 0 {name=l19 sig_type=std_logic lab=VG2N}
N 600 480 600 500 {lab=X1N}
C {devices/lab_pin.sym} 600 500 3 0 {name=l20 sig_type=std_logic lab=X1N}
C {sg13g2_pr/cap_cmim.sym} 700 200 0 0 {name=CINP4 model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
N 700 170 700 150 {lab=VG2P}
C {devices/lab_pin.sym} 700 150 1 0 {name=l21 sig_type=std_logic lab=VG2P}
N 700 230 700 250 {lab=X1P}
C {devices/lab_pin.sym} 700 250 3 0 {name=l22 sig_type=std_logic lab=X1P}
C {sg13g2_pr/cap_cmim.sym} 700 450 0 0 {name=CINN4 model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
N 700 420 700 400 {lab=VG2N}
C {devices/lab_pin.sym} 700 400 1 0 {name=l23 sig_type=std_logic lab=VG2N}
N 700 480 700 500 {lab=X1N}
C {devices/lab_pin.sym} 700 500 3 0 {name=l24 sig_type=std_logic lab=X1N}
C {sg13g2_pr/cap_cmim.sym} 800 200 0 0 {name=CINP5 model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
N 800 170 800 150 {lab=VG2P}
C {devices/lab_pin.sym} 800 150 1 0 {name=l25 sig_type=std_logic lab=VG2P}
N 800 230 800 250 {lab=X1P}
C {devices/lab_pin.sym} 800 250 3 0 {name=l26 sig_type=std_logic lab=X1P}
C {sg13g2_pr/cap_cmim.sym} 800 450 0 0 {name=CINN5 model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
N 800 420 800 400 {lab=VG2N}
C {devices/lab_pin.sym} 800 400 1 0 {name=l27 sig_type=std_logic lab=VG2N}
N 800 480 800 500 {lab=X1N}
C {devices/lab_pin.sym} 800 500 3 0 {name=l28 sig_type=std_logic lab=X1N}
C {sg13g2_pr/cap_cmim.sym} 900 200 0 0 {name=CINP6 model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
N 900 170 900 150 {lab=VG2P}
C {devices/lab_pin.sym} 900 150 1 0 {name=l29 sig_type=std_logic lab=VG2P}
N 900 230 900 250 {lab=X1P}
C {devices/lab_pin.sym} 900 250 3 0 {name=l30 sig_type=std_logic lab=X1P}
C {sg13g2_pr/cap_cmim.sym} 900 450 0 0 {name=CINN6 model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
N 900 420 900 400 {lab=VG2N}
C {devices/lab_pin.sym} 900 400 1 0 {name=l31 sig_type=std_logic lab=VG2N}
N 900 480 900 500 {lab=X1N}
C {devices/lab_pin.sym} 900 500 3 0 {name=l32 sig_type=std_logic lab=X1N}
C {sg13g2_pr/cap_cmim.sym} 1000 200 0 0 {name=CINP7 model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
N 1000 170 1000 150 {lab=VG2P}
C {devices/lab_pin.sym} 1000 150 1 0 {name=l33 sig_type=std_logic lab=VG2P}
N 1000 230 1000 250 {lab=X1P}
C {devices/lab_pin.sym} 1000 250 3 0 {name=l34 sig_type=std_logic lab=X1P}
C {sg13g2_pr/cap_cmim.sym} 1000 450 0 0 {name=CINN7 model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
N 1000 420 1000 400 {lab=VG2N}
C {devices/lab_pin.sym} 1000 400 1 0 {name=l35 sig_type=std_logic lab=VG2N}
N 1000 480 1000 500 {lab=X1N}
C {devices/lab_pin.sym} 1000 500 3 0 {name=l36 sig_type=std_logic lab=X1N}
C {sg13g2_pr/cap_cmim.sym} 1100 200 0 0 {name=CINP8 model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
N 1100 170 1100 150 {lab=VG2P}
C {devices/lab_pin.sym} 1100 150 1 0 {name=l37 sig_type=std_logic lab=VG2P}
N 1100 230 1100 250 {lab=X1P}
C {devices/lab_pin.sym} 1100 250 3 0 {name=l38 sig_type=std_logic lab=X1P}
C {sg13g2_pr/cap_cmim.sym} 1100 450 0 0 {name=CINN8 model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
N 1100 420 1100 400 {lab=VG2N}
C {devices/lab_pin.sym} 1100 400 1 0 {name=l39 sig_type=std_logic lab=VG2N}
N 1100 480 1100 500 {lab=X1N}
C {devices/lab_pin.sym} 1100 500 3 0 {name=l40 sig_type=std_logic lab=X1N}
C {ota2.sym} 1500 300 0 0 {name=xota2}
N 1420 220 1400 220 {lab=VDD}
C {devices/lab_pin.sym} 1400 220 0 0 {name=l41 sig_type=std_logic lab=VDD}
N 1420 240 1400 240 {lab=VSS}
C {devices/lab_pin.sym} 1400 240 0 0 {name=l42 sig_type=std_logic lab=VSS}
N 1420 260 1400 260 {lab=VG2P}
C {devices/lab_pin.sym} 1400 260 0 0 {name=l43 sig_type=std_logic lab=VG2P}
N 1420 280 1400 280 {lab=VG2N}
C {devices/lab_pin.sym} 1400 280 0 0 {name=l44 sig_type=std_logic lab=VG2N}
N 1420 300 1400 300 {lab=OUTP}
C {devices/lab_pin.sym} 1400 300 0 0 {name=l45 sig_type=std_logic lab=OUTP}
N 1580 220 1600 220 {lab=OUTN}
C {devices/lab_pin.sym} 1600 220 0 1 {name=l46 sig_type=std_logic lab=OUTN}
N 1580 240 1600 240 {lab=VCM2}
C {devices/lab_pin.sym} 1600 240 0 1 {name=l47 sig_type=std_logic lab=VCM2}
N 1580 260 1600 260 {lab=IBP2}
C {devices/lab_pin.sym} 1600 260 0 1 {name=l48 sig_type=std_logic lab=IBP2}
N 1580 280 1600 280 {lab=IBN2}
C {devices/lab_pin.sym} 1600 280 0 1 {name=l49 sig_type=std_logic lab=IBN2}
T {xota2: OTA: VG2P -> OUTN inverting} 1440 200 0 0 0.18 0.18 {}
C {capbank.sym} 2000 200 0 0 {name=xcbp}
N 1920 100 1900 100 {lab=VDD}
C {devices/lab_pin.sym} 1900 100 0 0 {name=l50 sig_type=std_logic lab=VDD}
N 1920 120 1900 120 {lab=VSS}
C {devices/lab_pin.sym} 1900 120 0 0 {name=l51 sig_type=std_logic lab=VSS}
N 1920 140 1900 140 {lab=VG2P}
C {devices/lab_pin.sym} 1900 140 0 0 {name=l52 sig_type=std_logic lab=VG2P}
N 1920 160 1900 160 {lab=OUTN}
C {devices/lab_pin.sym} 1900 160 0 0 {name=l53 sig_type=std_logic lab=OUTN}
N 1920 180 1900 180 {lab=VHOLD}
C {devices/lab_pin.sym} 1900 180 0 0 {name=l54 sig_type=std_logic lab=VHOLD}
N 1920 200 1900 200 {lab=EN1}
C {devices/lab_pin.sym} 1900 200 0 0 {name=l55 sig_type=std_logic lab=EN1}
N 2080 100 2100 100 {lab=EN1B}
C {devices/lab_pin.sym} 2100 100 0 1 {name=l56 sig_type=std_logic lab=EN1B}
N 2080 120 2100 120 {lab=EN2}
C {devices/lab_pin.sym} 2100 120 0 1 {name=l57 sig_type=std_logic lab=EN2}
N 2080 140 2100 140 {lab=EN2B}
C {devices/lab_pin.sym} 2100 140 0 1 {name=l58 sig_type=std_logic lab=EN2B}
N 2080 160 2100 160 {lab=EN3}
C {devices/lab_pin.sym} 2100 160 0 1 {name=l59 sig_type=std_logic lab=EN3}
N 2080 180 2100 180 {lab=EN3B}
C {devices/lab_pin.sym} 2100 180 0 1 {name=l60 sig_type=std_logic lab=EN3B}
T {xcbp: feedback VG2P-OUTN} 1940 90 0 0 0.18 0.18 {}
C {capbank.sym} 2000 500 0 0 {name=xcbn}
N 1920 400 1900 400 {lab=VDD}
C {devices/lab_pin.sym} 1900 400 0 0 {name=l61 sig_type=std_logic lab=VDD}
N 1920 420 1900 420 {lab=VSS}
C {devices/lab_pin.sym} 1900 420 0 0 {name=l62 sig_type=std_logic lab=VSS}
N 1920 440 1900 440 {lab=VG2N}
C {devices/lab_pin.sym} 1900 440 0 0 {name=l63 sig_type=std_logic lab=VG2N}
N 1920 460 1900 460 {lab=OUTP}
C {devices/lab_pin.sym} 1900 460 0 0 {name=l64 sig_type=std_logic lab=OUTP}
N 1920 480 1900 480 {lab=VHOLD}
C {devices/lab_pin.sym} 1900 480 0 0 {name=l65 sig_type=std_logic lab=VHOLD}
N 1920 500 1900 500 {lab=EN1}
C {devices/lab_pin.sym} 1900 500 0 0 {name=l66 sig_type=std_logic lab=EN1}
N 2080 400 2100 400 {lab=EN1B}
C {devices/lab_pin.sym} 2100 400 0 1 {name=l67 sig_type=std_logic lab=EN1B}
N 2080 420 2100 420 {lab=EN2}
C {devices/lab_pin.sym} 2100 420 0 1 {name=l68 sig_type=std_logic lab=EN2}
N 2080 440 2100 440 {lab=EN2B}
C {devices/lab_pin.sym} 2100 440 0 1 {name=l69 sig_type=std_logic lab=EN2B}
N 2080 460 2100 460 {lab=EN3}
C {devices/lab_pin.sym} 2100 460 0 1 {name=l70 sig_type=std_logic lab=EN3}
N 2080 480 2100 480 {lab=EN3B}
C {devices/lab_pin.sym} 2100 480 0 1 {name=l71 sig_type=std_logic lab=EN3B}
T {xcbn: feedback VG2N-OUTP} 1940 390 0 0 0.18 0.18 {}
C {dcfb2.sym} 2500 200 0 0 {name=xdcp}
N 2420 120 2400 120 {lab=VDD}
C {devices/lab_pin.sym} 2400 120 0 0 {name=l72 sig_type=std_logic lab=VDD}
N 2420 140 2400 140 {lab=VSS}
C {devices/lab_pin.sym} 2400 140 0 0 {name=l73 sig_type=std_logic lab=VSS}
N 2420 160 2400 160 {lab=OUTN}
C {devices/lab_pin.sym} 2400 160 0 0 {name=l74 sig_type=std_logic lab=OUTN}
N 2420 180 2400 180 {lab=LS2N}
C {devices/lab_pin.sym} 2400 180 0 0 {name=l75 sig_type=std_logic lab=LS2N}
N 2420 200 2400 200 {lab=VG2P}
C {devices/lab_pin.sym} 2400 200 0 0 {name=l76 sig_type=std_logic lab=VG2P}
N 2580 120 2600 120 {lab=PRGP}
C {devices/lab_pin.sym} 2600 120 0 1 {name=l77 sig_type=std_logic lab=PRGP}
N 2580 140 2600 140 {lab=SET}
C {devices/lab_pin.sym} 2600 140 0 1 {name=l78 sig_type=std_logic lab=SET}
N 2580 160 2600 160 {lab=SETB}
C {devices/lab_pin.sym} 2600 160 0 1 {name=l79 sig_type=std_logic lab=SETB}
N 2580 180 2600 180 {lab=IBN2}
C {devices/lab_pin.sym} 2600 180 0 1 {name=l80 sig_type=std_logic lab=IBN2}
T {xdcp: PR2 from LS2N to VG2P, gates on PRGP} 2440 100 0 0 0.18 0.18 {}
C {dcfb2.sym} 2500 500 0 0 {name=xdcn}
N 2420 420 2400 420 {lab=VDD}
C {devices/lab_pin.sym} 2400 420 0 0 {name=l81 sig_type=std_logic lab=VDD}
N 2420 440 2400 440 {lab=VSS}
C {devices/lab_pin.sym} 2400 440 0 0 {name=l82 sig_type=std_logic lab=VSS}
N 2420 460 2400 460 {lab=OUTP}
C {devices/lab_pin.sym} 2400 460 0 0 {name=l83 sig_type=std_logic lab=OUTP}
N 2420 480 2400 480 {lab=LS2P}
C {devices/lab_pin.sym} 2400 480 0 0 {name=l84 sig_type=std_logic lab=LS2P}
N 2420 500 2400 500 {lab=VG2N}
C {devices/lab_pin.sym} 2400 500 0 0 {name=l85 sig_type=std_logic lab=VG2N}
N 2580 420 2600 420 {lab=PRGN}
C {devices/lab_pin.sym} 2600 420 0 1 {name=l86 sig_type=std_logic lab=PRGN}
N 2580 440 2600 440 {lab=SET}
C {devices/lab_pin.sym} 2600 440 0 1 {name=l87 sig_type=std_logic lab=SET}
N 2580 460 2600 460 {lab=SETB}
C {devices/lab_pin.sym} 2600 460 0 1 {name=l88 sig_type=std_logic lab=SETB}
N 2580 480 2600 480 {lab=IBN2}
C {devices/lab_pin.sym} 2600 480 0 1 {name=l89 sig_type=std_logic lab=IBN2}
T {xdcn: PR2 from LS2P to VG2N, gates on PRGN} 2440 400 0 0 0.18 0.18 {}
C {devices/iopin.sym} -200 100 0 0 {name=p90 lab=VDD}
C {devices/iopin.sym} -200 130 0 0 {name=p91 lab=VSS}
C {devices/ipin.sym} -200 160 0 0 {name=p92 lab=X1P}
C {devices/ipin.sym} -200 190 0 0 {name=p93 lab=X1N}
C {devices/opin.sym} -200 220 0 0 {name=p94 lab=OUTP}
C {devices/opin.sym} -200 250 0 0 {name=p95 lab=OUTN}
C {devices/ipin.sym} -200 280 0 0 {name=p96 lab=VTUNE}
C {devices/ipin.sym} -200 310 0 0 {name=p97 lab=VCM2}
C {devices/ipin.sym} -200 340 0 0 {name=p98 lab=VHOLD}
C {devices/ipin.sym} -200 370 0 0 {name=p99 lab=EN1}
C {devices/ipin.sym} -200 400 0 0 {name=p100 lab=EN1B}
C {devices/ipin.sym} -200 430 0 0 {name=p101 lab=EN2}
C {devices/ipin.sym} -200 460 0 0 {name=p102 lab=EN2B}
C {devices/ipin.sym} -200 490 0 0 {name=p103 lab=EN3}
C {devices/ipin.sym} -200 520 0 0 {name=p104 lab=EN3B}
C {devices/ipin.sym} -200 550 0 0 {name=p105 lab=SET}
C {devices/ipin.sym} -200 580 0 0 {name=p106 lab=SETB}
C {devices/iopin.sym} -200 610 0 0 {name=p107 lab=IBP2}
C {devices/iopin.sym} -200 640 0 0 {name=p108 lab=IBN2}
T {VTUNE sets the current of the PR2 replicas in dcfb2 (design review, R20). A tail of w 25 nA units from IBP2 (w = 1 + en1 + 2 en2 + 4 en3, R24) is steered by VTUNE against VHOLD (VDD/2):
at VTUNE_HIGH_FC = VDD/2 - 0.2 V it all goes into MND, copied 1:1 to each replica (25 nA); at VTUNE_LOW_FC = VDD/2 + 0.3 V it all goes into
MNE (128 units), of which one unit's copy reaches each replica (0.2 nA). The window's ratio of 128 is a count of identical devices, and both
ends are currents from IREF at every corner and supply (R10), not thresholds. MPD mirrors the sum into both replicas; MSC* take the
same sum back out of LS2N and LS2P, so that the followers' current, and LS2, do not move with VTUNE. While SET is high, MTP sends the whole tail
into MND whatever VTUNE is: the replicas start at their high current and settle from above (the least current, 0.2 nA, would take ms
to charge PRG from below).} 0 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1200 0 0 {name=MTT l=40u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 120 1170 140 1170 {lab=VDD}
C {devices/lab_pin.sym} 140 1170 0 1 {name=l1000 sig_type=std_logic lab=VDD}
N 80 1200 60 1200 {lab=IBP2}
C {devices/lab_pin.sym} 60 1200 0 0 {name=l1001 sig_type=std_logic lab=IBP2}
N 120 1230 140 1230 {lab=TT}
C {devices/lab_pin.sym} 140 1230 0 1 {name=l1002 sig_type=std_logic lab=TT}
N 120 1200 140 1200 {lab=VDD}
C {devices/lab_pin.sym} 140 1200 0 1 {name=l1003 sig_type=std_logic lab=VDD}
T {MTT: tail 25 nA from MBP (2u/4u, 250 nA) by length (simulated 25.0 nA at tt, ss 0 C and ff 70 C); it sets both ends alike; sized with the window's ratio for a margin of 2 against the VG2-LS offsets of up to 17 mV that the bench reads 0.3 ms after release} 170 1190 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1200 0 0 {name=MTA l=2u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 520 1170 540 1170 {lab=TT}
C {devices/lab_pin.sym} 540 1170 0 1 {name=l1004 sig_type=std_logic lab=TT}
N 480 1200 460 1200 {lab=VTUNE}
C {devices/lab_pin.sym} 460 1200 0 0 {name=l1005 sig_type=std_logic lab=VTUNE}
N 520 1230 540 1230 {lab=ND}
C {devices/lab_pin.sym} 540 1230 0 1 {name=l1006 sig_type=std_logic lab=ND}
N 520 1200 540 1200 {lab=TT}
C {devices/lab_pin.sym} 540 1200 0 1 {name=l1007 sig_type=std_logic lab=TT}
T {MTA: vtune side, w/l 4: at code 3's 200 nA as a w/l 0.5 unit at 25 nA, so TT stays low enough for MTT at VTUNE_LOW_FC; 123 mV over MND at ss_cold, 1.08 V, code 3 (vdsat 98 mV)} 570 1190 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1200 0 0 {name=MTB l=2u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 920 1170 940 1170 {lab=TT}
C {devices/lab_pin.sym} 940 1170 0 1 {name=l1008 sig_type=std_logic lab=TT}
N 880 1200 860 1200 {lab=VHOLD}
C {devices/lab_pin.sym} 860 1200 0 0 {name=l1009 sig_type=std_logic lab=VHOLD}
N 920 1230 940 1230 {lab=NE}
C {devices/lab_pin.sym} 940 1230 0 1 {name=l1010 sig_type=std_logic lab=NE}
N 920 1200 940 1200 {lab=TT}
C {devices/lab_pin.sym} 940 1200 0 1 {name=l1011 sig_type=std_logic lab=TT}
T {MTB: vhold side, as MTA; leaves MTT 153 mV at VTUNE_LOW_FC, ss_cold, 1.08 V, code 3 (vdsat 133 mV)} 970 1190 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1200 0 0 {name=MTP l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1320 1170 1340 1170 {lab=TT}
C {devices/lab_pin.sym} 1340 1170 0 1 {name=l1012 sig_type=std_logic lab=TT}
N 1280 1200 1260 1200 {lab=SETL}
C {devices/lab_pin.sym} 1260 1200 0 0 {name=l1013 sig_type=std_logic lab=SETL}
N 1320 1230 1340 1230 {lab=ND}
C {devices/lab_pin.sym} 1340 1230 0 1 {name=l1014 sig_type=std_logic lab=ND}
N 1320 1200 1340 1200 {lab=TT}
C {devices/lab_pin.sym} 1340 1200 0 1 {name=l1015 sig_type=std_logic lab=TT}
T {MTP: while SET is high takes the whole tail into MND: the replicas preset high; its gate SETL rises after SET falls, so the preset ends once the settle switches are open} 1370 1190 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1500 0 0 {name=MND l=1u w=8u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
N 120 1470 140 1470 {lab=ND}
C {devices/lab_pin.sym} 140 1470 0 1 {name=l1016 sig_type=std_logic lab=ND}
N 80 1500 60 1500 {lab=ND}
C {devices/lab_pin.sym} 60 1500 0 0 {name=l1017 sig_type=std_logic lab=ND}
N 120 1530 140 1530 {lab=VSS}
C {devices/lab_pin.sym} 140 1530 0 1 {name=l1018 sig_type=std_logic lab=VSS}
N 120 1500 140 1500 {lab=VSS}
C {devices/lab_pin.sym} 140 1500 0 1 {name=l1019 sig_type=std_logic lab=VSS}
T {MND: hv diode, w/l 8 in 1u/1u fingers: 0.61 V at 200 nA at ss_cold, under MTA; gate area kept small, as its discharge after SET adds to the least current} 170 1490 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1500 0 0 {name=MNO l=1u w=8u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
N 520 1470 540 1470 {lab=PD}
C {devices/lab_pin.sym} 540 1470 0 1 {name=l1020 sig_type=std_logic lab=PD}
N 480 1500 460 1500 {lab=ND}
C {devices/lab_pin.sym} 460 1500 0 0 {name=l1021 sig_type=std_logic lab=ND}
N 520 1530 540 1530 {lab=VSS}
C {devices/lab_pin.sym} 540 1530 0 1 {name=l1022 sig_type=std_logic lab=VSS}
N 520 1500 540 1500 {lab=VSS}
C {devices/lab_pin.sym} 540 1500 0 1 {name=l1023 sig_type=std_logic lab=VSS}
T {MNO: 1:1 copy of MND into MPD} 570 1490 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1500 0 0 {name=MSCDP l=1u w=8u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
N 920 1470 940 1470 {lab=LS2N}
C {devices/lab_pin.sym} 940 1470 0 1 {name=l1024 sig_type=std_logic lab=LS2N}
N 880 1500 860 1500 {lab=ND}
C {devices/lab_pin.sym} 860 1500 0 0 {name=l1025 sig_type=std_logic lab=ND}
N 920 1530 940 1530 {lab=VSS}
C {devices/lab_pin.sym} 940 1530 0 1 {name=l1026 sig_type=std_logic lab=VSS}
N 920 1500 940 1500 {lab=VSS}
C {devices/lab_pin.sym} 940 1500 0 1 {name=l1027 sig_type=std_logic lab=VSS}
T {MSCDP: 1:1 copy of MND out of LS2N (xdcp's replica source)} 970 1490 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1500 0 0 {name=MSCDN l=1u w=8u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1320 1470 1340 1470 {lab=LS2P}
C {devices/lab_pin.sym} 1340 1470 0 1 {name=l1028 sig_type=std_logic lab=LS2P}
N 1280 1500 1260 1500 {lab=ND}
C {devices/lab_pin.sym} 1260 1500 0 0 {name=l1029 sig_type=std_logic lab=ND}
N 1320 1530 1340 1530 {lab=VSS}
C {devices/lab_pin.sym} 1340 1530 0 1 {name=l1030 sig_type=std_logic lab=VSS}
N 1320 1500 1340 1500 {lab=VSS}
C {devices/lab_pin.sym} 1340 1500 0 1 {name=l1031 sig_type=std_logic lab=VSS}
T {MSCDN: as MSCDP, out of LS2P} 1370 1490 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1800 0 0 {name=MNE l=2u w=256u ng=256 m=1 model=sg13_hv_nmos spiceprefix=X}
N 120 1770 140 1770 {lab=NE}
C {devices/lab_pin.sym} 140 1770 0 1 {name=l1032 sig_type=std_logic lab=NE}
N 80 1800 60 1800 {lab=NE}
C {devices/lab_pin.sym} 60 1800 0 0 {name=l1033 sig_type=std_logic lab=NE}
N 120 1830 140 1830 {lab=VSS}
C {devices/lab_pin.sym} 140 1830 0 1 {name=l1034 sig_type=std_logic lab=VSS}
N 120 1800 140 1800 {lab=VSS}
C {devices/lab_pin.sym} 140 1800 0 1 {name=l1035 sig_type=std_logic lab=VSS}
T {MNE: diode, 128 units of 2u/2u (256 fingers of 1u)} 170 1790 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1800 0 0 {name=MNEO l=2u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 520 1770 540 1770 {lab=PD}
C {devices/lab_pin.sym} 540 1770 0 1 {name=l1036 sig_type=std_logic lab=PD}
N 480 1800 460 1800 {lab=NE}
C {devices/lab_pin.sym} 460 1800 0 0 {name=l1037 sig_type=std_logic lab=NE}
N 520 1830 540 1830 {lab=VSS}
C {devices/lab_pin.sym} 540 1830 0 1 {name=l1038 sig_type=std_logic lab=VSS}
N 520 1800 540 1800 {lab=VSS}
C {devices/lab_pin.sym} 540 1800 0 1 {name=l1039 sig_type=std_logic lab=VSS}
T {MNEO: 1 unit: 1/128 of MNE into MPD} 570 1790 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1800 0 0 {name=MSCEP l=2u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 920 1770 940 1770 {lab=LS2N}
C {devices/lab_pin.sym} 940 1770 0 1 {name=l1040 sig_type=std_logic lab=LS2N}
N 880 1800 860 1800 {lab=NE}
C {devices/lab_pin.sym} 860 1800 0 0 {name=l1041 sig_type=std_logic lab=NE}
N 920 1830 940 1830 {lab=VSS}
C {devices/lab_pin.sym} 940 1830 0 1 {name=l1042 sig_type=std_logic lab=VSS}
N 920 1800 940 1800 {lab=VSS}
C {devices/lab_pin.sym} 940 1800 0 1 {name=l1043 sig_type=std_logic lab=VSS}
T {MSCEP: 1/128 of MNE out of LS2N} 970 1790 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1800 0 0 {name=MSCEN l=2u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1320 1770 1340 1770 {lab=LS2P}
C {devices/lab_pin.sym} 1340 1770 0 1 {name=l1044 sig_type=std_logic lab=LS2P}
N 1280 1800 1260 1800 {lab=NE}
C {devices/lab_pin.sym} 1260 1800 0 0 {name=l1045 sig_type=std_logic lab=NE}
N 1320 1830 1340 1830 {lab=VSS}
C {devices/lab_pin.sym} 1340 1830 0 1 {name=l1046 sig_type=std_logic lab=VSS}
N 1320 1800 1340 1800 {lab=VSS}
C {devices/lab_pin.sym} 1340 1800 0 1 {name=l1047 sig_type=std_logic lab=VSS}
T {MSCEN: as MSCEP, out of LS2P} 1370 1790 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 2100 0 0 {name=MPD l=2u w=4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 120 2070 140 2070 {lab=VDD}
C {devices/lab_pin.sym} 140 2070 0 1 {name=l1048 sig_type=std_logic lab=VDD}
N 80 2100 60 2100 {lab=PD}
C {devices/lab_pin.sym} 60 2100 0 0 {name=l1049 sig_type=std_logic lab=PD}
N 120 2130 140 2130 {lab=PD}
C {devices/lab_pin.sym} 140 2130 0 1 {name=l1050 sig_type=std_logic lab=PD}
N 120 2100 140 2100 {lab=VDD}
C {devices/lab_pin.sym} 140 2100 0 1 {name=l1051 sig_type=std_logic lab=VDD}
T {MPD: hv diode, 4u/2u: VSG 0.67 V at 25 nA, ss 0 C} 170 2090 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 2100 0 0 {name=MPOP l=2u w=4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 520 2070 540 2070 {lab=VDD}
C {devices/lab_pin.sym} 540 2070 0 1 {name=l1052 sig_type=std_logic lab=VDD}
N 480 2100 460 2100 {lab=PD}
C {devices/lab_pin.sym} 460 2100 0 0 {name=l1053 sig_type=std_logic lab=PD}
N 520 2130 540 2130 {lab=PRGP}
C {devices/lab_pin.sym} 540 2130 0 1 {name=l1054 sig_type=std_logic lab=PRGP}
N 520 2100 540 2100 {lab=VDD}
C {devices/lab_pin.sym} 540 2100 0 1 {name=l1055 sig_type=std_logic lab=VDD}
T {MPOP: 1:1 into xdcp's replica (PRGP); thick oxide on PRG (no gate current); 0.19 V over PRG at ss_cold, 1.08 V} 570 2090 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 2100 0 0 {name=MPON l=2u w=4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 920 2070 940 2070 {lab=VDD}
C {devices/lab_pin.sym} 940 2070 0 1 {name=l1056 sig_type=std_logic lab=VDD}
N 880 2100 860 2100 {lab=PD}
C {devices/lab_pin.sym} 860 2100 0 0 {name=l1057 sig_type=std_logic lab=PD}
N 920 2130 940 2130 {lab=PRGN}
C {devices/lab_pin.sym} 940 2130 0 1 {name=l1058 sig_type=std_logic lab=PRGN}
N 920 2100 940 2100 {lab=VDD}
C {devices/lab_pin.sym} 940 2100 0 1 {name=l1059 sig_type=std_logic lab=VDD}
T {MPON: into xdcn's replica (PRGN), as MPOP} 970 2090 0 0 0.18 0.18 {}
T {Wire loads (design review, R11): floorplan per side, Cin2 as a row of 8 units (10 um pitch, 80 um), the capbank's row of 8 beside it,
OTA2 between the two sides, dcfb2 at the VG2 end of each row, the VTUNE converter beside OTA2. 0.1 fF/um of route plus 1 fF a via stack;
cap_cmim's Metal5 bottom plate has about 7 aF/um2 to substrate. VG2 is on the top plates (TopMetal1, over the Metal5 plates), so
the array's bottom-plate parasitic is on X1P/X1N here and on the switched plates in capbank.} 1700 900 0 0 0.2 0.2 {}
C {devices/capa.sym} 1700 1100 0 0 {name=CW_VG2P m=1 value=17f footprint=1206 device="ceramic capacitor"}
N 1700 1070 1720 1070 {lab=VG2P}
C {devices/lab_pin.sym} 1720 1070 0 1 {name=l1060 sig_type=std_logic lab=VG2P}
N 1700 1130 1720 1130 {lab=VSS}
C {devices/lab_pin.sym} 1720 1130 0 1 {name=l1061 sig_type=std_logic lab=VSS}
T {CW_VG2P: along the Cin2 row (80 um), to OTA2 (30 um) and to dcfb2 (30 um): 140 um + 3 via stacks} 1740 1090 0 0 0.18 0.18 {}
C {devices/capa.sym} 1700 1200 0 0 {name=CW_VG2N m=1 value=17f footprint=1206 device="ceramic capacitor"}
N 1700 1170 1720 1170 {lab=VG2N}
C {devices/lab_pin.sym} 1720 1170 0 1 {name=l1062 sig_type=std_logic lab=VG2N}
N 1700 1230 1720 1230 {lab=VSS}
C {devices/lab_pin.sym} 1720 1230 0 1 {name=l1063 sig_type=std_logic lab=VSS}
T {CW_VG2N: as CW_VG2P} 1740 1190 0 0 0.18 0.18 {}
C {devices/capa.sym} 1700 1300 0 0 {name=CW_X1P m=1 value=13f footprint=1206 device="ceramic capacitor"}
N 1700 1270 1720 1270 {lab=X1P}
C {devices/lab_pin.sym} 1720 1270 0 1 {name=l1064 sig_type=std_logic lab=X1P}
N 1700 1330 1720 1330 {lab=VSS}
C {devices/lab_pin.sym} 1720 1330 0 1 {name=l1065 sig_type=std_logic lab=VSS}
T {CW_X1P: Cin2's bottom plates, 8 x 65.6 um2 x 7 aF = 3.7 fF, + 80 um along the row + 1 via stack} 1740 1290 0 0 0.18 0.18 {}
C {devices/capa.sym} 1700 1400 0 0 {name=CW_X1N m=1 value=13f footprint=1206 device="ceramic capacitor"}
N 1700 1370 1720 1370 {lab=X1N}
C {devices/lab_pin.sym} 1720 1370 0 1 {name=l1066 sig_type=std_logic lab=X1N}
N 1700 1430 1720 1430 {lab=VSS}
C {devices/lab_pin.sym} 1720 1430 0 1 {name=l1067 sig_type=std_logic lab=VSS}
T {CW_X1N: as CW_X1P} 1740 1390 0 0 0.18 0.18 {}
C {devices/capa.sym} 1700 1500 0 0 {name=CW_OUTP m=1 value=13f footprint=1206 device="ceramic capacitor"}
N 1700 1470 1720 1470 {lab=OUTP}
C {devices/lab_pin.sym} 1720 1470 0 1 {name=l1068 sig_type=std_logic lab=OUTP}
N 1700 1530 1720 1530 {lab=VSS}
C {devices/lab_pin.sym} 1720 1530 0 1 {name=l1069 sig_type=std_logic lab=VSS}
T {CW_OUTP: OTA2 output to the far capbank (60 um), to dcfb2's follower (40 um): 100 um + 3 via stacks} 1740 1490 0 0 0.18 0.18 {}
C {devices/capa.sym} 1700 1600 0 0 {name=CW_OUTN m=1 value=13f footprint=1206 device="ceramic capacitor"}
N 1700 1570 1720 1570 {lab=OUTN}
C {devices/lab_pin.sym} 1720 1570 0 1 {name=l1070 sig_type=std_logic lab=OUTN}
N 1700 1630 1720 1630 {lab=VSS}
C {devices/lab_pin.sym} 1720 1630 0 1 {name=l1071 sig_type=std_logic lab=VSS}
T {CW_OUTN: as CW_OUTP} 1740 1590 0 0 0.18 0.18 {}
C {devices/capa.sym} 1700 1700 0 0 {name=CW_LS2P m=1 value=12f footprint=1206 device="ceramic capacitor"}
N 1700 1670 1720 1670 {lab=LS2P}
C {devices/lab_pin.sym} 1720 1670 0 1 {name=l1072 sig_type=std_logic lab=LS2P}
N 1700 1730 1720 1730 {lab=VSS}
C {devices/lab_pin.sym} 1720 1730 0 1 {name=l1073 sig_type=std_logic lab=VSS}
T {CW_LS2P: converter's sinks to xdcn: 100 um + 2 via stacks} 1740 1690 0 0 0.18 0.18 {}
C {devices/capa.sym} 1700 1800 0 0 {name=CW_LS2N m=1 value=12f footprint=1206 device="ceramic capacitor"}
N 1700 1770 1720 1770 {lab=LS2N}
C {devices/lab_pin.sym} 1720 1770 0 1 {name=l1074 sig_type=std_logic lab=LS2N}
N 1700 1830 1720 1830 {lab=VSS}
C {devices/lab_pin.sym} 1720 1830 0 1 {name=l1075 sig_type=std_logic lab=VSS}
T {CW_LS2N: as CW_LS2P, to xdcp} 1740 1790 0 0 0.18 0.18 {}
C {devices/capa.sym} 1700 1900 0 0 {name=CW_PRGP m=1 value=12f footprint=1206 device="ceramic capacitor"}
N 1700 1870 1720 1870 {lab=PRGP}
C {devices/lab_pin.sym} 1720 1870 0 1 {name=l1076 sig_type=std_logic lab=PRGP}
N 1700 1930 1720 1930 {lab=VSS}
C {devices/lab_pin.sym} 1720 1930 0 1 {name=l1077 sig_type=std_logic lab=VSS}
T {CW_PRGP: converter to xdcp's replica: 100 um + 2 via stacks} 1740 1890 0 0 0.18 0.18 {}
C {devices/capa.sym} 1700 2000 0 0 {name=CW_PRGN m=1 value=12f footprint=1206 device="ceramic capacitor"}
N 1700 1970 1720 1970 {lab=PRGN}
C {devices/lab_pin.sym} 1720 1970 0 1 {name=l1078 sig_type=std_logic lab=PRGN}
N 1700 2030 1720 2030 {lab=VSS}
C {devices/lab_pin.sym} 1720 2030 0 1 {name=l1079 sig_type=std_logic lab=VSS}
T {CW_PRGN: as CW_PRGP} 1740 1990 0 0 0.18 0.18 {}
C {devices/capa.sym} 1700 2100 0 0 {name=CW_TT m=1 value=7f footprint=1206 device="ceramic capacitor"}
N 1700 2070 1720 2070 {lab=TT}
C {devices/lab_pin.sym} 1720 2070 0 1 {name=l1080 sig_type=std_logic lab=TT}
N 1700 2130 1720 2130 {lab=VSS}
C {devices/lab_pin.sym} 1720 2130 0 1 {name=l1081 sig_type=std_logic lab=VSS}
T {CW_TT: pair sources and the eight tail legs: 50 um + 2 via stacks} 1740 2090 0 0 0.18 0.18 {}
C {devices/capa.sym} 1700 2200 0 0 {name=CW_ND m=1 value=5f footprint=1206 device="ceramic capacitor"}
N 1700 2170 1720 2170 {lab=ND}
C {devices/lab_pin.sym} 1720 2170 0 1 {name=l1082 sig_type=std_logic lab=ND}
N 1700 2230 1720 2230 {lab=VSS}
C {devices/lab_pin.sym} 1720 2230 0 1 {name=l1083 sig_type=std_logic lab=VSS}
T {CW_ND: MND to its three copies: 40 um + 1 via stack} 1740 2190 0 0 0.18 0.18 {}
C {devices/capa.sym} 1700 2300 0 0 {name=CW_NE m=1 value=4f footprint=1206 device="ceramic capacitor"}
N 1700 2270 1720 2270 {lab=NE}
C {devices/lab_pin.sym} 1720 2270 0 1 {name=l1084 sig_type=std_logic lab=NE}
N 1700 2330 1720 2330 {lab=VSS}
C {devices/lab_pin.sym} 1720 2330 0 1 {name=l1085 sig_type=std_logic lab=VSS}
T {CW_NE: MNE to its three copies: 30 um + 1 via stack} 1740 2290 0 0 0.18 0.18 {}
C {devices/capa.sym} 1700 2400 0 0 {name=CW_PD m=1 value=4f footprint=1206 device="ceramic capacitor"}
N 1700 2370 1720 2370 {lab=PD}
C {devices/lab_pin.sym} 1720 2370 0 1 {name=l1086 sig_type=std_logic lab=PD}
N 1700 2430 1720 2430 {lab=VSS}
C {devices/lab_pin.sym} 1720 2430 0 1 {name=l1087 sig_type=std_logic lab=VSS}
T {CW_PD: MPD to both outputs: 30 um + 1 via stack} 1740 2390 0 0 0.18 0.18 {}
C {devices/capa.sym} 2600 1100 0 0 {name=CW_VTUNE m=1 value=6f footprint=1206 device="ceramic capacitor"}
N 2600 1070 2620 1070 {lab=VTUNE}
C {devices/lab_pin.sym} 2620 1070 0 1 {name=l1088 sig_type=std_logic lab=VTUNE}
N 2600 1130 2620 1130 {lab=VSS}
C {devices/lab_pin.sym} 2620 1130 0 1 {name=l1089 sig_type=std_logic lab=VSS}
T {CW_VTUNE: pin route to MTA: 50 um + 1 via stack} 2640 1090 0 0 0.18 0.18 {}
C {devices/capa.sym} 2600 1200 0 0 {name=CW_VHOLD m=1 value=17f footprint=1206 device="ceramic capacitor"}
N 2600 1170 2620 1170 {lab=VHOLD}
C {devices/lab_pin.sym} 2620 1170 0 1 {name=l1090 sig_type=std_logic lab=VHOLD}
N 2600 1230 2620 1230 {lab=VSS}
C {devices/lab_pin.sym} 2620 1230 0 1 {name=l1091 sig_type=std_logic lab=VSS}
T {CW_VHOLD: to both capbanks and MTB: 150 um + 2 via stacks} 2640 1190 0 0 0.18 0.18 {}
C {devices/capa.sym} 2600 1300 0 0 {name=CW_VCM2 m=1 value=6f footprint=1206 device="ceramic capacitor"}
N 2600 1270 2620 1270 {lab=VCM2}
C {devices/lab_pin.sym} 2620 1270 0 1 {name=l1092 sig_type=std_logic lab=VCM2}
N 2600 1330 2620 1330 {lab=VSS}
C {devices/lab_pin.sym} 2620 1330 0 1 {name=l1093 sig_type=std_logic lab=VSS}
T {CW_VCM2: to OTA2's CMFB: 50 um + 1 via stack (its own unloaded branch, R9: a route only)} 2640 1290 0 0 0.18 0.18 {}
C {devices/capa.sym} 2600 1400 0 0 {name=CW_IBP2 m=1 value=15f footprint=1206 device="ceramic capacitor"}
N 2600 1370 2620 1370 {lab=IBP2}
C {devices/lab_pin.sym} 2620 1370 0 1 {name=l1094 sig_type=std_logic lab=IBP2}
N 2600 1430 2620 1430 {lab=VSS}
C {devices/lab_pin.sym} 2620 1430 0 1 {name=l1095 sig_type=std_logic lab=VSS}
T {CW_IBP2: MBP to the OTA2 mirrors, MTT and its legs: 130 um + 2 via stacks} 2640 1390 0 0 0.18 0.18 {}
C {devices/capa.sym} 2600 1500 0 0 {name=CW_IBN2 m=1 value=22f footprint=1206 device="ceramic capacitor"}
N 2600 1470 2620 1470 {lab=IBN2}
C {devices/lab_pin.sym} 2620 1470 0 1 {name=l1096 sig_type=std_logic lab=IBN2}
N 2600 1530 2620 1530 {lab=VSS}
C {devices/lab_pin.sym} 2620 1530 0 1 {name=l1097 sig_type=std_logic lab=VSS}
T {CW_IBN2: MBN to OTA2 and both dcfb2 sinks: 200 um + 2 via stacks} 2640 1490 0 0 0.18 0.18 {}
C {devices/capa.sym} 2600 1600 0 0 {name=CW_SET m=1 value=22f footprint=1206 device="ceramic capacitor"}
N 2600 1570 2620 1570 {lab=SET}
C {devices/lab_pin.sym} 2620 1570 0 1 {name=l1098 sig_type=std_logic lab=SET}
N 2600 1630 2620 1630 {lab=VSS}
C {devices/lab_pin.sym} 2620 1630 0 1 {name=l1099 sig_type=std_logic lab=VSS}
T {CW_SET: to both dcfb2: 200 um + 2 via stacks} 2640 1590 0 0 0.18 0.18 {}
C {devices/capa.sym} 2600 1700 0 0 {name=CW_SETB m=1 value=22f footprint=1206 device="ceramic capacitor"}
N 2600 1670 2620 1670 {lab=SETB}
C {devices/lab_pin.sym} 2620 1670 0 1 {name=l1100 sig_type=std_logic lab=SETB}
N 2600 1730 2620 1730 {lab=VSS}
C {devices/lab_pin.sym} 2620 1730 0 1 {name=l1101 sig_type=std_logic lab=VSS}
T {CW_SETB: to both dcfb2 and MTP: 200 um + 2 via stacks} 2640 1690 0 0 0.18 0.18 {}
C {devices/capa.sym} 2600 1800 0 0 {name=CW_EN1 m=1 value=12f footprint=1206 device="ceramic capacitor"}
N 2600 1770 2620 1770 {lab=EN1}
C {devices/lab_pin.sym} 2620 1770 0 1 {name=l1102 sig_type=std_logic lab=EN1}
N 2600 1830 2620 1830 {lab=VSS}
C {devices/lab_pin.sym} 2620 1830 0 1 {name=l1103 sig_type=std_logic lab=VSS}
T {CW_EN1: to both capbanks: 100 um + 2 via stacks} 2640 1790 0 0 0.18 0.18 {}
C {devices/capa.sym} 2600 1900 0 0 {name=CW_EN1B m=1 value=17f footprint=1206 device="ceramic capacitor"}
N 2600 1870 2620 1870 {lab=EN1B}
C {devices/lab_pin.sym} 2620 1870 0 1 {name=l1104 sig_type=std_logic lab=EN1B}
N 2600 1930 2620 1930 {lab=VSS}
C {devices/lab_pin.sym} 2620 1930 0 1 {name=l1105 sig_type=std_logic lab=VSS}
T {CW_EN1B: to both capbanks and the tail switches: 150 um + 2 via stacks} 2640 1890 0 0 0.18 0.18 {}
C {devices/capa.sym} 2600 2000 0 0 {name=CW_EN2 m=1 value=12f footprint=1206 device="ceramic capacitor"}
N 2600 1970 2620 1970 {lab=EN2}
C {devices/lab_pin.sym} 2620 1970 0 1 {name=l1106 sig_type=std_logic lab=EN2}
N 2600 2030 2620 2030 {lab=VSS}
C {devices/lab_pin.sym} 2620 2030 0 1 {name=l1107 sig_type=std_logic lab=VSS}
T {CW_EN2: as CW_EN1} 2640 1990 0 0 0.18 0.18 {}
C {devices/capa.sym} 2600 2100 0 0 {name=CW_EN2B m=1 value=17f footprint=1206 device="ceramic capacitor"}
N 2600 2070 2620 2070 {lab=EN2B}
C {devices/lab_pin.sym} 2620 2070 0 1 {name=l1108 sig_type=std_logic lab=EN2B}
N 2600 2130 2620 2130 {lab=VSS}
C {devices/lab_pin.sym} 2620 2130 0 1 {name=l1109 sig_type=std_logic lab=VSS}
T {CW_EN2B: to both capbanks and the tail switches: 150 um + 2 via stacks} 2640 2090 0 0 0.18 0.18 {}
C {devices/capa.sym} 2600 2200 0 0 {name=CW_EN3 m=1 value=12f footprint=1206 device="ceramic capacitor"}
N 2600 2170 2620 2170 {lab=EN3}
C {devices/lab_pin.sym} 2620 2170 0 1 {name=l1110 sig_type=std_logic lab=EN3}
N 2600 2230 2620 2230 {lab=VSS}
C {devices/lab_pin.sym} 2620 2230 0 1 {name=l1111 sig_type=std_logic lab=VSS}
T {CW_EN3: as CW_EN1} 2640 2190 0 0 0.18 0.18 {}
C {devices/capa.sym} 2600 2300 0 0 {name=CW_EN3B m=1 value=17f footprint=1206 device="ceramic capacitor"}
N 2600 2270 2620 2270 {lab=EN3B}
C {devices/lab_pin.sym} 2620 2270 0 1 {name=l1112 sig_type=std_logic lab=EN3B}
N 2600 2330 2620 2330 {lab=VSS}
C {devices/lab_pin.sym} 2620 2330 0 1 {name=l1113 sig_type=std_logic lab=VSS}
T {CW_EN3B: to both capbanks and the tail switches: 150 um + 2 via stacks} 2640 2290 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 2600 0 0 {name=MTS1 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 120 2570 140 2570 {lab=VDD}
C {devices/lab_pin.sym} 140 2570 0 1 {name=l1114 sig_type=std_logic lab=VDD}
N 80 2600 60 2600 {lab=EN1B}
C {devices/lab_pin.sym} 60 2600 0 0 {name=l1115 sig_type=std_logic lab=EN1B}
N 120 2630 140 2630 {lab=T1}
C {devices/lab_pin.sym} 140 2630 0 1 {name=l1116 sig_type=std_logic lab=T1}
N 120 2600 140 2600 {lab=VDD}
C {devices/lab_pin.sym} 140 2600 0 1 {name=l1117 sig_type=std_logic lab=VDD}
T {MTS1..MTS3D: leg switches on the supply side, hv for a low off leak; under 1 mV on at 25 nA} 170 2590 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2900 0 0 {name=MTT1 l=40u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 120 2870 140 2870 {lab=T1}
C {devices/lab_pin.sym} 140 2870 0 1 {name=l1118 sig_type=std_logic lab=T1}
N 80 2900 60 2900 {lab=IBP2}
C {devices/lab_pin.sym} 60 2900 0 0 {name=l1119 sig_type=std_logic lab=IBP2}
N 120 2930 140 2930 {lab=TT}
C {devices/lab_pin.sym} 140 2930 0 1 {name=l1120 sig_type=std_logic lab=TT}
N 120 2900 140 2900 {lab=VDD}
C {devices/lab_pin.sym} 140 2900 0 1 {name=l1121 sig_type=std_logic lab=VDD}
T {MTT1..MTT3D: unit legs as MTT, one instance each for separate mismatch draws; 1, 2 and 4 legs on en1, en2, en3} 170 2890 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 2600 0 0 {name=MTS2A l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 520 2570 540 2570 {lab=VDD}
C {devices/lab_pin.sym} 540 2570 0 1 {name=l1122 sig_type=std_logic lab=VDD}
N 480 2600 460 2600 {lab=EN2B}
C {devices/lab_pin.sym} 460 2600 0 0 {name=l1123 sig_type=std_logic lab=EN2B}
N 520 2630 540 2630 {lab=T2A}
C {devices/lab_pin.sym} 540 2630 0 1 {name=l1124 sig_type=std_logic lab=T2A}
N 520 2600 540 2600 {lab=VDD}
C {devices/lab_pin.sym} 540 2600 0 1 {name=l1125 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 2900 0 0 {name=MTT2A l=40u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 520 2870 540 2870 {lab=T2A}
C {devices/lab_pin.sym} 540 2870 0 1 {name=l1126 sig_type=std_logic lab=T2A}
N 480 2900 460 2900 {lab=IBP2}
C {devices/lab_pin.sym} 460 2900 0 0 {name=l1127 sig_type=std_logic lab=IBP2}
N 520 2930 540 2930 {lab=TT}
C {devices/lab_pin.sym} 540 2930 0 1 {name=l1128 sig_type=std_logic lab=TT}
N 520 2900 540 2900 {lab=VDD}
C {devices/lab_pin.sym} 540 2900 0 1 {name=l1129 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 2600 0 0 {name=MTS2B l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 920 2570 940 2570 {lab=VDD}
C {devices/lab_pin.sym} 940 2570 0 1 {name=l1130 sig_type=std_logic lab=VDD}
N 880 2600 860 2600 {lab=EN2B}
C {devices/lab_pin.sym} 860 2600 0 0 {name=l1131 sig_type=std_logic lab=EN2B}
N 920 2630 940 2630 {lab=T2B}
C {devices/lab_pin.sym} 940 2630 0 1 {name=l1132 sig_type=std_logic lab=T2B}
N 920 2600 940 2600 {lab=VDD}
C {devices/lab_pin.sym} 940 2600 0 1 {name=l1133 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2900 0 0 {name=MTT2B l=40u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 920 2870 940 2870 {lab=T2B}
C {devices/lab_pin.sym} 940 2870 0 1 {name=l1134 sig_type=std_logic lab=T2B}
N 880 2900 860 2900 {lab=IBP2}
C {devices/lab_pin.sym} 860 2900 0 0 {name=l1135 sig_type=std_logic lab=IBP2}
N 920 2930 940 2930 {lab=TT}
C {devices/lab_pin.sym} 940 2930 0 1 {name=l1136 sig_type=std_logic lab=TT}
N 920 2900 940 2900 {lab=VDD}
C {devices/lab_pin.sym} 940 2900 0 1 {name=l1137 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 2600 0 0 {name=MTS3A l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1320 2570 1340 2570 {lab=VDD}
C {devices/lab_pin.sym} 1340 2570 0 1 {name=l1138 sig_type=std_logic lab=VDD}
N 1280 2600 1260 2600 {lab=EN3B}
C {devices/lab_pin.sym} 1260 2600 0 0 {name=l1139 sig_type=std_logic lab=EN3B}
N 1320 2630 1340 2630 {lab=T3A}
C {devices/lab_pin.sym} 1340 2630 0 1 {name=l1140 sig_type=std_logic lab=T3A}
N 1320 2600 1340 2600 {lab=VDD}
C {devices/lab_pin.sym} 1340 2600 0 1 {name=l1141 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 2900 0 0 {name=MTT3A l=40u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1320 2870 1340 2870 {lab=T3A}
C {devices/lab_pin.sym} 1340 2870 0 1 {name=l1142 sig_type=std_logic lab=T3A}
N 1280 2900 1260 2900 {lab=IBP2}
C {devices/lab_pin.sym} 1260 2900 0 0 {name=l1143 sig_type=std_logic lab=IBP2}
N 1320 2930 1340 2930 {lab=TT}
C {devices/lab_pin.sym} 1340 2930 0 1 {name=l1144 sig_type=std_logic lab=TT}
N 1320 2900 1340 2900 {lab=VDD}
C {devices/lab_pin.sym} 1340 2900 0 1 {name=l1145 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 3200 0 0 {name=MTS3B l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 120 3170 140 3170 {lab=VDD}
C {devices/lab_pin.sym} 140 3170 0 1 {name=l1146 sig_type=std_logic lab=VDD}
N 80 3200 60 3200 {lab=EN3B}
C {devices/lab_pin.sym} 60 3200 0 0 {name=l1147 sig_type=std_logic lab=EN3B}
N 120 3230 140 3230 {lab=T3B}
C {devices/lab_pin.sym} 140 3230 0 1 {name=l1148 sig_type=std_logic lab=T3B}
N 120 3200 140 3200 {lab=VDD}
C {devices/lab_pin.sym} 140 3200 0 1 {name=l1149 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 3500 0 0 {name=MTT3B l=40u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 120 3470 140 3470 {lab=T3B}
C {devices/lab_pin.sym} 140 3470 0 1 {name=l1150 sig_type=std_logic lab=T3B}
N 80 3500 60 3500 {lab=IBP2}
C {devices/lab_pin.sym} 60 3500 0 0 {name=l1151 sig_type=std_logic lab=IBP2}
N 120 3530 140 3530 {lab=TT}
C {devices/lab_pin.sym} 140 3530 0 1 {name=l1152 sig_type=std_logic lab=TT}
N 120 3500 140 3500 {lab=VDD}
C {devices/lab_pin.sym} 140 3500 0 1 {name=l1153 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 3200 0 0 {name=MTS3C l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 520 3170 540 3170 {lab=VDD}
C {devices/lab_pin.sym} 540 3170 0 1 {name=l1154 sig_type=std_logic lab=VDD}
N 480 3200 460 3200 {lab=EN3B}
C {devices/lab_pin.sym} 460 3200 0 0 {name=l1155 sig_type=std_logic lab=EN3B}
N 520 3230 540 3230 {lab=T3C}
C {devices/lab_pin.sym} 540 3230 0 1 {name=l1156 sig_type=std_logic lab=T3C}
N 520 3200 540 3200 {lab=VDD}
C {devices/lab_pin.sym} 540 3200 0 1 {name=l1157 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 3500 0 0 {name=MTT3C l=40u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 520 3470 540 3470 {lab=T3C}
C {devices/lab_pin.sym} 540 3470 0 1 {name=l1158 sig_type=std_logic lab=T3C}
N 480 3500 460 3500 {lab=IBP2}
C {devices/lab_pin.sym} 460 3500 0 0 {name=l1159 sig_type=std_logic lab=IBP2}
N 520 3530 540 3530 {lab=TT}
C {devices/lab_pin.sym} 540 3530 0 1 {name=l1160 sig_type=std_logic lab=TT}
N 520 3500 540 3500 {lab=VDD}
C {devices/lab_pin.sym} 540 3500 0 1 {name=l1161 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 3200 0 0 {name=MTS3D l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 920 3170 940 3170 {lab=VDD}
C {devices/lab_pin.sym} 940 3170 0 1 {name=l1162 sig_type=std_logic lab=VDD}
N 880 3200 860 3200 {lab=EN3B}
C {devices/lab_pin.sym} 860 3200 0 0 {name=l1163 sig_type=std_logic lab=EN3B}
N 920 3230 940 3230 {lab=T3D}
C {devices/lab_pin.sym} 940 3230 0 1 {name=l1164 sig_type=std_logic lab=T3D}
N 920 3200 940 3200 {lab=VDD}
C {devices/lab_pin.sym} 940 3200 0 1 {name=l1165 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 3500 0 0 {name=MTT3D l=40u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 920 3470 940 3470 {lab=T3D}
C {devices/lab_pin.sym} 940 3470 0 1 {name=l1166 sig_type=std_logic lab=T3D}
N 880 3500 860 3500 {lab=IBP2}
C {devices/lab_pin.sym} 860 3500 0 0 {name=l1167 sig_type=std_logic lab=IBP2}
N 920 3530 940 3530 {lab=TT}
C {devices/lab_pin.sym} 940 3530 0 1 {name=l1168 sig_type=std_logic lab=TT}
N 920 3500 940 3500 {lab=VDD}
C {devices/lab_pin.sym} 940 3500 0 1 {name=l1169 sig_type=std_logic lab=VDD}
C {devices/capa.sym} 1700 2500 0 0 {name=CW_T1 m=1 value=1.5f footprint=1206 device="ceramic capacitor"}
N 1700 2470 1720 2470 {lab=T1}
C {devices/lab_pin.sym} 1720 2470 0 1 {name=l1170 sig_type=std_logic lab=T1}
N 1700 2530 1720 2530 {lab=VSS}
C {devices/lab_pin.sym} 1720 2530 0 1 {name=l1171 sig_type=std_logic lab=VSS}
T {CW_T1..CW_T3D: switch to its leg: 5 um + 1 via stack} 1740 2490 0 0 0.18 0.18 {}
C {devices/capa.sym} 1700 2600 0 0 {name=CW_T2A m=1 value=1.5f footprint=1206 device="ceramic capacitor"}
N 1700 2570 1720 2570 {lab=T2A}
C {devices/lab_pin.sym} 1720 2570 0 1 {name=l1172 sig_type=std_logic lab=T2A}
N 1700 2630 1720 2630 {lab=VSS}
C {devices/lab_pin.sym} 1720 2630 0 1 {name=l1173 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1700 2700 0 0 {name=CW_T2B m=1 value=1.5f footprint=1206 device="ceramic capacitor"}
N 1700 2670 1720 2670 {lab=T2B}
C {devices/lab_pin.sym} 1720 2670 0 1 {name=l1174 sig_type=std_logic lab=T2B}
N 1700 2730 1720 2730 {lab=VSS}
C {devices/lab_pin.sym} 1720 2730 0 1 {name=l1175 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1700 2800 0 0 {name=CW_T3A m=1 value=1.5f footprint=1206 device="ceramic capacitor"}
N 1700 2770 1720 2770 {lab=T3A}
C {devices/lab_pin.sym} 1720 2770 0 1 {name=l1176 sig_type=std_logic lab=T3A}
N 1700 2830 1720 2830 {lab=VSS}
C {devices/lab_pin.sym} 1720 2830 0 1 {name=l1177 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1700 2900 0 0 {name=CW_T3B m=1 value=1.5f footprint=1206 device="ceramic capacitor"}
N 1700 2870 1720 2870 {lab=T3B}
C {devices/lab_pin.sym} 1720 2870 0 1 {name=l1178 sig_type=std_logic lab=T3B}
N 1700 2930 1720 2930 {lab=VSS}
C {devices/lab_pin.sym} 1720 2930 0 1 {name=l1179 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1700 3000 0 0 {name=CW_T3C m=1 value=1.5f footprint=1206 device="ceramic capacitor"}
N 1700 2970 1720 2970 {lab=T3C}
C {devices/lab_pin.sym} 1720 2970 0 1 {name=l1180 sig_type=std_logic lab=T3C}
N 1700 3030 1720 3030 {lab=VSS}
C {devices/lab_pin.sym} 1720 3030 0 1 {name=l1181 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1700 3100 0 0 {name=CW_T3D m=1 value=1.5f footprint=1206 device="ceramic capacitor"}
N 1700 3070 1720 3070 {lab=T3D}
C {devices/lab_pin.sym} 1720 3070 0 1 {name=l1182 sig_type=std_logic lab=T3D}
N 1700 3130 1720 3130 {lab=VSS}
C {devices/lab_pin.sym} 1720 3130 0 1 {name=l1183 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3620 1200 0 0 {name=MLP l=20u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3600 1200 3560 1200 {lab=SET}
C {devices/lab_pin.sym} 3560 1200 0 0 {name=l2001 sig_type=std_logic lab=SET}
N 3640 1170 3640 1140 {lab=VDD}
C {devices/lab_pin.sym} 3640 1140 1 0 {name=l2002 sig_type=std_logic lab=VDD}
N 3640 1230 3640 1260 {lab=SETL}
C {devices/lab_pin.sym} 3640 1260 3 0 {name=l2003 sig_type=std_logic lab=SETL}
N 3640 1200 3680 1200 {lab=VDD}
C {devices/lab_pin.sym} 3680 1200 0 1 {name=l2004 sig_type=std_logic lab=VDD}
T {late setb: the bias block's slow inverter size, one edge after SET} 3730 1160 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3620 1400 0 0 {name=MLN l=20u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3600 1400 3560 1400 {lab=SET}
C {devices/lab_pin.sym} 3560 1400 0 0 {name=l2005 sig_type=std_logic lab=SET}
N 3640 1370 3640 1340 {lab=SETL}
C {devices/lab_pin.sym} 3640 1340 1 0 {name=l2006 sig_type=std_logic lab=SETL}
N 3640 1430 3640 1460 {lab=VSS}
C {devices/lab_pin.sym} 3640 1460 3 0 {name=l2007 sig_type=std_logic lab=VSS}
N 3640 1400 3680 1400 {lab=VSS}
C {devices/lab_pin.sym} 3680 1400 0 1 {name=l2008 sig_type=std_logic lab=VSS}
T {as MLP} 3730 1390 0 0 0.18 0.18 {}
C {devices/capa.sym} 3620 1600 0 0 {name=CW_SETL m=1 value=3f footprint=1206 device="ceramic capacitor"}
N 3620 1570 3640 1570 {lab=SETL}
C {devices/lab_pin.sym} 3640 1570 0 1 {name=l2009 sig_type=std_logic lab=SETL}
N 3620 1630 3640 1630 {lab=VSS}
C {devices/lab_pin.sym} 3640 1630 0 1 {name=l2010 sig_type=std_logic lab=VSS}
T {CW_SETL: inverter to MTP, ~20 um + 1 via stack} 3660 1590 0 0 0.18 0.18 {}
