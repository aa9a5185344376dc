Pilnoa drift run (make drift; not a signoff bench): VG2 over a long full-swing run (design review, R3)
* 2 mVpp differential at 1 kHz from t = 0 at code 1 (50 dB): +-160 mV a side at the output, the
* swing of the thd row. At full swing PR2 rectifies, and VG2's common mode drifts; this run records
* VG2 and its DC-feedback source over 100 ms, and tools/drift.py fits the drift rate over the last
* 50 ms. A make target with a recorded result, failures too: it is too long for CI.
* Conditions as the specification's reading of 'every bench': ideal VDD at the corner's vdd,
* 10 kOhm (noiseless) + 1 nF electrode model on each input, driven in antiphase by one
* differential source around the bench ground, 1 TOhm (noiseless) from each pin to ground,
* 2 pF on each output, 500 nA drawn out of IREF, G1 G0 static.
.include build/netlists/pilnoa.spice
.include benches/vtune.inc
* VTUNE at VTUNE_LOW_FC; tools/drift.py moves it to VTUNE_HIGH_FC for `make drift VTUNE=high`. The run
* records VG2's and LS2's common modes, V(OUTP,OUTN) and OTA2's tail node; tools/drift.py prints VG2 - LS2
* over time and the tail's source-drain voltage after the drift (design review, R21).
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
