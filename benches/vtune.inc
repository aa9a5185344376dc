* The two ends of VTUNE, as offsets from VDD/2 that the datasheet states (stage 2's pseudo-resistor
* gates; a higher VTUNE turns the hv PMOS elements further off and lowers the corner).
.param vtune_low_off = 0.25
.param vtune_high_off = -0.42
.param vtune_low = {vdd/2 + vtune_low_off}
.param vtune_high = {vdd/2 + vtune_high_off}
