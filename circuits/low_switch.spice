.subckt low_switch low_on clamp_low gate_low out vdd vss

* INPUT FILTER
* keeps a logic overshoot above vdd off the first stage, as in high_switch
XRin low_on low_in vss sky130_fd_pr__res_xhigh_po W=0.69 L=2.07 ; about 6 kohm
XCin low_in vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5 ; 50 fF, about 60 fF with the first stage

* DRIVER
* two stages so the input nfet gate sees a 1.1 ns edge from a 100 ohm source
XMDN1 drive_n low_in vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; first stage, small so the enable pin sees little load
XMDP1 drive_n low_in vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; twice the nfet
XCdrive drive_n vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5 ; 50 fF holds the enable's kick on drive_n under 1.95 V at ff
XMDN2 gate drive_n vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 as=2.32 ad=2.32 ps=17.2 pd=17.2 ; 0.2 pF gate load in about 1 ns
XMDP2 gate drive_n vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=4 as=4.64 ad=4.64 ps=34.3 pd=34.3 ; twice the nfet

* INPUT SWITCH
XMIN drain gate vss vss sky130_fd_pr__nfet_01v8 W=162 L=0.15 nf=27 as=46.98 ad=46.98 ps=339.7 pd=339.7 ; 0.25 V at 36 mA, slow and hot

* CLAMP
* only holds the off drain against leakage; the off cascode stops the drain near clamp_low
XMCL drain gate clamp_low clamp_low sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; minimum size, holds the off drain against leakage only

* CASCODE
XMCAS out gate_low drain vss sky130_fd_pr__nfet_g5v0d10v5 W=500 L=0.5 nf=50 as=250 ad=250 ps=1100 pd=1100 ; 36 mA at slow and hot, 10 um fingers as the bias replica

.ends low_switch
