.subckt pulser high_on mid_sink_on mid_source_on low_on recharge out vhigh vmid vdd vss

* SWITCHES
xhigh high_on charge_high_n clamp_high gate_high out vhigh vdd vss high_switch
xlow low_on clamp_low gate_low out vdd vss low_switch
xmid mid_sink_on mid_source_on charge_sink charge_source_n clamp_sink gate_sink clamp_source gate_source out vmid vdd vss mid_switch

* BIAS AND RECHARGE
xbias clamp_high gate_high clamp_low gate_low clamp_sink gate_sink clamp_source gate_source vhigh vmid vdd vss cascode_bias
xrecharge recharge charge_high_n charge_sink charge_source_n vhigh vmid vdd vss recharge_shifter

* BLEEDER
* about 200 kohm, holds the idle output at vmid between bursts
XRBL out vmid vss sky130_fd_pr__res_xhigh_po W=0.69 L=70

* ESTIMATED WIRE LOADS
* until the blocks are drawn: the output bus across four switches and the pad
CWOUT out vss 0.8p
CWGH gate_high vss 50f
CWGL gate_low vss 50f
CWGS gate_sink vss 50f
CWGO gate_source vss 50f
CWCH charge_high_n vss 20f
CWCS charge_sink vss 20f
CWCO charge_source_n vss 20f

.ends pulser
