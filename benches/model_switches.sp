* Zanthra model parameters: each switch's conduction and its current against drain-source voltage

.include circuits/pulser.spice
.include benches/sequencer_drive.inc

* SUPPLIES
Vhigh vhigh 0 {vhigh}
Vmid vmid 0 {vmid}
Vpulser vdd_pulser 0 {vdd}
Vlogic vdd_logic 0 {vdd}

* LOGIC
* Each switch is turned on with the output held 5 V from its rail, then the output is swept
* through the switch's drain-source range, then held 1 V from the rail while the switch turns off.
* recharge falls 200 ns ahead of the first enable and the run ends before the enables would
* need it again, so no gate is recharged under a driven MIM.
.param edge=0.1n
Vrecharge_drive recharge_drive 0 pwl(0 {vdd} 100n {vdd} {100n+edge} 0)
Vhigh_drive high_drive 0 pwl(0 0 300n 0 {300n+edge} {vdd} 500n {vdd} {500n+edge} 0)
Vsink_drive sink_drive 0 pwl(0 0 600n 0 {600n+edge} {vdd} 800n {vdd} {800n+edge} 0)
Vlow_drive low_drive 0 pwl(0 0 900n 0 {900n+edge} {vdd} 1100n {vdd} {1100n+edge} 0)
Vsource_drive source_drive 0 pwl(0 0 1200n 0 {1200n+edge} {vdd} 1400n {vdd} {1400n+edge} 0)

Xhigh_buffer high_drive high_on vdd_logic 0 sequencer_output wire_r=18.6 wire_c=0.22f
Xsink_buffer sink_drive mid_sink_on vdd_logic 0 sequencer_output wire_r=21.4 wire_c=0.31f
Xsource_buffer source_drive mid_source_on vdd_logic 0 sequencer_output wire_r=19.7 wire_c=0.28f
Xlow_buffer low_drive low_on vdd_logic 0 sequencer_output wire_r=21.4 wire_c=0.35f
Xrecharge_buffer recharge_drive recharge vdd_logic 0 sequencer_output wire_r=30.0 wire_c=0.92f

* OUTPUT
* The sweeps stop 0.3 V beyond a rail, so no output junction is forward biased. The output
* capacitance is read from the all-off ramp at 1160 to 1180 ns.
.param sweep_hl=6.0
.param sweep_mid={vhigh-vmid+0.3}
Vforce out 0 pwl(
+ 0 {vmid} 340n {vmid} 350n {vhigh-sweep_hl} 480n {vhigh} 490n {vhigh-1}
+ 540n {vhigh-1} 560n {vmid} 570n {vmid} 580n {vmid+sweep_mid-0.3}
+ 640n {vmid+sweep_mid-0.3} 650n {vmid+sweep_mid} 780n {vmid} 790n {vmid+2}
+ 840n {vmid+2} 860n {vmid}
+ 940n {vmid} 950n {sweep_hl} 1080n 0 1090n 1
+ 1140n 1 1150n {vmid} 1160n {vmid} 1180n 0
+ 1240n 0 1250n {vmid-sweep_mid} 1380n {vmid} 1390n {vmid-2}
+ 1440n {vmid-2} 1460n {vmid})

* PULSER
Xdut high_on mid_sink_on mid_source_on low_on recharge out vhigh vmid vdd_pulser 0 pulser

.control
set num_threads=1
save time out high_on mid_sink_on mid_source_on low_on recharge i(vforce)
tran 0.05n 1.46u 0 0.1n
write model_switches.raw
rusage trantime tranpoints
.endc
.end
