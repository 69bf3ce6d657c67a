* Zanthra average power at the 5 kHz burst rate

* the pulser netlist holds the well junctions of the drawn blocks
.include circuits/pulser.spice
.include benches/sequencer_drive.inc

* SUPPLIES
Vhigh vhigh 0 {vhigh}
Vmid vmid 0 {vmid}
Vpulser vdd_pulser 0 {vdd}
Vlogic vdd_logic 0 {vdd}

* SEQUENCER
* The clock stays stopped until start, so the first 2 us are a clock-free idle transient.
Vstart start_level 0 pwl(0 0 2u 0 2.001u {vdd} 2.1u {vdd} 2.101u 0)
Xsequencer start_level vdd_logic 0 high_on mid_sink_on mid_source_on low_on recharge sequencer_drive
+ dead_time=1 high_low_width=15 mid_width=5

* PULSER, BLOCK BY BLOCK
* The pulser's own netlist, with a 0 V source in each supply pin of each block, so that idle
* current is booked to the block that draws it and an offset that no block carries stands out.
xhigh high_on charge_high_n clamp_high gate_high out vhigh_high vdd_high 0 high_switch
xhigh_wells clamp_high vhigh_high 0 high_switch_wells
xlow low_on clamp_low gate_low out vdd_low 0 low_switch
xmid mid_sink_on mid_source_on charge_sink charge_source_n clamp_sink gate_sink clamp_source gate_source out vmid_mid vdd_mid 0 mid_switch
xmid_wells clamp_source out xmid.source_cascode vmid_mid 0 mid_switch_wells
xbias clamp_high gate_high clamp_low gate_low clamp_sink gate_sink clamp_source gate_source vhigh_bias vmid_bias vdd_bias 0 cascode_bias
xbias_wells clamp_high gate_high clamp_low gate_low clamp_sink gate_sink clamp_source gate_source vhigh_bias vmid_bias vdd_bias 0
+ xbias.vhs xbias.vmd xbias.nbm xbias.kh xbias.ks xbias.km2 xbias.kmq xbias.kh1 xbias.kh2 xbias.kh3
+ xbias.ko1 xbias.ko2 xbias.ko3 xbias.as xbias.cs xbias.al xbias.cl xbias.kl1 xbias.kl4 xbias.ks1 xbias.ks3
+ xbias.pbh xbias.pbm xbias.pbs xbias.pbq xbias.ah xbias.ao xbias.ch xbias.co cascode_bias_wells
xrecharge recharge charge_high_n charge_sink charge_source_n vhigh_recharge vmid_recharge vdd_recharge 0 recharge_shifter
xrecharge_wells xrecharge.on_feed xrecharge.sink_feed vmid_recharge 0 recharge_shifter_wells
XRBL out vmid_bleeder 0 sky130_fd_pr__res_xhigh_po W=5.73 L=14
CWOUT out 0 0.8p
CWGH gate_high 0 50f
CWGL gate_low 0 50f
CWGS gate_sink 0 50f
CWGO gate_source 0 50f
CWCH charge_high_n 0 20f
CWCS charge_sink 0 20f
CWCO charge_source_n 0 20f

Vhigh_high vhigh vhigh_high 0
Vhigh_bias vhigh vhigh_bias 0
Vhigh_recharge vhigh vhigh_recharge 0
Vmid_mid vmid vmid_mid 0
Vmid_bias vmid vmid_bias 0
Vmid_recharge vmid vmid_recharge 0
Vmid_bleeder vmid vmid_bleeder 0
Vdd_high vdd_pulser vdd_high 0
Vdd_low vdd_pulser vdd_low 0
Vdd_mid vdd_pulser vdd_mid 0
Vdd_bias vdd_pulser vdd_bias 0
Vdd_recharge vdd_pulser vdd_recharge 0

* PIEZO
Cclamped out 0 50p
Rmotional out motional_a 500
Cmotional motional_a motional_b 5p
Lmotional motional_b 0 203u

* STEPS
* The solver's error control sets the steps at every edge; the 2 ns cap holds them on the
* plateaus and in the idle tail, and at tt gave the burst figures of a 0.5 ns cap within 0.2%.
.control
set num_threads=1
save out vhigh vmid vdd_pulser i(vhigh) i(vmid) i(vpulser) recharge i(vhigh_high) i(vhigh_bias) i(vhigh_recharge) i(vmid_mid) i(vmid_bias) i(vmid_recharge) i(vmid_bleeder) i(vdd_high) i(vdd_low) i(vdd_mid) i(vdd_bias) i(vdd_recharge)
tran 0.1n 9u 0 2n
let power_rails = -(vhigh * i(vhigh) + vmid * i(vmid) + vdd_pulser * i(vpulser))

* IDLE
meas tran idle_watts avg power_rails from=0.5u to=2u
meas tran idle_high_amps avg i(vhigh) from=0.5u to=2u
meas tran idle_mid_amps avg i(vmid) from=0.5u to=2u
meas tran idle_vdd_amps avg i(vpulser) from=0.5u to=2u

* IDLE BY BLOCK
meas tran idle_vhigh_high_amps avg i(vhigh_high) from=0.5u to=2u
meas tran idle_vhigh_bias_amps avg i(vhigh_bias) from=0.5u to=2u
meas tran idle_vhigh_recharge_amps avg i(vhigh_recharge) from=0.5u to=2u
meas tran idle_vmid_mid_amps avg i(vmid_mid) from=0.5u to=2u
meas tran idle_vmid_bias_amps avg i(vmid_bias) from=0.5u to=2u
meas tran idle_vmid_recharge_amps avg i(vmid_recharge) from=0.5u to=2u
meas tran idle_vmid_bleeder_amps avg i(vmid_bleeder) from=0.5u to=2u
meas tran idle_vdd_high_amps avg i(vdd_high) from=0.5u to=2u
meas tran idle_vdd_low_amps avg i(vdd_low) from=0.5u to=2u
meas tran idle_vdd_mid_amps avg i(vdd_mid) from=0.5u to=2u
meas tran idle_vdd_bias_amps avg i(vdd_bias) from=0.5u to=2u
meas tran idle_vdd_recharge_amps avg i(vdd_recharge) from=0.5u to=2u

* BURST
* From the start to 9 us holds the release, the burst, the closing hold and the settled tail.
meas tran burst_joules integ power_rails from=2u to=9u
meas tran tail_watts avg power_rails from=8u to=9u

let burst_period = 200u
let burst_span = 7u
let average = (burst_joules + idle_watts * (burst_period - burst_span)) / burst_period
let power_mw = average * 1e3
let idle_power_uw = idle_watts * 1e6
let tail_power_uw = tail_watts * 1e6
let burst_energy_nj = burst_joules * 1e9
let idle_high = -idle_high_amps * 1e6
let idle_mid = -idle_mid_amps * 1e6
let idle_vdd = -idle_vdd_amps * 1e6
echo "power_mw = $&power_mw"
echo "idle_power_uw = $&idle_power_uw"
echo "tail_power_uw = $&tail_power_uw"
echo "burst_energy_nj = $&burst_energy_nj"
echo "idle_vhigh_current_ua = $&idle_high"
echo "idle_vmid_current_ua = $&idle_mid"
echo "idle_vdd_current_ua = $&idle_vdd"
let idle_vhigh_high = idle_vhigh_high_amps * 1e6
echo "idle_vhigh_high_ua = $&idle_vhigh_high"
let idle_vhigh_bias = idle_vhigh_bias_amps * 1e6
echo "idle_vhigh_bias_ua = $&idle_vhigh_bias"
let idle_vhigh_recharge = idle_vhigh_recharge_amps * 1e6
echo "idle_vhigh_recharge_ua = $&idle_vhigh_recharge"
let idle_vmid_mid = idle_vmid_mid_amps * 1e6
echo "idle_vmid_mid_ua = $&idle_vmid_mid"
let idle_vmid_bias = idle_vmid_bias_amps * 1e6
echo "idle_vmid_bias_ua = $&idle_vmid_bias"
let idle_vmid_recharge = idle_vmid_recharge_amps * 1e6
echo "idle_vmid_recharge_ua = $&idle_vmid_recharge"
let idle_vmid_bleeder = idle_vmid_bleeder_amps * 1e6
echo "idle_vmid_bleeder_ua = $&idle_vmid_bleeder"
let idle_vdd_high = idle_vdd_high_amps * 1e6
echo "idle_vdd_high_ua = $&idle_vdd_high"
let idle_vdd_low = idle_vdd_low_amps * 1e6
echo "idle_vdd_low_ua = $&idle_vdd_low"
let idle_vdd_mid = idle_vdd_mid_amps * 1e6
echo "idle_vdd_mid_ua = $&idle_vdd_mid"
let idle_vdd_bias = idle_vdd_bias_amps * 1e6
echo "idle_vdd_bias_ua = $&idle_vdd_bias"
let idle_vdd_recharge = idle_vdd_recharge_amps * 1e6
echo "idle_vdd_recharge_ua = $&idle_vdd_recharge"
let unbooked_vhigh = idle_high - (idle_vhigh_high + idle_vhigh_bias + idle_vhigh_recharge)
echo "idle_vhigh_unbooked_ua = $&unbooked_vhigh"
let unbooked_vmid = idle_mid - (idle_vmid_mid + idle_vmid_bias + idle_vmid_recharge + idle_vmid_bleeder)
echo "idle_vmid_unbooked_ua = $&unbooked_vmid"
let unbooked_vdd = idle_vdd - (idle_vdd_high + idle_vdd_low + idle_vdd_mid + idle_vdd_bias + idle_vdd_recharge)
echo "idle_vdd_unbooked_ua = $&unbooked_vdd"
rusage trantime tranpoints
.endc
.end
