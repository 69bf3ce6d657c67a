* Zanthra level-shifter droop after a recharge

.include circuits/pulser.spice
.include benches/sequencer_drive.inc

* SUPPLIES
Vhigh vhigh 0 {vhigh}
Vmid vmid 0 {vmid}
Vpulser vdd_pulser 0 {vdd}
Vlogic vdd_logic 0 {vdd}

* INPUTS
* Three releases of the charge transistors, each followed by 20 us in one state: every enable
* low, then high and source on, then sink and source on. The enables always fall before
* recharge rises again.
Vrecharge recharge_drive 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 21.5u 0 21.501u {vdd} 22.5u {vdd} 22.501u 0
+ 43.5u 0 43.501u {vdd} 44.5u {vdd} 44.501u 0)
Vhigh_on high_drive 0 pwl(0 0 22.7u 0 22.701u {vdd} 43.2u {vdd} 43.201u 0)
Vsource_on source_drive 0 pwl(0 0 22.7u 0 22.701u {vdd} 43.2u {vdd} 43.201u 0 44.7u 0 44.701u {vdd})
Vsink_on sink_drive 0 pwl(0 0 44.7u 0 44.701u {vdd})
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
save out vhigh vmid xdut.xhigh.gate xdut.xmid.sink_gate xdut.xmid.source_gate
tran 10n 65.1u 0 50n
let high_gate = vhigh - xdut.xhigh.gate
let sink_gate = xdut.xmid.sink_gate - vmid
let source_gate = vmid - xdut.xmid.source_gate

* IDLE
meas tran high_idle_start find high_gate at=1.3u
meas tran high_idle_end find high_gate at=21.3u
meas tran sink_idle_start find sink_gate at=1.3u
meas tran sink_idle_end find sink_gate at=21.3u
meas tran source_idle_start find source_gate at=1.3u
meas tran source_idle_end find source_gate at=21.3u

* DRIVEN
meas tran high_on_start find high_gate at=23u
meas tran high_on_end find high_gate at=43u
meas tran source_on_start find source_gate at=23u
meas tran source_on_end find source_gate at=43u
meas tran sink_on_start find sink_gate at=45u
meas tran sink_on_end find sink_gate at=65u

let droop_high_idle = abs(high_idle_end - high_idle_start)
let droop_sink_idle = abs(sink_idle_end - sink_idle_start)
let droop_source_idle = abs(source_idle_end - source_idle_start)
let droop_high_on = abs(high_on_end - high_on_start)
let droop_source_on = abs(source_on_end - source_on_start)
let droop_sink_on = abs(sink_on_end - sink_on_start)
let droop = max(max(max(droop_high_idle, droop_sink_idle), max(droop_source_idle, droop_high_on)), max(droop_source_on, droop_sink_on))
let swing_high = high_on_start - high_idle_start
let swing_sink = sink_on_start - sink_idle_start
let swing_source = source_on_start - source_idle_start
echo "droop_v = $&droop"
echo "droop_high_idle_v = $&droop_high_idle"
echo "droop_sink_idle_v = $&droop_sink_idle"
echo "droop_source_idle_v = $&droop_source_idle"
echo "droop_high_on_v = $&droop_high_on"
echo "droop_source_on_v = $&droop_source_on"
echo "droop_sink_on_v = $&droop_sink_on"
echo "gate_swing_high_v = $&swing_high"
echo "gate_swing_sink_v = $&swing_sink"
echo "gate_swing_source_v = $&swing_source"
rusage trantime tranpoints
.endc
.end
