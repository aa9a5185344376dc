Pilnoa4 tune bench: the last channel's lower -3 dB corner with VTUNE at VTUNE_HIGH_FC, code 0
* channel 3 at VTUNE_HIGH_FC
.include build/netlists/pilnoa4.spice
.include benches/vtune.inc
.include benches/supply.inc
vsrc3 vd3 0 dc 0 ac 1
esp3 ep3 0 vd3 0 0.5
esn3 en3 0 vd3 0 -0.5
vep0 ep0 0 0
ven0 en0 0 0
vep1 ep1 0 0
ven1 en1 0 0
vep2 ep2 0 0
ven2 en2 0 0
.include benches/electrode4.inc
.include benches/load4.inc
* KLU: on four channels sparse 1.3 took some five Newton iterations a step more (design notes)
.option klu

xdut vdd 0 inp0 inn0 outp0 outn0 inp1 inn1 outp1 outn1 inp2 inn2 outp2 outn2 inp3 inn3 outp3 outn3
+ iref g1 g0 vtune settle pilnoa4

.control
set num_threads=1
save outp3 outn3
alterparam vtsel=1
reset
optran 0 0 0 0.2u 0.3m 0
ac dec 40 0.1 100k
let h = v(outp3) - v(outn3)
wrdata p4_tune_high_ch3.txt h
.endc
.end
