v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -100 60 -100 {}
L 4 -60 20 60 20 {}
L 4 -60 -100 -60 20 {}
L 4 60 -100 60 20 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=VDD dir=inout}
L 4 -80 -80 -60 -80 {}
T {VDD} -55 -86 0 0 0.15 0.15 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=VSS dir=inout}
L 4 -80 -60 -60 -60 {}
T {VSS} -55 -66 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=INP dir=in}
L 4 -80 -40 -60 -40 {}
T {INP} -55 -46 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=INN dir=in}
L 4 -80 -20 -60 -20 {}
T {INN} -55 -26 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=OUTP dir=out}
L 4 -80 0 -60 0 {}
T {OUTP} -55 -6 0 0 0.15 0.15 {}
B 5 77.5 -82.5 82.5 -77.5 {name=OUTN dir=out}
L 4 60 -80 80 -80 {}
T {OUTN} 55 -86 0 1 0.15 0.15 {}
B 5 77.5 -62.5 82.5 -57.5 {name=VCM dir=in}
L 4 60 -60 80 -60 {}
T {VCM} 55 -66 0 1 0.15 0.15 {}
B 5 77.5 -42.5 82.5 -37.5 {name=VBP dir=in}
L 4 60 -40 80 -40 {}
T {VBP} 55 -46 0 1 0.15 0.15 {}
B 5 77.5 -22.5 82.5 -17.5 {name=VBN dir=in}
L 4 60 -20 80 -20 {}
T {VBN} 55 -26 0 1 0.15 0.15 {}
T {@symname} -50 -120 0 0 0.25 0.25 {}
T {@name} 65 -120 0 0 0.2 0.2 {}
T {ota2: mirror OTA, OUTP-OUTN = A*(INP-INN), A > 60 dB; ~2.3 uA
VDD: supply
VSS: ground
INP: + input (hv gate, 0.15-0.45 V DC); OUTP follows it
INN: - input (hv gate); OUTN follows it
OUTP: output, CM = VCM
OUTN: output, CM = VCM
VCM: output common-mode reference (gates only)
VBP: gate of the 250 nA PMOS reference diode (stage2)
VBN: gate of the 250 nA NMOS reference diode (stage2)} 100 -100 0 0 0.12 0.12 {layer=8}
