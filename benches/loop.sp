Pilnoa loop bench: phase margin of each OTA's differential and common-mode loop at each gain code
* Conditions as the specification's reading of 'every bench': ideal VDD at the corner's vdd,
* 10 kOhm (noiseless) + 1 nF electrode model on each input, driven in antiphase by one
* differential source around the bench ground, 1 TOhm (noiseless) from each pin to ground,
* 2 pF on each output, 500 nA drawn out of IREF, VTUNE at VTUNE_LOW_FC, G1 G0 static.
* Loop gain by Middlebrook's double injection, with every load kept: at a break, a series voltage
* source gives Tv = -v(driver side)/v(load side), a shunt current source on the load side gives
* Ti = -i(driver)/i(load), and T = (Tv Ti - 1)/(Tv + Ti + 2). A command bench: tools/flat_bench.py loop
* flattens the chain (the extraction of a drawn cell in place of its schematic) and inserts the breaks
* by net and terminal (design review, R19): the differential loop at each OTA's two outputs (driver:
* the OTA's output devices' drains, net NET_o; load: every other terminal), injected in antiphase
* (vbrkK_p, vbrkK_n, ibrkK_p, ibrkK_n); the common-mode loop at the CMFB amplifier's output (ota1:
* VCMFB, ota2: CMC; load: the gates that it drives, net NET_c; vbrkK_cm, ibrkK_cm). With the
* injections at 0 the chain is the product's circuit. The circuit is
* symmetric, so one run injects the differential and the common-mode source together: the
* differential figures come from P - N, the common-mode ones from the single CMFB line.
* Prints pm1_dm_deg, pm1_cm_deg, pm2_dm_deg, pm2_cm_deg, the worst of the four codes, and each
* code's figures (post: benches/post_loop.py).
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
* Operating point: the state 0.3 ms after power-up, from ngspice's transient operating point with the
* sources of benches/supply.inc ramping up inside it (the power-on pulse ends 100 to 160 us after power-up). The nodes
* that femtoampere pseudo-resistors hold have no DC solution that Newton's method finds, and the
* power-on pulse must have run and released the settle switches (design review, R3, R18). reset
* brings back ngspice's default optran (10 us), so optran is given before every analysis.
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
