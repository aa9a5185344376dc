Pilnoa startup bench: 10 us supply ramp, run to 2 ms
.include build/netlists/pilnoa.spice
.include benches/vtune.inc
* code 0, VTUNE_LOW_FC, inputs at rest; tools/flat_bench.py adds the ammeters vam_*
.param g1sel=0 g0sel=0
vdd vdd 0 pwl(0 0 10u {vdd})
iref iref 0 pwl(0 0 10u 500n)
vg1 g1 0 pwl(0 0 10u {g1sel*vdd})
vg0 g0 0 pwl(0 0 10u {g0sel*vdd})
vtune vtune 0 pwl(0 0 10u {vtune_low})
vsettle settle 0 dc 0

vsrc vd 0 dc 0
esp ep 0 vd 0 0.5
esn en 0 vd 0 -0.5
.include benches/electrode.inc
.include benches/load.inc

xdut vdd 0 inp inn outp outn iref g1 g0 vtune settle pilnoa

.control
set num_threads=1
save vdd i(vam_ibp1) i(vam_ibn1) i(vam_ibp2) i(vam_ibn2) xdut_x1p xdut_x1n outp outn
+ xdut_xstage1_vg1p xdut_xstage1_vg1n xdut_xstage1_ls1p xdut_xstage1_ls1n
+ xdut_xstage2_vg2p xdut_xstage2_vg2n xdut_xstage2_ls2p xdut_xstage2_ls2n
+ xdut_xstage1_xota1_tail xdut_xstage1_xota1_fn xdut_xstage1_xota1_fp xdut_xstage2_xota2_tail
* the power-on pulse's release is a sharp event: steps of at most 0.5 us
tran 0.5u 2m 0 0.5u
let ibp1 = i(vam_ibp1)
let ibn1 = i(vam_ibn1)
let ibp2 = i(vam_ibp2)
let ibn2 = i(vam_ibn2)
let vcm1 = (v(xdut_x1p) + v(xdut_x1n)) / 2
let vcm2 = (v(outp) + v(outn)) / 2
let e1p = v(xdut_xstage1_vg1p) - v(xdut_xstage1_ls1n)
let e1n = v(xdut_xstage1_vg1n) - v(xdut_xstage1_ls1p)
let e2p = v(xdut_xstage2_vg2p) - v(xdut_xstage2_ls2n)
let e2n = v(xdut_xstage2_vg2n) - v(xdut_xstage2_ls2p)
let tail1 = v(vdd) - v(xdut_xstage1_xota1_tail)
let sinkn = v(xdut_xstage1_xota1_fn)
let sinkp = v(xdut_xstage1_xota1_fp)
let tail2 = v(vdd) - v(xdut_xstage2_xota2_tail)
set wr_singlescale
set wr_vecnames
wrdata startup.txt ibp1 ibn1 ibp2 ibn2 vcm1 vcm2 e1p e1n e2p e2n tail1 sinkn sinkp tail2
.endc
.end
