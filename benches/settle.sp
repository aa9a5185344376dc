Pilnoa settle bench: 100 mV artefact blanked by SETTLE, released at the tone's positive peak
.include build/netlists/pilnoa.spice
.include benches/vtune.inc
.include benches/supply.inc
.param g0sel=1

* release time, SETTLE driven or held low
.param trel=2.25m settle_on=1
.param tpulse=0.5m wpulse=1m tedge=1u tsedge=10n

* tone and artefact in series
vpulse art 0 pwl(0 0 {tpulse} 0 {tpulse+tedge} 0.1 {tpulse+wpulse} 0.1 {tpulse+wpulse+tedge} 0)
bvsrc vd 0 v = 1m * sin(2 * pi * 1k * time) + v(art)
esp ep 0 vd 0 0.5
esn en 0 vd 0 -0.5
.include benches/electrode.inc
.include benches/load.inc

* settle request; mark falls at trel whether SETTLE is driven or not
vmark mark 0 pwl(0 0 {tpulse} 0 {tpulse+tsedge} 1 {trel} 1 {trel+tsedge} 0)
vsett sett 0 pwl(0 0 {tpulse} 0 {tpulse+tsedge} {settle_on*vdd} {trel} {settle_on*vdd} {trel+tsedge} 0)

xdut vdd 0 inp inn outp outn iref g1 g0 vtune sett pilnoa

.control
set num_threads=1
save outp outn sett mark vdd
optran 0 0 0 0.2u 0.3m 0
tran 2u 12.3m 0 2u
let vop = v(outp)
let von = v(outn)
let vset = v(sett)
let vmark = v(mark)
let vsup = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata settle_out.txt vop von vset vmark vsup
.endc
.end
