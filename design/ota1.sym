v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 0 70 0 {}
L 4 -70 180 70 180 {}
L 4 -70 0 -70 180 {}
L 4 70 0 70 180 {}
B 5 -92.5 17.5 -87.5 22.5 {name=VDD dir=inout}
L 4 -90 20 -70 20 {}
T {VDD} -66 13 0 0 0.2 0.2 {}
B 5 -92.5 37.5 -87.5 42.5 {name=VSS dir=inout}
L 4 -90 40 -70 40 {}
T {VSS} -66 33 0 0 0.2 0.2 {}
B 5 -92.5 57.5 -87.5 62.5 {name=INP dir=in}
L 4 -90 60 -70 60 {}
T {INP} -66 53 0 0 0.2 0.2 {}
B 5 -92.5 77.5 -87.5 82.5 {name=INN dir=in}
L 4 -90 80 -70 80 {}
T {INN} -66 73 0 0 0.2 0.2 {}
B 5 87.5 17.5 92.5 22.5 {name=OUTP dir=out}
L 4 70 20 90 20 {}
T {OUTP} 66 13 0 1 0.2 0.2 {}
B 5 87.5 37.5 92.5 42.5 {name=OUTN dir=out}
L 4 70 40 90 40 {}
T {OUTN} 66 33 0 1 0.2 0.2 {}
B 5 -92.5 97.5 -87.5 102.5 {name=VCM dir=in}
L 4 -90 100 -70 100 {}
T {VCM} -66 93 0 0 0.2 0.2 {}
B 5 -92.5 117.5 -87.5 122.5 {name=VBP dir=in}
L 4 -90 120 -70 120 {}
T {VBP} -66 113 0 0 0.2 0.2 {}
B 5 -92.5 137.5 -87.5 142.5 {name=VBN dir=in}
L 4 -90 140 -70 140 {}
T {VBN} -66 133 0 0 0.2 0.2 {}
T {@symname} -70 -22 0 0 0.3 0.3 {}
T {@name} -70 -40 0 0 0.25 0.25 {}
T {ota1: folded cascode, hv PMOS pair, PMOS DDA CMFB on trim sinks} -70 188 0 0 0.15 0.15 {layer=8}
T {INP up -> OUTN down (OUTN is the inverting output of INP)} -70 200 0 0 0.15 0.15 {layer=8}
T {VBP/VBN: gates of the 250 nA PMOS/NMOS references} -70 212 0 0 0.15 0.15 {layer=8}
T {VCM: output CM target} -70 224 0 0 0.15 0.15 {layer=8}
