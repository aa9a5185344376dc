Pilnoa startup bench: VDD ramps 0 to vdd in 10 us from t = 0; run to 2 ms
* Conditions as the specification's reading of 'every bench': ideal VDD at the corner's vdd,
* 10 kOhm (noiseless) + 1 nF electrode model on each input, driven in antiphase by one
* differential source around the bench ground, 1 TOhm (noiseless) from each pin to ground,
* 2 pF on each output, 500 nA drawn out of IREF, G1 G0 static.
.include build/netlists/pilnoa.spice
.include benches/vtune.inc
* IREF ramps with VDD. Code 0, VTUNE at VTUNE_LOW_FC, inputs at rest. A command bench:
* tools/flat_bench.py startup flattens the chain (the extraction of a drawn cell in place of its
* schematic; a net of xdut/xstage1/xota1 is xdut_xstage1_xota1_NET in both) and puts a 0 V ammeter
* vam_NET in each current that the bias leg delivers (IBP1, IBN1, IBP2, IBN2), found by net and
* terminal. Writes the waveforms; benches/post_startup.py prints, from 210 us to 400 us:
* ibias_err_pct (each bias current against its value at 2 ms), vcm1_err_mv (first-stage output
* common mode against its datasheet target 0.4 vdd), vcm2_err_mv (output common mode against vdd/2),
* vg1_err_mv and vg2_err_mv (each OTA input against its DC-feedback source, design review R3); and
* at 2 ms the headroom figures of design review R2: tail1_vsd_v, sink1_vds_v, tail2_vsd_v.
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
