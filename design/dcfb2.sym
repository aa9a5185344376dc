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
L 4 -60 40 60 40 {}
L 4 -60 -100 -60 40 {}
L 4 60 -100 60 40 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=VDD dir=inout}
L 4 -80 -80 -60 -80 {}
T {VDD} -55 -86 0 0 0.15 0.15 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=VSS dir=inout}
L 4 -80 -60 -60 -60 {}
T {VSS} -55 -66 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=OUT dir=in}
L 4 -80 -40 -60 -40 {}
T {OUT} -55 -46 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=LS dir=out}
L 4 -80 -20 -60 -20 {}
T {LS} -55 -26 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VG dir=inout}
L 4 -80 0 -60 0 {}
T {VG} -55 -6 0 0 0.15 0.15 {}
B 5 77.5 -82.5 82.5 -77.5 {name=PRG dir=in}
L 4 60 -80 80 -80 {}
T {PRG} 55 -86 0 1 0.15 0.15 {}
B 5 77.5 -62.5 82.5 -57.5 {name=SET dir=in}
L 4 60 -60 80 -60 {}
T {SET} 55 -66 0 1 0.15 0.15 {}
B 5 77.5 -42.5 82.5 -37.5 {name=SETB dir=in}
L 4 60 -40 80 -40 {}
T {SETB} 55 -46 0 1 0.15 0.15 {}
B 5 77.5 -22.5 82.5 -17.5 {name=VBN dir=in}
L 4 60 -20 80 -20 {}
T {VBN} 55 -26 0 1 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=RT dir=inout}
L 4 -80 20 -60 20 {}
T {RT} -55 14 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=VL dir=inout}
L 4 60 0 80 0 {}
T {VL} 55 -6 0 1 0.15 0.15 {}
T {@symname} -50 -120 0 0 0.25 0.25 {}
T {@name} 65 -120 0 0 0.2 0.2 {}
T {dcfb2: R2 (replica-biased by the current into PRG) from LS to VG, LS = follower of OUT
VDD: supply
VSS: ground
OUT: output to be fed back (follower gate)
LS: follower output (OUT - ~0.25 V)
VG: OTA input node held by the PR
PRG: PR gate node; the replica current (from VTUNE, in stage2) flows in here
SET: settle switch, high = closed
SETB: complement of SET
VBN: NMOS reference gate (50 nA sink)
RT: PR return, the divided copy, replica source
VL: settle level} 100 -100 0 0 0.12 0.12 {layer=8}
