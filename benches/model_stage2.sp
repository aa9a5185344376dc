Pilnoa model bench, stage-2 block: its gain and poles at each code and against VTUNE, and its noise
.include build/netlists/bias_core.spice
.include build/netlists/bias_leg.spice
.include build/netlists/stage2.spice
.include build/netlists/gain_decoder.spice
.include benches/vtune.inc
.include benches/supply.inc

vsrc vd 0 dc 0 ac 1
* stage 1 as an ideal source, as the model carries its poles
ex1p x1p vcm1 vd 0 0.5
ex1n x1n vcm1 vd 0 -0.5
.include benches/load.inc

xcore vdd 0 iref settle set setb vcm1 vcm2 pc ng nc bias_core
xleg vdd 0 iref pc ng nc set setb vhold ibp1 ibn1 ibp2 ibn2 bias_leg
xdec vdd 0 g1 g0 en1 en1b en2 en2b en3 en3b gain_decoder
xdut vdd 0 x1p x1n outp outn vtune vcm2 vhold en1 en1b en2 en2b en3 en3b set setb ibp2 ibn2 stage2

.control
set num_threads=1
optran 0 0 0 0.2u 0.3m 0
noise v(outp,outn) vsrc dec 25 1 10k 1
setplot noise1
wrdata s2_noise.txt inoise_spectrum
save outp outn
foreach code 0 1 2 3
  if $code = 0
    alterparam g1sel=0
    alterparam g0sel=0
  end
  if $code = 1
    alterparam g1sel=0
    alterparam g0sel=1
  end
  if $code = 2
    alterparam g1sel=1
    alterparam g0sel=0
  end
  if $code = 3
    alterparam g1sel=1
    alterparam g0sel=1
  end
  reset
  optran 0 0 0 0.2u 0.3m 0
  ac dec 25 1m 1meg
  let h = v(outp) - v(outn)
  wrdata s2_ac_c{$code}.txt h
end
alterparam g1sel=0
alterparam g0sel=0
* vtsel = 0 is VTUNE_LOW_FC, 1 is VTUNE_HIGH_FC, 0.5 V apart (benches/vtune.inc): steps of 0.05 V
foreach k 1 2 3 4 5 6 7 8 9 10
  let vts = $k / 10
  alterparam vtsel = $&vts
  reset
  optran 0 0 0 0.2u 0.3m 0
  ac dec 25 1m 10k
  let h = v(outp) - v(outn)
  wrdata s2_vt{$k}.txt h
end
* codes 1 to 3 at VTUNE_HIGH_FC
foreach code 1 2 3
  if $code = 1
    alterparam g1sel=0
    alterparam g0sel=1
  end
  if $code = 2
    alterparam g1sel=1
    alterparam g0sel=0
  end
  if $code = 3
    alterparam g1sel=1
    alterparam g0sel=1
  end
  reset
  optran 0 0 0 0.2u 0.3m 0
  ac dec 25 1m 1meg
  let h = v(outp) - v(outn)
  wrdata s2_hi_c{$code}.txt h
end
alterparam g1sel=0
alterparam g0sel=0
* settle switches closed, code 0, VTUNE_LOW_FC
alterparam vtsel = 0
reset
let vs = @evdd[gain]
alter vsettle dc = $&vs
optran 0 0 0 0.2u 0.3m 0
ac dec 25 1m 1meg
let h = v(outp) - v(outn)
wrdata s2_set.txt h
.endc
.end
