Pilnoa4 noise bench: channel 0's input-referred noise, 1 Hz to 10 kHz, code 0, VTUNE_LOW_FC
* channel 0's noise, the others' inputs on their electrode models
.include build/netlists/pilnoa4.spice
.include benches/vtune.inc
.include benches/supply.inc
vsrc0 vd0 0 dc 0 ac 1
esp0 ep0 0 vd0 0 0.5
esn0 en0 0 vd0 0 -0.5
vep1 ep1 0 0
ven1 en1 0 0
vep2 ep2 0 0
ven2 en2 0 0
vep3 ep3 0 0
ven3 en3 0 0
.include benches/electrode4.inc
.include benches/load4.inc

xdut vdd 0 inp0 inn0 outp0 outn0 inp1 inn1 outp1 outn1 inp2 inn2 outp2 outn2 inp3 inn3 outp3 outn3
+ iref g1 g0 vtune settle pilnoa4

.control
set num_threads=1
* supply current and power a channel: p4_startup, the same state
optran 0 0 0 0.2u 0.3m 0
noise v(outp0,outn0) vsrc0 dec 25 1 10k 1
setplot noise1
wrdata p4_noise_in.txt inoise_spectrum
.endc
.end
