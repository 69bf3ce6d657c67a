.subckt cascode_bias clamp_high gate_high clamp_low gate_low clamp_sink gate_sink clamp_source gate_source vhigh vmid vdd vss

* REFERENCE
* Vc is I1 times a res_xhigh_po hung from its own rail. I1 = T/R0 with T a fixed fraction of vdd, and s1 sits nVt ln 8
* below T, which takes back part of the vdd tracking (the cold corner has the low vdd, the hot corner the high vdd).
XRA vdd rt vss sky130_fd_pr__res_xhigh_po W=0.35 L=196.6 ; divider about 1 uA
XRB rt vss vss sky130_fd_pr__res_xhigh_po W=0.35 L=47.5 ; T about 0.3 vdd
XMP1 p1 p1 vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=2 nf=1 as=1.45 ad=1.45 ps=10.58 pd=10.58 ; reference mirror diode
XM1 p1 g1 s1 vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; runs at eight times the density of M0
XR0 s1 vss vss sky130_fd_pr__res_xhigh_po W=0.35 L=183 ; I1 = T/R0, about 0.3 uA
XMP0 g1 p1 vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=2 nf=1 as=1.45 ad=1.45 ps=10.58 pd=10.58 ; copy of I1 into M0
XM0a g1 g1 rt vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; eight copies of M1 at its current, so s1 = T - nVt ln 8
XM0b g1 g1 rt vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; as XM0a
XM0c g1 g1 rt vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; as XM0a
XM0d g1 g1 rt vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; as XM0a
XM0e g1 g1 rt vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; as XM0a
XM0f g1 g1 rt vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; as XM0a
XM0g g1 g1 rt vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; as XM0a
XM0h g1 g1 rt vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; as XM0a

* REFERENCE START-UP
XMSP sx vss vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 as=0.122 ad=0.122 ps=1.42 pd=1.42 ; weak pull-up
XMSD sx g1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; holds sx low once g1 is up
XMSU p1 sx vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; pulls p1 down in the zero-current state

* VDD MASTERS
* Matched devices share one geometry, because the kit bins on total width (one bin from 20 to 1010 um).
XMP2 nb p1 vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=2 nf=1 as=1.45 ad=1.45 ps=10.58 pd=10.58 ; copy of I1 to the thick master
XMNB nb nb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=120 L=8 nf=6 as=60 ad=60 ps=246 pd=246 ; master, 50 nA a finger
XMP4a nbq p1 vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=2 nf=1 as=1.45 ad=1.45 ps=10.58 pd=10.58 ; 2 I1 for the follower bias master
XMP4b nbq p1 vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=2 nf=1 as=1.45 ad=1.45 ps=10.58 pd=10.58 ; second half, as XMP4a
XMNQ nbq nbq vss vss sky130_fd_pr__nfet_g5v0d10v5 W=240 L=8 nf=12 as=120 ad=120 ps=492 pd=492 ; follower bias master, a separate bus so the precision bus starts quickly

* BUS BOOSTERS
* Each 0.3 uA master alone took about 50 us to slew its 1000 um bus of L=8 gates. A booster charges the bus until a wide
* detector on the bus outruns its pull-up, then stays off and costs only the pull-up.
XMBU kb p1 vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=2 nf=1 as=1.45 ad=1.45 ps=10.58 pd=10.58 ; 0.3 uA pull-up on kb
XMBD kb nb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=60 L=1 nf=3 as=30 ad=30 ps=123 pd=123 ; trips at about 4x its pull-up, some 60 mV below the final nb
XMBS vdd kb nb vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; charges the nb bus until kb falls
XMQU kq p1 vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=2 nf=1 as=1.45 ad=1.45 ps=10.58 pd=10.58 ; 0.3 uA pull-up on kq
XMQD kq nbq vss vss sky130_fd_pr__nfet_g5v0d10v5 W=60 L=1 nf=3 as=30 ad=30 ps=123 pd=123 ; same trip as MBD
XMQS vdd kq nbq vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; charges the nbq bus until kq falls

* DOMAIN MASTERS
* Each is fed 0.3 uA from nb. Vdd-gated cascodes keep the thin master's copies below 5 V, because the kit models impact
* ionisation in g5v0d10v5 and an uncascoded sink ran 80% high at 7 V. Sink-domain current comes from vhs and
* high-domain dumps go to vmd, each through a blocking diode, so no junction joins vmid and vhigh when either is absent.
* NMOS with their p-well off vss sit in deep n-wells, whose parasitics are not modelled here.
* Each helper loop has a series resistor and MIM from its master's drain to the master's rail. Without them the
* loops peaked by over 30 dB near 200 kHz with about 10 degrees of phase margin.
XMNH kh nb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=120 L=8 nf=6 as=60 ad=60 ps=246 pd=246 ; into the vhigh master
XMKH pbhd vdd kh kh sky130_fd_pr__nfet_g5v0d10v5 W=120 L=1 nf=6 as=60 ad=60 ps=246 pd=246 ; cascode on vdd, p-well on its source
XMJH vdd kh kh kh sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 as=0.5 ad=0.5 ps=3 pd=3 ; holds kh within a junction of vdd while vdd is absent
XMPH pbhd pbh vhigh vhigh sky130_fd_pr__pfet_g5v0d10v5 W=120 L=8 nf=6 as=60 ad=60 ps=246 pd=246 ; vhigh master, follower bias only
XMHPH vmd pbhd pbh pbh sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1 nf=1 as=10 ad=10 ps=41 pd=41 ; beta helper for the pbh bus
XMLH1 lh1 lh1 pbh pbh sky130_fd_pr__pfet_g5v0d10v5 W=4 L=2 nf=1 as=2 ad=2 ps=9 pd=9 ; three diodes bound the helper's gate-source to about 4.4 V when vhigh is too low to run the master
XMLH2 lh2 lh2 lh1 pbh sky130_fd_pr__pfet_g5v0d10v5 W=4 L=2 nf=1 as=2 ad=2 ps=9 pd=9 ; as XMLH1, one n-well on pbh
XMLH3 pbhd pbhd lh2 pbh sky130_fd_pr__pfet_g5v0d10v5 W=4 L=2 nf=1 as=2 ad=2 ps=9 pd=9 ; as XMLH1
XRKH pbhd zh vss sky130_fd_pr__res_xhigh_po W=0.35 L=360 ; lead network on the helper's gate, about 45 degrees more margin
XCKHa zh vhigh sky130_fd_pr__cap_mim_m3_1 W=28.28 L=28.28 ; 3.2 pF in all, stacked
XCKHb vhigh zh sky130_fd_pr__cap_mim_m3_2 W=28.28 L=28.28
XMUPH pbh pbh vhigh vhigh sky130_fd_pr__pfet_g5v0d10v5 W=20 L=8 nf=1 as=10 ad=10 ps=41 pd=41 ; one finger biases the helper
XMDHS vhs vhigh vhigh vhigh sky130_fd_pr__nfet_g5v0d10v5 W=20 L=0.5 nf=1 as=10 ad=10 ps=41 pd=41 ; blocking diode vhigh -> vhs, p-well and deep n-well on vhigh
XMNS ks nb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=120 L=8 nf=6 as=60 ad=60 ps=246 pd=246 ; into the vhs master
XMKS pbsc vdd ks ks sky130_fd_pr__nfet_g5v0d10v5 W=120 L=1 nf=6 as=60 ad=60 ps=246 pd=246 ; cascode on vdd, so the sink's drain stays low (impact ionisation)
XMJS vdd ks ks ks sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 as=0.5 ad=0.5 ps=3 pd=3 ; holds ks within a junction of vdd while vdd is absent
XMPS pbs pbs vhs vhs sky130_fd_pr__pfet_g5v0d10v5 W=60 L=4 nf=6 as=30 ad=30 ps=126 pd=126 ; vhs master, 10 um fingers at L=4 to keep the bus light
XMPSC pbsc pbsc pbs pbs sky130_fd_pr__pfet_g5v0d10v5 W=60 L=4 nf=6 as=30 ad=30 ps=126 pd=126 ; cascode diode, so cascoded copies sit at the master's drain voltage
XMPM2 nbmd pbs vhs vhs sky130_fd_pr__pfet_g5v0d10v5 W=60 L=4 nf=6 as=30 ad=30 ps=126 pd=126 ; into the vmid sink master
XMNM nbmd nbm vmid vmid sky130_fd_pr__nfet_g5v0d10v5 W=120 L=8 nf=6 as=60 ad=60 ps=246 pd=246 ; vmid sink master, p-well on vmid
XMHNM vhs nbmd nbm nbm sky130_fd_pr__nfet_g5v0d10v5 W=20 L=1 nf=1 as=10 ad=10 ps=41 pd=41 ; beta helper for the nbm bus
XRKM nbmd zm vss sky130_fd_pr__res_xhigh_po W=0.35 L=540 ; lead network, 1.5 times the resistance, as this loop had the least margin
XCKMa zm vmid sky130_fd_pr__cap_mim_m3_1 W=28.28 L=28.28
XCKMb vmid zm sky130_fd_pr__cap_mim_m3_2 W=28.28 L=28.28
XMUNM nbm nbm vmid vmid sky130_fd_pr__nfet_g5v0d10v5 W=20 L=8 nf=1 as=10 ad=10 ps=41 pd=41 ; one finger biases the helper
XMNM2 km2 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=120 L=8 nf=6 as=60 ad=60 ps=246 pd=246 ; into the vmid source master
XMKM2 pbmc vdd km2 km2 sky130_fd_pr__nfet_g5v0d10v5 W=120 L=1 nf=6 as=60 ad=60 ps=246 pd=246 ; cascode on vdd, so the sink's drain stays low (impact ionisation)
XMJM2 vdd km2 km2 km2 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 as=0.5 ad=0.5 ps=3 pd=3 ; holds km2 within a junction of vdd while vdd is absent
XMPM pbm pbm vmid vmid sky130_fd_pr__pfet_g5v0d10v5 W=60 L=4 nf=6 as=30 ad=30 ps=126 pd=126 ; vmid source master, 10 um fingers at L=4
XMPMC pbmc pbmc pbm pbm sky130_fd_pr__pfet_g5v0d10v5 W=60 L=4 nf=6 as=30 ad=30 ps=126 pd=126 ; cascode diode
XMNMQ kmq nb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=120 L=8 nf=6 as=60 ad=60 ps=246 pd=246 ; into the vmid follower bias master
XMKMQ pbqd vdd kmq kmq sky130_fd_pr__nfet_g5v0d10v5 W=120 L=1 nf=6 as=60 ad=60 ps=246 pd=246 ; cascode on vdd, so the sink's drain stays low (impact ionisation)
XMJMQ vdd kmq kmq kmq sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 as=0.5 ad=0.5 ps=3 pd=3 ; holds kmq within a junction of vdd while vdd is absent
XMPMQ pbqd pbq vmid vmid sky130_fd_pr__pfet_g5v0d10v5 W=120 L=8 nf=6 as=60 ad=60 ps=246 pd=246 ; follower bias only, so pbm stays light
XMHPQ vss pbqd pbq pbq sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1 nf=1 as=10 ad=10 ps=41 pd=41 ; beta helper for the pbq bus
XRKQ pbqd zq vss sky130_fd_pr__res_xhigh_po W=0.35 L=360 ; lead network, as on pbhd
XCKQa zq vmid sky130_fd_pr__cap_mim_m3_1 W=28.28 L=28.28
XCKQb vmid zq sky130_fd_pr__cap_mim_m3_2 W=28.28 L=28.28
XMUPQ pbq pbq vmid vmid sky130_fd_pr__pfet_g5v0d10v5 W=20 L=8 nf=1 as=10 ad=10 ps=41 pd=41 ; one finger biases the helper
XMDMD vmid vmd vmd vmd sky130_fd_pr__nfet_g5v0d10v5 W=20 L=0.5 nf=1 as=10 ad=10 ps=41 pd=41 ; blocking diode vmd -> vmid, p-well and deep n-well on vmd
XMVD vdd vdd vmd vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1 as=2 ad=2 ps=9 pd=9 ; holds vmd above vss when vhigh collapses and the followers pull it down, so its deep n-well stays off

* Every MIM of the block is a cap_mim_m3_1 under a cap_mim_m3_2 of the same size, in parallel, with met3 and met5 on one
* node, so each capacitance takes half the footprint of a single layer.

* HIGH
* clamp_high = vhigh - Vc, gate_high = clamp_high - Vsg of the replica. Every rail and resistor node here and below is
* decoupled to its own reference rail, so it follows that rail during a ramp. This is the power-up clamp. The
* resistor nodes and follower gates below a ramping rail carry about ten times their wiring to other rails,
* because the wiring holds them back while the bias currents run and the follower drags the clamp rail with them.
XRH vhigh ah vss sky130_fd_pr__res_xhigh_po W=0.35 L=325.2 ; Vc at 0.6 uA
XCAH0a ah vhigh sky130_fd_pr__cap_mim_m3_1 W=35.36 L=35.36 ; 5 pF across the resistor, ten times the node's wiring and junctions to other rails
XCAH0b vhigh ah sky130_fd_pr__cap_mim_m3_2 W=35.36 L=35.36
XMRH ch ch ah vhigh sky130_fd_pr__pfet_g5v0d10v5 W=100 L=0.5 nf=5 as=50 ad=50 ps=205 pd=205 ; cascode replica, 0.1 uA at 1 nA/um, n-well on vhigh
XMDH dh dh ch ch sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1 nf=1 as=10 ad=10 ps=41 pd=41 ; gate level shift, 0.1 uA
XMNH1 kh1 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=40 L=8 nf=2 as=20 ad=20 ps=82 pd=82 ; 0.1 uA through the replica
XMKH1 dh vdd kh1 kh1 sky130_fd_pr__nfet_g5v0d10v5 W=40 L=1 nf=2 as=20 ad=20 ps=82 pd=82 ; cascode on vdd, so the sink's drain stays low (impact ionisation)
XMJH1 vdd kh1 kh1 kh1 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 as=0.5 ad=0.5 ps=3 pd=3 ; holds kh1 within a junction of vdd while vdd is absent
XMNH2 kh2 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=160 L=8 nf=8 as=80 ad=80 ps=328 pd=328 ; 0.4 uA
XMKH2 ah vdd kh2 kh2 sky130_fd_pr__nfet_g5v0d10v5 W=160 L=1 nf=8 as=80 ad=80 ps=328 pd=328 ; cascode on vdd, so the sink's drain stays low (impact ionisation)
XMJH2 vdd kh2 kh2 kh2 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 as=0.5 ad=0.5 ps=3 pd=3 ; holds kh2 within a junction of vdd while vdd is absent
XMXH bh bh ah ah sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1 nf=1 as=10 ad=10 ps=41 pd=41 ; clamp level shift, 0.1 uA
XMNH3 kh3 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=40 L=8 nf=2 as=20 ad=20 ps=82 pd=82 ; 0.1 uA
XMKH3 bh vdd kh3 kh3 sky130_fd_pr__nfet_g5v0d10v5 W=40 L=1 nf=2 as=20 ad=20 ps=82 pd=82 ; cascode on vdd, so the sink's drain stays low (impact ionisation)
XMJH3 vdd kh3 kh3 kh3 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 as=0.5 ad=0.5 ps=3 pd=3 ; holds kh3 within a junction of vdd while vdd is absent
XCBH0a bh vhigh sky130_fd_pr__cap_mim_m3_1 W=15.99 L=15.99 ; 1 pF, holds the follower gate against rail kicks and its wiring
XCBH0b vhigh bh sky130_fd_pr__cap_mim_m3_2 W=15.99 L=15.99
XMFH vmd bh clamp_high clamp_high sky130_fd_pr__pfet_g5v0d10v5 W=400 L=1 nf=20 as=200 ad=200 ps=820 pd=820 ; twenty copies of MXH at 2 uA, sinks into vmd
XMPH1a clamp_high pbh vhigh vhigh sky130_fd_pr__pfet_g5v0d10v5 W=800 L=8 nf=40 as=400 ad=400 ps=1640 pd=1640 ; 2 uA
XMGH vmd dh gate_high gate_high sky130_fd_pr__pfet_g5v0d10v5 W=200 L=1 nf=10 as=100 ad=100 ps=410 pd=410 ; ten copies of MDH at 1 uA
XMPH2 gate_high pbh vhigh vhigh sky130_fd_pr__pfet_g5v0d10v5 W=400 L=8 nf=20 as=200 ad=200 ps=820 pd=820 ; 1 uA
XCCH0a clamp_high vhigh sky130_fd_pr__cap_mim_m3_1 W=70.71 L=70.71 ; 40 pF
XCCH0b vhigh clamp_high sky130_fd_pr__cap_mim_m3_2 W=70.71 L=70.71
XCCH1a clamp_high vhigh sky130_fd_pr__cap_mim_m3_1 W=70.71 L=70.71
XCCH1b vhigh clamp_high sky130_fd_pr__cap_mim_m3_2 W=70.71 L=70.71
XCGH0a gate_high vhigh sky130_fd_pr__cap_mim_m3_1 W=45.96 L=45.96 ; over 25 pF at the low cap corner
XCGH0b vhigh gate_high sky130_fd_pr__cap_mim_m3_2 W=45.96 L=45.96
XCGH1a gate_high vhigh sky130_fd_pr__cap_mim_m3_1 W=45.96 L=45.96
XCGH1b vhigh gate_high sky130_fd_pr__cap_mim_m3_2 W=45.96 L=45.96
XCGH2a gate_high vhigh sky130_fd_pr__cap_mim_m3_1 W=45.96 L=45.96
XCGH2b vhigh gate_high sky130_fd_pr__cap_mim_m3_2 W=45.96 L=45.96
XCGH3a gate_high vhigh sky130_fd_pr__cap_mim_m3_1 W=45.96 L=45.96
XCGH3b vhigh gate_high sky130_fd_pr__cap_mim_m3_2 W=45.96 L=45.96

* SOURCE
* clamp_source = vmid - Vc, gate_source = clamp_source - Vsg of the replica
XRO vmid ao vss sky130_fd_pr__res_xhigh_po W=0.35 L=324 ; Vc at 0.6 uA
XCAO0a ao vmid sky130_fd_pr__cap_mim_m3_1 W=29.94 L=29.94 ; 3.5 pF, for a vmid ramp of half the swing
XCAO0b vmid ao sky130_fd_pr__cap_mim_m3_2 W=29.94 L=29.94
XMRO co co ao vmid sky130_fd_pr__pfet_g5v0d10v5 W=100 L=0.5 nf=5 as=50 ad=50 ps=205 pd=205 ; cascode replica, 0.1 uA at 1 nA/um, n-well on vmid
XMDO do do co co sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1 nf=1 as=10 ad=10 ps=41 pd=41 ; gate level shift, 0.1 uA
XMNO1 ko1 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=40 L=8 nf=2 as=20 ad=20 ps=82 pd=82 ; 0.1 uA through the replica
XMKO1 do vdd ko1 ko1 sky130_fd_pr__nfet_g5v0d10v5 W=40 L=1 nf=2 as=20 ad=20 ps=82 pd=82 ; cascode on vdd, so the sink's drain stays low (impact ionisation)
XMJO1 vdd ko1 ko1 ko1 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 as=0.5 ad=0.5 ps=3 pd=3 ; holds ko1 within a junction of vdd while vdd is absent
XMNO2 ko2 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=160 L=8 nf=8 as=80 ad=80 ps=328 pd=328 ; 0.4 uA
XMKO2 ao vdd ko2 ko2 sky130_fd_pr__nfet_g5v0d10v5 W=160 L=1 nf=8 as=80 ad=80 ps=328 pd=328 ; cascode on vdd, so the sink's drain stays low (impact ionisation)
XMJO2 vdd ko2 ko2 ko2 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 as=0.5 ad=0.5 ps=3 pd=3 ; holds ko2 within a junction of vdd while vdd is absent
XMXO bo bo ao ao sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1 nf=1 as=10 ad=10 ps=41 pd=41 ; clamp level shift, 0.1 uA
XMNO3 ko3 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=40 L=8 nf=2 as=20 ad=20 ps=82 pd=82 ; 0.1 uA
XMKO3 bo vdd ko3 ko3 sky130_fd_pr__nfet_g5v0d10v5 W=40 L=1 nf=2 as=20 ad=20 ps=82 pd=82 ; cascode on vdd, so the sink's drain stays low (impact ionisation)
XMJO3 vdd ko3 ko3 ko3 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 as=0.5 ad=0.5 ps=3 pd=3 ; holds ko3 within a junction of vdd while vdd is absent
XCBO0a bo vmid sky130_fd_pr__cap_mim_m3_1 W=15.99 L=15.99 ; 1 pF, as on bh
XCBO0b vmid bo sky130_fd_pr__cap_mim_m3_2 W=15.99 L=15.99
XMFO vss bo clamp_source clamp_source sky130_fd_pr__pfet_g5v0d10v5 W=400 L=1 nf=20 as=200 ad=200 ps=820 pd=820 ; twenty copies of MXO at 2 uA, sinks into vss
XMPO1a clamp_source pbq vmid vmid sky130_fd_pr__pfet_g5v0d10v5 W=800 L=8 nf=40 as=400 ad=400 ps=1640 pd=1640 ; 2 uA from vmid
XMGO vss do gate_source gate_source sky130_fd_pr__pfet_g5v0d10v5 W=200 L=1 nf=10 as=100 ad=100 ps=410 pd=410 ; ten copies of MDO at 1 uA
XMPO2 gate_source pbq vmid vmid sky130_fd_pr__pfet_g5v0d10v5 W=400 L=8 nf=20 as=200 ad=200 ps=820 pd=820 ; 1 uA from vmid
XCCO0a clamp_source vmid sky130_fd_pr__cap_mim_m3_1 W=70.71 L=70.71 ; 40 pF
XCCO0b vmid clamp_source sky130_fd_pr__cap_mim_m3_2 W=70.71 L=70.71
XCCO1a clamp_source vmid sky130_fd_pr__cap_mim_m3_1 W=70.71 L=70.71
XCCO1b vmid clamp_source sky130_fd_pr__cap_mim_m3_2 W=70.71 L=70.71
XCGO0a gate_source vmid sky130_fd_pr__cap_mim_m3_1 W=45.96 L=45.96 ; over 25 pF at the low cap corner
XCGO0b vmid gate_source sky130_fd_pr__cap_mim_m3_2 W=45.96 L=45.96
XCGO1a gate_source vmid sky130_fd_pr__cap_mim_m3_1 W=45.96 L=45.96
XCGO1b vmid gate_source sky130_fd_pr__cap_mim_m3_2 W=45.96 L=45.96
XCGO2a gate_source vmid sky130_fd_pr__cap_mim_m3_1 W=45.96 L=45.96
XCGO2b vmid gate_source sky130_fd_pr__cap_mim_m3_2 W=45.96 L=45.96
XCGO3a gate_source vmid sky130_fd_pr__cap_mim_m3_1 W=45.96 L=45.96
XCGO3b vmid gate_source sky130_fd_pr__cap_mim_m3_2 W=45.96 L=45.96

* SINK
* clamp_sink = vmid + Vc, gate_sink = clamp_sink + Vgs of the replica. The follower gates here and in LOW take 0.2 and
* 0.4 uA so they charge in a few microseconds at power-up, and every branch into the resistor is cascoded.
XRS as vmid vss sky130_fd_pr__res_xhigh_po W=0.35 L=327.7 ; Vc at 0.6 uA
XCAS0a as vmid sky130_fd_pr__cap_mim_m3_1 W=35.36 L=35.36 ; 5 pF, so the followers' gate-drain charge from a vhigh ramp moves it little
XCAS0b vmid as sky130_fd_pr__cap_mim_m3_2 W=35.36 L=35.36
XMRSa cs cs as vmid sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=1 as=5 ad=5 ps=21 pd=21 ; cascode replica, four 10 um fingers as the cascode's at 5 nA/um, p-well on vmid
XMRSb cs cs as vmid sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=1 as=5 ad=5 ps=21 pd=21 ; as XMRSa
XMRSc cs cs as vmid sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=1 as=5 ad=5 ps=21 pd=21 ; as XMRSa
XMRSd cs cs as vmid sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=1 as=5 ad=5 ps=21 pd=21 ; as XMRSa
XMDS ds ds cs cs sky130_fd_pr__nfet_g5v0d10v5 W=80 L=1 nf=4 as=40 ad=40 ps=164 pd=164 ; gate level shift, 0.2 uA
XMPS1 ks1 pbs vhs vhs sky130_fd_pr__pfet_g5v0d10v5 W=40 L=4 nf=4 as=20 ad=20 ps=84 pd=84 ; 0.2 uA through the replica
XMQS1 ds pbsc ks1 ks1 sky130_fd_pr__pfet_g5v0d10v5 W=40 L=4 nf=4 as=20 ad=20 ps=84 pd=84 ; cascode at the master's drain voltage
XMXS bs bs as as sky130_fd_pr__nfet_g5v0d10v5 W=80 L=1 nf=4 as=40 ad=40 ps=164 pd=164 ; clamp level shift, 0.4 uA, p-well on its source
XMPS3 ks3 pbs vhs vhs sky130_fd_pr__pfet_g5v0d10v5 W=80 L=4 nf=8 as=40 ad=40 ps=168 pd=168 ; 0.4 uA
XMQS3 bs pbsc ks3 ks3 sky130_fd_pr__pfet_g5v0d10v5 W=80 L=4 nf=8 as=40 ad=40 ps=168 pd=168 ; cascode at the master's drain voltage
XCBS0a bs vmid sky130_fd_pr__cap_mim_m3_1 W=11.31 L=11.31 ; holds the follower gate against rail kicks
XCBS0b vmid bs sky130_fd_pr__cap_mim_m3_2 W=11.31 L=11.31
XMFS vhs bs clamp_sink clamp_sink sky130_fd_pr__nfet_g5v0d10v5 W=800 L=1 nf=40 as=400 ad=400 ps=1640 pd=1640 ; ten copies of MXS at 4 uA, sources from vhs
XMNS1a clamp_sink nbm vmid vmid sky130_fd_pr__nfet_g5v0d10v5 W=800 L=8 nf=40 as=400 ad=400 ps=1640 pd=1640 ; 4 uA into vmid in two halves
XMNS1b clamp_sink nbm vmid vmid sky130_fd_pr__nfet_g5v0d10v5 W=800 L=8 nf=40 as=400 ad=400 ps=1640 pd=1640 ; second half, as XMNS1a
XMGS vhs ds gate_sink gate_sink sky130_fd_pr__nfet_g5v0d10v5 W=400 L=1 nf=20 as=200 ad=200 ps=820 pd=820 ; five copies of MDS at 1 uA
XMNS2 gate_sink nbm vmid vmid sky130_fd_pr__nfet_g5v0d10v5 W=400 L=8 nf=20 as=200 ad=200 ps=820 pd=820 ; 1 uA into vmid
XCCS0a clamp_sink vmid sky130_fd_pr__cap_mim_m3_1 W=70.71 L=70.71 ; 40 pF
XCCS0b vmid clamp_sink sky130_fd_pr__cap_mim_m3_2 W=70.71 L=70.71
XCCS1a clamp_sink vmid sky130_fd_pr__cap_mim_m3_1 W=70.71 L=70.71
XCCS1b vmid clamp_sink sky130_fd_pr__cap_mim_m3_2 W=70.71 L=70.71
XCGS0a gate_sink vmid sky130_fd_pr__cap_mim_m3_1 W=45.96 L=45.96 ; over 25 pF at the low cap corner
XCGS0b vmid gate_sink sky130_fd_pr__cap_mim_m3_2 W=45.96 L=45.96
XCGS1a gate_sink vmid sky130_fd_pr__cap_mim_m3_1 W=45.96 L=45.96
XCGS1b vmid gate_sink sky130_fd_pr__cap_mim_m3_2 W=45.96 L=45.96
XCGS2a gate_sink vmid sky130_fd_pr__cap_mim_m3_1 W=45.96 L=45.96
XCGS2b vmid gate_sink sky130_fd_pr__cap_mim_m3_2 W=45.96 L=45.96
XCGS3a gate_sink vmid sky130_fd_pr__cap_mim_m3_1 W=45.96 L=45.96
XCGS3b vmid gate_sink sky130_fd_pr__cap_mim_m3_2 W=45.96 L=45.96

* LOW
* clamp_low = Vc, gate_low = clamp_low + Vgs of the replica
XRL al vss vss sky130_fd_pr__res_xhigh_po W=0.35 L=327 ; Vc at 0.6 uA
XCAL0a al vss sky130_fd_pr__cap_mim_m3_1 W=22.63 L=22.63 ; 2 pF across the resistor
XCAL0b vss al sky130_fd_pr__cap_mim_m3_2 W=22.63 L=22.63
XMRLa cl cl al vss sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=1 as=5 ad=5 ps=21 pd=21 ; cascode replica, four 10 um fingers as the cascode's at 5 nA/um, p-well on vss
XMRLb cl cl al vss sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=1 as=5 ad=5 ps=21 pd=21 ; as XMRLa
XMRLc cl cl al vss sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=1 as=5 ad=5 ps=21 pd=21 ; as XMRLa
XMRLd cl cl al vss sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=1 as=5 ad=5 ps=21 pd=21 ; as XMRLa
XMDL dl dl cl cl sky130_fd_pr__nfet_g5v0d10v5 W=80 L=1 nf=4 as=40 ad=40 ps=164 pd=164 ; gate level shift, 0.2 uA
XMPL1 kl1 pbm vmid vmid sky130_fd_pr__pfet_g5v0d10v5 W=40 L=4 nf=4 as=20 ad=20 ps=84 pd=84 ; 0.2 uA through the replica
XMQL1 dl pbmc kl1 kl1 sky130_fd_pr__pfet_g5v0d10v5 W=40 L=4 nf=4 as=20 ad=20 ps=84 pd=84 ; cascode at the master's drain voltage
XMXL bl bl al al sky130_fd_pr__nfet_g5v0d10v5 W=80 L=1 nf=4 as=40 ad=40 ps=164 pd=164 ; clamp level shift, 0.4 uA, p-well on its source
XMPL3 kl4 pbm vmid vmid sky130_fd_pr__pfet_g5v0d10v5 W=80 L=4 nf=8 as=40 ad=40 ps=168 pd=168 ; 0.4 uA
XMQL3 bl pbmc kl4 kl4 sky130_fd_pr__pfet_g5v0d10v5 W=80 L=4 nf=8 as=40 ad=40 ps=168 pd=168 ; cascode at the master's drain voltage
XCBL0a bl vss sky130_fd_pr__cap_mim_m3_1 W=11.31 L=11.31 ; holds the follower gate against rail kicks
XCBL0b vss bl sky130_fd_pr__cap_mim_m3_2 W=11.31 L=11.31
XMFL vdd bl clamp_low clamp_low sky130_fd_pr__nfet_g5v0d10v5 W=800 L=1 nf=40 as=400 ad=400 ps=1640 pd=1640 ; ten copies of MXL at 4 uA, sources from vdd
XMNL1a clamp_low nbq vss vss sky130_fd_pr__nfet_g5v0d10v5 W=800 L=8 nf=40 as=400 ad=400 ps=1640 pd=1640 ; 4 uA in two halves
XMNL1b clamp_low nbq vss vss sky130_fd_pr__nfet_g5v0d10v5 W=800 L=8 nf=40 as=400 ad=400 ps=1640 pd=1640 ; second half, as XMNL1a
XMGL vmid dl gate_low gate_low sky130_fd_pr__nfet_g5v0d10v5 W=400 L=1 nf=20 as=200 ad=200 ps=820 pd=820 ; five copies of MDL at 1 uA
XMNL2 gate_low nbq vss vss sky130_fd_pr__nfet_g5v0d10v5 W=400 L=8 nf=20 as=200 ad=200 ps=820 pd=820 ; 1 uA
XCCL0a clamp_low vss sky130_fd_pr__cap_mim_m3_1 W=70.71 L=70.71 ; 40 pF
XCCL0b vss clamp_low sky130_fd_pr__cap_mim_m3_2 W=70.71 L=70.71
XCCL1a clamp_low vss sky130_fd_pr__cap_mim_m3_1 W=70.71 L=70.71
XCCL1b vss clamp_low sky130_fd_pr__cap_mim_m3_2 W=70.71 L=70.71
XCGL0a gate_low vss sky130_fd_pr__cap_mim_m3_1 W=45.96 L=45.96 ; over 25 pF at the low cap corner
XCGL0b vss gate_low sky130_fd_pr__cap_mim_m3_2 W=45.96 L=45.96
XCGL1a gate_low vss sky130_fd_pr__cap_mim_m3_1 W=45.96 L=45.96
XCGL1b vss gate_low sky130_fd_pr__cap_mim_m3_2 W=45.96 L=45.96
XCGL2a gate_low vss sky130_fd_pr__cap_mim_m3_1 W=45.96 L=45.96
XCGL2b vss gate_low sky130_fd_pr__cap_mim_m3_2 W=45.96 L=45.96
XCGL3a gate_low vss sky130_fd_pr__cap_mim_m3_1 W=45.96 L=45.96
XCGL3b vss gate_low sky130_fd_pr__cap_mim_m3_2 W=45.96 L=45.96

.ends cascode_bias
