* The supply, reference current, gain code and VTUNE of 'every bench' (the specification's reading),
* switched on inside ngspice's transient operating point (design review, R18). optran starts from every
* node at 0 V and holds each independent source at its t = 0 value, so a step from nothing to full
* supply at t = 0 is what it would see; here the sources follow the node ramp, which an RC (3 us time
* constant) lifts from 0 to 1 during the transient operating point, as a supply ramp of some 10 us
* does. Once settled, ramp = 1 exactly (no DC current in rramp): VDD is an ideal {vdd}, IREF an ideal
* 500 nA drawn out of the pin, G1 G0 static at VSS or VDD, VTUNE at its end. rramp is noiseless and
* the ramp node carries no AC, so VDD is an AC ground unless psac is set (the reject bench).
* Parameters: g1sel, g0sel (0 or 1), vtsel (0: VTUNE_LOW_FC, 1: VTUNE_HIGH_FC), psac (AC on VDD, V).
.param g1sel=0 g0sel=0 vtsel=0 psac=0
vramp rsrc 0 1
rramp rsrc ramp 3k noisy=0
cramp ramp 0 1n
evdd vdd_e 0 ramp 0 {vdd}
vdd vdd vdd_e dc 0 ac {psac}
* IREF follows the cube of the ramp, so that it asks for its 500 nA only once VDD can supply it
* through the pin's diode (with IREF rising with VDD, the iref node fell below VSS at ff, 70 C)
biref iref 0 i = {500n} * v(ramp) * v(ramp) * v(ramp)
evg1 g1 0 ramp 0 {g1sel*vdd}
evg0 g0 0 ramp 0 {g0sel*vdd}
evtune vtune 0 ramp 0 {vtune_low + vtsel*(vtune_high - vtune_low)}
* SETTLE held low (fast settle off) unless a bench drives its own
vsettle settle 0 dc 0
