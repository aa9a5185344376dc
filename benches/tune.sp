Pilnoa tune bench: lower -3 dB corner at both ends of VTUNE, codes 0 to 3
* Conditions as the specification's reading of 'every bench': ideal VDD at the corner's vdd,
* 10 kOhm (noiseless) + 1 nF electrode model on each input, driven in antiphase by one
* differential source around the bench ground, 1 TOhm (noiseless) from each pin to ground,
* 2 pF on each output, 500 nA drawn out of IREF, G1 G0 static.
.include build/netlists/pilnoa.spice
.include benches/vtune.inc
* Prints fl_low_hz, fl_high_hz (code 0, the locked rows), gain56_high_db (code 0's 1 kHz gain with
* VTUNE at VTUNE_HIGH_FC: the passband kept at the highest corner, design review R20),
* fl_low_c1_hz .. fl_low_c3_hz (the design review's R7 run), fl_high_c1_hz .. fl_high_c3_hz and
* gain38_high_db (code 3's 1 kHz gain at VTUNE_HIGH_FC; design review R24). Post: benches/post_tune.py.
* The start (POR released 100 to 160 us after power-up) leaves stage 2's PR gate replicas within about 2 mV of
* their level at the least current (ff_hot, 1.08 V: PRG 2.2 mV above its value after 1.2 ms).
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
* codes 0 to 3 at each end of VTUNE: one reset and one transient operating point a code
foreach vt 1 0
  alterparam vtsel=$vt
  if $vt = 1
    set vtend = high
  else
    set vtend = low
  end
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
    ac dec 40 1u 100k
    let h = v(outp) - v(outn)
    wrdata tune_{$vtend}_c{$code}.txt h
  end
end
.endc
.end
