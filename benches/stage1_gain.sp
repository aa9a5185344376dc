Pilnoa stage-1 bench: midband gain of stage 1 alone at 1 kHz (signoff/stage1.toml)
* 38.06 dB from Cin1/Cf1, less the electrode's 0.21 dB
* thd_held_pct (printed, no row): stage 1's own THD, 2 mVpp at 1 kHz on a held offset of -80 mV at X1
* (design review, R30); the offset comes from a 1.03 mV input step 20 us into the record
.include build/netlists/bias_core.spice
.include build/netlists/bias_leg.spice
.include build/netlists/stage1.spice
.include benches/vtune.inc
.include benches/supply.inc

vsrc vd1 0 dc 0 ac 1
bheld vd vd1 v = -1.03m * (time > 20u ? 1 : 0) + 1m * sin(2 * pi * 1k * time)
esp ep 0 vd 0 0.5
esn en 0 vd 0 -0.5
.include benches/electrode.inc
.include benches/load.inc

xcore vdd 0 iref settle por porb vcm1 vcm2 pc ng nc bias_core
xleg vdd 0 iref pc ng nc por porb vhold ibp1 ibn1 ibp2 ibn2 bias_leg
xdut vdd 0 inp inn outp outn vcm1 por porb ibp1 ibn1 stage1

.control
set num_threads=1
* operating point after the power-on pulse
save outp outn
optran 0 0 0 0.2u 0.3m 0
ac lin 1 1k 1k
let h = v(outp) - v(outn)
let g = db(h)
echo "gain1_db = $&g"
* held offset: four whole periods after 0.5 ms (benches/post_stage1_gain.py)
tran 1u 4.5m 0.4m
let vop = v(outp)
let von = v(outn)
set wr_singlescale
wrdata stage1_held.txt vop von
.endc
.end
