v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -20 100 -20 100 480 -100 480 -100 -20 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=VDD dir=inout}
L 4 -120 0 -100 0 {}
T {VDD} -95 -6 0 0 0.15 0.15 {}
B 5 -122.5 17.5 -117.5 22.5 {name=VSS dir=inout}
L 4 -120 20 -100 20 {}
T {VSS} -95 14 0 0 0.15 0.15 {}
B 5 -122.5 37.5 -117.5 42.5 {name=INP0 dir=in}
L 4 -120 40 -100 40 {}
T {INP0} -95 34 0 0 0.15 0.15 {}
B 5 -122.5 57.5 -117.5 62.5 {name=INN0 dir=in}
L 4 -120 60 -100 60 {}
T {INN0} -95 54 0 0 0.15 0.15 {}
B 5 117.5 77.5 122.5 82.5 {name=OUTP0 dir=out}
L 4 100 80 120 80 {}
T {OUTP0} 95 74 0 1 0.15 0.15 {}
B 5 117.5 97.5 122.5 102.5 {name=OUTN0 dir=out}
L 4 100 100 120 100 {}
T {OUTN0} 95 94 0 1 0.15 0.15 {}
B 5 -122.5 117.5 -117.5 122.5 {name=INP1 dir=in}
L 4 -120 120 -100 120 {}
T {INP1} -95 114 0 0 0.15 0.15 {}
B 5 -122.5 137.5 -117.5 142.5 {name=INN1 dir=in}
L 4 -120 140 -100 140 {}
T {INN1} -95 134 0 0 0.15 0.15 {}
B 5 117.5 157.5 122.5 162.5 {name=OUTP1 dir=out}
L 4 100 160 120 160 {}
T {OUTP1} 95 154 0 1 0.15 0.15 {}
B 5 117.5 177.5 122.5 182.5 {name=OUTN1 dir=out}
L 4 100 180 120 180 {}
T {OUTN1} 95 174 0 1 0.15 0.15 {}
B 5 -122.5 197.5 -117.5 202.5 {name=INP2 dir=in}
L 4 -120 200 -100 200 {}
T {INP2} -95 194 0 0 0.15 0.15 {}
B 5 -122.5 217.5 -117.5 222.5 {name=INN2 dir=in}
L 4 -120 220 -100 220 {}
T {INN2} -95 214 0 0 0.15 0.15 {}
B 5 117.5 237.5 122.5 242.5 {name=OUTP2 dir=out}
L 4 100 240 120 240 {}
T {OUTP2} 95 234 0 1 0.15 0.15 {}
B 5 117.5 257.5 122.5 262.5 {name=OUTN2 dir=out}
L 4 100 260 120 260 {}
T {OUTN2} 95 254 0 1 0.15 0.15 {}
B 5 -122.5 277.5 -117.5 282.5 {name=INP3 dir=in}
L 4 -120 280 -100 280 {}
T {INP3} -95 274 0 0 0.15 0.15 {}
B 5 -122.5 297.5 -117.5 302.5 {name=INN3 dir=in}
L 4 -120 300 -100 300 {}
T {INN3} -95 294 0 0 0.15 0.15 {}
B 5 117.5 317.5 122.5 322.5 {name=OUTP3 dir=out}
L 4 100 320 120 320 {}
T {OUTP3} 95 314 0 1 0.15 0.15 {}
B 5 117.5 337.5 122.5 342.5 {name=OUTN3 dir=out}
L 4 100 340 120 340 {}
T {OUTN3} 95 334 0 1 0.15 0.15 {}
B 5 -122.5 357.5 -117.5 362.5 {name=IREF dir=in}
L 4 -120 360 -100 360 {}
T {IREF} -95 354 0 0 0.15 0.15 {}
B 5 -122.5 377.5 -117.5 382.5 {name=G1 dir=in}
L 4 -120 380 -100 380 {}
T {G1} -95 374 0 0 0.15 0.15 {}
B 5 -122.5 397.5 -117.5 402.5 {name=G0 dir=in}
L 4 -120 400 -100 400 {}
T {G0} -95 394 0 0 0.15 0.15 {}
B 5 -122.5 417.5 -117.5 422.5 {name=VTUNE dir=in}
L 4 -120 420 -100 420 {}
T {VTUNE} -95 414 0 0 0.15 0.15 {}
B 5 -122.5 437.5 -117.5 442.5 {name=SETTLE dir=in}
L 4 -120 440 -100 440 {}
T {SETTLE} -95 434 0 0 0.15 0.15 {}
T {@symname} -60 -40 0 0 0.25 0.25 {}
T {@name} -60 485 0 0 0.2 0.2 {}
