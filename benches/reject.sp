Pilnoa reject bench: CMRR at 50 Hz and PSRR at 1 kHz, code 0
.include build/netlists/pilnoa.spice
.include benches/vtune.inc
.include benches/supply.inc

* one sp analysis: the differential, common-mode and supply sources and the output as ports, all
* three transfers from one operating point
vsrc vd 0 dc 0 ac 1 portnum 1 z0 1
vcm vc 0 dc 0 ac 1 portnum 2 z0 1
esp ep vc vd 0 0.5
esn en vc vd 0 -0.5
.include benches/electrode.inc
.include benches/load.inc
vpsup vddp vdd dc 0 ac 1 portnum 3 z0 1
vpout outp outn dc 0 ac 1 portnum 4 z0 1e12

* SETTLE with VDD until 0.2 ms, after the power-on pulse, then low: the state 0.3 ms after a
* release (design review, R34). An RC clock sets the edge, as the supply's ramp does: optran holds
* time-dependent sources at their start.
vst rst 0 1
rst rst st 289k noisy=0
cst st 0 1n
bsett sett 0 v = v(ramp) * {vdd} / (1 + exp((v(st) - 0.5) / 0.01))

xdut vddp 0 inp inn outp outn iref g1 g0 vtune sett pilnoa
* the operating point as a plot of its own, for the R34 readings
.option keepopinfo

.control
set num_threads=1
* the pseudo-resistor nodes have no dc solution newton finds: the operating point is optran's,
* with the sources ramping inside it
optran 0 0 0 0.2u 0.5m 0
* 50 Hz and 1 kHz as inner points of a 50 Hz grid (a linear sweep may drop its last point)
sp lin 21 50 1050
* output open, the other sources shorted: V(OUTP,OUTN) = -Y_4_k / Y_4_4 per volt of source k
let hdm = -Y_4_1 / Y_4_4
let hcm = -Y_4_2 / Y_4_4
let hvdd = -Y_4_3 / Y_4_4
wrdata reject_dm.txt hdm
wrdata reject_cm.txt hcm
wrdata reject_vdd.txt hvdd
* X1 and the output 0.3 ms after the release
setplot previous
let x1_rel_mv = 1000 * (v(xdut.x1p) - v(xdut.x1n))
let out_rel_mv = 1000 * (v(outp) - v(outn))
print x1_rel_mv out_rel_mv
.endc
.end
