Pilnoa noise bench: input-referred noise 1 Hz to 10 kHz, code 0, VTUNE_LOW_FC
.include build/netlists/pilnoa.spice
.include benches/vtune.inc
.include benches/supply.inc

vsrc vd 0 dc 0 ac 1
esp ep 0 vd 0 0.5
esn en 0 vd 0 -0.5
.include benches/electrode.inc
.include benches/load.inc

xdut vdd 0 inp inn outp outn iref g1 g0 vtune settle pilnoa

.control
set num_threads=1
* state 0.3 ms after power-up, from optran with the sources ramping inside it: the
* pseudo-resistor nodes have no dc solution newton finds. reset restores optran's default, so
* optran is given again before every analysis.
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
