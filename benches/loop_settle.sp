Pilnoa settle-path loop bench: each stage's settle loops with SETTLE high, at each code
* each break a series and a shunt port (vport*) at the OTA input gates, put in by tools/flat_bench.py loop_settle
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
set numdgt=15
set wr_singlescale
set wr_vecnames
* SETTLE at VDD from the start, so SET stays high after the power-on pulse (over within 0.2 ms).
* state 0.3 ms after power-up, from optran; one sp analysis a code gives every port's admittance
* from one operating point, and the post solves each injection from it (as the loop bench).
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
  let vs = @evdd[gain]
  alter vsettle dc = $&vs
  optran 0 0 0 0.2u 0.3m 0
  sp dec 10 10 100meg
  * @wr_ports c{$code}
end
.endc
.end
