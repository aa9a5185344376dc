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
* held offset: four whole periods after 0.5 ms, harmonics 2 to 10 against the fundamental
tran 1u 4.5m 0.5m
linearize v(outp) v(outn)
* whole periods only: the record's last sample is the first of a fifth period
let nl = length(time) - 2
let vx = v(outp)[0,nl] - v(outn)[0,nl]
let ph = 2 * pi * 1k * time[0,nl]
let h1 = 0
let hn = 0
let k = 1
while k le 10
  let ck = 2 * mean(vx * cos(k * ph))
  let sk = 2 * mean(vx * sin(k * ph))
  if k eq 1
    let h1 = ck * ck + sk * sk
  else
    let hn = hn + ck * ck + sk * sk
  end
  let k = k + 1
end
let thd = 100 * sqrt(hn / h1)
let xoff = 1e3 * mean(vx)
let xlow = minimum(v(outp))
echo "thd_held_pct = $&thd"
echo "held_offset_mv = $&xoff"
echo "x1p_min_v = $&xlow"
.endc
.end
