.subckt low_switch low_on clamp_low gate_low out vdd vss

* DRIVER
* two stages so the input nfet gate sees a 1.1 ns edge from a 100 ohm source
XMDN1 drive_n low_on vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMDP1 drive_n low_on vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMDN2 gate drive_n vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 as=2.32 ad=2.32 ps=17.2 pd=17.2 ; 0.2 pF gate load in about 1 ns
XMDP2 gate drive_n vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=4 as=4.64 ad=4.64 ps=34.3 pd=34.3

* INPUT SWITCH
XMIN drain gate vss vss sky130_fd_pr__nfet_01v8 W=96 L=0.15 nf=16 as=27.8 ad=27.8 ps=201 pd=201 ; 9 ohm, about 0.3 V at 35 mA

* CLAMP
* only holds the off drain against leakage; the off cascode stops the drain near clamp_low
XMCL drain gate clamp_low clamp_low sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* CASCODE
XMCAS out gate_low drain vss sky130_fd_pr__nfet_g5v0d10v5 W=300 L=0.5 nf=30 as=150 ad=150 ps=660 pd=660 ; 35 mA at 1 V overdrive, tt

.ends low_switch
