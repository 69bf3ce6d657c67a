* Zanthra model parameters: one period into the piezo, with the sequencer's default timing

.include circuits/pulser.spice
.include benches/sequencer_drive.inc

* SUPPLIES
Vhigh vhigh 0 {vhigh}
Vmid vmid 0 {vmid}
Vpulser vdd_pulser 0 {vdd}
Vlogic vdd_logic 0 {vdd}

* LOGIC
* 5 ns clock, 5 ns dead time, 75 ns high and low, 25 ns mid: the opening mid segment from
* 300 ns, sink off at 325 ns, then one period to 525 ns.
.param edge=0.1n
Vrecharge_drive recharge_drive 0 pwl(0 {vdd} 100n {vdd} {100n+edge} 0)
Vsink_drive sink_drive 0 pwl(0 0 300n 0 {300n+edge} {vdd} 325n {vdd} {325n+edge} 0
+ 405n 0 {405n+edge} {vdd})
Vhigh_drive high_drive 0 pwl(0 0 330n 0 {330n+edge} {vdd} 400n {vdd} {400n+edge} 0)
Vsource_drive source_drive 0 pwl(0 0 300n 0 {300n+edge} {vdd} 425n {vdd} {425n+edge} 0
+ 505n 0 {505n+edge} {vdd})
Vlow_drive low_drive 0 pwl(0 0 430n 0 {430n+edge} {vdd} 500n {vdd} {500n+edge} 0)

Xhigh_buffer high_drive high_on vdd_logic 0 sequencer_output wire_r=18.6 wire_c=0.22f
Xsink_buffer sink_drive mid_sink_on vdd_logic 0 sequencer_output wire_r=21.4 wire_c=0.31f
Xsource_buffer source_drive mid_source_on vdd_logic 0 sequencer_output wire_r=19.7 wire_c=0.28f
Xlow_buffer low_drive low_on vdd_logic 0 sequencer_output wire_r=21.4 wire_c=0.35f
Xrecharge_buffer recharge_drive recharge vdd_logic 0 sequencer_output wire_r=30.0 wire_c=0.92f

* PULSER
Xdut high_on mid_sink_on mid_source_on low_on recharge out vhigh vmid vdd_pulser 0 pulser

* PIEZO
Cclamped out 0 50p
Rmotional out motional_a 500
Cmotional motional_a motional_b 5p
Lmotional motional_b 0 203u

.control
set num_threads=1
save time out high_on mid_sink_on mid_source_on low_on recharge
tran 0.05n 560n 0 0.1n
write model_edges.raw
rusage trantime tranpoints
.endc
.end
