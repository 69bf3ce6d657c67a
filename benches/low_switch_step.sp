* Zanthra low switch: one 5 V step from vmid down to 0 into the piezo load

.include circuits/cascode_bias.spice
.include benches/sequencer_drive.inc

* SUPPLIES
Vdd vdd 0 {vdd}
Vhigh vhigh 0 {vhigh}
Vmid vmid 0 {vmid}

* BIAS
* the rails of the other switches carry only their wire loads
Xbias clamp_high gate_high clamp_low gate_low clamp_sink gate_sink clamp_source gate_source vhigh vmid vdd 0 cascode_bias
Cclamp_high clamp_high 0 50f
Cgate_high gate_high 0 50f
Cclamp_sink clamp_sink 0 50f
Cgate_sink gate_sink 0 50f
Cclamp_source clamp_source 0 50f
Cgate_source gate_source 0 50f

* INPUT
* through the sequencer's own output cell and port wire
Vlow_drive low_drive 0 pwl(0 0 100n 0 100.1n {vdd})
Xbuffer low_drive low_on vdd 0 sequencer_output wire_r=21.4 wire_c=0.35f

* SWITCH
Xdut low_on clamp_low gate_low out vdd 0 low_switch

* OUTPUT AT VMID
* the pulser's bleeder holds the idle output, and .ic starts the piezo there
XRBL out vmid 0 sky130_fd_pr__res_xhigh_po W=5.73 L=14
.ic v(out)={vmid} v(motional_a)={vmid}

* PIEZO
* Butterworth-Van Dyke: 50 pF clamped, 500 ohm, 5 pF, 203 uH motional
Cclamped out 0 50p
Rmotional out motional_a 500
Cmotional motional_a motional_b 5p
Lmotional motional_b 0 203u

.control
set num_threads=1
save out low_on vdd clamp_low gate_low xdut.drive_n xdut.gate xdut.drain
tran 20p 250n 0 0.1n

* EDGE
* Every measure starts at -1 and is checked below, because a failed meas keeps the old value.
let start_level = -1
let fall_high = -1
let fall_low = -1
meas tran start_level find v(out) at=95n
let high_mark = 0.9 * start_level
let low_mark = 0.1 * start_level
meas tran fall_high when v(out)=$&high_mark fall=1
meas tran fall_low when v(out)=$&low_mark fall=1

* THIN-OXIDE STRESS
* every terminal pair of XMDN1, XMDP1, XMDN2, XMDP2, XMIN and XMCL, bulk included
let pair_drive_input = abs(xdut.drive_n - low_on)
let pair_drive_vss = abs(xdut.drive_n)
let pair_drive_vdd = abs(xdut.drive_n - vdd)
let pair_input_vss = abs(low_on)
let pair_input_vdd = abs(low_on - vdd)
let pair_gate_drive = abs(xdut.gate - xdut.drive_n)
let pair_gate_vss = abs(xdut.gate)
let pair_gate_vdd = abs(xdut.gate - vdd)
let pair_drain_gate = abs(xdut.drain - xdut.gate)
let pair_drain_vss = abs(xdut.drain)
let pair_drain_clamp = abs(xdut.drain - clamp_low)
let pair_gate_clamp = abs(xdut.gate - clamp_low)
let stress_drive_input = -1
let stress_drive_vss = -1
let stress_drive_vdd = -1
let stress_input_vss = -1
let stress_input_vdd = -1
let stress_gate_drive = -1
let stress_gate_vss = -1
let stress_gate_vdd = -1
let stress_drain_gate = -1
let stress_drain_vss = -1
let stress_drain_clamp = -1
let stress_gate_clamp = -1
meas tran stress_drive_input max pair_drive_input
meas tran stress_drive_vss max pair_drive_vss
meas tran stress_drive_vdd max pair_drive_vdd
meas tran stress_input_vss max pair_input_vss
meas tran stress_input_vdd max pair_input_vdd
meas tran stress_gate_drive max pair_gate_drive
meas tran stress_gate_vss max pair_gate_vss
meas tran stress_gate_vdd max pair_gate_vdd
meas tran stress_drain_gate max pair_drain_gate
meas tran stress_drain_vss max pair_drain_vss
meas tran stress_drain_clamp max pair_drain_clamp
meas tran stress_gate_clamp max pair_gate_clamp

* CASCODE
let cascode_vds = abs(out - xdut.drain)
let cascode_vgs = abs(gate_low - xdut.drain)
let cascode_vds_max = -1
let cascode_vgs_max = -1
meas tran cascode_vds_max max cascode_vds
meas tran cascode_vgs_max max cascode_vgs

* CHECKS
let found = vecmin(start_level) gt 0 and vecmin(fall_high) gt 0 and vecmin(fall_low) gt 0
let found = found and vecmin(stress_drive_input) ge 0 and vecmin(stress_drive_vss) ge 0 and vecmin(stress_drive_vdd) ge 0
let found = found and vecmin(stress_input_vss) ge 0 and vecmin(stress_input_vdd) ge 0 and vecmin(stress_gate_drive) ge 0
let found = found and vecmin(stress_gate_vss) ge 0 and vecmin(stress_gate_vdd) ge 0 and vecmin(stress_drain_gate) ge 0
let found = found and vecmin(stress_drain_vss) ge 0 and vecmin(stress_drain_clamp) ge 0 and vecmin(stress_gate_clamp) ge 0
let found = found and vecmin(cascode_vds_max) ge 0 and vecmin(cascode_vgs_max) ge 0
if found = 0
  echo "a measure found nothing"
  quit 1
end

* FIGURES
let edge = (fall_low - fall_high) * 1e9
let stress = max(max(stress_drive_input, stress_drive_vss), max(stress_drive_vdd, stress_input_vss))
let stress = max(stress, max(max(stress_input_vdd, stress_gate_drive), max(stress_gate_vss, stress_gate_vdd)))
let stress = max(stress, max(max(stress_drain_gate, stress_drain_vss), max(stress_drain_clamp, stress_gate_clamp)))
echo "edge_ns = $&edge"
echo "lv_stress_v = $&stress"
echo "hv_vds_v = $&cascode_vds_max"
echo "hv_vgs_v = $&cascode_vgs_max"
rusage trantime tranpoints
.endc
.end
