Pilnoa drift run: VG2 over a long full-swing run at code 1
.include build/netlists/pilnoa.spice
.include benches/vtune.inc
* tools/drift.py sets VTUNE's end
.param g1sel=0 g0sel=1
vdd vdd 0 {vdd}
iref iref 0 500n
vg1 g1 0 {g1sel*vdd}
vg0 g0 0 {g0sel*vdd}
vtune vtune 0 {vtune_low}
vsettle settle 0 dc 0

vsrc vd 0 dc 0 sin(0 1m 1k)
esp ep 0 vd 0 0.5
esn en 0 vd 0 -0.5
.include benches/electrode.inc
.include benches/load.inc

xdut vdd 0 inp inn outp outn iref g1 g0 vtune settle pilnoa

.control
set num_threads=1
save xdut.xstage2.vg2p xdut.xstage2.vg2n xdut.xstage2.ls2p xdut.xstage2.ls2n outp outn xdut.xstage2.xota2.tail vdd
optran 0 0 0 0.1u 0.4m 0
tran 2u 100m 0 2u
let vg2cm = (v(xdut.xstage2.vg2p) + v(xdut.xstage2.vg2n)) / 2
let ls2cm = (v(xdut.xstage2.ls2p) + v(xdut.xstage2.ls2n)) / 2
let vout = v(outp) - v(outn)
let tail2 = v(vdd) - v(xdut.xstage2.xota2.tail)
set wr_singlescale
set wr_vecnames
wrdata drift.txt vg2cm ls2cm vout tail2
.endc
.end
