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
N 2580 120 2600 120 {lab=VTUNE}
C {devices/lab_pin.sym} 2600 120 0 1 {name=l77 sig_type=std_logic lab=VTUNE}
N 2580 140 2600 140 {lab=POR}
C {devices/lab_pin.sym} 2600 140 0 1 {name=l78 sig_type=std_logic lab=POR}
N 2580 160 2600 160 {lab=PORB}
C {devices/lab_pin.sym} 2600 160 0 1 {name=l79 sig_type=std_logic lab=PORB}
N 2580 180 2600 180 {lab=IBN2}
C {devices/lab_pin.sym} 2600 180 0 1 {name=l80 sig_type=std_logic lab=IBN2}
T {xdcp: PR2 from LS2N to VG2P} 2440 100 0 0 0.18 0.18 {}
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
N 2580 420 2600 420 {lab=VTUNE}
C {devices/lab_pin.sym} 2600 420 0 1 {name=l86 sig_type=std_logic lab=VTUNE}
N 2580 440 2600 440 {lab=POR}
C {devices/lab_pin.sym} 2600 440 0 1 {name=l87 sig_type=std_logic lab=POR}
N 2580 460 2600 460 {lab=PORB}
C {devices/lab_pin.sym} 2600 460 0 1 {name=l88 sig_type=std_logic lab=PORB}
N 2580 480 2600 480 {lab=IBN2}
C {devices/lab_pin.sym} 2600 480 0 1 {name=l89 sig_type=std_logic lab=IBN2}
T {xdcn: PR2 from LS2P to VG2N} 2440 400 0 0 0.18 0.18 {}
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
C {devices/ipin.sym} -200 550 0 0 {name=p105 lab=POR}
C {devices/ipin.sym} -200 580 0 0 {name=p106 lab=PORB}
C {devices/iopin.sym} -200 610 0 0 {name=p107 lab=IBP2}
C {devices/iopin.sym} -200 640 0 0 {name=p108 lab=IBN2}
