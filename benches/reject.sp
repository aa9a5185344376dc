Pilnoa reject bench: CMRR at 50 Hz and PSRR at 1 kHz, code 0
.include build/netlists/pilnoa.spice
.include benches/vtune.inc
.include benches/supply.inc
.param dmac=1 cmac=0 relsel=0

vsrc vd 0 dc 0 ac {dmac}
vcm vc 0 dc 0 ac {cmac}
esp ep vc vd 0 0.5
esn en vc vd 0 -0.5
.include benches/electrode.inc
.include benches/load.inc

* run 0: SETTLE with VDD until 0.2 ms, after the power-on pulse, then low, for the state 0.3 ms after
* a release (design review, R34). An RC clock sets the edge, as the supply's ramp does: optran holds
* time-dependent sources at their start.
vst rst 0 1
rst rst st 289k noisy=0
cst st 0 1n
bsett sett 0 v = v(ramp) * {relsel * vdd} / (1 + exp((v(st) - 0.5) / 0.01))

xdut vdd 0 inp inn outp outn iref g1 g0 vtune sett pilnoa
* each ac analysis's operating point as a plot of its own, for the R34 readings
.option keepopinfo

.control
set num_threads=1
* state 0.3 ms after power-up (run 0: 0.5 ms, 0.3 ms after SETTLE's release), from optran with the
* sources ramping inside it: the pseudo-resistor nodes have no dc solution newton finds. reset
* restores optran's default, so optran is given again before every analysis.
save outp outn xdut.x1p xdut.x1n
* run 0: differential source; run 1: common-mode source on both electrodes; run 2: VDD
foreach run 0 1 2
  if $run = 0
    alterparam dmac=1
    alterparam cmac=0
    alterparam psac=0
    alterparam relsel=1
  end
  if $run = 1
    alterparam dmac=0
    alterparam cmac=1
    alterparam psac=0
    alterparam relsel=0
  end
  if $run = 2
    alterparam dmac=0
    alterparam cmac=0
    alterparam psac=1
  end
  reset
  if $run = 0
    optran 0 0 0 0.2u 0.5m 0
  else
    optran 0 0 0 0.2u 0.3m 0
  end
  * 50 Hz and 1 kHz as inner points of a 50 Hz grid (a linear sweep may drop its last point)
  ac lin 21 50 1050
  let h = v(outp) - v(outn)
  wrdata reject_run{$run}.txt h
  if $run = 0
    * X1 and the output 0.3 ms after the release, from run 0's operating point
    setplot previous
    let x1_rel_mv = 1000 * (v(xdut.x1p) - v(xdut.x1n))
    let out_rel_mv = 1000 * (v(outp) - v(outn))
    print x1_rel_mv out_rel_mv
    setplot next
  end
end
.endc
.end
