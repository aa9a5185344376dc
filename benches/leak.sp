Pilnoa leak bench: DC current into VG1 and VG2 other than the pseudo-resistor's channel (design review, R1 and R8)
* Conditions as the specification's reading of 'every bench': ideal VDD at the corner's vdd,
* 10 kOhm (noiseless) + 1 nF electrode model on each input, driven in antiphase by one
* differential source around the bench ground, 1 TOhm (noiseless) from each pin to ground,
* 2 pF on each output, 500 nA drawn out of IREF, VTUNE at VTUNE_LOW_FC, G1 G0 static.
* Code 0, in the state 0.4 ms after power-up (the pulse ends near 80 us). The chain is build/netlists/pilnoa_leak.spice
* (tools/probe_netlist.py leak): the product's netlist with a 0 V ammeter in every branch that
* reaches an OTA input (VG1P, VG1N, VG2P, VG2N) other than the pseudo-resistor's channel: the OTA's
* input pin (the pair's gate) and the settle switch's terminal on VG. The capacitors on VG have no
* DC path in the kit's model. The leakage into each input is minus the sum of its ammeters (an
* ammeter reads current out of VG). Prints vg1_leak_fa and vg2_leak_fa, the larger magnitude of the
* two sides, and each side's signed figure.
.include build/netlists/pilnoa.spice
.include build/netlists/pilnoa_leak.spice
.include benches/vtune.inc
.include benches/supply.inc

vsrc vd 0 dc 0
esp ep 0 vd 0 0.5
esn en 0 vd 0 -0.5
.include benches/electrode.inc

xdut vdd 0 inp inn outp outn iref g1 g0 vtune pilnoa_leak

.control
set num_threads=1
* Operating point: the state 0.3 ms after power-up, from ngspice's transient operating point with the
* sources of benches/supply.inc ramping up inside it (the power-on pulse ends near 80 us). The nodes
* that femtoampere pseudo-resistors hold have no DC solution that Newton's method finds, and the
* power-on pulse must have run and released the settle switches (design review, R3, R18). reset
* brings back ngspice's default optran (10 us), so optran is given before every analysis.
optran 0 0 0 0.2u 0.3m 0
op
let vg1p_leak_fa = -(i(v.xdut.xstage1.vam_inp) + i(v.xdut.xstage1.xdcp.vam_sw)) * 1e15
let vg1n_leak_fa = -(i(v.xdut.xstage1.vam_inn) + i(v.xdut.xstage1.xdcn.vam_sw)) * 1e15
let vg2p_leak_fa = -(i(v.xdut.xstage2.vam_inp) + i(v.xdut.xstage2.xdcp.vam_sw)) * 1e15
let vg2n_leak_fa = -(i(v.xdut.xstage2.vam_inn) + i(v.xdut.xstage2.xdcn.vam_sw)) * 1e15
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
