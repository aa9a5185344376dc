Pilnoa thd bench: 2 mVpp differential 1 kHz sine from t = 0, code 1 (50 dB), 10 ms transient
* Conditions as the specification's reading of 'every bench': ideal VDD at the corner's vdd,
* 10 kOhm (noiseless) + 1 nF electrode model on each input, driven in antiphase by one
* differential source around the bench ground, 1 TOhm (noiseless) from each pin to ground,
* 2 pF on each output, 500 nA drawn out of IREF, G1 G0 static.
.include build/netlists/pilnoa.spice
.include benches/vtune.inc
* VTUNE at VTUNE_LOW_FC. The record V(OUTP,OUTN) from 2 ms to 10 ms (eight whole periods) goes to
* benches/post_thd.py, which prints thd_pct (harmonics 2 to 10 against the fundamental).
.param g1sel=0 g0sel=1
vdd vdd 0 {vdd}
iref iref 0 500n
vg1 g1 0 {g1sel*vdd}
vg0 g0 0 {g0sel*vdd}
vtune vtune 0 {vtune_low}

vsrc vd 0 dc 0 sin(0 1m 1k)
esp ep 0 vd 0 0.5
esn en 0 vd 0 -0.5
.include benches/electrode.inc

xdut vdd 0 inp inn outp outn iref g1 g0 vtune pilnoa

.control
set num_threads=1
* Operating point: the state 0.4 ms after power-up (the pulse ends near 80 us), from ngspice's transient op (all sources at their
* values from t = 0). The nodes that femtoampere pseudo-resistors hold have no DC solution that
* Newton's method finds, and the power-on pulse must have run and released the settle switches
* (design review, R3). reset brings back ngspice's default optran (10 us), so optran is given
* before every analysis.
save outp outn
optran 0 0 0 0.1u 0.4m 0
tran 1u 10m 0 2u
let vout = v(outp) - v(outn)
wrdata thd_out.txt vout
.endc
.end
