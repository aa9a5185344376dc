Pilnoa tune bench: lower -3 dB corner at both ends of VTUNE, codes 0 to 3
.include build/netlists/pilnoa.spice
.include benches/vtune.inc
.include benches/supply.inc

vsrc vd 0 dc 0 ac 1
esp ep 0 vd 0 0.5
esn en 0 vd 0 -0.5
.include benches/electrode.inc
.include benches/load.inc

xdut vdd 0 inp inn outp outn iref g1 g0 vtune settle pilnoa

* codes run; the supply-end rows read code 0 alone
.param tune_codes = 4
.csparam tune_codes_run = {tune_codes}

.control
set num_threads=1
* reset brings back the default optran (10 us), so optran is given before every analysis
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
    if $code >= tune_codes_run
      continue
    end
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
