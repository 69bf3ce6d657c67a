.subckt recharge_shifter recharge charge_high_n charge_sink charge_source_n vhigh vmid vdd vss

* PULL-ONS
* The high and source charge gates rest one diode drop plus about 0.45 V inside their rails. The diode
* keeps about a threshold of drive while a rail is still low, and the wide charge devices carry the MIM
* current of a 10 us ramp on it.
XMhigh_on high_on high_on vhigh vhigh sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; about 1 V at 0.7 uA
XRhigh_top high_on charge_high_n vss sky130_fd_pr__res_xhigh_po W=0.35 L=87    ; 0.64 Mohm
XRhigh_upper charge_high_n tap_half vss sky130_fd_pr__res_xhigh_po W=0.35 L=718 ; 10.6 Mohm in two halves, sets 0.7 uA
XRhigh_lower tap_half tap_high vss sky130_fd_pr__res_xhigh_po W=0.35 L=719      ; tap_half near vhigh / 2
XRhigh_bot tap_high vss vss sky130_fd_pr__res_xhigh_po W=0.35 L=213            ; tap at 1.1 V for the rail-good sense

XMsource_on source_on source_on vmid vmid sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; about 1 V at the pull-on current, as the high pull-on
XRsource_top source_on charge_source_n vss sky130_fd_pr__res_xhigh_po W=0.35 L=87
XRsource_mid charge_source_n tap_mid vss sky130_fd_pr__res_xhigh_po W=0.35 L=465  ; 3.4 Mohm
XRsource_bot tap_mid vss vss sky130_fd_pr__res_xhigh_po W=0.35 L=213           ; tap at 1.1 V for the rail-good sense, as XRhigh_bot

* The sink gate needs a level above vmid that does not follow vhigh - vmid, so a current proportional to
* vhigh is mirrored into two stacked diodes on vmid. The stack bounds the drive to about 1.4 V however
* much the mirror delivers, which rises with vhigh - vmid. The blocking diode keeps the stack out of the
* vhigh n-well when vmid comes up first.
XMon_ref on_ref on_ref vhigh vhigh sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58   ; long for matching at 0.7 uA
XRon_ref on_ref vss vss sky130_fd_pr__res_xhigh_po W=0.35 L=1723                                              ; 12.7 Mohm
XMon_out on_feed on_ref vhigh vhigh sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58   ; 1:1 with the reference
XMon_block charge_sink on_feed on_feed on_feed sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; p-well junction, zero Vgs
XMsink_top charge_sink charge_sink sink_on vmid sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; in the vmid p-well
XMsink_on sink_on sink_on vmid vmid sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; second of the two stacked diodes

* RAIL-GOOD SENSE
* Both taps must be above an nfet_g5v0d10v5 threshold before sense falls, which happens at roughly
* 70% of the lowest rails. The delay node then needs about 8 us to fall, so a 10 us ramp has finished
* before the off currents may flow. Its 20 us time constant also covers vdd ramping last, when sense is
* already low: the node follows vdd through the MIM and the gates are armed only once vdd has arrived,
* since a gate armed earlier is kicked beyond its rail by the rest of its driver's rise.
XRsense vdd sense vss sky130_fd_pr__res_xhigh_po W=0.35 L=678                  ; 5 Mohm, 0.36 uA while the rails are good
XMsense_high sense tap_high sense_stack vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; long, so the threshold sets the trip point
XMsense_mid sense_stack tap_mid vss vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; as XMsense_high
XRdelay sense sense_delayed vss sky130_fd_pr__res_xhigh_po W=0.35 L=1359       ; 10 Mohm
XCdelay vdd sense_delayed sky130_fd_pr__cap_mim_m3_1 W=32 L=32                  ; 2 pF to vdd, so the node starts high with vdd

* ARM GATE
* off_enable is high only while recharge is low and the rails are good. The input RC keeps a logic
* overshoot above vdd off the gate pair, as in high_switch.
XRarm_in recharge recharge_in vss sky130_fd_pr__res_xhigh_po W=0.69 L=2.07 ; about 6 kohm
XCarm_in recharge_in vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5 ; 50 fF
XMarm_p1 arm_stack sense_delayed vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; minimum logic
XMarm_p2 off_enable recharge_in arm_stack vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; minimum logic
XMarm_n1 off_enable recharge_in vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; minimum logic
XMarm_n2 off_enable sense_delayed vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; minimum logic
* A fast recharge edge kicks both small nodes past the rails through the gate overlap
* (arm_stack reached vdd + 0.14 V at ff), so each carries a small MIM to its own rail.
XCarm_stack arm_stack vdd sky130_fd_pr__cap_mim_m3_1 W=8 L=8 ; 0.13 pF
XCarm_off off_enable vss sky130_fd_pr__cap_mim_m3_1 W=8 L=8 ; 0.13 pF

* HIGH OFF CURRENT
* Two cascodes share vhigh: the lower on vdd, the upper on tap_half, which exists whenever vhigh does.
XMhigh_switch high_stack off_enable high_degen vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; minimum; the degeneration resistor sets the current
XRhigh_degen high_degen vss vss sky130_fd_pr__res_xhigh_po W=0.35 L=41        ; 300 kohm, about 3.5 uA
XMhigh_cascode high_split vdd high_stack vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; gate on vdd, keeps the thin switch under 1.95 V
XMhigh_upper high_ref tap_half high_split vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; splits vhigh when vdd is absent
XMhigh_ref high_ref high_ref vhigh vhigh sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; mirror diode for the off current
XRhigh_ref high_ref vhigh vss sky130_fd_pr__res_xhigh_po W=0.35 L=272          ; 2 Mohm, holds the mirror off at zero current
XMhigh_off charge_high_n high_ref vhigh vhigh sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5 nf=2 as=2.9 ad=2.9 ps=21.16 pd=21.16 ; wide, so the gate sits within mV of vhigh
XMsink_feed feed_stack high_ref vhigh vhigh sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; 1:1 with XMhigh_ref
XMfeed_cascode sink_feed tap_half feed_stack vhigh sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; holds feed_stack up when vmid is absent
XMsink_block sink_ref sink_feed sink_feed sink_feed sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; p-well junction, zero Vgs
XRsink_feed sink_feed vmid vss sky130_fd_pr__res_xhigh_po W=0.35 L=1359        ; 10 Mohm to vmid, so the feed starts near its working level

* SINK OFF CURRENT
* Thin nfets in a p-well on vmid; their deep n-well is also on vmid. The three deep n-wells of the
* block meet the substrate through junctions kept in the pulser netlist.
XMsink_ref sink_ref sink_ref vmid vmid sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; mirror diode on vmid
XRsink_ref sink_ref vmid vss sky130_fd_pr__res_xhigh_po W=0.35 L=272           ; 2 Mohm
XMsink_off charge_sink sink_ref vmid vmid sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; 4:1, long for low leakage

* SOURCE OFF CURRENT
XMsource_switch source_ref off_enable source_degen vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; thick, because source_ref sits near vmid
XRsource_degen source_degen vss vss sky130_fd_pr__res_xhigh_po W=0.35 L=41      ; 300 kohm, about 3 uA
XMsource_ref source_ref source_ref vmid vmid sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; mirror diode on vmid
XRsource_ref source_ref vmid vss sky130_fd_pr__res_xhigh_po W=0.35 L=272       ; 2 Mohm
XMsource_off charge_source_n source_ref vmid vmid sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=2 as=2.32 ad=2.32 ps=17.16 pd=17.16 ; wide, so the gate sits within mV of vmid

.ends recharge_shifter
