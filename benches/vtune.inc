* VTUNE's two ends as offsets from VDD/2, within VSS to VDD at every supply
.param vtune_low_off = 0.3
.param vtune_high_off = -0.2
.param vtune_low = {vdd/2 + vtune_low_off}
.param vtune_high = {vdd/2 + vtune_high_off}
