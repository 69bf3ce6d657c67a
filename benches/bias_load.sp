* cascode_bias transient load bench
VDD vdd 0 {vdd}
VHI vhigh 0 {vhigh}
VMI vmid 0 {vmid}
xb clamp_high gate_high clamp_low gate_low clamp_sink gate_sink clamp_source gate_source vhigh vmid vdd 0 cascode_bias

* GATE KICKS
* 2 pC in 0.3 ns into every gate rail at 2 us, out of it at 4 us. Kick and clamp figures are the largest
* |v - v(before the event)| over their window, in V.
.param ik=6.6667m
IGH 0 gate_high PWL(0 0 2u 0 2.00005u {ik} 2.0003u {ik} 2.00035u 0 4u 0 4.00005u {-ik} 4.0003u {-ik} 4.00035u 0)
IGL 0 gate_low PWL(0 0 2u 0 2.00005u {ik} 2.0003u {ik} 2.00035u 0 4u 0 4.00005u {-ik} 4.0003u {-ik} 4.00035u 0)
IGS 0 gate_sink PWL(0 0 2u 0 2.00005u {ik} 2.0003u {ik} 2.00035u 0 4u 0 4.00005u {-ik} 4.0003u {-ik} 4.00035u 0)
IGO 0 gate_source PWL(0 0 2u 0 2.00005u {ik} 2.0003u {ik} 2.00035u 0 4u 0 4.00005u {-ik} 4.0003u {-ik} 4.00035u 0)

* CLAMP LOADS
* five 2 pC pulses from 6 us, then 10 uA from 8 us, in the direction each rail carries in a burst
.param ic=0.24m
.param il=10u
IPCH 0 clamp_high PULSE(0 {ic} 6u 1n 1n 7.33n 200n 5)
IPCO 0 clamp_source PULSE(0 {ic} 6u 1n 1n 7.33n 200n 5)
IPCL clamp_low 0 PULSE(0 {ic} 6u 1n 1n 7.33n 200n 5)
IPCS clamp_sink 0 PULSE(0 {ic} 6u 1n 1n 7.33n 200n 5)
ILCH 0 clamp_high PWL(0 0 8u 0 8.01u {il})
ILCO 0 clamp_source PWL(0 0 8u 0 8.01u {il})
ILCL clamp_low 0 PWL(0 0 8u 0 8.01u {il})
ILCS clamp_sink 0 PWL(0 0 8u 0 8.01u {il})

* STEP RESPONSE
* A separate copy on the same rails takes 0.2 pC in 0.1 ns into every rail at 2 us, small enough to keep each follower
* near its quiescent point, so any ringing or slow tail belongs to the loop itself.
xs sch sgh scl sgl scs sgs sco sgo vhigh vmid vdd 0 cascode_bias
.param iq=2m
ISGH 0 sgh PWL(0 0 2u 0 2.00001u {iq} 2.0001u {iq} 2.00011u 0)
ISGL 0 sgl PWL(0 0 2u 0 2.00001u {iq} 2.0001u {iq} 2.00011u 0)
ISGS 0 sgs PWL(0 0 2u 0 2.00001u {iq} 2.0001u {iq} 2.00011u 0)
ISGO 0 sgo PWL(0 0 2u 0 2.00001u {iq} 2.0001u {iq} 2.00011u 0)
ISCH 0 sch PWL(0 0 2u 0 2.00001u {iq} 2.0001u {iq} 2.00011u 0)
ISCL 0 scl PWL(0 0 2u 0 2.00001u {iq} 2.0001u {iq} 2.00011u 0)
ISCS 0 scs PWL(0 0 2u 0 2.00001u {iq} 2.0001u {iq} 2.00011u 0)
ISCO 0 sco PWL(0 0 2u 0 2.00001u {iq} 2.0001u {iq} 2.00011u 0)

* POWER-UP COPIES
* Ramps of 10 us: all together, then vdd, vhigh and vmid each first with the other two from 10 to 20 us. A copy on
* steady rails is the reference for settling (within 50 mV of it, counted from the last rail's arrival).
VDD_all vdd_all 0 PWL(0 0 10u {vdd})
VHI_all vhigh_all 0 PWL(0 0 10u {vhigh})
VMI_all vmid_all 0 PWL(0 0 10u {vmid})
xp_all ch_all gh_all cl_all gl_all cs_all gs_all co_all go_all vhigh_all vmid_all vdd_all 0 cascode_bias
VDD_df vdd_df 0 PWL(0 0 10u {vdd})
VHI_df vhigh_df 0 PWL(0 0 10u 0 20u {vhigh})
VMI_df vmid_df 0 PWL(0 0 10u 0 20u {vmid})
xp_df ch_df gh_df cl_df gl_df cs_df gs_df co_df go_df vhigh_df vmid_df vdd_df 0 cascode_bias
VDD_hf vdd_hf 0 PWL(0 0 10u 0 20u {vdd})
VHI_hf vhigh_hf 0 PWL(0 0 10u {vhigh})
VMI_hf vmid_hf 0 PWL(0 0 10u 0 20u {vmid})
xp_hf ch_hf gh_hf cl_hf gl_hf cs_hf gs_hf co_hf go_hf vhigh_hf vmid_hf vdd_hf 0 cascode_bias
VDD_mf vdd_mf 0 PWL(0 0 10u 0 20u {vdd})
VHI_mf vhigh_mf 0 PWL(0 0 10u 0 20u {vhigh})
VMI_mf vmid_mf 0 PWL(0 0 10u {vmid})
xp_mf ch_mf gh_mf cl_mf gl_mf cs_mf gs_mf co_mf go_mf vhigh_mf vmid_mf vdd_mf 0 cascode_bias
VDD_ref vdd_ref 0 {vdd}
VHI_ref vhigh_ref 0 {vhigh}
VMI_ref vmid_ref 0 {vmid}
xp_ref ch_ref gh_ref cl_ref gl_ref cs_ref gs_ref co_ref go_ref vhigh_ref vmid_ref vdd_ref 0 cascode_bias
* clamp offsets from their own rail, and each rail's distance from the steady copy
BOH_all oh_all 0 V=abs(v(vhigh_all)-v(ch_all))
BOL_all ol_all 0 V=abs(v(cl_all))
BOS_all os_all 0 V=abs(v(cs_all)-v(vmid_all))
BOO_all oo_all 0 V=abs(v(vmid_all)-v(co_all))
BDch_all dch_all 0 V=abs(v(ch_all)-v(ch_ref))
BDgh_all dgh_all 0 V=abs(v(gh_all)-v(gh_ref))
BDcl_all dcl_all 0 V=abs(v(cl_all)-v(cl_ref))
BDgl_all dgl_all 0 V=abs(v(gl_all)-v(gl_ref))
BDcs_all dcs_all 0 V=abs(v(cs_all)-v(cs_ref))
BDgs_all dgs_all 0 V=abs(v(gs_all)-v(gs_ref))
BDco_all dco_all 0 V=abs(v(co_all)-v(co_ref))
BDgo_all dgo_all 0 V=abs(v(go_all)-v(go_ref))
BOH_df oh_df 0 V=abs(v(vhigh_df)-v(ch_df))
BOL_df ol_df 0 V=abs(v(cl_df))
BOS_df os_df 0 V=abs(v(cs_df)-v(vmid_df))
BOO_df oo_df 0 V=abs(v(vmid_df)-v(co_df))
BDch_df dch_df 0 V=abs(v(ch_df)-v(ch_ref))
BDgh_df dgh_df 0 V=abs(v(gh_df)-v(gh_ref))
BDcl_df dcl_df 0 V=abs(v(cl_df)-v(cl_ref))
BDgl_df dgl_df 0 V=abs(v(gl_df)-v(gl_ref))
BDcs_df dcs_df 0 V=abs(v(cs_df)-v(cs_ref))
BDgs_df dgs_df 0 V=abs(v(gs_df)-v(gs_ref))
BDco_df dco_df 0 V=abs(v(co_df)-v(co_ref))
BDgo_df dgo_df 0 V=abs(v(go_df)-v(go_ref))
BOH_hf oh_hf 0 V=abs(v(vhigh_hf)-v(ch_hf))
BOL_hf ol_hf 0 V=abs(v(cl_hf))
BOS_hf os_hf 0 V=abs(v(cs_hf)-v(vmid_hf))
BOO_hf oo_hf 0 V=abs(v(vmid_hf)-v(co_hf))
BDch_hf dch_hf 0 V=abs(v(ch_hf)-v(ch_ref))
BDgh_hf dgh_hf 0 V=abs(v(gh_hf)-v(gh_ref))
BDcl_hf dcl_hf 0 V=abs(v(cl_hf)-v(cl_ref))
BDgl_hf dgl_hf 0 V=abs(v(gl_hf)-v(gl_ref))
BDcs_hf dcs_hf 0 V=abs(v(cs_hf)-v(cs_ref))
BDgs_hf dgs_hf 0 V=abs(v(gs_hf)-v(gs_ref))
BDco_hf dco_hf 0 V=abs(v(co_hf)-v(co_ref))
BDgo_hf dgo_hf 0 V=abs(v(go_hf)-v(go_ref))
BOH_mf oh_mf 0 V=abs(v(vhigh_mf)-v(ch_mf))
BOL_mf ol_mf 0 V=abs(v(cl_mf))
BOS_mf os_mf 0 V=abs(v(cs_mf)-v(vmid_mf))
BOO_mf oo_mf 0 V=abs(v(vmid_mf)-v(co_mf))
BDch_mf dch_mf 0 V=abs(v(ch_mf)-v(ch_ref))
BDgh_mf dgh_mf 0 V=abs(v(gh_mf)-v(gh_ref))
BDcl_mf dcl_mf 0 V=abs(v(cl_mf)-v(cl_ref))
BDgl_mf dgl_mf 0 V=abs(v(gl_mf)-v(gl_ref))
BDcs_mf dcs_mf 0 V=abs(v(cs_mf)-v(cs_ref))
BDgs_mf dgs_mf 0 V=abs(v(gs_mf)-v(gs_ref))
BDco_mf dco_mf 0 V=abs(v(co_mf)-v(co_ref))
BDgo_mf dgo_mf 0 V=abs(v(go_mf)-v(go_ref))

.control
set num_threads=1
save gate_high gate_low gate_sink gate_source clamp_high clamp_low clamp_sink clamp_source sgh sgl sgs sgo sch scl scs sco oh_all ol_all os_all oo_all dch_all dgh_all dcl_all dgl_all dcs_all dgs_all dco_all dgo_all oh_df ol_df os_df oo_df dch_df dgh_df dcl_df dgl_df dcs_df dgs_df dco_df dgo_df oh_hf ol_hf os_hf oo_hf dch_hf dgh_hf dcl_hf dgl_hf dcs_hf dgs_hf dco_hf dgo_hf oh_mf ol_mf os_mf oo_mf dch_mf dgh_mf dcl_mf dgl_mf dcs_mf dgs_mf dco_mf dgo_mf
tran 2n 140u 0 20n
meas tran gate_high_v0 AVG v(gate_high) from=1.9u to=1.99u
meas tran gate_high_hi1 MAX v(gate_high) from=2u to=3.99u
meas tran gate_high_lo1 MIN v(gate_high) from=2u to=3.99u
meas tran gate_high_v1 AVG v(gate_high) from=3.9u to=3.99u
meas tran gate_high_hi2 MAX v(gate_high) from=4u to=5.99u
meas tran gate_high_lo2 MIN v(gate_high) from=4u to=5.99u
let gate_high_up = max(abs(gate_high_hi1 - gate_high_v0), abs(gate_high_lo1 - gate_high_v0))
let gate_high_dn = max(abs(gate_high_hi2 - gate_high_v1), abs(gate_high_lo2 - gate_high_v1))
echo "gate_high_kick_up_v = $&gate_high_up"
echo "gate_high_kick_down_v = $&gate_high_dn"
meas tran gate_low_v0 AVG v(gate_low) from=1.9u to=1.99u
meas tran gate_low_hi1 MAX v(gate_low) from=2u to=3.99u
meas tran gate_low_lo1 MIN v(gate_low) from=2u to=3.99u
meas tran gate_low_v1 AVG v(gate_low) from=3.9u to=3.99u
meas tran gate_low_hi2 MAX v(gate_low) from=4u to=5.99u
meas tran gate_low_lo2 MIN v(gate_low) from=4u to=5.99u
let gate_low_up = max(abs(gate_low_hi1 - gate_low_v0), abs(gate_low_lo1 - gate_low_v0))
let gate_low_dn = max(abs(gate_low_hi2 - gate_low_v1), abs(gate_low_lo2 - gate_low_v1))
echo "gate_low_kick_up_v = $&gate_low_up"
echo "gate_low_kick_down_v = $&gate_low_dn"
meas tran gate_sink_v0 AVG v(gate_sink) from=1.9u to=1.99u
meas tran gate_sink_hi1 MAX v(gate_sink) from=2u to=3.99u
meas tran gate_sink_lo1 MIN v(gate_sink) from=2u to=3.99u
meas tran gate_sink_v1 AVG v(gate_sink) from=3.9u to=3.99u
meas tran gate_sink_hi2 MAX v(gate_sink) from=4u to=5.99u
meas tran gate_sink_lo2 MIN v(gate_sink) from=4u to=5.99u
let gate_sink_up = max(abs(gate_sink_hi1 - gate_sink_v0), abs(gate_sink_lo1 - gate_sink_v0))
let gate_sink_dn = max(abs(gate_sink_hi2 - gate_sink_v1), abs(gate_sink_lo2 - gate_sink_v1))
echo "gate_sink_kick_up_v = $&gate_sink_up"
echo "gate_sink_kick_down_v = $&gate_sink_dn"
meas tran gate_source_v0 AVG v(gate_source) from=1.9u to=1.99u
meas tran gate_source_hi1 MAX v(gate_source) from=2u to=3.99u
meas tran gate_source_lo1 MIN v(gate_source) from=2u to=3.99u
meas tran gate_source_v1 AVG v(gate_source) from=3.9u to=3.99u
meas tran gate_source_hi2 MAX v(gate_source) from=4u to=5.99u
meas tran gate_source_lo2 MIN v(gate_source) from=4u to=5.99u
let gate_source_up = max(abs(gate_source_hi1 - gate_source_v0), abs(gate_source_lo1 - gate_source_v0))
let gate_source_dn = max(abs(gate_source_hi2 - gate_source_v1), abs(gate_source_lo2 - gate_source_v1))
echo "gate_source_kick_up_v = $&gate_source_up"
echo "gate_source_kick_down_v = $&gate_source_dn"
meas tran clamp_high_v0 AVG v(clamp_high) from=5.9u to=5.99u
meas tran clamp_high_hi1 MAX v(clamp_high) from=6u to=7.99u
meas tran clamp_high_lo1 MIN v(clamp_high) from=6u to=7.99u
meas tran clamp_high_hi2 MAX v(clamp_high) from=8u to=14u
meas tran clamp_high_lo2 MIN v(clamp_high) from=8u to=14u
meas tran clamp_high_end AVG v(clamp_high) from=13u to=14u
let clamp_high_bd = max(abs(clamp_high_hi1 - clamp_high_v0), abs(clamp_high_lo1 - clamp_high_v0))
let clamp_high_lp = max(abs(clamp_high_hi2 - clamp_high_v0), abs(clamp_high_lo2 - clamp_high_v0))
let clamp_high_ld = abs(clamp_high_end - clamp_high_v0)
echo "clamp_high_burst_dev_v = $&clamp_high_bd"
echo "clamp_high_load_peak_v = $&clamp_high_lp"
echo "clamp_high_load_dev_v = $&clamp_high_ld"
meas tran clamp_low_v0 AVG v(clamp_low) from=5.9u to=5.99u
meas tran clamp_low_hi1 MAX v(clamp_low) from=6u to=7.99u
meas tran clamp_low_lo1 MIN v(clamp_low) from=6u to=7.99u
meas tran clamp_low_hi2 MAX v(clamp_low) from=8u to=14u
meas tran clamp_low_lo2 MIN v(clamp_low) from=8u to=14u
meas tran clamp_low_end AVG v(clamp_low) from=13u to=14u
let clamp_low_bd = max(abs(clamp_low_hi1 - clamp_low_v0), abs(clamp_low_lo1 - clamp_low_v0))
let clamp_low_lp = max(abs(clamp_low_hi2 - clamp_low_v0), abs(clamp_low_lo2 - clamp_low_v0))
let clamp_low_ld = abs(clamp_low_end - clamp_low_v0)
echo "clamp_low_burst_dev_v = $&clamp_low_bd"
echo "clamp_low_load_peak_v = $&clamp_low_lp"
echo "clamp_low_load_dev_v = $&clamp_low_ld"
meas tran clamp_sink_v0 AVG v(clamp_sink) from=5.9u to=5.99u
meas tran clamp_sink_hi1 MAX v(clamp_sink) from=6u to=7.99u
meas tran clamp_sink_lo1 MIN v(clamp_sink) from=6u to=7.99u
meas tran clamp_sink_hi2 MAX v(clamp_sink) from=8u to=14u
meas tran clamp_sink_lo2 MIN v(clamp_sink) from=8u to=14u
meas tran clamp_sink_end AVG v(clamp_sink) from=13u to=14u
let clamp_sink_bd = max(abs(clamp_sink_hi1 - clamp_sink_v0), abs(clamp_sink_lo1 - clamp_sink_v0))
let clamp_sink_lp = max(abs(clamp_sink_hi2 - clamp_sink_v0), abs(clamp_sink_lo2 - clamp_sink_v0))
let clamp_sink_ld = abs(clamp_sink_end - clamp_sink_v0)
echo "clamp_sink_burst_dev_v = $&clamp_sink_bd"
echo "clamp_sink_load_peak_v = $&clamp_sink_lp"
echo "clamp_sink_load_dev_v = $&clamp_sink_ld"
meas tran clamp_source_v0 AVG v(clamp_source) from=5.9u to=5.99u
meas tran clamp_source_hi1 MAX v(clamp_source) from=6u to=7.99u
meas tran clamp_source_lo1 MIN v(clamp_source) from=6u to=7.99u
meas tran clamp_source_hi2 MAX v(clamp_source) from=8u to=14u
meas tran clamp_source_lo2 MIN v(clamp_source) from=8u to=14u
meas tran clamp_source_end AVG v(clamp_source) from=13u to=14u
let clamp_source_bd = max(abs(clamp_source_hi1 - clamp_source_v0), abs(clamp_source_lo1 - clamp_source_v0))
let clamp_source_lp = max(abs(clamp_source_hi2 - clamp_source_v0), abs(clamp_source_lo2 - clamp_source_v0))
let clamp_source_ld = abs(clamp_source_end - clamp_source_v0)
echo "clamp_source_burst_dev_v = $&clamp_source_bd"
echo "clamp_source_load_peak_v = $&clamp_source_lp"
echo "clamp_source_load_dev_v = $&clamp_source_ld"
* step response: dip below the starting level as a fraction of the jump (ringing), and time to fall within 10% of it
let step_worst_ring = 0
let step_worst_settle = 0
foreach rail sgh sgl sgs sgo sch scl scs sco
  meas tran st_before AVG v($rail) from=1.9u to=2u
  meas tran st_max MAX v($rail) from=2u to=14u
  meas tran st_min MIN v($rail) from=2.01u to=14u
  let st_jump = st_max - st_before
  let st_ring = max(0, st_before - st_min) / st_jump
  let st_error = (v($rail) - st_before) / st_jump
  let st_settle = -1
  meas tran st_settle WHEN st_error=0.1 FALL=LAST from=2u to=14u
  if st_settle < 0
    echo "ERROR: no settling time for $rail"
    quit 1
  end
  let st_settle_us = 1e6 * (st_settle - 2e-6)
  let st_jump_mv = 1e3 * st_jump
  echo "{$rail}_jump_mv = $&st_jump_mv"
  echo "{$rail}_ring = $&st_ring"
  echo "{$rail}_settle_us = $&st_settle_us"
  let step_worst_ring = max(step_worst_ring, st_ring)
  let step_worst_settle = max(step_worst_settle, st_settle_us)
end
echo "step_ring = $&step_worst_ring"
echo "step_settle_us = $&step_worst_settle"
* power-up figures: largest clamp offset from its own rail in any order (1.95 V allowed), and settling
let pu_max = 0
let pu_settle = 0
meas tran pm_oh_all MAX v(oh_all) from=0 to=140u
let pu_max = max(pu_max, pm_oh_all)
meas tran pm_ol_all MAX v(ol_all) from=0 to=140u
let pu_max = max(pu_max, pm_ol_all)
meas tran pm_os_all MAX v(os_all) from=0 to=140u
let pu_max = max(pu_max, pm_os_all)
meas tran pm_oo_all MAX v(oo_all) from=0 to=140u
let pu_max = max(pu_max, pm_oo_all)
meas tran ps_ch_all WHEN v(dch_all)=0.05 CROSS=LAST
let pu_settle = max(pu_settle, ps_ch_all - 10e-6)
meas tran ps_gh_all WHEN v(dgh_all)=0.05 CROSS=LAST
let pu_settle = max(pu_settle, ps_gh_all - 10e-6)
meas tran ps_cl_all WHEN v(dcl_all)=0.05 CROSS=LAST
let pu_settle = max(pu_settle, ps_cl_all - 10e-6)
meas tran ps_gl_all WHEN v(dgl_all)=0.05 CROSS=LAST
let pu_settle = max(pu_settle, ps_gl_all - 10e-6)
meas tran ps_cs_all WHEN v(dcs_all)=0.05 CROSS=LAST
let pu_settle = max(pu_settle, ps_cs_all - 10e-6)
meas tran ps_gs_all WHEN v(dgs_all)=0.05 CROSS=LAST
let pu_settle = max(pu_settle, ps_gs_all - 10e-6)
meas tran ps_co_all WHEN v(dco_all)=0.05 CROSS=LAST
let pu_settle = max(pu_settle, ps_co_all - 10e-6)
meas tran ps_go_all WHEN v(dgo_all)=0.05 CROSS=LAST
let pu_settle = max(pu_settle, ps_go_all - 10e-6)
meas tran pm_oh_df MAX v(oh_df) from=0 to=140u
let pu_max = max(pu_max, pm_oh_df)
meas tran pm_ol_df MAX v(ol_df) from=0 to=140u
let pu_max = max(pu_max, pm_ol_df)
meas tran pm_os_df MAX v(os_df) from=0 to=140u
let pu_max = max(pu_max, pm_os_df)
meas tran pm_oo_df MAX v(oo_df) from=0 to=140u
let pu_max = max(pu_max, pm_oo_df)
meas tran ps_ch_df WHEN v(dch_df)=0.05 CROSS=LAST
let pu_settle = max(pu_settle, ps_ch_df - 20e-6)
meas tran ps_gh_df WHEN v(dgh_df)=0.05 CROSS=LAST
let pu_settle = max(pu_settle, ps_gh_df - 20e-6)
meas tran ps_cl_df WHEN v(dcl_df)=0.05 CROSS=LAST
let pu_settle = max(pu_settle, ps_cl_df - 20e-6)
meas tran ps_gl_df WHEN v(dgl_df)=0.05 CROSS=LAST
let pu_settle = max(pu_settle, ps_gl_df - 20e-6)
meas tran ps_cs_df WHEN v(dcs_df)=0.05 CROSS=LAST
let pu_settle = max(pu_settle, ps_cs_df - 20e-6)
meas tran ps_gs_df WHEN v(dgs_df)=0.05 CROSS=LAST
let pu_settle = max(pu_settle, ps_gs_df - 20e-6)
meas tran ps_co_df WHEN v(dco_df)=0.05 CROSS=LAST
let pu_settle = max(pu_settle, ps_co_df - 20e-6)
meas tran ps_go_df WHEN v(dgo_df)=0.05 CROSS=LAST
let pu_settle = max(pu_settle, ps_go_df - 20e-6)
meas tran pm_oh_hf MAX v(oh_hf) from=0 to=140u
let pu_max = max(pu_max, pm_oh_hf)
meas tran pm_ol_hf MAX v(ol_hf) from=0 to=140u
let pu_max = max(pu_max, pm_ol_hf)
meas tran pm_os_hf MAX v(os_hf) from=0 to=140u
let pu_max = max(pu_max, pm_os_hf)
meas tran pm_oo_hf MAX v(oo_hf) from=0 to=140u
let pu_max = max(pu_max, pm_oo_hf)
meas tran ps_ch_hf WHEN v(dch_hf)=0.05 CROSS=LAST
let pu_settle = max(pu_settle, ps_ch_hf - 20e-6)
meas tran ps_gh_hf WHEN v(dgh_hf)=0.05 CROSS=LAST
let pu_settle = max(pu_settle, ps_gh_hf - 20e-6)
meas tran ps_cl_hf WHEN v(dcl_hf)=0.05 CROSS=LAST
let pu_settle = max(pu_settle, ps_cl_hf - 20e-6)
meas tran ps_gl_hf WHEN v(dgl_hf)=0.05 CROSS=LAST
let pu_settle = max(pu_settle, ps_gl_hf - 20e-6)
meas tran ps_cs_hf WHEN v(dcs_hf)=0.05 CROSS=LAST
let pu_settle = max(pu_settle, ps_cs_hf - 20e-6)
meas tran ps_gs_hf WHEN v(dgs_hf)=0.05 CROSS=LAST
let pu_settle = max(pu_settle, ps_gs_hf - 20e-6)
meas tran ps_co_hf WHEN v(dco_hf)=0.05 CROSS=LAST
let pu_settle = max(pu_settle, ps_co_hf - 20e-6)
meas tran ps_go_hf WHEN v(dgo_hf)=0.05 CROSS=LAST
let pu_settle = max(pu_settle, ps_go_hf - 20e-6)
meas tran pm_oh_mf MAX v(oh_mf) from=0 to=140u
let pu_max = max(pu_max, pm_oh_mf)
meas tran pm_ol_mf MAX v(ol_mf) from=0 to=140u
let pu_max = max(pu_max, pm_ol_mf)
meas tran pm_os_mf MAX v(os_mf) from=0 to=140u
let pu_max = max(pu_max, pm_os_mf)
meas tran pm_oo_mf MAX v(oo_mf) from=0 to=140u
let pu_max = max(pu_max, pm_oo_mf)
meas tran ps_ch_mf WHEN v(dch_mf)=0.05 CROSS=LAST
let pu_settle = max(pu_settle, ps_ch_mf - 20e-6)
meas tran ps_gh_mf WHEN v(dgh_mf)=0.05 CROSS=LAST
let pu_settle = max(pu_settle, ps_gh_mf - 20e-6)
meas tran ps_cl_mf WHEN v(dcl_mf)=0.05 CROSS=LAST
let pu_settle = max(pu_settle, ps_cl_mf - 20e-6)
meas tran ps_gl_mf WHEN v(dgl_mf)=0.05 CROSS=LAST
let pu_settle = max(pu_settle, ps_gl_mf - 20e-6)
meas tran ps_cs_mf WHEN v(dcs_mf)=0.05 CROSS=LAST
let pu_settle = max(pu_settle, ps_cs_mf - 20e-6)
meas tran ps_gs_mf WHEN v(dgs_mf)=0.05 CROSS=LAST
let pu_settle = max(pu_settle, ps_gs_mf - 20e-6)
meas tran ps_co_mf WHEN v(dco_mf)=0.05 CROSS=LAST
let pu_settle = max(pu_settle, ps_co_mf - 20e-6)
meas tran ps_go_mf WHEN v(dgo_mf)=0.05 CROSS=LAST
let pu_settle = max(pu_settle, ps_go_mf - 20e-6)
let pu_settle_us = 1e6 * pu_settle
echo "powerup_max_offset_v = $&pu_max"
echo "powerup_settle_us = $&pu_settle_us"
.endc
.end
