.subckt mid_switch mid_sink_on mid_source_on charge_sink charge_source_n clamp_sink gate_sink clamp_source gate_source out vmid vdd vss

* INPUT FILTERS
* keep a logic overshoot above vdd off the first stages, as in high_switch
XRSin mid_sink_on sink_in vss sky130_fd_pr__res_xhigh_po W=0.69 L=2.07 ; about 6 kohm
XCSin sink_in vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5 ; 50 fF, about 55 fF with the first stage
XROin mid_source_on source_in vss sky130_fd_pr__res_xhigh_po W=0.69 L=2.07 ; about 6 kohm
XCOin source_in vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 ; 18 fF, the driver's gate adds about 35 fF

* SINK DRIVER
XMSDN1 sink_drive_n sink_in vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; first stage, small so the enable pin sees little load
XMSDP1 sink_drive_n sink_in vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; twice the nfet
XMSDN2 sink_drive sink_drive_n vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 as=2.32 ad=2.32 ps=17.2 pd=17.2 ; also loads sink_drive_n, which damps the bump the enable edge couples onto it
XMSDP2 sink_drive sink_drive_n vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=4 as=4.64 ad=4.64 ps=34.3 pd=34.3 ; twice the nfet

* SINK LEVEL SHIFTER
XCS sink_drive sink_gate sky130_fd_pr__cap_mim_m3_1 W=32 L=32 ; 2 pF, twelve times the input gate
XMSCH sink_gate charge_sink vmid vmid sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; long and narrow for low off leakage

* SINK INPUT SWITCH
* source and p-well on vmid, so the gate swings vdd above vmid
XMSIN sink_drain sink_gate vmid vmid sky130_fd_pr__nfet_01v8 W=162 L=0.15 nf=27 as=46.98 ad=46.98 ps=339.7 pd=339.7 ; 0.25 V at 32 mA, slow and hot

* SINK CLAMP
XMSCL sink_drain sink_gate clamp_sink clamp_sink sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; minimum size, holds the off drain against leakage only

* SINK CASCODE
* p-well on vmid, so the cascode has no body effect
XMSCAS sink_cascode gate_sink sink_drain vmid sky130_fd_pr__nfet_g5v0d10v5 W=500 L=0.5 nf=50 as=250 ad=250 ps=1100 pd=1100 ; as the low cascode

* SINK BLOCKING DIODE
* gate-shorted nfet in its own deep n-well, anode on out; the drain is the cathode
XMSD sink_cascode out out out sky130_fd_pr__nfet_g5v0d10v5 W=500 L=0.5 nf=50 as=250 ad=250 ps=1100 pd=1100 ; scaled with its cascode

* SOURCE DRIVER
* inverting, so a high enable pulls the shifted gate down from vmid
XMODN source_drive source_in vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 as=2.32 ad=2.32 ps=17.2 pd=17.2 ; 0.7 pF through the MIM
XMODP source_drive source_in vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=4 as=4.64 ad=4.64 ps=34.3 pd=34.3 ; twice the nfet

* SOURCE LEVEL SHIFTER
XCO source_drive source_gate sky130_fd_pr__cap_mim_m3_1 W=61 L=61 ; 7.4 pF
XMOCH source_gate charge_source_n vmid vmid sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; wide, to follow a vmid ramp

* SOURCE INPUT SWITCH
XMOIN source_drain source_gate vmid vmid sky130_fd_pr__pfet_01v8 W=528 L=0.15 nf=88 as=153 ad=153 ps=1107 pd=1107 ; as the high input

* SOURCE CLAMP
* p-well on clamp_source inside a deep n-well on vmid; its junctions are in the pulser netlist
XMOCL source_drain source_gate clamp_source clamp_source sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; minimum size, holds the off drain against leakage only

* SOURCE CASCODE
XMOCAS source_cascode gate_source source_drain vmid sky130_fd_pr__pfet_g5v0d10v5 W=1200 L=0.5 nf=60 as=600 ad=600 ps=2520 pd=2520 ; as the high cascode

* SOURCE BLOCKING DIODE
* anode on the cascode drain, cathode on out
XMOD out source_cascode source_cascode source_cascode sky130_fd_pr__nfet_g5v0d10v5 W=500 L=0.5 nf=50 as=250 ad=250 ps=1100 pd=1100 ; as the sink diode

.ends mid_switch
