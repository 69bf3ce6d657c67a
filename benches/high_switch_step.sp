* High switch step: one 5 V rise from vmid to vhigh into the piezo load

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
* recharge is released at 50 ns, 250 ns ahead of the enable
Vrecharge recharge_drive 0 pwl(0 {vdd} 50n {vdd} 50.1n 0)
Vhigh_on high_drive 0 pwl(0 0 300n 0 300.1n {vdd})
Xrecharge_buffer recharge_drive recharge vdd 0 sequencer_output wire_r=30.0 wire_c=0.92f
Xhigh_buffer high_drive high_on vdd 0 sequencer_output wire_r=18.6 wire_c=0.22f

* HIGH SWITCH WITH ITS BIAS AND RECHARGE
Xhigh high_on charge_high_n clamp_high gate_high out vhigh vdd 0 high_switch
Xhigh_wells clamp_high vhigh 0 high_switch_wells
Xbias clamp_high gate_high clamp_low gate_low clamp_sink gate_sink clamp_source gate_source vhigh vmid vdd 0
+ cascode_bias
Xrecharge recharge charge_high_n charge_sink charge_source_n vhigh vmid vdd 0 recharge_shifter
Xrecharge_wells xrecharge.on_feed xrecharge.sink_feed vmid 0 recharge_shifter_wells
XRBL out vmid 0 sky130_fd_pr__res_xhigh_po W=5.73 L=14

* PIEZO
Cclamped out 0 50p
Rmotional out motional_a 500
Cmotional motional_a motional_b 5p
Lmotional motional_b 0 203u

* out starts where the bleeder holds it
.ic v(out)={vmid}

.control
set num_threads=1
save out vhigh vmid vdd high_on charge_high_n clamp_high gate_high xhigh.drive xhigh.gate xhigh.drain
tran 0.05n 420n 0 0.2n

* EDGE
let high_level = vhigh[0]
let mid_level = vmid[0]
let low_mark = mid_level + 0.1 * (high_level - mid_level)
let high_mark = mid_level + 0.9 * (high_level - mid_level)
let t10 = -1
let t90 = -1
meas tran t10 when v(out)=$&low_mark rise=1 td=250n
meas tran t90 when v(out)=$&high_mark rise=1 td=250n
if t10 < 250e-9
  echo "ERROR: out never reached 10% of the step"
  quit 1
end
if t90 <= t10
  echo "ERROR: out never reached 90% of the step"
  quit 1
end
let edge_ns = 1e9 * (t90 - t10)

* THIN-OXIDE STRESS
* Every terminal pair of the driver, charge, input and clamp devices, bulk included.
let drive_input = abs(v(xhigh.drive) - v(high_on))
let drive_ground = abs(v(xhigh.drive))
let input_ground = abs(v(high_on))
let drive_supply = abs(v(xhigh.drive) - v(vdd))
let input_supply = abs(v(high_on) - v(vdd))
let gate_charge = abs(v(xhigh.gate) - v(charge_high_n))
let gate_rail = abs(v(xhigh.gate) - v(vhigh))
let charge_rail = abs(v(charge_high_n) - v(vhigh))
let drain_gate = abs(v(xhigh.drain) - v(xhigh.gate))
let drain_rail = abs(v(xhigh.drain) - v(vhigh))
let drain_clamp = abs(v(xhigh.drain) - v(clamp_high))
let gate_clamp = abs(v(xhigh.gate) - v(clamp_high))
let s_drive_input = -1
let s_drive_ground = -1
let s_input_ground = -1
let s_drive_supply = -1
let s_input_supply = -1
let s_gate_charge = -1
let s_gate_rail = -1
let s_charge_rail = -1
let s_drain_gate = -1
let s_drain_rail = -1
let s_drain_clamp = -1
let s_gate_clamp = -1
meas tran s_drive_input max drive_input
meas tran s_drive_ground max drive_ground
meas tran s_input_ground max input_ground
meas tran s_drive_supply max drive_supply
meas tran s_input_supply max input_supply
meas tran s_gate_charge max gate_charge
meas tran s_gate_rail max gate_rail
meas tran s_charge_rail max charge_rail
meas tran s_drain_gate max drain_gate
meas tran s_drain_rail max drain_rail
meas tran s_drain_clamp max drain_clamp
meas tran s_gate_clamp max gate_clamp
let driver_stress = max(max(max(s_drive_input, s_drive_ground), max(s_input_ground, s_drive_supply)), s_input_supply)
let shifter_stress = max(max(s_gate_charge, s_gate_rail), s_charge_rail)
let switch_stress = max(max(max(s_drain_gate, s_drain_rail), s_drain_clamp), s_gate_clamp)
let smallest_driver = min(min(min(s_drive_input, s_drive_ground), min(s_input_ground, s_drive_supply)), s_input_supply)
let smallest_switch = min(min(min(s_gate_charge, s_gate_rail), min(s_charge_rail, s_drain_gate)), min(min(s_drain_rail, s_drain_clamp), s_gate_clamp))
let smallest = min(smallest_driver, smallest_switch)
if smallest < 0
  echo "ERROR: a stress measure failed"
  quit 1
end
let lv_stress_v = max(max(driver_stress, shifter_stress), switch_stress)

* CASCODE
let cascode_vgs = abs(v(gate_high) - v(xhigh.drain))
let cascode_vds = abs(v(out) - v(xhigh.drain))
let hv_vgs_v = -1
let hv_vds_v = -1
meas tran hv_vgs_v max cascode_vgs
meas tran hv_vds_v max cascode_vds
if min(hv_vgs_v, hv_vds_v) < 0
  echo "ERROR: a cascode measure failed"
  quit 1
end

echo "edge_ns = $&edge_ns"
echo "lv_stress_v = $&lv_stress_v"
echo "hv_vgs_v = $&hv_vgs_v"
echo "hv_vds_v = $&hv_vds_v"
.endc
.end
