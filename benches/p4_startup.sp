Pilnoa4 startup bench: VDD ramps 0 to vdd in 10 us from t = 0; every channel's stage-2 inputs and VHOLD against SET
* code 0, VTUNE_LOW_FC, inputs at rest; IREF ramps with VDD
.include build/netlists/pilnoa4.spice
.include benches/vtune.inc
vdd vdd 0 pwl(0 0 10u {vdd})
iref iref 0 pwl(0 0 10u 500n)
vg1 g1 0 0
vg0 g0 0 0
vtune vtune 0 pwl(0 0 10u {vtune_low})
vsettle settle 0 0
vep0 ep0 0 0
ven0 en0 0 0
vep1 ep1 0 0
ven1 en1 0 0
vep2 ep2 0 0
ven2 en2 0 0
vep3 ep3 0 0
ven3 en3 0 0
.include benches/electrode4.inc
.include benches/load4.inc
* KLU: on four channels sparse 1.3 took some five Newton iterations a step more (design notes)
.option klu

xdut vdd 0 inp0 inn0 outp0 outn0 inp1 inn1 outp1 outn1 inp2 inn2 outp2 outn2 inp3 inn3 outp3 outn3
+ iref g1 g0 vtune settle pilnoa4

.control
set num_threads=1
save i(vdd) xdut.set
+ xdut.vhold0 xdut.vhold1 xdut.vhold2 xdut.vhold3
+ xdut.xstage2_0.vg2p xdut.xstage2_0.vg2n xdut.xstage2_0.ls2p xdut.xstage2_0.ls2n
+ xdut.xstage2_1.vg2p xdut.xstage2_1.vg2n xdut.xstage2_1.ls2p xdut.xstage2_1.ls2n
+ xdut.xstage2_2.vg2p xdut.xstage2_2.vg2n xdut.xstage2_2.ls2p xdut.xstage2_2.ls2n
+ xdut.xstage2_3.vg2p xdut.xstage2_3.vg2n xdut.xstage2_3.ls2p xdut.xstage2_3.ls2n
* the power-on pulse's release is a sharp event: steps of at most 0.5 us
tran 0.5u 0.4m 0 0.5u
meas tran ivdd avg i(vdd) from=0.3m to=0.4m
let itot = -ivdd
print itot > p4_itot.txt
let set = v(xdut.set)
let vh0 = v(xdut.vhold0)
let vh1 = v(xdut.vhold1)
let vh2 = v(xdut.vhold2)
let vh3 = v(xdut.vhold3)
let e0p = v(xdut.xstage2_0.vg2p) - v(xdut.xstage2_0.ls2n)
let e0n = v(xdut.xstage2_0.vg2n) - v(xdut.xstage2_0.ls2p)
let e1p = v(xdut.xstage2_1.vg2p) - v(xdut.xstage2_1.ls2n)
let e1n = v(xdut.xstage2_1.vg2n) - v(xdut.xstage2_1.ls2p)
let e2p = v(xdut.xstage2_2.vg2p) - v(xdut.xstage2_2.ls2n)
let e2n = v(xdut.xstage2_2.vg2n) - v(xdut.xstage2_2.ls2p)
let e3p = v(xdut.xstage2_3.vg2p) - v(xdut.xstage2_3.ls2n)
let e3n = v(xdut.xstage2_3.vg2n) - v(xdut.xstage2_3.ls2p)
set wr_singlescale
set wr_vecnames
wrdata p4_startup.txt set vh0 vh1 vh2 vh3 e0p e0n e1p e1n e2p e2n e3p e3n
.endc
.end
