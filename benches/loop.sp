Pilnoa loop bench: phase margins of each OTA's dm and cm loops at each code
* each break a series and a shunt port (vport*) put in by tools/flat_bench.py loop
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
* state 0.3 ms after power-up, from optran with the sources ramping inside it: the
* pseudo-resistor nodes have no dc solution newton finds. Every analysis solves its operating
* point again (and reset restores optran's default), so one sp analysis a code gives its ports'
* admittances from one operating point, and the post solves each injection from them.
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
  optran 0 0 0 0.2u 0.3m 0
  sp dec 10 10 100meg
  * @wr_ports c{$code}
end
.endc
.end
