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
L 4 -70 140 70 140 {}
L 4 -70 0 -70 140 {}
L 4 70 0 70 140 {}
B 5 -92.5 17.5 -87.5 22.5 {name=VDD dir=inout}
L 4 -90 20 -70 20 {}
T {VDD} -66 13 0 0 0.2 0.2 {}
B 5 -92.5 37.5 -87.5 42.5 {name=VSS dir=inout}
L 4 -90 40 -70 40 {}
T {VSS} -66 33 0 0 0.2 0.2 {}
B 5 -92.5 57.5 -87.5 62.5 {name=X dir=in}
L 4 -90 60 -70 60 {}
T {X} -66 53 0 0 0.2 0.2 {}
B 5 87.5 17.5 92.5 22.5 {name=VG dir=inout}
L 4 70 20 90 20 {}
T {VG} 66 13 0 1 0.2 0.2 {}
B 5 87.5 37.5 92.5 42.5 {name=LS dir=out}
L 4 70 40 90 40 {}
T {LS} 66 33 0 1 0.2 0.2 {}
B 5 87.5 57.5 92.5 62.5 {name=LSB dir=inout}
L 4 70 60 90 60 {}
T {LSB} 66 53 0 1 0.2 0.2 {}
B 5 -92.5 77.5 -87.5 82.5 {name=VBW dir=in}
L 4 -90 80 -70 80 {}
T {VBW} -66 73 0 0 0.2 0.2 {}
B 5 -92.5 97.5 -87.5 102.5 {name=VBQ dir=in}
L 4 -90 100 -70 100 {}
T {VBQ} -66 93 0 0 0.2 0.2 {}
B 5 -92.5 117.5 -87.5 122.5 {name=POR dir=in}
L 4 -90 120 -70 120 {}
T {POR} -66 113 0 0 0.2 0.2 {}
T {@symname} -70 -22 0 0 0.3 0.3 {}
T {@name} -70 -40 0 0 0.25 0.25 {}
T {dcfb1: stage-1 DC feedback, one side} -70 148 0 0 0.15 0.15 {layer=8}
T {X: OTA output; LS = X - VGS follower; VG: OTA input (PR node)} -70 160 0 0 0.15 0.15 {layer=8}
T {VBW: follower sink gate (25 nA); VBQ: replica sink gate (pA)} -70 172 0 0 0.15 0.15 {layer=8}
T {POR high: settle switch VG-LSB closed; LSB joins both sides} -70 184 0 0 0.15 0.15 {layer=8}
