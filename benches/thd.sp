Pilnoa thd bench: 2 mVpp 1 kHz at code 1; levels=1 adds six larger levels (datasheet)
.include build/netlists/pilnoa.spice
.include benches/vtune.inc
* 2 mVpp to 10 ms (the thd rows), then 3 to 9 mVpp for 1.5 ms each, stepped at zero crossings
.include benches/supply.inc
.param g0sel=1
.param levels=0
.csparam levels_run = {levels}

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
* state 0.3 ms after power-up, from optran with the sources ramping inside it: the
* pseudo-resistor nodes have no dc solution newton finds
save outp outn amp
optran 0 0 0 0.2u 0.3m 0
if levels_run = 1
  tran 1u 19m 0 2u
else
  tran 1u 10m 0 2u
end
let vout = v(outp) - v(outn)
let vamp = v(amp)
let vlev = vamp * 0 + levels_run
wrdata thd_out.txt vout vamp vlev
.endc
.end
