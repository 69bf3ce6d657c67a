.subckt high_switch high_on charge_high_n clamp_high gate_high out vhigh vdd vss

* INPUT FILTER
* A logic edge can overshoot vdd by tens of mV for a few tens of ps. The RC keeps that off the
* driver's gate, so the first stage never sees more than vdd.
XRin high_on high_in vss sky130_fd_pr__res_xhigh_po W=0.69 L=2.07 ; about 6 kohm
XCin high_in vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 ; 18 fF, with the driver's gate about the load of the other inputs

* DRIVER
* inverting, so a high enable pulls the shifted gate down from vhigh
XMDN drive high_in vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 as=2.32 ad=2.32 ps=17.2 pd=17.2 ; 0.7 pF through the MIM in about 0.2 ns
XMDP drive high_in vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=4 as=4.64 ad=4.64 ps=34.3 pd=34.3 ; twice the nfet, for equal drive edges

* LEVEL SHIFTER
* MIM about ten times the input gate, so the gate moves about 0.9 vdd
XCC drive gate sky130_fd_pr__cap_mim_m3_1 W=61 L=61 ; 7.4 pF
XMCH gate charge_high_n vhigh vhigh sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; wide, to slew the MIM at 1 V/us on the pull-on's least drive

* INPUT SWITCH
* The gate swings only 0.95 vdd, so this device is near its threshold at the slow corner and its drop
* grows when cold. Wider lowers the drop but costs charge: at 624 um the drive drew 1.52 pC a
* transition at fast with the layout extracted and the sequencer's own output cell on the pin.
XMIN drain gate vhigh vhigh sky130_fd_pr__pfet_01v8 W=528 L=0.15 nf=88 as=153 ad=153 ps=1107 pd=1107 ; about 0.3 V at 35 mA, slow and hot

* CLAMP
* p-well on clamp_high inside a deep n-well on vhigh; its junctions are in the pulser netlist
XMCL drain gate clamp_high clamp_high sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; minimum size, holds the off drain against leakage only

* CASCODE
XMCAS out gate_high drain vhigh sky130_fd_pr__pfet_g5v0d10v5 W=1200 L=0.5 nf=60 as=600 ad=600 ps=2520 pd=2520 ; 35 mA at slow and hot, 20 um fingers as the bias replica

.ends high_switch
