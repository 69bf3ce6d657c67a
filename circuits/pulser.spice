.subckt pulser high_on mid_sink_on mid_source_on low_on recharge out vhigh vmid vdd vss

* SWITCHES
xhigh high_on charge_high_n clamp_high gate_high out vhigh vdd vss high_switch
xhigh_wells clamp_high vhigh vss high_switch_wells
xlow low_on clamp_low gate_low out vdd vss low_switch
xmid mid_sink_on mid_source_on charge_sink charge_source_n clamp_sink gate_sink clamp_source gate_source out vmid vdd vss mid_switch
* The well junctions of a drawn block are added beside it, since Magic extracts no well diodes. A
* junction on an inner net reaches it by its hierarchical name, which the extracted block keeps,
* since its netlist takes the schematic's net names.
xmid_wells clamp_source out xmid.source_cascode vmid vss mid_switch_wells

* BIAS AND RECHARGE
xbias clamp_high gate_high clamp_low gate_low clamp_sink gate_sink clamp_source gate_source vhigh vmid vdd vss cascode_bias
xbias_wells clamp_high gate_high clamp_low gate_low clamp_sink gate_sink clamp_source gate_source vhigh vmid vdd vss
+ xbias.vhs xbias.vmd xbias.nbm xbias.kh xbias.ks xbias.km2 xbias.kmq xbias.kh1 xbias.kh2 xbias.kh3
+ xbias.ko1 xbias.ko2 xbias.ko3 xbias.as xbias.cs xbias.al xbias.cl xbias.kl1 xbias.kl4 xbias.ks1 xbias.ks3
+ xbias.pbh xbias.pbm xbias.pbs xbias.pbq xbias.ah xbias.ao xbias.ch xbias.co cascode_bias_wells
xrecharge recharge charge_high_n charge_sink charge_source_n vhigh vmid vdd vss recharge_shifter
xrecharge_wells xrecharge.on_feed xrecharge.sink_feed vmid vss recharge_shifter_wells

* BLEEDER
* The off cascodes pass a few uA at their replica current density, in at fast and out at tt and
* slow, so the bleeder is kept near 5 kohm to hold the idle output within about 15 mV of vmid. It
* costs about 15 uW at 5 kHz bursts, since it carries current only while out is away from vmid.
XRBL out vmid vss sky130_fd_pr__res_xhigh_po W=5.73 L=14 ; about 5 kohm, 0.17 mA/um at 5 V

* ESTIMATED WIRING BETWEEN BLOCKS
* Every block is drawn and extracted, but the blocks are not yet placed together, so the output bus
* across the four switches and the pad, and each rail's route between blocks, are estimates.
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

* WELL JUNCTIONS OF THE MID SWITCH
* As for the high switch. The source diode's deep n-well sits on the block's inner node
* source_cascode, which the instance reaches by its hierarchical name (xmid.source_cascode).
.subckt mid_switch_wells clamp_source out source_cascode vmid vss
DOPW clamp_source vmid pw_dnw area=6.5 pj=10.2
XSDNW vss out sky130_fd_pr__model__parasitic__diode_ps2dn area=788.2 perim=112.3
XODNW vss source_cascode sky130_fd_pr__model__parasitic__diode_ps2dn area=788.2 perim=112.3
* the sink cascode, thin sink input and source clamp deep n-wells together
XMDNW vss vmid sky130_fd_pr__model__parasitic__diode_ps2dn area=1102.4 perim=201.6

* the same junction model as in high_switch_wells, which this subcircuit cannot reach
.model pw_dnw d level=3 tlevc=1 cj={sw_pw_dnw_cj*1e-12} mj=0.33982 pb=0.58758
+ cjsw={3.743e-10*1e-6*sw_func_pw_dnw_cj} mjsw=0.23357 php=0.5348 cta=0.0016157 ctp=0.0008
+ tpb=0.0025003 tphp=0.001675 js=1.4693e-17 jsw=7.41e-18 n=1.0791 ik={2.08e-9/1e-12}
+ bv={16.38/(1+0.3*(sw_func_pw_dnw_cj-1))} ibv=0.00106 eg=1.17 xti=3 tref=30 gap1=0.000473 gap2=1110

.ends mid_switch_wells

* WELL JUNCTIONS OF THE RECHARGE SHIFTER
* As for the high switch. The blocking diodes' deep n-wells sit on the block's inner nodes on_feed
* and sink_feed, which the instance reaches by their hierarchical names. Areas and perimeters are
* the drawn deep n-wells.
.subckt recharge_shifter_wells on_feed sink_feed vmid vss
Xon_block_well vss on_feed sky130_fd_pr__model__parasitic__diode_ps2dn area=37.31 perim=24.54
Xsink_block_well vss sink_feed sky130_fd_pr__model__parasitic__diode_ps2dn area=37.31 perim=24.54
Xwell_substrate vss vmid sky130_fd_pr__model__parasitic__diode_ps2dn area=147.75 perim=51.64
.ends recharge_shifter_wells

* WELL JUNCTIONS OF THE BIAS GENERATOR
* As for the high switch, from the drawn deep n-wells and n-wells, each to the substrate. A p-well
* pocket shares its net with the deep n-well below it, so only the deep n-well's junction remains.
.subckt cascode_bias_wells clamp_high gate_high clamp_low gate_low clamp_sink gate_sink clamp_source
+ gate_source vhigh vmid vdd vss vhs vmd nbm kh ks km2 kmq kh1 kh2 kh3 ko1 ko2 ko3 as cs al cl
+ kl1 kl4 ks1 ks3 pbh pbm pbs pbq ah ao ch co

* The combined models hold no junction of a plain n-well to the substrate by that name, so nw_psub
* below takes the kit's n-well to p-well parameters (sw_nw_pw_cj), without rs as in pw_dnw.
.model nw_psub d level=3 tlevc=1 cj={sw_nw_pw_cj*1e-12} mj=0.4509 pb=0.5348
+ cjsw={5.822e-10*1e-6*sw_func_nw_pw_cj} mjsw=0.2433 php=0.5348 cta=0.00165 ctp=0.0008
+ tpb=0.0022563 tphp=0.00165 js=4.21e-18 jsw=4.94e-18 n=1.0791 ik={2.08e-9/1e-12}
+ bv={16.848/sw_func_nw_pw_cj} ibv=0.00106 eg=1.17 xti=5.2 tref=30 gap1=0.000473 gap2=1110

* deep n-wells of the p-well pockets
Xvmid_pocket vss vmid sky130_fd_pr__model__parasitic__diode_ps2dn area=24630.0 perim=2011.6
Xclamp_low_pocket vss clamp_low sky130_fd_pr__model__parasitic__diode_ps2dn area=1692.7 perim=182.9
Xclamp_sink_pocket vss clamp_sink sky130_fd_pr__model__parasitic__diode_ps2dn area=1692.7 perim=182.9
Xgate_low_pocket vss gate_low sky130_fd_pr__model__parasitic__diode_ps2dn area=919.9 perim=122.9
Xgate_sink_pocket vss gate_sink sky130_fd_pr__model__parasitic__diode_ps2dn area=919.9 perim=122.9
Xkh2_pocket vss kh2 sky130_fd_pr__model__parasitic__diode_ps2dn area=529.6 perim=92.6
Xko2_pocket vss ko2 sky130_fd_pr__model__parasitic__diode_ps2dn area=529.6 perim=92.6
Xkh_pocket vss kh sky130_fd_pr__model__parasitic__diode_ps2dn area=452.4 perim=86.6
Xks_pocket vss ks sky130_fd_pr__model__parasitic__diode_ps2dn area=452.4 perim=86.6
Xkm2_pocket vss km2 sky130_fd_pr__model__parasitic__diode_ps2dn area=452.4 perim=86.6
Xkmq_pocket vss kmq sky130_fd_pr__model__parasitic__diode_ps2dn area=452.4 perim=86.6
Xal_pocket vss al sky130_fd_pr__model__parasitic__diode_ps2dn area=301.7 perim=74.9
Xas_pocket vss as sky130_fd_pr__model__parasitic__diode_ps2dn area=301.7 perim=74.9
Xcl_pocket vss cl sky130_fd_pr__model__parasitic__diode_ps2dn area=301.7 perim=74.9
Xcs_pocket vss cs sky130_fd_pr__model__parasitic__diode_ps2dn area=301.7 perim=74.9
Xkh1_pocket vss kh1 sky130_fd_pr__model__parasitic__diode_ps2dn area=297.8 perim=74.6
Xkh3_pocket vss kh3 sky130_fd_pr__model__parasitic__diode_ps2dn area=297.8 perim=74.6
Xko1_pocket vss ko1 sky130_fd_pr__model__parasitic__diode_ps2dn area=297.8 perim=74.6
Xko3_pocket vss ko3 sky130_fd_pr__model__parasitic__diode_ps2dn area=297.8 perim=74.6
Xnbm_pocket vss nbm sky130_fd_pr__model__parasitic__diode_ps2dn area=185.7 perim=65.9
Xvhigh_pocket vss vhigh sky130_fd_pr__model__parasitic__diode_ps2dn area=172.9 perim=64.9
Xvmd_pocket vss vmd sky130_fd_pr__model__parasitic__diode_ps2dn area=172.9 perim=64.9

* n-wells of the pfets
Dvmid_well vss vmid nw_psub area=16734.6 pj=1507.0
Dvhigh_well vss vhigh nw_psub area=14353.9 pj=1258.7
Dvhs_well vss vhs nw_psub area=1771.4 pj=286.0
Dclamp_high_well vss clamp_high nw_psub area=783.3 pj=113.5
Dclamp_source_well vss clamp_source nw_psub area=783.3 pj=113.5
Dkl4_well vss kl4 nw_psub area=535.0 pj=105.5
Dks3_well vss ks3 nw_psub area=535.0 pj=105.5
Dvdd_well vss vdd nw_psub area=441.1 pj=118.8
Dgate_high_well vss gate_high nw_psub area=427.8 pj=83.5
Dgate_source_well vss gate_source nw_psub area=427.8 pj=83.5
Dpbh_well vss pbh nw_psub area=417.1 pj=82.6
Dpbm_well vss pbm nw_psub area=411.7 pj=87.5
Dpbs_well vss pbs nw_psub area=411.7 pj=87.5
Dkl1_well vss kl1 nw_psub area=288.4 pj=69.5
Dks1_well vss ks1 nw_psub area=288.4 pj=69.5
Dah_well vss ah nw_psub area=107.8 pj=56.5
Dao_well vss ao nw_psub area=107.8 pj=56.5
Dch_well vss ch nw_psub area=107.8 pj=56.5
Dco_well vss co nw_psub area=107.8 pj=56.5
Dpbq_well vss pbq nw_psub area=107.8 pj=56.5
.ends cascode_bias_wells
