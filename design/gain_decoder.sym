v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -100 60 -100 60 100 -60 100 -60 -100 {}
T {@symname} -50 -120 0 0 0.25 0.25 {}
T {@name} -50 105 0 0 0.2 0.2 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=VDD dir=inout}
L 4 -80 -80 -60 -80 {}
T {VDD} -55 -86 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=VSS dir=inout}
L 4 -80 -40 -60 -40 {}
T {VSS} -55 -46 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=G1 dir=in}
L 4 -80 0 -60 0 {}
T {G1} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=G0 dir=in}
L 4 -80 40 -60 40 {}
T {G0} -55 34 0 0 0.15 0.15 {}
B 5 77.5 -82.5 82.5 -77.5 {name=EN1 dir=out}
L 4 60 -80 80 -80 {}
T {EN1} 55 -86 0 1 0.15 0.15 {}
B 5 77.5 -52.5 82.5 -47.5 {name=EN1B dir=out}
L 4 60 -50 80 -50 {}
T {EN1B} 55 -56 0 1 0.15 0.15 {}
B 5 77.5 -22.5 82.5 -17.5 {name=EN2 dir=out}
L 4 60 -20 80 -20 {}
T {EN2} 55 -26 0 1 0.15 0.15 {}
B 5 77.5 7.5 82.5 12.5 {name=EN2B dir=out}
L 4 60 10 80 10 {}
T {EN2B} 55 4 0 1 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=EN3 dir=out}
L 4 60 40 80 40 {}
T {EN3} 55 34 0 1 0.15 0.15 {}
B 5 77.5 67.5 82.5 72.5 {name=EN3B dir=out}
L 4 60 70 80 70 {}
T {EN3B} 55 64 0 1 0.15 0.15 {}
