v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -200 120 -200 {}
L 4 -120 160 120 160 {}
L 4 -120 -200 -120 160 {}
L 4 120 -200 120 160 {}
B 5 -142.5 -162.5 -137.5 -157.5 {name=VDD dir=inout}
L 4 -140 -160 -120 -160 {}
T {VDD} -115 -166 0 0 0.2 0.2 {}
B 5 -142.5 -122.5 -137.5 -117.5 {name=VSS dir=inout}
L 4 -140 -120 -120 -120 {}
T {VSS} -115 -126 0 0 0.2 0.2 {}
B 5 -142.5 -82.5 -137.5 -77.5 {name=PG dir=in}
L 4 -140 -80 -120 -80 {}
T {PG} -115 -86 0 0 0.2 0.2 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=PC dir=in}
L 4 -140 -40 -120 -40 {}
T {PC} -115 -46 0 0 0.2 0.2 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=NG dir=in}
L 4 -140 0 -120 0 {}
T {NG} -115 -6 0 0 0.2 0.2 {}
B 5 -142.5 37.5 -137.5 42.5 {name=NC dir=in}
L 4 -140 40 -120 40 {}
T {NC} -115 34 0 0 0.2 0.2 {}
B 5 -142.5 77.5 -137.5 82.5 {name=SET dir=in}
L 4 -140 80 -120 80 {}
T {SET} -115 74 0 0 0.2 0.2 {}
B 5 -142.5 117.5 -137.5 122.5 {name=SETB dir=in}
L 4 -140 120 -120 120 {}
T {SETB} -115 114 0 0 0.2 0.2 {}
B 5 137.5 -162.5 142.5 -157.5 {name=VHOLD dir=out}
L 4 120 -160 140 -160 {}
T {VHOLD} 115 -166 0 1 0.2 0.2 {}
B 5 137.5 -122.5 142.5 -117.5 {name=IBP1 dir=out}
L 4 120 -120 140 -120 {}
T {IBP1} 115 -126 0 1 0.2 0.2 {}
B 5 137.5 -82.5 142.5 -77.5 {name=IBN1 dir=out}
L 4 120 -80 140 -80 {}
T {IBN1} 115 -86 0 1 0.2 0.2 {}
B 5 137.5 -42.5 142.5 -37.5 {name=IBP2 dir=out}
L 4 120 -40 140 -40 {}
T {IBP2} 115 -46 0 1 0.2 0.2 {}
B 5 137.5 -2.5 142.5 2.5 {name=IBN2 dir=out}
L 4 120 0 140 0 {}
T {IBN2} 115 -6 0 1 0.2 0.2 {}
T {@symname} 0 -230 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 165 0 0 0.25 0.25 {hcenter=true}
