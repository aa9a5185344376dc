* supply, IREF, gain code and VTUNE, ramped inside the transient operating point
* g1sel, g0sel: code bits; vtsel 0: VTUNE_LOW_FC, 1: VTUNE_HIGH_FC
.param g1sel=0 g0sel=0 vtsel=0
vramp rsrc 0 1
rramp rsrc ramp 3k noisy=0
cramp ramp 0 1n
evdd vdd_e 0 ramp 0 {vdd}
vdd vdd vdd_e dc 0
* IREF follows the ramp cubed: ramped with VDD, the iref node fell below VSS at ff, 70 C
biref iref 0 i = {500n} * v(ramp) * v(ramp) * v(ramp)
evg1 g1 0 ramp 0 {g1sel*vdd}
evg0 g0 0 ramp 0 {g0sel*vdd}
evtune vtune 0 ramp 0 {vtune_low + vtsel*(vtune_high - vtune_low)}
* fast settle off
vsettle settle 0 dc 0
