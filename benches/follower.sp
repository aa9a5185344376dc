Pilnoa follower bench: the LS2 followers' current at codes 0 to 3, VTUNE_HIGH_FC, SETTLE high then low
* SETTLE high 0.4 to 0.7 ms at each code (make follower, outside CI)
.include build/netlists/pilnoa.spice
.include benches/vtune.inc
.param g1sel=0 g0sel=0
vdd vdd 0 pwl(0 0 10u {vdd})
iref iref 0 pwl(0 0 10u 500n)
vg1 g1 0 pwl(0 0 10u {g1sel*vdd})
vg0 g0 0 pwl(0 0 10u {g0sel*vdd})
vtune vtune 0 pwl(0 0 10u {vtune_high})
vsettle settle 0 pwl(0 0 0.4m 0 0.401m {vdd} 0.7m {vdd} 0.701m 0)

vsrc vd 0 dc 0
esp ep 0 vd 0 0.5
esn en 0 vd 0 -0.5
.include benches/electrode.inc
.include benches/load.inc

xdut vdd 0 inp inn outp outn iref g1 g0 vtune settle pilnoa

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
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
* a device's saved current is bound to the circuit that reset replaced: save after each reset
  save xdut.set xdut.xstage2.ls2p xdut.xstage2.ls2n
  save @n.xdut.xstage2.xdcp.xmf.nsg13_lv_nmos[ids] @n.xdut.xstage2.xdcn.xmf.nsg13_lv_nmos[ids]
* the power-on pulse's release is a sharp event: steps of at most 0.5 us
  tran 0.5u 1.05m 0 0.5u
  let vset = v(xdut.set)
  let ls2p = v(xdut.xstage2.ls2p)
  let ls2n = v(xdut.xstage2.ls2n)
  let ifp = @n.xdut.xstage2.xdcp.xmf.nsg13_lv_nmos[ids]
  let ifn = @n.xdut.xstage2.xdcn.xmf.nsg13_lv_nmos[ids]
  wrdata follower_c{$code}.txt vset ls2p ls2n ifp ifn
end
.endc
.end
