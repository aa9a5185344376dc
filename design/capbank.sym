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
L 4 -60 -120 60 -120 {}
L 4 -60 20 60 20 {}
L 4 -60 -120 -60 20 {}
L 4 60 -120 60 20 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=VDD dir=inout}
L 4 -80 -100 -60 -100 {}
T {VDD} -55 -106 0 0 0.15 0.15 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=VSS dir=inout}
L 4 -80 -80 -60 -80 {}
T {VSS} -55 -86 0 0 0.15 0.15 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=VG dir=inout}
L 4 -80 -60 -60 -60 {}
T {VG} -55 -66 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=OUT dir=inout}
L 4 -80 -40 -60 -40 {}
T {OUT} -55 -46 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=VHOLD dir=in}
L 4 -80 -20 -60 -20 {}
T {VHOLD} -55 -26 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=EN1 dir=in}
L 4 -80 0 -60 0 {}
T {EN1} -55 -6 0 0 0.15 0.15 {}
B 5 77.5 -102.5 82.5 -97.5 {name=EN1B dir=in}
L 4 60 -100 80 -100 {}
T {EN1B} 55 -106 0 1 0.15 0.15 {}
B 5 77.5 -82.5 82.5 -77.5 {name=EN2 dir=in}
L 4 60 -80 80 -80 {}
T {EN2} 55 -86 0 1 0.15 0.15 {}
B 5 77.5 -62.5 82.5 -57.5 {name=EN2B dir=in}
L 4 60 -60 80 -60 {}
T {EN2B} 55 -66 0 1 0.15 0.15 {}
B 5 77.5 -42.5 82.5 -37.5 {name=EN3 dir=in}
L 4 60 -40 80 -40 {}
T {EN3} 55 -46 0 1 0.15 0.15 {}
B 5 77.5 -22.5 82.5 -17.5 {name=EN3B dir=in}
L 4 60 -20 80 -20 {}
T {EN3B} 55 -26 0 1 0.15 0.15 {}
T {@symname} -50 -140 0 0 0.25 0.25 {}
T {@name} 65 -140 0 0 0.2 0.2 {}
T {capbank: switched feedback array, one per side
VDD: supply (PMOS wells)
VSS: ground
VG: OTA input node: one plate of every segment
OUT: output the enabled segments feed back from
VHOLD: VDD/2 hold node for disabled segments
EN1: segment 1 (1 Cu2) to OUT
EN1B: complement
EN2: segment 2 (2 Cu2) to OUT
EN2B: complement
EN3: segment 3 (4 Cu2) to OUT
EN3B: complement} 100 -120 0 0 0.12 0.12 {layer=8}
