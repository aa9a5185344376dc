Pilnoa leak bench: DC current into VG1 and VG2 other than the pseudo-resistor's channel (design review, R1, R8, R14)
* Conditions as the specification's reading of 'every bench': ideal VDD at the corner's vdd,
* 10 kOhm (noiseless) + 1 nF electrode model on each input, driven in antiphase by one
* differential source around the bench ground, 1 TOhm (noiseless) from each pin to ground,
* 2 pF on each output, 500 nA drawn out of IREF, VTUNE at VTUNE_LOW_FC, G1 G0 static.
* A command bench: tools/flat_bench.py leak flattens the chain (the extraction of a drawn cell in place
* of its schematic), finds by net and terminal every DC path into each OTA input other than the
* pseudo-resistor's channel (the input pair's gate, each settle switch's channel), and runs this deck
* on it: code 0, the state 0.3 ms after power-up, the voltages on those devices' terminals printed.
* Then it runs each of those devices alone with its terminals held at those voltages by DC sources
* (a DC operating point: no displacement current of a drifting VG enters), and prints each path's
* current into VG (fA, positive into the node), each node's sum (vg1p_leak_fa ...), and
* vg1_leak_fa, vg2_leak_fa: the larger magnitude of the two sides.
.include build/netlists/pilnoa.spice
.include benches/vtune.inc
.include benches/supply.inc

vsrc vd 0 dc 0
esp ep 0 vd 0 0.5
esn en 0 vd 0 -0.5
.include benches/electrode.inc
.include benches/load.inc

xdut vdd 0 inp inn outp outn iref g1 g0 vtune settle pilnoa

.control
set num_threads=1
* Operating point: the state 0.3 ms after power-up, from ngspice's transient operating point with the
* sources of benches/supply.inc ramping up inside it (the power-on pulse ends 100 to 160 us after power-up), so that the
* power-on pulse has run and released the settle switches (design review, R3, R18).
optran 0 0 0 0.2u 0.3m 0
op
* @print_nets
.endc
.end
