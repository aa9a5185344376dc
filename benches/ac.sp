Pilnoa ac bench: midband gain at 1 kHz and the upper -3 dB corner at each gain code
* Conditions as the specification's reading of 'every bench': ideal VDD at the corner's vdd,
* 10 kOhm (noiseless) + 1 nF electrode model on each input, driven in antiphase by one
* differential source around the bench ground, 1 TOhm (noiseless) from each pin to ground,
* 2 pF on each output, 500 nA drawn out of IREF, VTUNE at VTUNE_LOW_FC, G1 G0 static.
* Prints gain56_db ... gain38_db and fh_min_khz (post: benches/post_ac.py).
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
* Operating point: the state 0.3 ms after power-up, from ngspice's transient operating point with the
* sources of benches/supply.inc ramping up inside it (the power-on pulse ends 100 to 160 us after power-up). The nodes
* that femtoampere pseudo-resistors hold have no DC solution that Newton's method finds, and the
* power-on pulse must have run and released the settle switches (design review, R3, R18). reset
* brings back ngspice's default optran (10 us), so optran is given before every analysis.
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
