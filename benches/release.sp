* Zanthra release: burst cut by an abort or a reset, with the load's ringing after the release

.include circuits/pulser.spice
.include benches/sequencer_drive.inc

.param abort_at=1 reset_at=1

* SUPPLIES
Vhigh vhigh 0 {vhigh}
Vmid vmid 0 {vmid}
Vpulser vdd_pulser 0 {vdd}
Vlogic vdd_logic 0 {vdd}

* SEQUENCER
Vstart start_level 0 pwl(0 0 300n 0 301n {vdd} 400n {vdd} 401n 0)
Xsequencer start_level vdd_logic 0 high_on mid_sink_on mid_source_on low_on recharge sequencer_drive
+ dead_time=1 high_low_width=15 mid_width=5 abort_at={abort_at} reset_at={reset_at}

* PULSER
Xdut high_on mid_sink_on mid_source_on low_on recharge out vhigh vmid vdd_pulser 0 pulser

* PIEZO
Cclamped out 0 50p
Rmotional out motional_a 500
Cmotional motional_a motional_b 5p
Lmotional motional_b 0 203u

.control
set num_threads=1
save all
tran 0.1n 6.4u 0 0.5n
write release.raw
rusage trantime tranpoints
.endc
.end
