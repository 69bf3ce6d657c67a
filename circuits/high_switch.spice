.subckt high_switch high_on charge_high_n clamp_high gate_high out vhigh vdd vss

* DRIVER
* inverting, so a high enable pulls the shifted gate down from vhigh
XMDN drive high_on vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 as=2.32 ad=2.32 ps=17.2 pd=17.2 ; 0.55 pF through the MIM in about 1.5 ns
XMDP drive high_on vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=4 as=4.64 ad=4.64 ps=34.3 pd=34.3

* LEVEL SHIFTER
* MIM about ten times the input gate, so the gate moves about 0.9 vdd
XCC drive gate sky130_fd_pr__cap_mim_m3_1 W=55 L=55 ; 6 pF
XMCH gate charge_high_n vhigh vhigh sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; wide, to slew the MIM at 1 V/us on the pull-on's least drive

* INPUT SWITCH
XMIN drain gate vhigh vhigh sky130_fd_pr__pfet_01v8 W=240 L=0.15 nf=40 as=69.6 ad=69.6 ps=503 pd=503 ; 10 ohm, hole mobility a third of the nfet's

* CLAMP
* p-well on clamp_high inside a deep n-well on vhigh
XMCL drain gate clamp_high clamp_high sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XDPW clamp_high vhigh sky130_fd_pr__model__parasitic__diode_pw2dn area=25 perim=20
XDNW vss vhigh sky130_fd_pr__model__parasitic__diode_ps2dn area=64 perim=32

* CASCODE
XMCAS out gate_high drain vhigh sky130_fd_pr__pfet_g5v0d10v5 W=600 L=0.5 nf=30 as=300 ad=300 ps=1260 pd=1260 ; 35 mA at 1 V overdrive, tt

.ends high_switch
