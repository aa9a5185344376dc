Pilnoa loop bench: phase margins of each OTA's dm and cm loops at each code
* breaks by double injection (vbrk*, ibrk*) put in by tools/flat_bench.py loop
.include build/netlists/pilnoa.spice
.include benches/vtune.inc
.include benches/supply.inc

vsrc vd 0 dc 0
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
save xdut_x1p_o xdut_x1n_o xdut_x1p xdut_x1n xdut_xstage1_xota1_vcmfb xdut_xstage1_xota1_vcmfb_c
+ vbrk1_p#branch vbrk1_n#branch vbrk1_cm#branch outp_o outn_o outp outn
+ xdut_xstage2_xota2_cmc xdut_xstage2_xota2_cmc_c vbrk2_p#branch vbrk2_n#branch vbrk2_cm#branch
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
  * OTA1, voltage injection
  alterparam inj1_vdm=1
  alterparam inj1_vcm=1
  reset
  optran 0 0 0 0.2u 0.3m 0
  ac dec 20 10 100meg
  let tv_dm = -(v(xdut_x1p_o) - v(xdut_x1n_o)) / (v(xdut_x1p) - v(xdut_x1n))
  let tv_cm = -v(xdut_xstage1_xota1_vcmfb) / v(xdut_xstage1_xota1_vcmfb_c)
  wrdata loop1_tv_dm_c{$code}.txt tv_dm
  wrdata loop1_tv_cm_c{$code}.txt tv_cm
  alterparam inj1_vdm=0
  alterparam inj1_vcm=0
  * OTA1, current injection (1 A into each load side: 2 A differential)
  alterparam inj1_idm=1
  alterparam inj1_icm=1
  reset
  optran 0 0 0 0.2u 0.3m 0
  ac dec 20 10 100meg
  let idm = i(vbrk1_p) - i(vbrk1_n)
  let ti_dm = -idm / (idm + 2)
  let icm = i(vbrk1_cm)
  let ti_cm = -icm / (icm + 1)
  wrdata loop1_ti_dm_c{$code}.txt ti_dm
  wrdata loop1_ti_cm_c{$code}.txt ti_cm
  alterparam inj1_idm=0
  alterparam inj1_icm=0
  * OTA2, voltage injection
  alterparam inj2_vdm=1
  alterparam inj2_vcm=1
  reset
  optran 0 0 0 0.2u 0.3m 0
  ac dec 20 10 100meg
  let tv_dm = -(v(outp_o) - v(outn_o)) / (v(outp) - v(outn))
  let tv_cm = -v(xdut_xstage2_xota2_cmc) / v(xdut_xstage2_xota2_cmc_c)
  wrdata loop2_tv_dm_c{$code}.txt tv_dm
  wrdata loop2_tv_cm_c{$code}.txt tv_cm
  alterparam inj2_vdm=0
  alterparam inj2_vcm=0
  * OTA2, current injection
  alterparam inj2_idm=1
  alterparam inj2_icm=1
  reset
  optran 0 0 0 0.2u 0.3m 0
  ac dec 20 10 100meg
  let idm = i(vbrk2_p) - i(vbrk2_n)
  let ti_dm = -idm / (idm + 2)
  let icm = i(vbrk2_cm)
  let ti_cm = -icm / (icm + 1)
  wrdata loop2_ti_dm_c{$code}.txt ti_dm
  wrdata loop2_ti_cm_c{$code}.txt ti_cm
  alterparam inj2_idm=0
  alterparam inj2_icm=0
end
.endc
.end
