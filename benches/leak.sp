Pilnoa leak bench: dc current into VG1 and VG2 besides the pseudo-resistor
* probes put in by tools/flat_bench.py leak at the @print_nets mark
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
* state 0.3 ms after power-up, from optran with the sources ramping inside it: the
* pseudo-resistor nodes have no dc solution newton finds
optran 0 0 0 0.2u 0.3m 0
op
* @print_nets
.endc
.end
