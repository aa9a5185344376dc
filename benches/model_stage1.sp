Pilnoa model bench, stage-1 block: its gain, poles, input capacitance and input-referred noise
.include build/netlists/bias_core.spice
.include build/netlists/bias_leg.spice
.include build/netlists/stage1.spice
.include benches/vtune.inc
.include benches/supply.inc

vsrc vd 0 dc 0 ac 1
esp ep 0 vd 0 0.5
esn en 0 vd 0 -0.5
.include benches/electrode.inc

xcore vdd 0 iref settle set setb vcm1 vcm2 pc ng nc bias_core
xleg vdd 0 iref pc ng nc set setb vhold ibp1 ibn1 ibp2 ibn2 bias_leg
xdut vdd 0 inp inn x1p x1n vcm1 set setb ibp1 ibn1 stage1
* the chain's load on each output: Cin2 (8 Cu2) and the routes' 30 fF
xlp 0 x1p cap_cmim w=8.1u l=8.1u m=8
xln 0 x1n cap_cmim w=8.1u l=8.1u m=8
clwp x1p 0 30f
clwn x1n 0 30f

.control
set num_threads=1
* noise first: a save list would keep .noise from storing its spectra
optran 0 0 0 0.2u 0.3m 0
noise v(x1p,x1n) vsrc dec 25 1 10k 1
setplot noise1
wrdata s1_noise.txt onoise_spectrum
save x1p x1n inp inn ep1 en1
optran 0 0 0 0.2u 0.3m 0
ac dec 25 1u 1meg
let hx = v(x1p) - v(x1n)
let hpin = v(inp) - v(inn)
let hel = v(ep1) - v(inp) + v(inn) - v(en1)
wrdata s1_ac.txt hx hpin hel
* settle switches closed
reset
let vs = @evdd[gain]
alter vsettle dc = $&vs
optran 0 0 0 0.2u 0.3m 0
ac dec 25 1u 1meg
let hx = v(x1p) - v(x1n)
let hpin = v(inp) - v(inn)
wrdata s1_set.txt hx hpin
.endc
.end
