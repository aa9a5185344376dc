Pilnoa thd bench: 2 mVpp differential 1 kHz sine from t = 0, code 1 (50 dB), 10 ms transient, then six larger levels
* Conditions as the specification's reading of 'every bench': ideal VDD at the corner's vdd,
* 10 kOhm (noiseless) + 1 nF electrode model on each input, driven in antiphase by one
* differential source around the bench ground, 1 TOhm (noiseless) from each pin to ground,
* 2 pF on each output, 500 nA drawn out of IREF, G1 G0 static.
.include build/netlists/pilnoa.spice
.include benches/vtune.inc
* VTUNE at VTUNE_LOW_FC. The record V(OUTP,OUTN) from 2 ms to 10 ms (eight whole periods) goes to
* benches/post_thd.py, which prints thd_pct (harmonics 2 to 10 against the fundamental).
* For the datasheet (design review, R16) the same transient then runs on: from 10 ms the amplitude steps, at
* zero crossings of the sine, to 3, 4, 5, 6, 7.5 and 9 mVpp for 1.5 ms each (0.5 ms to settle, then one whole
* period, which post_thd.py reads). The passband's poles settle in microseconds and its lower corners are under
* 1 Hz, so one period after a step is steady; the first 10 ms are the thd row's record, unchanged. post_thd.py
* prints vout_thd05_vpp and vout_thd1_vpp, the differential output (fundamental, peak to peak) at which THD
* reaches 0.5 % and 1 %, interpolated in log THD between the levels that bracket it.
.include benches/supply.inc
.param g0sel=1

* vamp: the sine's peak amplitude (V) over time; vsrc: the differential source, 2 mVpp up to 10 ms as before
vamp amp 0 pwl(0 1m 10m 1m 10.001m 1.5m 11.5m 1.5m 11.501m 2m 13m 2m 13.001m 2.5m 14.5m 2.5m 14.501m 3m
+ 16m 3m 16.001m 3.75m 17.5m 3.75m 17.501m 4.5m)
bvsrc vd 0 v = v(amp) * sin(2 * pi * 1k * time)
esp ep 0 vd 0 0.5
esn en 0 vd 0 -0.5
.include benches/electrode.inc
.include benches/load.inc

xdut vdd 0 inp inn outp outn iref g1 g0 vtune settle pilnoa

.control
set num_threads=1
* Operating point: the state 0.3 ms after power-up, from ngspice's transient operating point with the
* sources of benches/supply.inc ramping up inside it (the power-on pulse ends 100 to 160 us after power-up), so that
* the power-on pulse has run and released the settle switches (design review, R3, R18).
save outp outn amp
optran 0 0 0 0.2u 0.3m 0
tran 1u 19m 0 2u
let vout = v(outp) - v(outn)
let vamp = v(amp)
wrdata thd_out.txt vout vamp
.endc
.end
