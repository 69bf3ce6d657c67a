.subckt cascode_bias clamp_high gate_high clamp_low gate_low clamp_sink gate_sink clamp_source gate_source vhigh vmid vdd vss
* First cut. For each switch a clamp rail (reference rail -/+ Vc) and a gate rail (clamp rail -/+ one replica Vgs).
* Vc = I x res_xhigh_po hung from the rail it refers to (vhigh for high, vss for low, vmid for sink and source), never a
* ratio across two rails. I = T/R0 mirrored, with T a fixed fraction of vdd, so Vc is a ratio of like resistors (W=0.35)
* times vdd; M1 runs at eight times M0's density, so s1 = T - nVt ln 8 takes back part of the vdd tracking (cold corner has
* the low vdd, hot corner the high vdd). Measured Vc 1.20 to 1.35 V over tt, slow and fast.
* Replicas are the cascode's own type and length (L=0.5) at a fixed current density (pfet 1 nA/um, nfet 5 nA/um): about
* 0.25 V under the model threshold at every corner. Each replica's source sits at the clamp level and its body on the
* cascode's body rail, as the off cascode's.
* Followers are class-A: a level-shift diode in the chain and a follower of the same geometry at the same current density
* (body on source), so each rail sits on its chain node. Clamp followers: 2 uA, strong in the direction the clamp charge
* needs (clamp_high, clamp_source sink; clamp_low, clamp_sink source), 40 pF of MIM. Gate followers: 1 uA, strong in the
* turn-on direction (gate_high, gate_source sink; gate_low, gate_sink source), 34 pF of MIM (30 pF at the low cap corner).
* Every rail and every resistor node is decoupled to its own reference rail, so it follows that rail during a ramp: this
* is the power-up clamp (the offsets never exceed Vc in any ramp order, see benches/bias_load.sp notes).
* Sink-domain current comes from vhs (vhigh through a blocking diode) and high-domain dumps go to vmd (vmid through a
* blocking diode), so no junction path joins vmid and vhigh when either is absent (C7).
* Mirrors: thick devices, fingers W=20 L=8 at about 50 nA. Sinks that see more than about 4 V are cascoded with the
* cascode's body on its own source: the kit models impact ionisation, and an uncascoded sink ran 80% high at 7 V.
* Matched devices share one geometry (the kit bins on total width; copies are identical instances or keep W >= 20 per
* device with 20 um fingers). Devices wider than 1000 um are split (the bins end at 1010 um).
* NMOS with their p-well off vss sit in deep n-wells, as in mid_switch; deep n-well parasitics are not modelled here.
* Generated sizes: every MOS carries as, ad, ps, pd; no m= anywhere.

* REFERENCE (vdd domain; 1.8 V devices see at most vdd)
XRA vdd rt vss sky130_fd_pr__res_xhigh_po W=0.35 L=196.6 ; divider about 1 uA
XRB rt vss vss sky130_fd_pr__res_xhigh_po W=0.35 L=47.5 ; T about 0.3 vdd
XMP1 p1 p1 vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=2 nf=1 as=1.45 ad=1.45 ps=10.58 pd=10.58 ; diode of the reference mirror
XM1 p1 g1 s1 vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; follower at eight times the density of M0
XR0 s1 vss vss sky130_fd_pr__res_xhigh_po W=0.35 L=183 ; I1 = T/R0, about 0.3 uA
XMP0 g1 p1 vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=2 nf=1 as=1.45 ad=1.45 ps=10.58 pd=10.58 ; copy of I1 into M0
XM0a g1 g1 rt vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; level shift: eight copies of M1 at its current, so s1 = T - nVt ln 8, which offsets part of the vdd tracking (cold with low vdd, hot with high vdd)
XM0b g1 g1 rt vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; copy
XM0c g1 g1 rt vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; copy
XM0d g1 g1 rt vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; copy
XM0e g1 g1 rt vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; copy
XM0f g1 g1 rt vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; copy
XM0g g1 g1 rt vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; copy
XM0h g1 g1 rt vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; copy
XMSP sx vss vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 as=0.122 ad=0.122 ps=1.42 pd=1.42 ; start-up: weak pull-up on sx
XMSD sx g1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; start-up: holds sx low once g1 is up
XMSU p1 sx vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; start-up: pulls p1 down while the reference is off (zero-current state)
XMP2 nb p1 vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=2 nf=1 as=1.45 ad=1.45 ps=10.58 pd=10.58 ; copy of I1 to the thick master
XMNB nb nb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=120 L=8 nf=6 as=60 ad=60 ps=246 pd=246 ; master: I1, 50 nA a finger; its gate bus carries only the precision sinks
XMP4a nbq p1 vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=2 nf=1 as=1.45 ad=1.45 ps=10.58 pd=10.58 ; copy of I1 for the low follower bias
XMP4b nbq p1 vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=2 nf=1 as=1.45 ad=1.45 ps=10.58 pd=10.58 ; copy: 2 I1 in all
XMNQ nbq nbq vss vss sky130_fd_pr__nfet_g5v0d10v5 W=240 L=8 nf=12 as=120 ad=120 ps=492 pd=492 ; bias master for the low followers, a separate bus so the precision bus starts quickly

* DOMAIN MASTERS (each fed 0.3 uA from the vdd master)
XMNH kh nb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=120 L=8 nf=6 as=60 ad=60 ps=246 pd=246 ; into the vhigh master
XMKH pbhd vdd kh kh sky130_fd_pr__nfet_g5v0d10v5 W=120 L=1 nf=6 as=60 ad=60 ps=246 pd=246 ; cascode: gate on vdd, p-well on its source
XMPH pbhd pbh vhigh vhigh sky130_fd_pr__pfet_g5v0d10v5 W=120 L=8 nf=6 as=60 ad=60 ps=246 pd=246 ; vhigh master (feeds only follower bias)
XMHPH vmd pbhd pbh pbh sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1 nf=1 as=10 ad=10 ps=41 pd=41 ; beta helper: slews the pbh gate bus (60 fingers) at start-up
XMUPH pbh pbh vhigh vhigh sky130_fd_pr__pfet_g5v0d10v5 W=20 L=8 nf=1 as=10 ad=10 ps=41 pd=41 ; one finger: the helper's bias
XMDHS vhs vhigh vhigh vhigh sky130_fd_pr__nfet_g5v0d10v5 W=20 L=0.5 nf=1 as=10 ad=10 ps=41 pd=41 ; blocking diode vhigh -> vhs: gate-shorted nfet, p-well and deep n-well on vhigh
XMNS ks nb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=120 L=8 nf=6 as=60 ad=60 ps=246 pd=246 ; into the vhs master
XMKS pbsc vdd ks ks sky130_fd_pr__nfet_g5v0d10v5 W=120 L=1 nf=6 as=60 ad=60 ps=246 pd=246 ; cascode: gate on vdd, p-well on its source
XMPS pbs pbs vhs vhs sky130_fd_pr__pfet_g5v0d10v5 W=120 L=8 nf=6 as=60 ad=60 ps=246 pd=246 ; vhs master
XMPSC pbsc pbsc pbs pbs sky130_fd_pr__pfet_g5v0d10v5 W=120 L=8 nf=6 as=60 ad=60 ps=246 pd=246 ; cascode diode of the vhs master: cascoded outputs sit at the master's drain voltage
XMPM2 nbmd pbs vhs vhs sky130_fd_pr__pfet_g5v0d10v5 W=120 L=8 nf=6 as=60 ad=60 ps=246 pd=246 ; into the vmid sink master
XMNM nbmd nbm vmid vmid sky130_fd_pr__nfet_g5v0d10v5 W=120 L=8 nf=6 as=60 ad=60 ps=246 pd=246 ; vmid sink master, p-well on vmid
XMHNM vhs nbmd nbm nbm sky130_fd_pr__nfet_g5v0d10v5 W=20 L=1 nf=1 as=10 ad=10 ps=41 pd=41 ; beta helper for the nbm bus
XMUNM nbm nbm vmid vmid sky130_fd_pr__nfet_g5v0d10v5 W=20 L=8 nf=1 as=10 ad=10 ps=41 pd=41 ; one finger: the helper's bias
XMNM2 km2 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=120 L=8 nf=6 as=60 ad=60 ps=246 pd=246 ; into the vmid source master
XMKM2 pbmc vdd km2 km2 sky130_fd_pr__nfet_g5v0d10v5 W=120 L=1 nf=6 as=60 ad=60 ps=246 pd=246 ; cascode: gate on vdd, p-well on its source
XMPM pbm pbm vmid vmid sky130_fd_pr__pfet_g5v0d10v5 W=120 L=8 nf=6 as=60 ad=60 ps=246 pd=246 ; vmid source master
XMPMC pbmc pbmc pbm pbm sky130_fd_pr__pfet_g5v0d10v5 W=120 L=8 nf=6 as=60 ad=60 ps=246 pd=246 ; cascode diode of the vmid source master
XMNMQ kmq nb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=120 L=8 nf=6 as=60 ad=60 ps=246 pd=246 ; into the vmid bias master
XMKMQ pbqd vdd kmq kmq sky130_fd_pr__nfet_g5v0d10v5 W=120 L=1 nf=6 as=60 ad=60 ps=246 pd=246 ; cascode: gate on vdd, p-well on its source
XMPMQ pbqd pbq vmid vmid sky130_fd_pr__pfet_g5v0d10v5 W=120 L=8 nf=6 as=60 ad=60 ps=246 pd=246 ; vmid master for follower bias only, so the precision bus pbm stays small
XMHPQ vss pbqd pbq pbq sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1 nf=1 as=10 ad=10 ps=41 pd=41 ; beta helper for the pbq bus
XMUPQ pbq pbq vmid vmid sky130_fd_pr__pfet_g5v0d10v5 W=20 L=8 nf=1 as=10 ad=10 ps=41 pd=41 ; one finger: the helper's bias
XMDMD vmid vmd vmd vmd sky130_fd_pr__nfet_g5v0d10v5 W=20 L=0.5 nf=1 as=10 ad=10 ps=41 pd=41 ; blocking diode vmd -> vmid for the high-domain dumps, p-well and deep n-well on vmd

* HIGH: clamp_high = vhigh - Vc, gate_high = clamp_high - Vsg(replica)
XRH vhigh ah vss sky130_fd_pr__res_xhigh_po W=0.35 L=325.2 ; Vc at 0.6 uA
XCAH0 ah vhigh sky130_fd_pr__cap_mim_m3_1 W=32 L=32 ; 2 pF across the resistor: the chain follows its rail during a ramp
XMRH ch ch ah vhigh sky130_fd_pr__pfet_g5v0d10v5 W=100 L=0.5 nf=5 as=50 ad=50 ps=205 pd=205 ; replica of the cascode: 0.1 uA, 1 nA/um, n-well on vhigh
XMDH dh dh ch ch sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1 nf=1 as=10 ad=10 ps=41 pd=41 ; level shift for the gate follower, 0.1 uA
XMNH1 kh1 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=40 L=8 nf=2 as=20 ad=20 ps=82 pd=82 ; 0.1 uA through the replica
XMKH1 dh vdd kh1 kh1 sky130_fd_pr__nfet_g5v0d10v5 W=40 L=1 nf=2 as=20 ad=20 ps=82 pd=82 ; cascode: gate on vdd, p-well on its source
XMNH2 kh2 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=160 L=8 nf=8 as=80 ad=80 ps=328 pd=328 ; 0.4 uA more, so the resistor carries 0.6 uA
XMKH2 ah vdd kh2 kh2 sky130_fd_pr__nfet_g5v0d10v5 W=160 L=1 nf=8 as=80 ad=80 ps=328 pd=328 ; cascode: gate on vdd, p-well on its source
XMXH bh bh ah ah sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1 nf=1 as=10 ad=10 ps=41 pd=41 ; level shift for the clamp follower, 0.1 uA, n-well on its source
XMNH3 kh3 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=40 L=8 nf=2 as=20 ad=20 ps=82 pd=82 ; 0.1 uA through the clamp level shift
XMKH3 bh vdd kh3 kh3 sky130_fd_pr__nfet_g5v0d10v5 W=40 L=1 nf=2 as=20 ad=20 ps=82 pd=82 ; cascode: gate on vdd, p-well on its source
XCBH0 bh vhigh sky130_fd_pr__cap_mim_m3_1 W=16 L=16 ; 0.5 pF holds the follower gate while the clamp rail is kicked
XMFH vmd bh clamp_high clamp_high sky130_fd_pr__pfet_g5v0d10v5 W=400 L=1 nf=20 as=200 ad=200 ps=820 pd=820 ; clamp follower: twenty copies of MXH at 2 uA, so the clamp sits on the resistor node; sinks into vmd
XMPH1 clamp_high pbh vhigh vhigh sky130_fd_pr__pfet_g5v0d10v5 W=800 L=8 nf=40 as=400 ad=400 ps=1640 pd=1640 ; clamp follower pull-up 2 uA
XMGH vmd dh gate_high gate_high sky130_fd_pr__pfet_g5v0d10v5 W=200 L=1 nf=10 as=100 ad=100 ps=410 pd=410 ; gate follower: ten times MDH at 1 uA, sinks into vmid
XMPH2 gate_high pbh vhigh vhigh sky130_fd_pr__pfet_g5v0d10v5 W=400 L=8 nf=20 as=200 ad=200 ps=820 pd=820 ; gate follower pull-up 1 uA
XCCH0 clamp_high vhigh sky130_fd_pr__cap_mim_m3_1 W=100 L=100 ; clamp decoupling to its own rail
XCCH1 clamp_high vhigh sky130_fd_pr__cap_mim_m3_1 W=100 L=100
XCGH0 gate_high vhigh sky130_fd_pr__cap_mim_m3_1 W=65 L=65 ; gate decoupling, over 25 pF at the low cap corner
XCGH1 gate_high vhigh sky130_fd_pr__cap_mim_m3_1 W=65 L=65
XCGH2 gate_high vhigh sky130_fd_pr__cap_mim_m3_1 W=65 L=65
XCGH3 gate_high vhigh sky130_fd_pr__cap_mim_m3_1 W=65 L=65

* SOURCE: clamp_source = vmid - Vc, gate_source = clamp_source - Vsg(replica)
XRO vmid ao vss sky130_fd_pr__res_xhigh_po W=0.35 L=324 ; Vc at 0.6 uA
XCAO0 ao vmid sky130_fd_pr__cap_mim_m3_1 W=32 L=32 ; 2 pF across the resistor: the chain follows its rail during a ramp
XMRO co co ao vmid sky130_fd_pr__pfet_g5v0d10v5 W=100 L=0.5 nf=5 as=50 ad=50 ps=205 pd=205 ; replica of the cascode: 0.1 uA, 1 nA/um, n-well on vmid
XMDO do do co co sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1 nf=1 as=10 ad=10 ps=41 pd=41 ; level shift for the gate follower, 0.1 uA
XMNO1 ko1 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=40 L=8 nf=2 as=20 ad=20 ps=82 pd=82 ; 0.1 uA through the replica
XMKO1 do vdd ko1 ko1 sky130_fd_pr__nfet_g5v0d10v5 W=40 L=1 nf=2 as=20 ad=20 ps=82 pd=82 ; cascode: gate on vdd, p-well on its source
XMNO2 ko2 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=160 L=8 nf=8 as=80 ad=80 ps=328 pd=328 ; 0.4 uA more, so the resistor carries 0.6 uA
XMKO2 ao vdd ko2 ko2 sky130_fd_pr__nfet_g5v0d10v5 W=160 L=1 nf=8 as=80 ad=80 ps=328 pd=328 ; cascode: gate on vdd, p-well on its source
XMXO bo bo ao ao sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1 nf=1 as=10 ad=10 ps=41 pd=41 ; level shift for the clamp follower, 0.1 uA, n-well on its source
XMNO3 ko3 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=40 L=8 nf=2 as=20 ad=20 ps=82 pd=82 ; 0.1 uA through the clamp level shift
XMKO3 bo vdd ko3 ko3 sky130_fd_pr__nfet_g5v0d10v5 W=40 L=1 nf=2 as=20 ad=20 ps=82 pd=82 ; cascode: gate on vdd, p-well on its source
XCBO0 bo vmid sky130_fd_pr__cap_mim_m3_1 W=16 L=16 ; 0.5 pF holds the follower gate while the clamp rail is kicked
XMFO vss bo clamp_source clamp_source sky130_fd_pr__pfet_g5v0d10v5 W=400 L=1 nf=20 as=200 ad=200 ps=820 pd=820 ; clamp follower: twenty copies of MXO at 2 uA, so the clamp sits on the resistor node; sinks into vss
XMPO1 clamp_source pbq vmid vmid sky130_fd_pr__pfet_g5v0d10v5 W=800 L=8 nf=40 as=400 ad=400 ps=1640 pd=1640 ; clamp follower pull-up 2 uA from vmid
XMGO vss do gate_source gate_source sky130_fd_pr__pfet_g5v0d10v5 W=200 L=1 nf=10 as=100 ad=100 ps=410 pd=410 ; gate follower, sinks
XMPO2 gate_source pbq vmid vmid sky130_fd_pr__pfet_g5v0d10v5 W=400 L=8 nf=20 as=200 ad=200 ps=820 pd=820 ; gate follower pull-up 1 uA from vmid
XCCO0 clamp_source vmid sky130_fd_pr__cap_mim_m3_1 W=100 L=100
XCCO1 clamp_source vmid sky130_fd_pr__cap_mim_m3_1 W=100 L=100
XCGO0 gate_source vmid sky130_fd_pr__cap_mim_m3_1 W=65 L=65
XCGO1 gate_source vmid sky130_fd_pr__cap_mim_m3_1 W=65 L=65
XCGO2 gate_source vmid sky130_fd_pr__cap_mim_m3_1 W=65 L=65
XCGO3 gate_source vmid sky130_fd_pr__cap_mim_m3_1 W=65 L=65

* SINK: clamp_sink = vmid + Vc, gate_sink = clamp_sink + Vgs(replica, p-well on vmid)
XRS as vmid vss sky130_fd_pr__res_xhigh_po W=0.35 L=321.4 ; Vc at 0.6 uA
XCAS0 as vmid sky130_fd_pr__cap_mim_m3_1 W=32 L=32 ; 2 pF across the resistor: the chain follows its rail during a ramp
XMRS cs cs as vmid sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=1 as=5 ad=5 ps=21 pd=21 ; replica of the cascode: 50 nA, 5 nA/um, p-well on vmid (10 um as the cascode fingers)
XMDS ds ds cs cs sky130_fd_pr__nfet_g5v0d10v5 W=20 L=1 nf=1 as=10 ad=10 ps=41 pd=41 ; level shift for the gate follower, 50 nA
XMPS1 ds pbs vhs vhs sky130_fd_pr__pfet_g5v0d10v5 W=20 L=8 nf=1 as=10 ad=10 ps=41 pd=41 ; 50 nA through the replica (an uncascoded source: kept to a small share of the resistor current)
XMPS2 ks2 pbs vhs vhs sky130_fd_pr__pfet_g5v0d10v5 W=200 L=8 nf=10 as=100 ad=100 ps=410 pd=410 ; 0.5 uA more, so the resistor carries 0.6 uA
XMQS2 as pbsc ks2 ks2 sky130_fd_pr__pfet_g5v0d10v5 W=200 L=8 nf=10 as=100 ad=100 ps=410 pd=410 ; cascode, so the source sits at the master's drain-source voltage
XMXS bs bs as as sky130_fd_pr__nfet_g5v0d10v5 W=20 L=1 nf=1 as=10 ad=10 ps=41 pd=41 ; level shift for the clamp follower, 50 nA, p-well on its source
XMPS3 bs pbs vhs vhs sky130_fd_pr__pfet_g5v0d10v5 W=20 L=8 nf=1 as=10 ad=10 ps=41 pd=41 ; 50 nA through the clamp level shift
XCBS0 bs vmid sky130_fd_pr__cap_mim_m3_1 W=16 L=16 ; 0.5 pF holds the follower gate while the clamp rail is kicked
XMFS vhs bs clamp_sink clamp_sink sky130_fd_pr__nfet_g5v0d10v5 W=800 L=1 nf=40 as=400 ad=400 ps=1640 pd=1640 ; clamp follower: forty copies of MXS at 2 uA; sources from vhs
XMNS1 clamp_sink nbm vmid vmid sky130_fd_pr__nfet_g5v0d10v5 W=800 L=8 nf=40 as=400 ad=400 ps=1640 pd=1640 ; clamp follower pull-down 2 uA into vmid
XMGS vhs ds gate_sink gate_sink sky130_fd_pr__nfet_g5v0d10v5 W=400 L=1 nf=20 as=200 ad=200 ps=820 pd=820 ; gate follower: twenty copies of MDS at 1 uA, sources
XMNS2 gate_sink nbm vmid vmid sky130_fd_pr__nfet_g5v0d10v5 W=400 L=8 nf=20 as=200 ad=200 ps=820 pd=820 ; gate follower pull-down 1 uA into vmid
XCCS0 clamp_sink vmid sky130_fd_pr__cap_mim_m3_1 W=100 L=100
XCCS1 clamp_sink vmid sky130_fd_pr__cap_mim_m3_1 W=100 L=100
XCGS0 gate_sink vmid sky130_fd_pr__cap_mim_m3_1 W=65 L=65
XCGS1 gate_sink vmid sky130_fd_pr__cap_mim_m3_1 W=65 L=65
XCGS2 gate_sink vmid sky130_fd_pr__cap_mim_m3_1 W=65 L=65
XCGS3 gate_sink vmid sky130_fd_pr__cap_mim_m3_1 W=65 L=65

* LOW: clamp_low = vss + Vc, gate_low = clamp_low + Vgs(replica)
XRL al vss vss sky130_fd_pr__res_xhigh_po W=0.35 L=317.3 ; Vc at 0.6 uA
XCAL0 al vss sky130_fd_pr__cap_mim_m3_1 W=32 L=32 ; 2 pF across the resistor: the chain follows its rail during a ramp
XMRL cl cl al vss sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=1 as=5 ad=5 ps=21 pd=21 ; replica of the cascode: 50 nA, 5 nA/um, p-well on vss (10 um as the cascode fingers)
XMDL dl dl cl cl sky130_fd_pr__nfet_g5v0d10v5 W=20 L=1 nf=1 as=10 ad=10 ps=41 pd=41 ; level shift for the gate follower, 50 nA
XMPL1 dl pbm vmid vmid sky130_fd_pr__pfet_g5v0d10v5 W=20 L=8 nf=1 as=10 ad=10 ps=41 pd=41 ; 50 nA through the replica (an uncascoded source: kept to a small share of the resistor current)
XMPL2 kl2 pbm vmid vmid sky130_fd_pr__pfet_g5v0d10v5 W=200 L=8 nf=10 as=100 ad=100 ps=410 pd=410 ; 0.5 uA more, so the resistor carries 0.6 uA
XMQL2 al pbmc kl2 kl2 sky130_fd_pr__pfet_g5v0d10v5 W=200 L=8 nf=10 as=100 ad=100 ps=410 pd=410 ; cascode, so the source sits at the master's drain-source voltage
XMXL bl bl al al sky130_fd_pr__nfet_g5v0d10v5 W=20 L=1 nf=1 as=10 ad=10 ps=41 pd=41 ; level shift for the clamp follower, 50 nA, p-well on its source
XMPL3 bl pbm vmid vmid sky130_fd_pr__pfet_g5v0d10v5 W=20 L=8 nf=1 as=10 ad=10 ps=41 pd=41 ; 50 nA through the clamp level shift
XCBL0 bl vss sky130_fd_pr__cap_mim_m3_1 W=16 L=16 ; 0.5 pF holds the follower gate while the clamp rail is kicked
XMFL vdd bl clamp_low clamp_low sky130_fd_pr__nfet_g5v0d10v5 W=800 L=1 nf=40 as=400 ad=400 ps=1640 pd=1640 ; clamp follower: forty copies of MXL at 2 uA; sources from vdd
XMNL1 clamp_low nbq vss vss sky130_fd_pr__nfet_g5v0d10v5 W=800 L=8 nf=40 as=400 ad=400 ps=1640 pd=1640 ; clamp follower pull-down 2 uA
XMGL vmid dl gate_low gate_low sky130_fd_pr__nfet_g5v0d10v5 W=400 L=1 nf=20 as=200 ad=200 ps=820 pd=820 ; gate follower: twenty copies of MDL at 1 uA, sources
XMNL2 gate_low nbq vss vss sky130_fd_pr__nfet_g5v0d10v5 W=400 L=8 nf=20 as=200 ad=200 ps=820 pd=820 ; gate follower pull-down 1 uA
XCCL0 clamp_low vss sky130_fd_pr__cap_mim_m3_1 W=100 L=100
XCCL1 clamp_low vss sky130_fd_pr__cap_mim_m3_1 W=100 L=100
XCGL0 gate_low vss sky130_fd_pr__cap_mim_m3_1 W=65 L=65
XCGL1 gate_low vss sky130_fd_pr__cap_mim_m3_1 W=65 L=65
XCGL2 gate_low vss sky130_fd_pr__cap_mim_m3_1 W=65 L=65
XCGL3 gate_low vss sky130_fd_pr__cap_mim_m3_1 W=65 L=65

.ends cascode_bias
