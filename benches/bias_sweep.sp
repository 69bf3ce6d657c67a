* cascode_bias DC sweeps: each rail from 0 to its maximum with the other two at the corner, device stress
VDD vdd 0 {vdd}
VHI vhigh 0 {vhigh}
VMI vmid 0 {vmid}
xb clamp_high gate_high clamp_low gate_low clamp_sink gate_sink clamp_source gate_source vhigh vmid vdd 0 cascode_bias

.control
set num_threads=1
let thick_all = 0
let thin_all = 0
foreach rail vhigh vmid vdd
  strcmp high_sweep $rail vhigh
  strcmp mid_sweep $rail vmid
  strcmp vdd_sweep $rail vdd
  if $high_sweep = 0
    dc VHI 0 10.5 0.05
  end
  if $mid_sweep = 0
    dc VMI 0 5.25 0.025
  end
  if $vdd_sweep = 0
    dc VDD 0 1.89 0.01
  end

  * the sweep must reach its top, with the reference running there
  let last = length(v($rail)) - 1
  let top = v($rail)[last]
  let reference = v(xb.s1)[last]
  if top < 1.885
    echo "ERROR: the $rail sweep stopped at $&top V"
    quit 1
  end
  if reference < 0.2
    echo "ERROR: the reference is off at the top of the $rail sweep"
    quit 1
  end

  * thick-oxide gate-source and thin-oxide terminal pairs
  * Taken from node voltages after the sweep. Behavioural sources reading the same nodes moved the DC solution of
  * the start-up node sx by 46 mV at slow.
  let vgs_mnb = abs(v(xb.nb) - 0)
  let vgs_mnq = abs(v(xb.nbq) - 0)
  let vgs_mbd = abs(v(xb.nb) - 0)
  let vgs_mqd = abs(v(xb.nbq) - 0)
  let vgs_mnh = abs(v(xb.nb) - 0)
  let vgs_mkh = abs(v(vdd) - v(xb.kh))
  let vgs_mjh = abs(v(xb.kh) - v(xb.kh))
  let vgs_mph = abs(v(xb.pbh) - v(vhigh))
  let vgs_mhph = abs(v(xb.pbhd) - v(xb.pbh))
  let vgs_mlh1 = abs(v(xb.lh1) - v(xb.pbh))
  let vgs_mlh2 = abs(v(xb.lh2) - v(xb.lh1))
  let vgs_mlh3 = abs(v(xb.pbhd) - v(xb.lh2))
  let vgs_muph = abs(v(xb.pbh) - v(vhigh))
  let vgs_mdhs = abs(v(vhigh) - v(vhigh))
  let vgs_mns = abs(v(xb.nb) - 0)
  let vgs_mks = abs(v(vdd) - v(xb.ks))
  let vgs_mjs = abs(v(xb.ks) - v(xb.ks))
  let vgs_mps = abs(v(xb.pbs) - v(xb.vhs))
  let vgs_mpsc = abs(v(xb.pbsc) - v(xb.pbs))
  let vgs_mpm2 = abs(v(xb.pbs) - v(xb.vhs))
  let vgs_mnm = abs(v(xb.nbm) - v(vmid))
  let vgs_mhnm = abs(v(xb.nbmd) - v(xb.nbm))
  let vgs_munm = abs(v(xb.nbm) - v(vmid))
  let vgs_mnm2 = abs(v(xb.nb) - 0)
  let vgs_mkm2 = abs(v(vdd) - v(xb.km2))
  let vgs_mjm2 = abs(v(xb.km2) - v(xb.km2))
  let vgs_mpm = abs(v(xb.pbm) - v(vmid))
  let vgs_mpmc = abs(v(xb.pbmc) - v(xb.pbm))
  let vgs_mnmq = abs(v(xb.nb) - 0)
  let vgs_mkmq = abs(v(vdd) - v(xb.kmq))
  let vgs_mjmq = abs(v(xb.kmq) - v(xb.kmq))
  let vgs_mpmq = abs(v(xb.pbq) - v(vmid))
  let vgs_mhpq = abs(v(xb.pbqd) - v(xb.pbq))
  let vgs_mupq = abs(v(xb.pbq) - v(vmid))
  let vgs_mdmd = abs(v(xb.vmd) - v(xb.vmd))
  let vgs_mrh = abs(v(xb.ch) - v(xb.ah))
  let vgs_mdh = abs(v(xb.dh) - v(xb.ch))
  let vgs_mnh1 = abs(v(xb.nb) - 0)
  let vgs_mkh1 = abs(v(vdd) - v(xb.kh1))
  let vgs_mjh1 = abs(v(xb.kh1) - v(xb.kh1))
  let vgs_mnh2 = abs(v(xb.nb) - 0)
  let vgs_mkh2 = abs(v(vdd) - v(xb.kh2))
  let vgs_mjh2 = abs(v(xb.kh2) - v(xb.kh2))
  let vgs_mxh = abs(v(xb.bh) - v(xb.ah))
  let vgs_mnh3 = abs(v(xb.nb) - 0)
  let vgs_mkh3 = abs(v(vdd) - v(xb.kh3))
  let vgs_mjh3 = abs(v(xb.kh3) - v(xb.kh3))
  let vgs_mfh = abs(v(xb.bh) - v(clamp_high))
  let vgs_mph1a = abs(v(xb.pbh) - v(vhigh))
  let vgs_mgh = abs(v(xb.dh) - v(gate_high))
  let vgs_mph2 = abs(v(xb.pbh) - v(vhigh))
  let vgs_mro = abs(v(xb.co) - v(xb.ao))
  let vgs_mdo = abs(v(xb.do) - v(xb.co))
  let vgs_mno1 = abs(v(xb.nb) - 0)
  let vgs_mko1 = abs(v(vdd) - v(xb.ko1))
  let vgs_mjo1 = abs(v(xb.ko1) - v(xb.ko1))
  let vgs_mno2 = abs(v(xb.nb) - 0)
  let vgs_mko2 = abs(v(vdd) - v(xb.ko2))
  let vgs_mjo2 = abs(v(xb.ko2) - v(xb.ko2))
  let vgs_mxo = abs(v(xb.bo) - v(xb.ao))
  let vgs_mno3 = abs(v(xb.nb) - 0)
  let vgs_mko3 = abs(v(vdd) - v(xb.ko3))
  let vgs_mjo3 = abs(v(xb.ko3) - v(xb.ko3))
  let vgs_mfo = abs(v(xb.bo) - v(clamp_source))
  let vgs_mpo1a = abs(v(xb.pbq) - v(vmid))
  let vgs_mgo = abs(v(xb.do) - v(gate_source))
  let vgs_mpo2 = abs(v(xb.pbq) - v(vmid))
  let vgs_mrsa = abs(v(xb.cs) - v(xb.as))
  let vgs_mrsb = abs(v(xb.cs) - v(xb.as))
  let vgs_mrsc = abs(v(xb.cs) - v(xb.as))
  let vgs_mrsd = abs(v(xb.cs) - v(xb.as))
  let vgs_mds = abs(v(xb.ds) - v(xb.cs))
  let vgs_mps1 = abs(v(xb.pbs) - v(xb.vhs))
  let vgs_mqs1 = abs(v(xb.pbsc) - v(xb.ks1))
  let vgs_mxs = abs(v(xb.bs) - v(xb.as))
  let vgs_mps3 = abs(v(xb.pbs) - v(xb.vhs))
  let vgs_mqs3 = abs(v(xb.pbsc) - v(xb.ks3))
  let vgs_mfs = abs(v(xb.bs) - v(clamp_sink))
  let vgs_mns1a = abs(v(xb.nbm) - v(vmid))
  let vgs_mns1b = abs(v(xb.nbm) - v(vmid))
  let vgs_mgs = abs(v(xb.ds) - v(gate_sink))
  let vgs_mns2 = abs(v(xb.nbm) - v(vmid))
  let vgs_mrla = abs(v(xb.cl) - v(xb.al))
  let vgs_mrlb = abs(v(xb.cl) - v(xb.al))
  let vgs_mrlc = abs(v(xb.cl) - v(xb.al))
  let vgs_mrld = abs(v(xb.cl) - v(xb.al))
  let vgs_mdl = abs(v(xb.dl) - v(xb.cl))
  let vgs_mpl1 = abs(v(xb.pbm) - v(vmid))
  let vgs_mql1 = abs(v(xb.pbmc) - v(xb.kl1))
  let vgs_mxl = abs(v(xb.bl) - v(xb.al))
  let vgs_mpl3 = abs(v(xb.pbm) - v(vmid))
  let vgs_mql3 = abs(v(xb.pbmc) - v(xb.kl4))
  let vgs_mfl = abs(v(xb.bl) - v(clamp_low))
  let vgs_mnl1a = abs(v(xb.nbq) - 0)
  let vgs_mnl1b = abs(v(xb.nbq) - 0)
  let vgs_mgl = abs(v(xb.dl) - v(gate_low))
  let vgs_mnl2 = abs(v(xb.nbq) - 0)
  let pair_mp1 = abs(v(vdd) - v(xb.p1))
  let pair_m1 = max(max(max(max(max(abs(v(xb.g1) - v(xb.p1)), abs(v(xb.p1) - v(xb.s1))), abs(0 - v(xb.p1))), abs(v(xb.g1) - v(xb.s1))), abs(0 - v(xb.g1))), abs(0 - v(xb.s1)))
  let pair_mp0 = max(max(abs(v(xb.g1) - v(xb.p1)), abs(v(vdd) - v(xb.g1))), abs(v(vdd) - v(xb.p1)))
  let pair_m0a = max(max(abs(v(xb.g1) - v(xb.rt)), abs(0 - v(xb.g1))), abs(0 - v(xb.rt)))
  let pair_m0b = max(max(abs(v(xb.g1) - v(xb.rt)), abs(0 - v(xb.g1))), abs(0 - v(xb.rt)))
  let pair_m0c = max(max(abs(v(xb.g1) - v(xb.rt)), abs(0 - v(xb.g1))), abs(0 - v(xb.rt)))
  let pair_m0d = max(max(abs(v(xb.g1) - v(xb.rt)), abs(0 - v(xb.g1))), abs(0 - v(xb.rt)))
  let pair_m0e = max(max(abs(v(xb.g1) - v(xb.rt)), abs(0 - v(xb.g1))), abs(0 - v(xb.rt)))
  let pair_m0f = max(max(abs(v(xb.g1) - v(xb.rt)), abs(0 - v(xb.g1))), abs(0 - v(xb.rt)))
  let pair_m0g = max(max(abs(v(xb.g1) - v(xb.rt)), abs(0 - v(xb.g1))), abs(0 - v(xb.rt)))
  let pair_m0h = max(max(abs(v(xb.g1) - v(xb.rt)), abs(0 - v(xb.g1))), abs(0 - v(xb.rt)))
  let pair_msp = max(max(abs(0 - v(xb.sx)), abs(v(vdd) - v(xb.sx))), abs(0 - v(vdd)))
  let pair_msd = max(max(abs(v(xb.g1) - v(xb.sx)), abs(0 - v(xb.sx))), abs(0 - v(xb.g1)))
  let pair_msu = max(max(abs(v(xb.p1) - v(xb.sx)), abs(0 - v(xb.p1))), abs(0 - v(xb.sx)))
  let pair_mp2 = max(max(abs(v(xb.nb) - v(xb.p1)), abs(v(vdd) - v(xb.nb))), abs(v(vdd) - v(xb.p1)))
  let pair_mp4a = max(max(abs(v(xb.nbq) - v(xb.p1)), abs(v(vdd) - v(xb.nbq))), abs(v(vdd) - v(xb.p1)))
  let pair_mp4b = max(max(abs(v(xb.nbq) - v(xb.p1)), abs(v(vdd) - v(xb.nbq))), abs(v(vdd) - v(xb.p1)))
  let pair_mbu = max(max(abs(v(xb.kb) - v(xb.p1)), abs(v(vdd) - v(xb.kb))), abs(v(vdd) - v(xb.p1)))
  let pair_mbs = max(max(max(max(max(abs(v(vdd) - v(xb.kb)), abs(v(vdd) - v(xb.nb))), abs(0 - v(vdd))), abs(v(xb.kb) - v(xb.nb))), abs(0 - v(xb.kb))), abs(0 - v(xb.nb)))
  let pair_mqu = max(max(abs(v(xb.kq) - v(xb.p1)), abs(v(vdd) - v(xb.kq))), abs(v(vdd) - v(xb.p1)))
  let pair_mqs = max(max(max(max(max(abs(v(vdd) - v(xb.kq)), abs(v(vdd) - v(xb.nbq))), abs(0 - v(vdd))), abs(v(xb.kq) - v(xb.nbq))), abs(0 - v(xb.kq))), abs(0 - v(xb.nbq)))

  * largest thick-oxide gate-source, and which device
  let thick_worst = 0
  set thick_device = none
  foreach device mnb mnq mbd mqd mnh mkh mjh mph mhph mlh1 mlh2 mlh3 muph mdhs mns mks mjs mps mpsc mpm2 mnm mhnm munm mnm2 mkm2 mjm2 mpm mpmc mnmq mkmq mjmq mpmq mhpq mupq mdmd mrh mdh mnh1 mkh1 mjh1 mnh2 mkh2 mjh2 mxh mnh3 mkh3 mjh3 mfh mph1a mgh mph2 mro mdo mno1 mko1 mjo1 mno2 mko2 mjo2 mxo mno3 mko3 mjo3 mfo mpo1a mgo mpo2 mrsa mrsb mrsc mrsd mds mps1 mqs1 mxs mps3 mqs3 mfs mns1a mns1b mgs mns2 mrla mrlb mrlc mrld mdl mpl1 mql1 mxl mpl3 mql3 mfl mnl1a mnl1b mgl mnl2
    let stress = vecmax(vgs_$device)
    if stress > thick_worst
      let thick_worst = stress
      set thick_device = $device
    end
  end
  echo "{$rail}_sweep_vgs_max_v = $&thick_worst"
  echo "largest in the $rail sweep: x$thick_device"

  * largest thin-oxide terminal pair
  let thin_worst = 0
  foreach device mp1 m1 mp0 m0a m0b m0c m0d m0e m0f m0g m0h msp msd msu mp2 mp4a mp4b mbu mbs mqu mqs
    let thin_worst = max(thin_worst, vecmax(pair_$device))
  end
  echo "{$rail}_sweep_thin_pair_max_v = $&thin_worst"
  let thick_all = max(thick_all, thick_worst)
  let thin_all = max(thin_all, thin_worst)
end
echo "thick_vgs_max_v = $&thick_all"
echo "thin_pair_max_v = $&thin_all"
.endc
.end
