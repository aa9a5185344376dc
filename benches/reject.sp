Pilnoa reject bench: CMRR at 50 Hz and PSRR at 1 kHz, code 0
.include build/netlists/pilnoa.spice
.include benches/vtune.inc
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
* state 0.3 ms after power-up, from optran with the sources ramping inside it: the
* pseudo-resistor nodes have no dc solution newton finds. reset restores optran's default, so
* optran is given again before every analysis.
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
