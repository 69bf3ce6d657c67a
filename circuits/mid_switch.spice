.subckt mid_switch mid_sink_on mid_source_on charge_sink charge_source_n clamp_sink gate_sink clamp_source gate_source out vmid vdd vss

* SINK DRIVER
XMSDN1 sink_drive_n mid_sink_on vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMSDP1 sink_drive_n mid_sink_on vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMSDN2 sink_drive sink_drive_n vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; 0.2 pF through the MIM
XMSDP2 sink_drive sink_drive_n vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 as=2.32 ad=2.32 ps=17.2 pd=17.2

* SINK LEVEL SHIFTER
XCS sink_drive sink_gate sky130_fd_pr__cap_mim_m3_1 W=32 L=32 ; 2 pF, ten times the input gate
XMSCH sink_gate charge_sink vmid vmid sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; long and narrow for low off leakage

* SINK INPUT SWITCH
* source and p-well on vmid, so the gate swings vdd above vmid
XMSIN sink_drain sink_gate vmid vmid sky130_fd_pr__nfet_01v8 W=96 L=0.15 nf=16 as=27.8 ad=27.8 ps=201 pd=201 ; 9 ohm at 35 mA

* SINK CLAMP
XMSCL sink_drain sink_gate clamp_sink clamp_sink sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* SINK CASCODE
* p-well on vmid, so the cascode has no body effect
XMSCAS sink_cascode gate_sink sink_drain vmid sky130_fd_pr__nfet_g5v0d10v5 W=300 L=0.5 nf=30 as=150 ad=150 ps=660 pd=660

* SINK BLOCKING DIODE
* gate-shorted nfet in its own deep n-well, anode on out; the drain is the cathode
XMSD sink_cascode out out out sky130_fd_pr__nfet_g5v0d10v5 W=300 L=0.5 nf=30 as=150 ad=150 ps=660 pd=660 ; 0.7 V at 35 mA
XSDNW vss out sky130_fd_pr__model__parasitic__diode_ps2dn area=900 perim=120

* SOURCE DRIVER
* inverting, so a high enable pulls the shifted gate down from vmid
XMODN source_drive mid_source_on vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 as=2.32 ad=2.32 ps=17.2 pd=17.2 ; 0.55 pF through the MIM
XMODP source_drive mid_source_on vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=4 as=4.64 ad=4.64 ps=34.3 pd=34.3

* SOURCE LEVEL SHIFTER
XCO source_drive source_gate sky130_fd_pr__cap_mim_m3_1 W=55 L=55 ; 6 pF
XMOCH source_gate charge_source_n vmid vmid sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; wide, to follow a vmid ramp

* SOURCE INPUT SWITCH
XMOIN source_drain source_gate vmid vmid sky130_fd_pr__pfet_01v8 W=240 L=0.15 nf=40 as=69.6 ad=69.6 ps=503 pd=503 ; 10 ohm at 35 mA

* SOURCE CLAMP
* p-well on clamp_source inside the block's deep n-well on vmid
XMOCL source_drain source_gate clamp_source clamp_source sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XOPW clamp_source vmid sky130_fd_pr__model__parasitic__diode_pw2dn area=25 perim=20

* SOURCE CASCODE
XMOCAS source_cascode gate_source source_drain vmid sky130_fd_pr__pfet_g5v0d10v5 W=600 L=0.5 nf=30 as=300 ad=300 ps=1260 pd=1260

* SOURCE BLOCKING DIODE
* anode on the cascode drain, cathode on out
XMOD out source_cascode source_cascode source_cascode sky130_fd_pr__nfet_g5v0d10v5 W=300 L=0.5 nf=30 as=150 ad=150 ps=660 pd=660
XODNW vss source_cascode sky130_fd_pr__model__parasitic__diode_ps2dn area=900 perim=120

* BLOCK DEEP N-WELL
* sink input, sink cascode and source clamp p-wells sit in it; the sink p-well is on vmid too
XMDNW vss vmid sky130_fd_pr__model__parasitic__diode_ps2dn area=2500 perim=200

.ends mid_switch
