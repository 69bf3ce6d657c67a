* Zanthra switch edges: the burst's first four periods, with switch currents

.include circuits/pulser.spice
.include benches/sequencer_drive.inc

* SUPPLIES
Vhigh vhigh 0 {vhigh}
Vmid vmid 0 {vmid}
Vpulser vdd_pulser 0 {vdd}
Vlogic vdd_logic 0 {vdd}

* SEQUENCER
Vstart start_level 0 pwl(0 0 300n 0 301n {vdd} 400n {vdd} 401n 0)
Xsequencer start_level vdd_logic 0 high_on mid_sink_on mid_source_on low_on recharge sequencer_drive
+ dead_time=1 high_low_width=15 mid_width=5

* PULSER
Xdut high_on mid_sink_on mid_source_on low_on recharge out vhigh vmid vdd_pulser 0 pulser

* PIEZO
Cclamped out 0 50p
Rmotional out motional_a 500
Cmotional motional_a motional_b 5p
Lmotional motional_b 0 203u

.control
set num_threads=1
save time out high_on mid_sink_on mid_source_on low_on recharge i(vpulser) motional_a
save xdut.gate_high xdut.gate_low xdut.gate_sink xdut.gate_source xdut.clamp_high xdut.clamp_low xdut.clamp_sink xdut.clamp_source
save xdut.xhigh.drain xdut.xlow.drain xdut.xmid.sink_drain xdut.xmid.source_drain xdut.xmid.sink_cascode xdut.xmid.source_cascode
save xdut.xhigh.gate xdut.xlow.gate xdut.xmid.sink_gate xdut.xmid.source_gate xdut.xhigh.drive xdut.xmid.sink_drive xdut.xmid.source_drive
save @m.xdut.xhigh.xmcas.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xlow.xmcas.msky130_fd_pr__nfet_g5v0d10v5[id]
save @m.xdut.xmid.xmscas.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xmid.xmocas.msky130_fd_pr__pfet_g5v0d10v5[id]
tran 0.1n 1.36u 0 0.5n
write switch_edges.raw
rusage trantime tranpoints
.endc
.end
