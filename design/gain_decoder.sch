v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gain_decoder: G1 G0 to the capbank enables and their complements, as sg13g2 kit cells.
Static inputs, so the smallest drive (_1) of each cell serves; every output only drives
transmission-gate gates (a few fF). Function as rtl/gain_decoder.sv: code = 2*G1 + G0,
Cf2 = Cu2*(1 + en1 + 2*en2 + 4*en3) gives 8, 4, 2, 1 of stage-2 gain.} -300 -250 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 0 0 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_ }
T {en1 = G0 | G1: segment 1 on at codes 1-3} 120 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -60 -20 0 1 {name=l1 sig_type=std_logic lab=G0}
C {devices/lab_pin.sym} -60 20 0 1 {name=l2 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 60 0 0 0 {name=l3 sig_type=std_logic lab=EN1}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 0 150 0 0 {name=x2 VDD=VDD VSS=VSS prefix=sg13g2_ }
T {en1b: complement for the PMOS of segment 1's gates} 120 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -60 130 0 1 {name=l4 sig_type=std_logic lab=G0}
C {devices/lab_pin.sym} -60 170 0 1 {name=l5 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 60 150 0 0 {name=l6 sig_type=std_logic lab=EN1B}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 0 300 0 0 {name=x3 VDD=VDD VSS=VSS prefix=sg13g2_ }
T {en2 = G1: segment 2 on at codes 2-3} 120 290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -40 300 0 1 {name=l7 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 40 300 0 0 {name=l8 sig_type=std_logic lab=EN2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 450 0 0 {name=x4 VDD=VDD VSS=VSS prefix=sg13g2_ }
T {en2b} 120 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -40 450 0 1 {name=l9 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 40 450 0 0 {name=l10 sig_type=std_logic lab=EN2B}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 0 600 0 0 {name=x5 VDD=VDD VSS=VSS prefix=sg13g2_ }
T {en3 = G0 & G1: segment 4 on at code 3} 120 590 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -60 580 0 1 {name=l11 sig_type=std_logic lab=G0}
C {devices/lab_pin.sym} -60 620 0 1 {name=l12 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 60 600 0 0 {name=l13 sig_type=std_logic lab=EN3}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 0 750 0 0 {name=x6 VDD=VDD VSS=VSS prefix=sg13g2_ }
T {en3b} 120 740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -60 730 0 1 {name=l14 sig_type=std_logic lab=G0}
C {devices/lab_pin.sym} -60 770 0 1 {name=l15 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 60 750 0 0 {name=l16 sig_type=std_logic lab=EN3B}
C {devices/iopin.sym} -400 -150 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -120 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -90 0 0 {name=p3 lab=G1}
C {devices/ipin.sym} -400 -60 0 0 {name=p4 lab=G0}
C {devices/opin.sym} -400 -30 0 0 {name=p5 lab=EN1}
C {devices/opin.sym} -400 0 0 0 {name=p6 lab=EN1B}
C {devices/opin.sym} -400 30 0 0 {name=p7 lab=EN2}
C {devices/opin.sym} -400 60 0 0 {name=p8 lab=EN2B}
C {devices/opin.sym} -400 90 0 0 {name=p9 lab=EN3}
C {devices/opin.sym} -400 120 0 0 {name=p10 lab=EN3B}
