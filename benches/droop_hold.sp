* Zanthra level-shifted gates held on for 100 us, then released

.include circuits/pulser.spice
.include benches/sequencer_drive.inc

* SUPPLIES
Vhigh vhigh 0 {vhigh}
Vmid vmid 0 {vmid}
Vpulser vdd_pulser 0 {vdd}
Vlogic vdd_logic 0 {vdd}

* INPUTS
* Two holds of 100 us, each after its own recharge: high and source on, then sink and source on.
* The enables fall 0.8 us before recharge rises again, so each gate is free to land beyond its
* rail after the release, as it would at the end of a long burst.
Vrecharge recharge_drive 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 102u 0 102.001u {vdd} 103u {vdd} 103.001u 0
+ 204u 0 204.001u {vdd})
Vhigh_on high_drive 0 pwl(0 0 1.2u 0 1.201u {vdd} 101.2u {vdd} 101.201u 0)
Vsource_on source_drive 0 pwl(0 0 1.2u 0 1.201u {vdd} 101.2u {vdd} 101.201u 0
+ 103.2u 0 103.201u {vdd} 203.2u {vdd} 203.201u 0)
Vsink_on sink_drive 0 pwl(0 0 103.2u 0 103.201u {vdd} 203.2u {vdd} 203.201u 0)
Vlow_on low_drive 0 0
Xrecharge_buffer recharge_drive recharge vdd_logic 0 sequencer_output wire_r=30.0 wire_c=0.92f
Xhigh_buffer high_drive high_on vdd_logic 0 sequencer_output wire_r=18.6 wire_c=0.22f
Xsource_buffer source_drive mid_source_on vdd_logic 0 sequencer_output wire_r=19.7 wire_c=0.28f
Xsink_buffer sink_drive mid_sink_on vdd_logic 0 sequencer_output wire_r=21.4 wire_c=0.31f
Xlow_buffer low_drive low_on vdd_logic 0 sequencer_output wire_r=21.4 wire_c=0.35f

* PULSER AND PIEZO
Xdut high_on mid_sink_on mid_source_on low_on recharge out vhigh vmid vdd_pulser 0 pulser
Cclamped out 0 50p
Rmotional out motional_a 500
Cmotional motional_a motional_b 5p
Lmotional motional_b 0 203u

.control
set num_threads=1
save out vhigh vmid xdut.xhigh.gate xdut.xhigh.drain xdut.charge_high_n xdut.clamp_high
+ xdut.xmid.sink_gate xdut.xmid.sink_drain xdut.charge_sink xdut.clamp_sink
+ xdut.xmid.source_gate xdut.xmid.source_drain xdut.charge_source_n xdut.clamp_source
tran 10n 205u 0 50n

* GATE DRIVE FROM THE RAIL
let high_gate = vhigh - xdut.xhigh.gate
let sink_gate = xdut.xmid.sink_gate - vmid
let source_gate = vmid - xdut.xmid.source_gate

* DRIFT OVER THE HOLD
let high_hold_start = -1e9
meas tran high_hold_start find high_gate at=2.2u
let high_hold_end = -1e9
meas tran high_hold_end find high_gate at=101.1u
let source_hold_start = -1e9
meas tran source_hold_start find source_gate at=2.2u
let source_hold_end = -1e9
meas tran source_hold_end find source_gate at=101.1u
let sink_hold_start = -1e9
meas tran sink_hold_start find sink_gate at=104.2u
let sink_hold_end = -1e9
meas tran sink_hold_end find sink_gate at=203.1u
let source_second_start = -1e9
meas tran source_second_start find source_gate at=104.2u
let source_second_end = -1e9
meas tran source_second_end find source_gate at=203.1u
let high_drift = high_hold_end - high_hold_start
let source_drift = source_hold_end - source_hold_start
let sink_drift = sink_hold_end - sink_hold_start
let source_second_drift = source_second_end - source_second_start
echo "high_drift_v = $&high_drift"
echo "source_drift_v = $&source_drift"
echo "sink_drift_v = $&sink_drift"
echo "source_second_drift_v = $&source_second_drift"

* BEYOND THE RAIL AFTER THE RELEASE
* Positive when the gate has passed its rail, in the direction away from its driven level.
let high_beyond = -high_gate
let sink_beyond = -sink_gate
let source_beyond = -source_gate
let high_beyond_v = -1e9
meas tran high_beyond_v max high_beyond from=101.2u to=102u
let source_beyond_v = -1e9
meas tran source_beyond_v max source_beyond from=101.2u to=102u
let sink_beyond_v = -1e9
meas tran sink_beyond_v max sink_beyond from=203.2u to=204u
let source_second_beyond_v = -1e9
meas tran source_second_beyond_v max source_beyond from=203.2u to=204u

* INPUT, CHARGE AND CLAMP DEVICE STRESS
* Largest terminal-pair voltage of each device from the end of the first recharge to the end of
* the run. Sources and bulks share a net in every one of them.
let high_input_gd = abs(xdut.xhigh.drain - xdut.xhigh.gate)
let high_input_gs = abs(xdut.xhigh.gate - vhigh)
let high_input_ds = abs(xdut.xhigh.drain - vhigh)
let high_charge_gs = abs(xdut.charge_high_n - vhigh)
let high_charge_dg = abs(xdut.xhigh.gate - xdut.charge_high_n)
let high_clamp_gs = abs(xdut.xhigh.gate - xdut.clamp_high)
let high_clamp_ds = abs(xdut.xhigh.drain - xdut.clamp_high)
let sink_input_gd = abs(xdut.xmid.sink_drain - xdut.xmid.sink_gate)
let sink_input_gs = abs(xdut.xmid.sink_gate - vmid)
let sink_input_ds = abs(xdut.xmid.sink_drain - vmid)
let sink_charge_gs = abs(xdut.charge_sink - vmid)
let sink_charge_dg = abs(xdut.xmid.sink_gate - xdut.charge_sink)
let sink_clamp_gs = abs(xdut.xmid.sink_gate - xdut.clamp_sink)
let sink_clamp_ds = abs(xdut.xmid.sink_drain - xdut.clamp_sink)
let source_input_gd = abs(xdut.xmid.source_drain - xdut.xmid.source_gate)
let source_input_gs = abs(xdut.xmid.source_gate - vmid)
let source_input_ds = abs(xdut.xmid.source_drain - vmid)
let source_charge_gs = abs(xdut.charge_source_n - vmid)
let source_charge_dg = abs(xdut.xmid.source_gate - xdut.charge_source_n)
let source_clamp_gs = abs(xdut.xmid.source_gate - xdut.clamp_source)
let source_clamp_ds = abs(xdut.xmid.source_drain - xdut.clamp_source)
let peak_high_input_gd = -1e9
meas tran peak_high_input_gd max high_input_gd from=1u to=205u
let peak_high_input_gs = -1e9
meas tran peak_high_input_gs max high_input_gs from=1u to=205u
let peak_high_input_ds = -1e9
meas tran peak_high_input_ds max high_input_ds from=1u to=205u
let peak_high_charge_gs = -1e9
meas tran peak_high_charge_gs max high_charge_gs from=1u to=205u
let peak_high_charge_dg = -1e9
meas tran peak_high_charge_dg max high_charge_dg from=1u to=205u
let peak_high_clamp_gs = -1e9
meas tran peak_high_clamp_gs max high_clamp_gs from=1u to=205u
let peak_high_clamp_ds = -1e9
meas tran peak_high_clamp_ds max high_clamp_ds from=1u to=205u
let peak_sink_input_gd = -1e9
meas tran peak_sink_input_gd max sink_input_gd from=1u to=205u
let peak_sink_input_gs = -1e9
meas tran peak_sink_input_gs max sink_input_gs from=1u to=205u
let peak_sink_input_ds = -1e9
meas tran peak_sink_input_ds max sink_input_ds from=1u to=205u
let peak_sink_charge_gs = -1e9
meas tran peak_sink_charge_gs max sink_charge_gs from=1u to=205u
let peak_sink_charge_dg = -1e9
meas tran peak_sink_charge_dg max sink_charge_dg from=1u to=205u
let peak_sink_clamp_gs = -1e9
meas tran peak_sink_clamp_gs max sink_clamp_gs from=1u to=205u
let peak_sink_clamp_ds = -1e9
meas tran peak_sink_clamp_ds max sink_clamp_ds from=1u to=205u
let peak_source_input_gd = -1e9
meas tran peak_source_input_gd max source_input_gd from=1u to=205u
let peak_source_input_gs = -1e9
meas tran peak_source_input_gs max source_input_gs from=1u to=205u
let peak_source_input_ds = -1e9
meas tran peak_source_input_ds max source_input_ds from=1u to=205u
let peak_source_charge_gs = -1e9
meas tran peak_source_charge_gs max source_charge_gs from=1u to=205u
let peak_source_charge_dg = -1e9
meas tran peak_source_charge_dg max source_charge_dg from=1u to=205u
let peak_source_clamp_gs = -1e9
meas tran peak_source_clamp_gs max source_clamp_gs from=1u to=205u
let peak_source_clamp_ds = -1e9
meas tran peak_source_clamp_ds max source_clamp_ds from=1u to=205u

* CHECKS
* Every measure starts at -1e9, because a failed meas keeps the old value.
let least = 0
let least = min(least, min(min(min(high_hold_start, high_hold_end), source_hold_start), source_hold_end))
let least = min(least, min(min(min(sink_hold_start, sink_hold_end), source_second_start), source_second_end))
let least = min(least, min(min(min(high_beyond_v, source_beyond_v), sink_beyond_v), source_second_beyond_v))
let least = min(least, min(min(min(peak_high_input_gd, peak_high_input_gs), peak_high_input_ds), peak_high_charge_gs))
let least = min(least, min(min(min(peak_high_charge_dg, peak_high_clamp_gs), peak_high_clamp_ds), peak_sink_input_gd))
let least = min(least, min(min(min(peak_sink_input_gs, peak_sink_input_ds), peak_sink_charge_gs), peak_sink_charge_dg))
let least = min(least, min(min(min(peak_sink_clamp_gs, peak_sink_clamp_ds), peak_source_input_gd), peak_source_input_gs))
let least = min(least, min(min(min(peak_source_input_ds, peak_source_charge_gs), peak_source_charge_dg), peak_source_clamp_gs))
let least = min(least, peak_source_clamp_ds)
if least < -1e8
  echo "ERROR: a measure found nothing"
  quit 1
end
let high_input_stress = max(max(peak_high_input_gd, peak_high_input_gs), peak_high_input_ds)
let high_charge_stress = max(max(peak_high_charge_gs, peak_high_charge_dg), peak_high_input_gs)
let high_clamp_stress = max(max(peak_high_clamp_gs, peak_high_clamp_ds), peak_high_input_gd)
let sink_input_stress = max(max(peak_sink_input_gd, peak_sink_input_gs), peak_sink_input_ds)
let sink_charge_stress = max(max(peak_sink_charge_gs, peak_sink_charge_dg), peak_sink_input_gs)
let sink_clamp_stress = max(max(peak_sink_clamp_gs, peak_sink_clamp_ds), peak_sink_input_gd)
let source_input_stress = max(max(peak_source_input_gd, peak_source_input_gs), peak_source_input_ds)
let source_charge_stress = max(max(peak_source_charge_gs, peak_source_charge_dg), peak_source_input_gs)
let source_clamp_stress = max(max(peak_source_clamp_gs, peak_source_clamp_ds), peak_source_input_gd)
echo "high_input_stress_v = $&high_input_stress"
echo "high_charge_stress_v = $&high_charge_stress"
echo "high_clamp_stress_v = $&high_clamp_stress"
echo "sink_input_stress_v = $&sink_input_stress"
echo "sink_charge_stress_v = $&sink_charge_stress"
echo "sink_clamp_stress_v = $&sink_clamp_stress"
echo "source_input_stress_v = $&source_input_stress"
echo "source_charge_stress_v = $&source_charge_stress"
echo "source_clamp_stress_v = $&source_clamp_stress"
rusage trantime tranpoints
.endc
.end
