* Zanthra burst: sequencer, pulser and piezo load

.include circuits/pulser.spice
.include benches/sequencer_drive.inc

* SUPPLIES
* vpulser feeds the pulser's own 1.8 V pins, so its current is the switching charge
Vhigh vhigh 0 {vhigh}
Vmid vmid 0 {vmid}
Vpulser vdd_pulser 0 {vdd}
Vlogic vdd_logic 0 {vdd}

* SEQUENCER
* start rises once, after the operating point has settled
Vstart start_level 0 pwl(0 0 300n 0 301n {vdd} 400n {vdd} 401n 0)
Xsequencer start_level vdd_logic 0 high_on mid_sink_on mid_source_on low_on recharge sequencer_drive
+ dead_time=1 high_low_width=15 mid_width=5

* PULSER
Xdut high_on mid_sink_on mid_source_on low_on recharge out vhigh vmid vdd_pulser 0 pulser

* PIEZO
* Butterworth-Van Dyke: 50 pF clamped, 500 ohm, 5 pF, 203 uH motional, 5 MHz series resonance
Cclamped out 0 50p
Rmotional out motional_a 500
Cmotional motional_a motional_b 5p
Lmotional motional_b 0 203u

* STEPS
* The solver's error control sets the steps at every edge; the 2 ns cap holds them on the
* plateaus and in the idle tail, and at tt gave the burst figures of a 0.5 ns cap within 0.2%.
.control
set num_threads=1
save all
tran 0.1n 6.4u 0 2n
write burst.raw
rusage trantime tranpoints
.endc
.end
