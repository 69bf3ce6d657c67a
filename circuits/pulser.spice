.subckt pulser high_on mid_sink_on mid_source_on low_on recharge out vhigh vmid vdd vss

* SWITCHES
xhigh high_on charge_high_n clamp_high gate_high out vhigh vdd vss high_switch
xhigh_wells clamp_high vhigh vss high_switch_wells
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

* WELL JUNCTIONS OF THE HIGH SWITCH
* Magic extracts no well diodes, so the clamp p-well and its deep n-well are kept out of the
* drawn block and added here, where the schematic and the extracted netlist both get them.
.subckt high_switch_wells clamp_high vhigh vss
DPW clamp_high vhigh pw_dnw area=6.5 pj=10.2
XDNW vss vhigh sky130_fd_pr__model__parasitic__diode_ps2dn area=21.25 perim=18.44

* The kit's pw2dn junction without its series resistance. The kit's rs of 900e-12 comes to about
* 36 pohm at this area, and rounding at that internal node leaves a false conductance of a few uS
* from the clamp rail to ground, which held the rail about 4.3 V off after power-up.
.model pw_dnw d level=3 tlevc=1 cj={sw_pw_dnw_cj*1e-12} mj=0.33982 pb=0.58758
+ cjsw={3.743e-10*1e-6*sw_func_pw_dnw_cj} mjsw=0.23357 php=0.5348 cta=0.0016157 ctp=0.0008
+ tpb=0.0025003 tphp=0.001675 js=1.4693e-17 jsw=7.41e-18 n=1.0791 ik={2.08e-9/1e-12}
+ bv={16.38/(1+0.3*(sw_func_pw_dnw_cj-1))} ibv=0.00106 eg=1.17 xti=3 tref=30 gap1=0.000473 gap2=1110

.ends high_switch_wells
