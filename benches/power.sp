* Zanthra average power at the 5 kHz burst rate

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
+ dead_time=1 high_low_width=14 mid_width=6

* PULSER AND PIEZO
Xdut high_on mid_sink_on mid_source_on low_on recharge out vhigh vmid vdd_pulser 0 pulser
Cclamped out 0 50p
Rmotional out motional_a 500
Cmotional motional_a motional_b 5p
Lmotional motional_b 0 203u

.control
set num_threads=1
save out vhigh vmid vdd_pulser i(vhigh) i(vmid) i(vpulser) recharge
tran 0.1n 9u 0 0.5n
let power_rails = -(vhigh * i(vhigh) + vmid * i(vmid) + vdd_pulser * i(vpulser))

* IDLE
meas tran idle_watts avg power_rails from=0.5u to=2u
meas tran idle_high_amps avg i(vhigh) from=0.5u to=2u
meas tran idle_mid_amps avg i(vmid) from=0.5u to=2u
meas tran idle_vdd_amps avg i(vpulser) from=0.5u to=2u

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
rusage trantime tranpoints
.endc
.end
