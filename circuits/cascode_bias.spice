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
XMNH kh nb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=120 L=8 nf=6 as=60 ad=60 ps=246 pd=246 ; into the vhigh master
XMKH pbhd vdd kh kh sky130_fd_pr__nfet_g5v0d10v5 W=120 L=1 nf=6 as=60 ad=60 ps=246 pd=246 ; cascode on vdd, p-well on its source
XMPH pbhd pbh vhigh vhigh sky130_fd_pr__pfet_g5v0d10v5 W=120 L=8 nf=6 as=60 ad=60 ps=246 pd=246 ; vhigh master, follower bias only
XMHPH vmd pbhd pbh pbh sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1 nf=1 as=10 ad=10 ps=41 pd=41 ; beta helper for the pbh bus
XMUPH pbh pbh vhigh vhigh sky130_fd_pr__pfet_g5v0d10v5 W=20 L=8 nf=1 as=10 ad=10 ps=41 pd=41 ; one finger biases the helper
XMDHS vhs vhigh vhigh vhigh sky130_fd_pr__nfet_g5v0d10v5 W=20 L=0.5 nf=1 as=10 ad=10 ps=41 pd=41 ; blocking diode vhigh -> vhs, p-well and deep n-well on vhigh
XMNS ks nb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=120 L=8 nf=6 as=60 ad=60 ps=246 pd=246 ; into the vhs master
XMKS pbsc vdd ks ks sky130_fd_pr__nfet_g5v0d10v5 W=120 L=1 nf=6 as=60 ad=60 ps=246 pd=246 ; cascode on vdd, so the sink's drain stays low (impact ionisation)
XMPS pbs pbs vhs vhs sky130_fd_pr__pfet_g5v0d10v5 W=60 L=4 nf=6 as=30 ad=30 ps=126 pd=126 ; vhs master, 10 um fingers at L=4 to keep the bus light
XMPSC pbsc pbsc pbs pbs sky130_fd_pr__pfet_g5v0d10v5 W=60 L=4 nf=6 as=30 ad=30 ps=126 pd=126 ; cascode diode, so cascoded copies sit at the master's drain voltage
XMPM2 nbmd pbs vhs vhs sky130_fd_pr__pfet_g5v0d10v5 W=60 L=4 nf=6 as=30 ad=30 ps=126 pd=126 ; into the vmid sink master
XMNM nbmd nbm vmid vmid sky130_fd_pr__nfet_g5v0d10v5 W=120 L=8 nf=6 as=60 ad=60 ps=246 pd=246 ; vmid sink master, p-well on vmid
XMHNM vhs nbmd nbm nbm sky130_fd_pr__nfet_g5v0d10v5 W=20 L=1 nf=1 as=10 ad=10 ps=41 pd=41 ; beta helper for the nbm bus
XMUNM nbm nbm vmid vmid sky130_fd_pr__nfet_g5v0d10v5 W=20 L=8 nf=1 as=10 ad=10 ps=41 pd=41 ; one finger biases the helper
XMNM2 km2 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=120 L=8 nf=6 as=60 ad=60 ps=246 pd=246 ; into the vmid source master
XMKM2 pbmc vdd km2 km2 sky130_fd_pr__nfet_g5v0d10v5 W=120 L=1 nf=6 as=60 ad=60 ps=246 pd=246 ; cascode on vdd, so the sink's drain stays low (impact ionisation)
XMPM pbm pbm vmid vmid sky130_fd_pr__pfet_g5v0d10v5 W=60 L=4 nf=6 as=30 ad=30 ps=126 pd=126 ; vmid source master, 10 um fingers at L=4
XMPMC pbmc pbmc pbm pbm sky130_fd_pr__pfet_g5v0d10v5 W=60 L=4 nf=6 as=30 ad=30 ps=126 pd=126 ; cascode diode
XMNMQ kmq nb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=120 L=8 nf=6 as=60 ad=60 ps=246 pd=246 ; into the vmid follower bias master
XMKMQ pbqd vdd kmq kmq sky130_fd_pr__nfet_g5v0d10v5 W=120 L=1 nf=6 as=60 ad=60 ps=246 pd=246 ; cascode on vdd, so the sink's drain stays low (impact ionisation)
XMPMQ pbqd pbq vmid vmid sky130_fd_pr__pfet_g5v0d10v5 W=120 L=8 nf=6 as=60 ad=60 ps=246 pd=246 ; follower bias only, so pbm stays light
XMHPQ vss pbqd pbq pbq sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1 nf=1 as=10 ad=10 ps=41 pd=41 ; beta helper for the pbq bus
XMUPQ pbq pbq vmid vmid sky130_fd_pr__pfet_g5v0d10v5 W=20 L=8 nf=1 as=10 ad=10 ps=41 pd=41 ; one finger biases the helper
XMDMD vmid vmd vmd vmd sky130_fd_pr__nfet_g5v0d10v5 W=20 L=0.5 nf=1 as=10 ad=10 ps=41 pd=41 ; blocking diode vmd -> vmid, p-well and deep n-well on vmd

* HIGH
* clamp_high = vhigh - Vc, gate_high = clamp_high - Vsg of the replica. Every rail and resistor node here and below is
* decoupled to its own reference rail, so it follows that rail during a ramp. This is the power-up clamp.
XRH vhigh ah vss sky130_fd_pr__res_xhigh_po W=0.35 L=325.2 ; Vc at 0.6 uA
XCAH0 ah vhigh sky130_fd_pr__cap_mim_m3_1 W=32 L=32 ; 2 pF across the resistor
XMRH ch ch ah vhigh sky130_fd_pr__pfet_g5v0d10v5 W=100 L=0.5 nf=5 as=50 ad=50 ps=205 pd=205 ; cascode replica, 0.1 uA at 1 nA/um, n-well on vhigh
XMDH dh dh ch ch sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1 nf=1 as=10 ad=10 ps=41 pd=41 ; gate level shift, 0.1 uA
XMNH1 kh1 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=40 L=8 nf=2 as=20 ad=20 ps=82 pd=82 ; 0.1 uA through the replica
XMKH1 dh vdd kh1 kh1 sky130_fd_pr__nfet_g5v0d10v5 W=40 L=1 nf=2 as=20 ad=20 ps=82 pd=82 ; cascode on vdd, so the sink's drain stays low (impact ionisation)
XMNH2 kh2 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=160 L=8 nf=8 as=80 ad=80 ps=328 pd=328 ; 0.4 uA
XMKH2 ah vdd kh2 kh2 sky130_fd_pr__nfet_g5v0d10v5 W=160 L=1 nf=8 as=80 ad=80 ps=328 pd=328 ; cascode on vdd, so the sink's drain stays low (impact ionisation)
XMXH bh bh ah ah sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1 nf=1 as=10 ad=10 ps=41 pd=41 ; clamp level shift, 0.1 uA
XMNH3 kh3 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=40 L=8 nf=2 as=20 ad=20 ps=82 pd=82 ; 0.1 uA
XMKH3 bh vdd kh3 kh3 sky130_fd_pr__nfet_g5v0d10v5 W=40 L=1 nf=2 as=20 ad=20 ps=82 pd=82 ; cascode on vdd, so the sink's drain stays low (impact ionisation)
XCBH0 bh vhigh sky130_fd_pr__cap_mim_m3_1 W=16 L=16 ; holds the follower gate against rail kicks
XMFH vmd bh clamp_high clamp_high sky130_fd_pr__pfet_g5v0d10v5 W=400 L=1 nf=20 as=200 ad=200 ps=820 pd=820 ; twenty copies of MXH at 2 uA, sinks into vmd
XMPH1a clamp_high pbh vhigh vhigh sky130_fd_pr__pfet_g5v0d10v5 W=800 L=8 nf=40 as=400 ad=400 ps=1640 pd=1640 ; 2 uA
XMGH vmd dh gate_high gate_high sky130_fd_pr__pfet_g5v0d10v5 W=200 L=1 nf=10 as=100 ad=100 ps=410 pd=410 ; ten copies of MDH at 1 uA
XMPH2 gate_high pbh vhigh vhigh sky130_fd_pr__pfet_g5v0d10v5 W=400 L=8 nf=20 as=200 ad=200 ps=820 pd=820 ; 1 uA
XCCH0 clamp_high vhigh sky130_fd_pr__cap_mim_m3_1 W=100 L=100 ; 40 pF
XCCH1 clamp_high vhigh sky130_fd_pr__cap_mim_m3_1 W=100 L=100
XCGH0 gate_high vhigh sky130_fd_pr__cap_mim_m3_1 W=65 L=65 ; over 25 pF at the low cap corner
XCGH1 gate_high vhigh sky130_fd_pr__cap_mim_m3_1 W=65 L=65
XCGH2 gate_high vhigh sky130_fd_pr__cap_mim_m3_1 W=65 L=65
XCGH3 gate_high vhigh sky130_fd_pr__cap_mim_m3_1 W=65 L=65

* SOURCE
* clamp_source = vmid - Vc, gate_source = clamp_source - Vsg of the replica
XRO vmid ao vss sky130_fd_pr__res_xhigh_po W=0.35 L=324 ; Vc at 0.6 uA
XCAO0 ao vmid sky130_fd_pr__cap_mim_m3_1 W=32 L=32 ; 2 pF across the resistor
XMRO co co ao vmid sky130_fd_pr__pfet_g5v0d10v5 W=100 L=0.5 nf=5 as=50 ad=50 ps=205 pd=205 ; cascode replica, 0.1 uA at 1 nA/um, n-well on vmid
XMDO do do co co sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1 nf=1 as=10 ad=10 ps=41 pd=41 ; gate level shift, 0.1 uA
XMNO1 ko1 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=40 L=8 nf=2 as=20 ad=20 ps=82 pd=82 ; 0.1 uA through the replica
XMKO1 do vdd ko1 ko1 sky130_fd_pr__nfet_g5v0d10v5 W=40 L=1 nf=2 as=20 ad=20 ps=82 pd=82 ; cascode on vdd, so the sink's drain stays low (impact ionisation)
XMNO2 ko2 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=160 L=8 nf=8 as=80 ad=80 ps=328 pd=328 ; 0.4 uA
XMKO2 ao vdd ko2 ko2 sky130_fd_pr__nfet_g5v0d10v5 W=160 L=1 nf=8 as=80 ad=80 ps=328 pd=328 ; cascode on vdd, so the sink's drain stays low (impact ionisation)
XMXO bo bo ao ao sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1 nf=1 as=10 ad=10 ps=41 pd=41 ; clamp level shift, 0.1 uA
XMNO3 ko3 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=40 L=8 nf=2 as=20 ad=20 ps=82 pd=82 ; 0.1 uA
XMKO3 bo vdd ko3 ko3 sky130_fd_pr__nfet_g5v0d10v5 W=40 L=1 nf=2 as=20 ad=20 ps=82 pd=82 ; cascode on vdd, so the sink's drain stays low (impact ionisation)
XCBO0 bo vmid sky130_fd_pr__cap_mim_m3_1 W=16 L=16 ; holds the follower gate against rail kicks
XMFO vss bo clamp_source clamp_source sky130_fd_pr__pfet_g5v0d10v5 W=400 L=1 nf=20 as=200 ad=200 ps=820 pd=820 ; twenty copies of MXO at 2 uA, sinks into vss
XMPO1a clamp_source pbq vmid vmid sky130_fd_pr__pfet_g5v0d10v5 W=800 L=8 nf=40 as=400 ad=400 ps=1640 pd=1640 ; 2 uA from vmid
XMGO vss do gate_source gate_source sky130_fd_pr__pfet_g5v0d10v5 W=200 L=1 nf=10 as=100 ad=100 ps=410 pd=410 ; ten copies of MDO at 1 uA
XMPO2 gate_source pbq vmid vmid sky130_fd_pr__pfet_g5v0d10v5 W=400 L=8 nf=20 as=200 ad=200 ps=820 pd=820 ; 1 uA from vmid
XCCO0 clamp_source vmid sky130_fd_pr__cap_mim_m3_1 W=100 L=100 ; 40 pF
XCCO1 clamp_source vmid sky130_fd_pr__cap_mim_m3_1 W=100 L=100
XCGO0 gate_source vmid sky130_fd_pr__cap_mim_m3_1 W=65 L=65 ; over 25 pF at the low cap corner
XCGO1 gate_source vmid sky130_fd_pr__cap_mim_m3_1 W=65 L=65
XCGO2 gate_source vmid sky130_fd_pr__cap_mim_m3_1 W=65 L=65
XCGO3 gate_source vmid sky130_fd_pr__cap_mim_m3_1 W=65 L=65

* SINK
* clamp_sink = vmid + Vc, gate_sink = clamp_sink + Vgs of the replica. The follower gates here and in LOW take 0.2 and
* 0.4 uA so they charge in a few microseconds at power-up, and every branch into the resistor is cascoded.
XRS as vmid vss sky130_fd_pr__res_xhigh_po W=0.35 L=327.7 ; Vc at 0.6 uA
XCAS0 as vmid sky130_fd_pr__cap_mim_m3_1 W=32 L=32 ; 2 pF across the resistor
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
XCBS0 bs vmid sky130_fd_pr__cap_mim_m3_1 W=16 L=16 ; holds the follower gate against rail kicks
XMFS vhs bs clamp_sink clamp_sink sky130_fd_pr__nfet_g5v0d10v5 W=800 L=1 nf=40 as=400 ad=400 ps=1640 pd=1640 ; ten copies of MXS at 4 uA, sources from vhs
XMNS1a clamp_sink nbm vmid vmid sky130_fd_pr__nfet_g5v0d10v5 W=800 L=8 nf=40 as=400 ad=400 ps=1640 pd=1640 ; 4 uA into vmid in two halves
XMNS1b clamp_sink nbm vmid vmid sky130_fd_pr__nfet_g5v0d10v5 W=800 L=8 nf=40 as=400 ad=400 ps=1640 pd=1640 ; second half, as XMNS1a
XMGS vhs ds gate_sink gate_sink sky130_fd_pr__nfet_g5v0d10v5 W=400 L=1 nf=20 as=200 ad=200 ps=820 pd=820 ; five copies of MDS at 1 uA
XMNS2 gate_sink nbm vmid vmid sky130_fd_pr__nfet_g5v0d10v5 W=400 L=8 nf=20 as=200 ad=200 ps=820 pd=820 ; 1 uA into vmid
XCCS0 clamp_sink vmid sky130_fd_pr__cap_mim_m3_1 W=100 L=100 ; 40 pF
XCCS1 clamp_sink vmid sky130_fd_pr__cap_mim_m3_1 W=100 L=100
XCGS0 gate_sink vmid sky130_fd_pr__cap_mim_m3_1 W=65 L=65 ; over 25 pF at the low cap corner
XCGS1 gate_sink vmid sky130_fd_pr__cap_mim_m3_1 W=65 L=65
XCGS2 gate_sink vmid sky130_fd_pr__cap_mim_m3_1 W=65 L=65
XCGS3 gate_sink vmid sky130_fd_pr__cap_mim_m3_1 W=65 L=65

* LOW
* clamp_low = Vc, gate_low = clamp_low + Vgs of the replica
XRL al vss vss sky130_fd_pr__res_xhigh_po W=0.35 L=327 ; Vc at 0.6 uA
XCAL0 al vss sky130_fd_pr__cap_mim_m3_1 W=32 L=32 ; 2 pF across the resistor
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
XCBL0 bl vss sky130_fd_pr__cap_mim_m3_1 W=16 L=16 ; holds the follower gate against rail kicks
XMFL vdd bl clamp_low clamp_low sky130_fd_pr__nfet_g5v0d10v5 W=800 L=1 nf=40 as=400 ad=400 ps=1640 pd=1640 ; ten copies of MXL at 4 uA, sources from vdd
XMNL1a clamp_low nbq vss vss sky130_fd_pr__nfet_g5v0d10v5 W=800 L=8 nf=40 as=400 ad=400 ps=1640 pd=1640 ; 4 uA in two halves
XMNL1b clamp_low nbq vss vss sky130_fd_pr__nfet_g5v0d10v5 W=800 L=8 nf=40 as=400 ad=400 ps=1640 pd=1640 ; second half, as XMNL1a
XMGL vmid dl gate_low gate_low sky130_fd_pr__nfet_g5v0d10v5 W=400 L=1 nf=20 as=200 ad=200 ps=820 pd=820 ; five copies of MDL at 1 uA
XMNL2 gate_low nbq vss vss sky130_fd_pr__nfet_g5v0d10v5 W=400 L=8 nf=20 as=200 ad=200 ps=820 pd=820 ; 1 uA
XCCL0 clamp_low vss sky130_fd_pr__cap_mim_m3_1 W=100 L=100 ; 40 pF
XCCL1 clamp_low vss sky130_fd_pr__cap_mim_m3_1 W=100 L=100
XCGL0 gate_low vss sky130_fd_pr__cap_mim_m3_1 W=65 L=65 ; over 25 pF at the low cap corner
XCGL1 gate_low vss sky130_fd_pr__cap_mim_m3_1 W=65 L=65
XCGL2 gate_low vss sky130_fd_pr__cap_mim_m3_1 W=65 L=65
XCGL3 gate_low vss sky130_fd_pr__cap_mim_m3_1 W=65 L=65

.ends cascode_bias
