Pilnoa noise bench: input-referred noise 1 Hz to 10 kHz at code 0, VTUNE_LOW_FC; NEF; breakdown by block
* Conditions as the specification's reading of 'every bench': ideal VDD at the corner's vdd,
* 10 kOhm (noiseless) + 1 nF electrode model on each input, driven in antiphase by one
* differential source around the bench ground, 1 TOhm (noiseless) from each pin to ground,
* 2 pF on each output, 500 nA drawn out of IREF, G1 G0 static.
.include build/netlists/pilnoa.spice
.include benches/vtune.inc
* .noise at 25 points a decade from V(OUTP,OUTN) to the differential source (gain from the source,
* before the electrode model; the electrode resistors are noiseless). A transient settled past the
* power-on pulse gives the mean VDD current (IREF included) for the NEF. Post: benches/post_noise.py
* prints vn_uvrms, nef, itot_ua and the share of the noise power of each block (R4, R5).
.include benches/supply.inc

vsrc vd 0 dc 0 ac 1
esp ep 0 vd 0 0.5
esn en 0 vd 0 -0.5
.include benches/electrode.inc
.include benches/load.inc

xdut vdd 0 inp inn outp outn iref g1 g0 vtune settle pilnoa

.control
set num_threads=1
* Operating point: the state 0.3 ms after power-up, from ngspice's transient operating point with the
* sources of benches/supply.inc ramping up inside it (the power-on pulse ends 100 to 160 us after power-up). The nodes
* that femtoampere pseudo-resistors hold have no DC solution that Newton's method finds, and the
* power-on pulse must have run and released the settle switches (design review, R3, R18). reset
* brings back ngspice's default optran (10 us), so optran is given before every analysis.
* noise first: a save list would keep .noise from storing its spectra
optran 0 0 0 0.2u 0.3m 0
noise v(outp,outn) vsrc dec 25 1 10k 1
setplot noise1
wrdata noise_in.txt inoise_spectrum
setplot noise2
print all > noise_totals.txt
* supply current: mean over a settled transient from the power-up state
save i(vdd)
optran 0 0 0 0.2u 0.3m 0
tran 1u 0.6m
meas tran ivdd avg i(vdd) from=0.1m to=0.6m
let itot = -ivdd
print itot > itot.txt
.endc
.end
