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
L 4 -60 -200 60 -200 {}
L 4 -60 20 60 20 {}
L 4 -60 -200 -60 20 {}
L 4 60 -200 60 20 {}
B 5 -82.5 -182.5 -77.5 -177.5 {name=VDD dir=inout}
L 4 -80 -180 -60 -180 {}
T {VDD} -55 -186 0 0 0.15 0.15 {}
B 5 -82.5 -162.5 -77.5 -157.5 {name=VSS dir=inout}
L 4 -80 -160 -60 -160 {}
T {VSS} -55 -166 0 0 0.15 0.15 {}
B 5 -82.5 -142.5 -77.5 -137.5 {name=X1P dir=in}
L 4 -80 -140 -60 -140 {}
T {X1P} -55 -146 0 0 0.15 0.15 {}
B 5 -82.5 -122.5 -77.5 -117.5 {name=X1N dir=in}
L 4 -80 -120 -60 -120 {}
T {X1N} -55 -126 0 0 0.15 0.15 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=OUTP dir=out}
L 4 -80 -100 -60 -100 {}
T {OUTP} -55 -106 0 0 0.15 0.15 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=OUTN dir=out}
L 4 -80 -80 -60 -80 {}
T {OUTN} -55 -86 0 0 0.15 0.15 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=VTUNE dir=in}
L 4 -80 -60 -60 -60 {}
T {VTUNE} -55 -66 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=VCM2 dir=in}
L 4 -80 -40 -60 -40 {}
T {VCM2} -55 -46 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=VHOLD dir=in}
L 4 -80 -20 -60 -20 {}
T {VHOLD} -55 -26 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=EN1 dir=in}
L 4 -80 0 -60 0 {}
T {EN1} -55 -6 0 0 0.15 0.15 {}
B 5 77.5 -182.5 82.5 -177.5 {name=EN1B dir=in}
L 4 60 -180 80 -180 {}
T {EN1B} 55 -186 0 1 0.15 0.15 {}
B 5 77.5 -162.5 82.5 -157.5 {name=EN2 dir=in}
L 4 60 -160 80 -160 {}
T {EN2} 55 -166 0 1 0.15 0.15 {}
B 5 77.5 -142.5 82.5 -137.5 {name=EN2B dir=in}
L 4 60 -140 80 -140 {}
T {EN2B} 55 -146 0 1 0.15 0.15 {}
B 5 77.5 -122.5 82.5 -117.5 {name=EN3 dir=in}
L 4 60 -120 80 -120 {}
T {EN3} 55 -126 0 1 0.15 0.15 {}
B 5 77.5 -102.5 82.5 -97.5 {name=EN3B dir=in}
L 4 60 -100 80 -100 {}
T {EN3B} 55 -106 0 1 0.15 0.15 {}
B 5 77.5 -82.5 82.5 -77.5 {name=SET dir=in}
L 4 60 -80 80 -80 {}
T {SET} 55 -86 0 1 0.15 0.15 {}
B 5 77.5 -62.5 82.5 -57.5 {name=SETB dir=in}
L 4 60 -60 80 -60 {}
T {SETB} 55 -66 0 1 0.15 0.15 {}
B 5 77.5 -42.5 82.5 -37.5 {name=IBP2 dir=inout}
L 4 60 -40 80 -40 {}
T {IBP2} 55 -46 0 1 0.15 0.15 {}
B 5 77.5 -22.5 82.5 -17.5 {name=IBN2 dir=inout}
L 4 60 -20 80 -20 {}
T {IBN2} 55 -26 0 1 0.15 0.15 {}
T {@symname} -50 -220 0 0 0.25 0.25 {}
T {@name} 65 -220 0 0 0.2 0.2 {}
T {stage2: second stage of Pilnoa, about 2.9 uA
VDD: supply 1.08-1.32 V
VSS: ground
X1P: stage-1 output +
X1N: stage-1 output -
OUTP: output +, CM VDD/2
OUTN: output -
VTUNE: PR2 gates: lower corner
VCM2: CMFB reference VDD/2 (unloaded)
VHOLD: capbank hold VDD/2
EN1: gain code
EN1B: 
EN2: 
EN2B: 
EN3: 
EN3B: 
SET: power-on pulse or SETTLE, high = settle
SETB: complement (not used inside: the release chain takes SET)
IBP2: 250 nA sunk by the bias block (PMOS diode here)
IBN2: 250 nA sourced by the bias block (NMOS diode here)} 100 -200 0 0 0.12 0.12 {layer=8}
