v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -180 120 -180 {}
L 4 -120 140 120 140 {}
L 4 -120 -180 -120 140 {}
L 4 120 -180 120 140 {}
B 5 -142.5 -142.5 -137.5 -137.5 {name=VDD dir=inout}
L 4 -140 -140 -120 -140 {}
T {VDD} -115 -146 0 0 0.2 0.2 {}
B 5 -142.5 -102.5 -137.5 -97.5 {name=VSS dir=inout}
L 4 -140 -100 -120 -100 {}
T {VSS} -115 -106 0 0 0.2 0.2 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=IREF dir=in}
L 4 -140 -60 -120 -60 {}
T {IREF} -115 -66 0 0 0.2 0.2 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=SETTLE dir=in}
L 4 -140 -20 -120 -20 {}
T {SETTLE} -115 -26 0 0 0.2 0.2 {}
B 5 137.5 -142.5 142.5 -137.5 {name=SET dir=out}
L 4 120 -140 140 -140 {}
T {SET} 115 -146 0 1 0.2 0.2 {}
B 5 137.5 -102.5 142.5 -97.5 {name=SETB dir=out}
L 4 120 -100 140 -100 {}
T {SETB} 115 -106 0 1 0.2 0.2 {}
B 5 137.5 -62.5 142.5 -57.5 {name=VCM1 dir=out}
L 4 120 -60 140 -60 {}
T {VCM1} 115 -66 0 1 0.2 0.2 {}
B 5 137.5 -22.5 142.5 -17.5 {name=VCM2 dir=out}
L 4 120 -20 140 -20 {}
T {VCM2} 115 -26 0 1 0.2 0.2 {}
B 5 137.5 17.5 142.5 22.5 {name=PC dir=out}
L 4 120 20 140 20 {}
T {PC} 115 14 0 1 0.2 0.2 {}
B 5 137.5 57.5 142.5 62.5 {name=NG dir=out}
L 4 120 60 140 60 {}
T {NG} 115 54 0 1 0.2 0.2 {}
B 5 137.5 97.5 142.5 102.5 {name=NC dir=out}
L 4 120 100 140 100 {}
T {NC} 115 94 0 1 0.2 0.2 {}
T {@symname} 0 -210 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 145 0 0 0.25 0.25 {hcenter=true}
