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
L 4 -70 200 70 200 {}
L 4 -70 0 -70 200 {}
L 4 70 0 70 200 {}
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
B 5 87.5 17.5 92.5 22.5 {name=X1P dir=out}
L 4 70 20 90 20 {}
T {X1P} 66 13 0 1 0.2 0.2 {}
B 5 87.5 37.5 92.5 42.5 {name=X1N dir=out}
L 4 70 40 90 40 {}
T {X1N} 66 33 0 1 0.2 0.2 {}
B 5 -92.5 97.5 -87.5 102.5 {name=VCM1 dir=in}
L 4 -90 100 -70 100 {}
T {VCM1} -66 93 0 0 0.2 0.2 {}
B 5 -92.5 117.5 -87.5 122.5 {name=POR dir=in}
L 4 -90 120 -70 120 {}
T {POR} -66 113 0 0 0.2 0.2 {}
B 5 -92.5 137.5 -87.5 142.5 {name=PORB dir=in}
L 4 -90 140 -70 140 {}
T {PORB} -66 133 0 0 0.2 0.2 {}
B 5 -92.5 157.5 -87.5 162.5 {name=IBP1 dir=inout}
L 4 -90 160 -70 160 {}
T {IBP1} -66 153 0 0 0.2 0.2 {}
B 5 -92.5 177.5 -87.5 182.5 {name=IBN1 dir=inout}
L 4 -90 180 -70 180 {}
T {IBN1} -66 173 0 0 0.2 0.2 {}
T {@symname} -70 -22 0 0 0.3 0.3 {}
T {@name} -70 -40 0 0 0.25 0.25 {}
T {stage1: Cin1 = 80 Cu1, Cf1 = Cu1 (Cu1 = 300 fF), A1 = +80} -70 208 0 0 0.15 0.15 {layer=8}
T {IBP1: 250 nA drawn out (PMOS diode here); IBN1: 250 nA pushed in (NMOS diode here)} -70 220 0 0 0.15 0.15 {layer=8}
T {PORB: not used in this cut (kept for the chain port list)} -70 232 0 0 0.15 0.15 {layer=8}
