* The two ends of VTUNE that the datasheet states, as offsets from VDD/2 (design review, R10).
* VTUNE steers the current of stage 2's pseudo-resistor replicas against VHOLD = VDD/2 (design
* review, R20): 0.2 V below it the whole 25 nA tail feeds them (highest lower corner), 0.3 V above
* it about one part in 128 (lowest; MNE is 128 units of the MNEO unit, design/stage2.sch). Both are within VSS to VDD at every supply (design review, R12).
.param vtune_low_off = 0.3
.param vtune_high_off = -0.2
.param vtune_low = {vdd/2 + vtune_low_off}
.param vtune_high = {vdd/2 + vtune_high_off}
