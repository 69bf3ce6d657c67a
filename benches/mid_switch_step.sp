* Mid switch steps: a 5 V fall from vhigh to vmid through the sink path and a 5 V rise from 0 to vmid through the source path, each into the piezo load

* the pulser netlist holds the well junctions of the drawn blocks
.include circuits/pulser.spice
.include circuits/cascode_bias.spice
.include circuits/recharge_shifter.spice
.include benches/sequencer_drive.inc

* SUPPLIES
Vhigh vhigh 0 {vhigh}
Vmid vmid 0 {vmid}
Vdd vdd 0 {vdd}

* INPUTS
* recharge is released at 50 ns, 250 ns ahead of both enables
Vrecharge recharge_drive 0 pwl(0 {vdd} 50n {vdd} 50.1n 0)
Von on_drive 0 pwl(0 0 300n 0 300.1n {vdd})
Xrecharge_buffer recharge_drive recharge vdd 0 sequencer_output wire_r=30.0 wire_c=0.92f
Xsink_buffer on_drive sink_on vdd 0 sequencer_output wire_r=21.4 wire_c=0.31f
Xsource_buffer on_drive source_on vdd 0 sequencer_output wire_r=19.7 wire_c=0.28f

* SINK STEP
* Each step has its own switch, bias, recharge and load. Outer nets end in the instance name.
Xsink sink_on 0 charge_sink_xsink charge_source_n_xsink clamp_sink_xsink gate_sink_xsink clamp_source_xsink
+ gate_source_xsink out_xsink vmid vdd 0 mid_switch
Xsink_wells clamp_source_xsink out_xsink xsink.source_cascode vmid 0 mid_switch_wells
Xsink_bias clamp_high_xsink gate_high_xsink clamp_low_xsink gate_low_xsink clamp_sink_xsink gate_sink_xsink
+ clamp_source_xsink gate_source_xsink vhigh vmid vdd 0 cascode_bias
Xsink_recharge recharge charge_high_n_xsink charge_sink_xsink charge_source_n_xsink vhigh vmid vdd 0 recharge_shifter
Xsink_recharge_wells xsink_recharge.on_feed xsink_recharge.sink_feed vmid 0 recharge_shifter_wells
XRBL_sink out_xsink vmid 0 sky130_fd_pr__res_xhigh_po W=5.73 L=14
Cclamped_sink out_xsink 0 50p
Rmotional_sink out_xsink motional_a_xsink 500
Cmotional_sink motional_a_xsink motional_b_xsink 5p
Lmotional_sink motional_b_xsink 0 203u

* SOURCE STEP
Xsource 0 source_on charge_sink_xsource charge_source_n_xsource clamp_sink_xsource gate_sink_xsource clamp_source_xsource
+ gate_source_xsource out_xsource vmid vdd 0 mid_switch
Xsource_wells clamp_source_xsource out_xsource xsource.source_cascode vmid 0 mid_switch_wells
Xsource_bias clamp_high_xsource gate_high_xsource clamp_low_xsource gate_low_xsource clamp_sink_xsource gate_sink_xsource
+ clamp_source_xsource gate_source_xsource vhigh vmid vdd 0 cascode_bias
Xsource_recharge recharge charge_high_n_xsource charge_sink_xsource charge_source_n_xsource vhigh vmid vdd 0 recharge_shifter
Xsource_recharge_wells xsource_recharge.on_feed xsource_recharge.sink_feed vmid 0 recharge_shifter_wells
XRBL_source out_xsource vmid 0 sky130_fd_pr__res_xhigh_po W=5.73 L=14
Cclamped_source out_xsource 0 50p
Rmotional_source out_xsource motional_a_xsource 500
Cmotional_source motional_a_xsource motional_b_xsource 5p
Lmotional_source motional_b_xsource 0 203u

* LEVEL BEFORE EACH STEP
* Out is held at vhigh for the sink step and at 0 for the source step, as the high and low switches
* hold it, and released one 5 ns dead time before the enable, since the bleeder would pull a merely
* precharged node back toward vmid.
Vhold hold 0 pwl(0 1 295n 1 295.1n 0)
Shold_sink out_xsink vhigh hold 0 hold_switch
Shold_source out_xsource 0 hold 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12
.ic v(out_xsink)={vhigh} v(out_xsource)=0

.control
set num_threads=1
save out_xsink out_xsource vhigh vmid vdd
+ charge_sink_xsink clamp_sink_xsink gate_sink_xsink charge_source_n_xsink clamp_source_xsink gate_source_xsink
+ charge_sink_xsource clamp_sink_xsource gate_sink_xsource charge_source_n_xsource clamp_source_xsource gate_source_xsource
+ xsink.sink_in xsink.sink_drive_n xsink.sink_drive xsink.sink_gate xsink.sink_drain xsink.sink_cascode
+ xsink.source_in xsink.source_drive xsink.source_gate xsink.source_drain xsink.source_cascode
+ xsource.sink_in xsource.sink_drive_n xsource.sink_drive xsource.sink_gate xsource.sink_drain xsource.sink_cascode
+ xsource.source_in xsource.source_drive xsource.source_gate xsource.source_drain xsource.source_cascode
tran 0.05n 420n 0 0.2n

* EDGES
* A blocking diode leaves the settled level about a junction drop short of vmid, so each step is
* taken between the level just before the enable and the level 40 to 45 ns after it. That level
* must lie within 1 V of vmid, as a plateau must in the burst.
let sink_from = -1
let sink_to = -1
let source_from = -1
let source_to = -1
meas tran sink_from avg v(out_xsink) from=295n to=300n
meas tran sink_to avg v(out_xsink) from=340n to=345n
meas tran source_from avg v(out_xsource) from=295n to=300n
meas tran source_to avg v(out_xsource) from=340n to=345n
let mid_level = vmid[0]
if abs(sink_to - mid_level) > 1
  echo "ERROR: the sink step did not settle within 1 V of vmid"
  quit 1
end
if abs(source_to - mid_level) > 1
  echo "ERROR: the source step did not settle within 1 V of vmid"
  quit 1
end
if sink_from - sink_to < 3
  echo "ERROR: the sink step did not start from vhigh"
  quit 1
end
if source_to - source_from < 3
  echo "ERROR: the source step did not start from 0"
  quit 1
end
let sink_start = sink_from - 0.1 * (sink_from - sink_to)
let sink_end = sink_from - 0.9 * (sink_from - sink_to)
let source_start = source_from + 0.1 * (source_to - source_from)
let source_end = source_from + 0.9 * (source_to - source_from)
let sink_t10 = -1
let sink_t90 = -1
let source_t10 = -1
let source_t90 = -1
meas tran sink_t10 when v(out_xsink)=$&sink_start fall=1 td=300n
meas tran sink_t90 when v(out_xsink)=$&sink_end fall=1 td=300n
meas tran source_t10 when v(out_xsource)=$&source_start rise=1 td=300n
meas tran source_t90 when v(out_xsource)=$&source_end rise=1 td=300n
if sink_t10 < 300e-9
  echo "ERROR: the sink step never left its start by 10%"
  quit 1
end
if sink_t90 <= sink_t10
  echo "ERROR: the sink step never reached 90%"
  quit 1
end
if source_t10 < 300e-9
  echo "ERROR: the source step never reached 10%"
  quit 1
end
if source_t90 <= source_t10
  echo "ERROR: the source step never reached 90%"
  quit 1
end
let sink_edge_ns = 1e9 * (sink_t90 - sink_t10)
let source_edge_ns = 1e9 * (source_t90 - source_t10)

* THIN-OXIDE STRESS
* Every terminal pair of the drivers, charge devices, input switches and clamps, bulk included,
* in both instances. vss is the ground node.
let lv_stress_v = 0
foreach dut xsink xsource
  let pair = vecmax(abs(v({$dut}.sink_drive_n) - v({$dut}.sink_in)))
  let lv_stress_v = max(lv_stress_v, pair)
  let pair = vecmax(abs(v({$dut}.sink_drive_n)))
  let lv_stress_v = max(lv_stress_v, pair)
  let pair = vecmax(abs(v({$dut}.sink_in)))
  let lv_stress_v = max(lv_stress_v, pair)
  let pair = vecmax(abs(v({$dut}.sink_drive_n) - v(vdd)))
  let lv_stress_v = max(lv_stress_v, pair)
  let pair = vecmax(abs(v({$dut}.sink_in) - v(vdd)))
  let lv_stress_v = max(lv_stress_v, pair)
  let pair = vecmax(abs(v({$dut}.sink_drive) - v({$dut}.sink_drive_n)))
  let lv_stress_v = max(lv_stress_v, pair)
  let pair = vecmax(abs(v({$dut}.sink_drive)))
  let lv_stress_v = max(lv_stress_v, pair)
  let pair = vecmax(abs(v({$dut}.sink_drive) - v(vdd)))
  let lv_stress_v = max(lv_stress_v, pair)
  let pair = vecmax(abs(v({$dut}.sink_gate) - v(charge_sink_$dut)))
  let lv_stress_v = max(lv_stress_v, pair)
  let pair = vecmax(abs(v({$dut}.sink_gate) - v(vmid)))
  let lv_stress_v = max(lv_stress_v, pair)
  let pair = vecmax(abs(v(charge_sink_$dut) - v(vmid)))
  let lv_stress_v = max(lv_stress_v, pair)
  let pair = vecmax(abs(v({$dut}.sink_drain) - v({$dut}.sink_gate)))
  let lv_stress_v = max(lv_stress_v, pair)
  let pair = vecmax(abs(v({$dut}.sink_drain) - v(vmid)))
  let lv_stress_v = max(lv_stress_v, pair)
  let pair = vecmax(abs(v({$dut}.sink_drain) - v(clamp_sink_$dut)))
  let lv_stress_v = max(lv_stress_v, pair)
  let pair = vecmax(abs(v({$dut}.sink_gate) - v(clamp_sink_$dut)))
  let lv_stress_v = max(lv_stress_v, pair)
  let pair = vecmax(abs(v({$dut}.source_drive) - v({$dut}.source_in)))
  let lv_stress_v = max(lv_stress_v, pair)
  let pair = vecmax(abs(v({$dut}.source_drive)))
  let lv_stress_v = max(lv_stress_v, pair)
  let pair = vecmax(abs(v({$dut}.source_in)))
  let lv_stress_v = max(lv_stress_v, pair)
  let pair = vecmax(abs(v({$dut}.source_drive) - v(vdd)))
  let lv_stress_v = max(lv_stress_v, pair)
  let pair = vecmax(abs(v({$dut}.source_in) - v(vdd)))
  let lv_stress_v = max(lv_stress_v, pair)
  let pair = vecmax(abs(v({$dut}.source_gate) - v(charge_source_n_$dut)))
  let lv_stress_v = max(lv_stress_v, pair)
  let pair = vecmax(abs(v({$dut}.source_gate) - v(vmid)))
  let lv_stress_v = max(lv_stress_v, pair)
  let pair = vecmax(abs(v(charge_source_n_$dut) - v(vmid)))
  let lv_stress_v = max(lv_stress_v, pair)
  let pair = vecmax(abs(v({$dut}.source_drain) - v({$dut}.source_gate)))
  let lv_stress_v = max(lv_stress_v, pair)
  let pair = vecmax(abs(v({$dut}.source_drain) - v(vmid)))
  let lv_stress_v = max(lv_stress_v, pair)
  let pair = vecmax(abs(v({$dut}.source_drain) - v(clamp_source_$dut)))
  let lv_stress_v = max(lv_stress_v, pair)
  let pair = vecmax(abs(v({$dut}.source_gate) - v(clamp_source_$dut)))
  let lv_stress_v = max(lv_stress_v, pair)
end
if lv_stress_v <= 0
  echo "ERROR: the stress measures found nothing"
  quit 1
end

* CASCODES AND DIODES
let hv_vgs_v = 0
let hv_vds_v = 0
foreach dut xsink xsource
  let pair = vecmax(abs(v(gate_sink_$dut) - v({$dut}.sink_drain)))
  let hv_vgs_v = max(hv_vgs_v, pair)
  let pair = vecmax(abs(v(gate_source_$dut) - v({$dut}.source_drain)))
  let hv_vgs_v = max(hv_vgs_v, pair)
  let pair = vecmax(abs(v({$dut}.sink_cascode) - v({$dut}.sink_drain)))
  let hv_vds_v = max(hv_vds_v, pair)
  let pair = vecmax(abs(v({$dut}.source_cascode) - v({$dut}.source_drain)))
  let hv_vds_v = max(hv_vds_v, pair)
  let pair = vecmax(abs(v({$dut}.sink_cascode) - v(out_$dut)))
  let hv_vds_v = max(hv_vds_v, pair)
  let pair = vecmax(abs(v({$dut}.source_cascode) - v(out_$dut)))
  let hv_vds_v = max(hv_vds_v, pair)
end

echo "sink_edge_ns = $&sink_edge_ns"
echo "source_edge_ns = $&source_edge_ns"
echo "sink_level_v = $&sink_to"
echo "source_level_v = $&source_to"
echo "lv_stress_v = $&lv_stress_v"
echo "hv_vgs_v = $&hv_vgs_v"
echo "hv_vds_v = $&hv_vds_v"
.endc
.end
