.subckt cascode_bias clamp_high gate_high clamp_low gate_low clamp_sink gate_sink clamp_source gate_source vhigh vmid vdd vss
.ends cascode_bias
