v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -120 80 -120 80 120 -80 120 -80 -120 {}
T {@symname} -60 -140 0 0 0.25 0.25 {}
T {@name} -60 125 0 0 0.2 0.2 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=VDD dir=inout}
L 4 -100 -100 -80 -100 {}
T {VDD} -75 -106 0 0 0.15 0.15 {}
B 5 -102.5 -74.5 -97.5 -69.5 {name=VSS dir=inout}
L 4 -100 -72 -80 -72 {}
T {VSS} -75 -78 0 0 0.15 0.15 {}
B 5 -102.5 -46.5 -97.5 -41.5 {name=INP dir=in}
L 4 -100 -44 -80 -44 {}
T {INP} -75 -50 0 0 0.15 0.15 {}
B 5 -102.5 -18.5 -97.5 -13.5 {name=INN dir=in}
L 4 -100 -16 -80 -16 {}
T {INN} -75 -22 0 0 0.15 0.15 {}
B 5 97.5 -22.5 102.5 -17.5 {name=OUTP dir=out}
L 4 100 -20 80 -20 {}
T {OUTP} 75 -26 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=OUTN dir=out}
L 4 100 20 80 20 {}
T {OUTN} 75 14 0 1 0.15 0.15 {}
B 5 -102.5 9.5 -97.5 14.5 {name=IREF dir=in}
L 4 -100 12 -80 12 {}
T {IREF} -75 6 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=G1 dir=in}
L 4 -100 40 -80 40 {}
T {G1} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 65.5 -97.5 70.5 {name=G0 dir=in}
L 4 -100 68 -80 68 {}
T {G0} -75 62 0 0 0.15 0.15 {}
B 5 -102.5 93.5 -97.5 98.5 {name=VTUNE dir=in}
L 4 -100 96 -80 96 {}
T {VTUNE} -75 90 0 0 0.15 0.15 {}
B 5 -102.5 107.5 -97.5 112.5 {name=SETTLE dir=in}
L 4 -100 110 -80 110 {}
T {SETTLE} -75 104 0 0 0.15 0.15 {}
