Pilnoa leak bench: DC current into VG1 and VG2 other than the pseudo-resistor's channel (design review, R1 and R8)
* Conditions as the specification's reading of 'every bench': ideal VDD at the corner's vdd,
* 10 kOhm (noiseless) + 1 nF electrode model on each input, driven in antiphase by one
* differential source around the bench ground, 1 TOhm (noiseless) from each pin to ground,
* 2 pF on each output, 500 nA drawn out of IREF, VTUNE at VTUNE_LOW_FC, G1 G0 static.
* Code 0. A VCVS copy of each OTA input's DC-feedback source (the follower output LS of the
* opposite side) holds the input (VG1P, VG1N, VG2P, VG2N) through 1 GOhm: the input then sits within
* microvolts of LS, so the pseudo-resistor between them carries nothing, and the 1 GOhm carries
* exactly what every other device on the node leaks into it: the input pair's gate, the settle
* switch, the capacitors' and junctions' leakage. (A VCVS straight on the node closes the DC loop
* without the capacitive divider, and the power-up transient crawled.) 1 GOhm against the input
* capacitance keeps that loop's corner below 10 Hz. i(E) > 0 is current that flows from the circuit
* into the node. Prints vg1_leak_fa and vg2_leak_fa, the larger magnitude of the
* two sides, and each side's signed figure.
.include build/netlists/pilnoa.spice
.include benches/vtune.inc
.param g1sel=0 g0sel=0

vdd vdd 0 {vdd}
iref iref 0 500n
vg1 g1 0 {g1sel*vdd}
vg0 g0 0 {g0sel*vdd}
vtune vtune 0 {vtune_low}

vsrc vd 0 dc 0
esp ep 0 vd 0 0.5
esn en 0 vd 0 -0.5
rep ep ep1 10k noisy=0
cep ep1 inp 1n
ren en en1 10k noisy=0
cen en1 inn 1n
rlp inp 0 1T noisy=0
rln inn 0 1T noisy=0

xdut vdd 0 inp inn outp outn iref g1 g0 vtune pilnoa
elk1p lk1p 0 xdut.xstage1.ls1n 0 1
rlk1p lk1p xdut.xstage1.vg1p 1G noisy=0
elk1n lk1n 0 xdut.xstage1.ls1p 0 1
rlk1n lk1n xdut.xstage1.vg1n 1G noisy=0
elk2p lk2p 0 xdut.xstage2.ls2n 0 1
rlk2p lk2p xdut.xstage2.vg2p 1G noisy=0
elk2n lk2n 0 xdut.xstage2.ls2p 0 1
rlk2n lk2n xdut.xstage2.vg2n 1G noisy=0
cop outp 0 2p
con outn 0 2p

.control
set num_threads=1
* Operating point: the state 1 ms after power-up, from ngspice's transient op (all sources at their
* values from t = 0), so that the power-on pulse has run and released the settle switches.
optran 0 0 0 0.2u 1m 0
op
let vg1p_leak_fa = i(elk1p) * 1e15
let vg1n_leak_fa = i(elk1n) * 1e15
let vg2p_leak_fa = i(elk2p) * 1e15
let vg2n_leak_fa = i(elk2n) * 1e15
let vg1_leak_fa = abs(vg1p_leak_fa)
if abs(vg1n_leak_fa) > vg1_leak_fa
  let vg1_leak_fa = abs(vg1n_leak_fa)
end
let vg2_leak_fa = abs(vg2p_leak_fa)
if abs(vg2n_leak_fa) > vg2_leak_fa
  let vg2_leak_fa = abs(vg2n_leak_fa)
end
print vg1p_leak_fa vg1n_leak_fa vg2p_leak_fa vg2n_leak_fa
print vg1_leak_fa vg2_leak_fa
.endc
.end
