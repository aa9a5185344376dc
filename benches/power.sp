Pilnoa power bench: mean supply current 1 ms to 2 ms after a 10 us ramp
.include build/netlists/pilnoa.spice
.include benches/vtune.inc
* code 0, VTUNE_LOW_FC, inputs at rest
.param g1sel=0 g0sel=0
vdd vdd 0 pwl(0 0 10u {vdd})
iref iref 0 pwl(0 0 10u 500n)
vg1 g1 0 pwl(0 0 10u {g1sel*vdd})
vg0 g0 0 pwl(0 0 10u {g0sel*vdd})
vtune vtune 0 pwl(0 0 10u {vtune_low})
vsettle settle 0 dc 0

vsrc vd 0 dc 0 ac 1
esp ep 0 vd 0 0.5
esn en 0 vd 0 -0.5
.include benches/electrode.inc
.include benches/load.inc

xdut vdd 0 inp inn outp outn iref g1 g0 vtune settle pilnoa

.control
set num_threads=1
save i(vdd) vdd
tran 0.5u 2m 0 0.5u
meas tran ivdd avg i(vdd) from=1m to=2m
meas tran vddv avg v(vdd) from=1m to=2m
let power_uw = -ivdd * vddv * 1e6
print power_uw
.endc
.end
