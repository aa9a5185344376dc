Pilnoa ac bench: midband gain at 1 kHz and upper corner at each gain code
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
  ac dec 40 1 10meg
  let h = v(outp) - v(outn)
  wrdata ac_code{$code}.txt h
end
.endc
.end
