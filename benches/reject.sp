Pilnoa reject bench: CMRR at 50 Hz and PSRR at 1 kHz, code 0, input-referred
* Conditions as the specification's reading of 'every bench': ideal VDD at the corner's vdd,
* 10 kOhm (noiseless) + 1 nF electrode model on each input, driven in antiphase by one
* differential source around the bench ground, 1 TOhm (noiseless) from each pin to ground,
* 2 pF on each output, 500 nA drawn out of IREF, G1 G0 static.
.include build/netlists/pilnoa.spice
.include benches/vtune.inc
* Three .ac runs: the differential source (Add), a common-mode source under both electrode models
* (Acd), and an ac source on VDD (Avdd), each 1 V; differential output per input volt. The fixed-seed
* mismatch samples come from signoff's samples setting. Post: benches/post_reject.py prints
* cmrr_db = 20 log(Add/Acd) at 50 Hz and psrr_db = 20 log(Add/Avdd) at 1 kHz.
.include benches/supply.inc
.param dmac=1 cmac=0

vsrc vd 0 dc 0 ac {dmac}
vcm vc 0 dc 0 ac {cmac}
esp ep vc vd 0 0.5
esn en vc vd 0 -0.5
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
* run 0: differential source; run 1: common-mode source on both electrodes; run 2: VDD
foreach run 0 1 2
  if $run = 0
    alterparam dmac=1
    alterparam cmac=0
    alterparam psac=0
  end
  if $run = 1
    alterparam dmac=0
    alterparam cmac=1
    alterparam psac=0
  end
  if $run = 2
    alterparam dmac=0
    alterparam cmac=0
    alterparam psac=1
  end
  reset
  optran 0 0 0 0.2u 0.3m 0
  * 50 Hz and 1 kHz as inner points of a 50 Hz grid (a linear sweep may drop its last point)
  ac lin 21 50 1050
  let h = v(outp) - v(outn)
  wrdata reject_run{$run}.txt h
end
.endc
.end
