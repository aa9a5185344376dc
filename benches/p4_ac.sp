Pilnoa4 crosstalk bench: 1 kHz .ac, channel 0 driven, each other channel's output against the channels' gain
* 1 kHz .ac for crosstalk: the chain is linear at 2 mVpp (R27)
.include build/netlists/pilnoa4.spice
.include benches/vtune.inc
.include benches/supply.inc
vsrc0 vd0 0 dc 0 ac 1
vsrc1 vd1 0 dc 0
esp0 ep0 0 vd0 0 0.5
esn0 en0 0 vd0 0 -0.5
esp1 ep1 0 vd1 0 0.5
esn1 en1 0 vd1 0 -0.5
esp2 ep2 0 vd1 0 0.5
esn2 en2 0 vd1 0 -0.5
esp3 ep3 0 vd1 0 0.5
esn3 en3 0 vd1 0 -0.5
.include benches/electrode4.inc
.include benches/load4.inc
* shared supply and ground: a pad and bond wire each, ideal source to the VDD and VSS pins (R32)
rsup vdd vdds 1
lsup vdds vddp 1n
rgnd vssp vssg 1
lgnd vssg 0 1n
* KLU: on four channels sparse 1.3 took some five Newton iterations a step more (design notes)
.option klu

xdut vddp vssp inp0 inn0 outp0 outn0 inp1 inn1 outp1 outn1 inp2 inn2 outp2 outn2 inp3 inn3 outp3 outn3
+ iref g1 g0 vtune settle pilnoa4

.control
set num_threads=1
set wr_singlescale
* operating point as benches/ac.sp: 0.3 ms after power-up, from the transient operating point.
* channel 0 alone is driven: the channels are copies, so its gain is every channel's reference.
save outp0 outn0 outp1 outn1 outp2 outn2 outp3 outn3
optran 0 0 0 0.2u 0.3m 0
ac lin 1 1k 1k
let h0 = v(outp0) - v(outn0)
let h1 = v(outp1) - v(outn1)
let h2 = v(outp2) - v(outn2)
let h3 = v(outp3) - v(outn3)
wrdata p4_ac_run0.txt h0 h1 h2 h3
.endc
.end
