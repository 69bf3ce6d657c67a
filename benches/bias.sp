* cascode_bias DC bench: every rail offset from its reference rail, replica margins, net power
* Rails are ideal sources at the corner's vdd, vhigh and vmid; the block is the transistor-level cascode_bias.
VDD vdd 0 {vdd}
VHI vhigh 0 {vhigh}
VMI vmid 0 {vmid}
xb clamp_high gate_high clamp_low gate_low clamp_sink gate_sink clamp_source gate_source vhigh vmid vdd 0 cascode_bias
.control
set num_threads=1
op
* offsets, each from its own reference rail (clamp) or from its clamp rail (gate)
let clamp_high_offset = v(vhigh) - v(clamp_high)
let gate_high_offset = v(clamp_high) - v(gate_high)
let clamp_low_offset = v(clamp_low)
let gate_low_offset = v(gate_low) - v(clamp_low)
let clamp_sink_offset = v(clamp_sink) - v(vmid)
let gate_sink_offset = v(gate_sink) - v(clamp_sink)
let clamp_source_offset = v(vmid) - v(clamp_source)
let gate_source_offset = v(clamp_source) - v(gate_source)
* replica margin: the model threshold at the replica's bias less its gate-source voltage
let high_replica_margin = @m.xb.xmrh.msky130_fd_pr__pfet_g5v0d10v5[vth] - (v(xb.ah) - v(xb.ch))
let source_replica_margin = @m.xb.xmro.msky130_fd_pr__pfet_g5v0d10v5[vth] - (v(xb.ao) - v(xb.co))
let sink_replica_margin = @m.xb.xmrsa.msky130_fd_pr__nfet_g5v0d10v5[vth] - (v(xb.cs) - v(xb.as))
let low_replica_margin = @m.xb.xmrla.msky130_fd_pr__nfet_g5v0d10v5[vth] - (v(xb.cl) - v(xb.al))
* rail currents (into the block) and net power; the block is the only load on these sources
let ivhigh = -i(vhi)
let ivmid = -i(vmi)
let ivdd = -i(vdd)
let ivhigh_ua = 1e6 * ivhigh
let ivmid_ua = 1e6 * ivmid
let ivdd_ua = 1e6 * ivdd
let bias_power = 1e6 * (ivhigh * v(vhigh) + ivmid * v(vmid) + ivdd * v(vdd))
* a collapsed reference (the zero-current state) would give offsets near zero: fail loudly instead
if clamp_high_offset < 0.5
  echo "ERROR: reference collapsed"
  quit 1
end
echo "clamp_high_offset_v = $&clamp_high_offset"
echo "gate_high_offset_v = $&gate_high_offset"
echo "clamp_low_offset_v = $&clamp_low_offset"
echo "gate_low_offset_v = $&gate_low_offset"
echo "clamp_sink_offset_v = $&clamp_sink_offset"
echo "gate_sink_offset_v = $&gate_sink_offset"
echo "clamp_source_offset_v = $&clamp_source_offset"
echo "gate_source_offset_v = $&gate_source_offset"
echo "high_replica_margin_v = $&high_replica_margin"
echo "source_replica_margin_v = $&source_replica_margin"
echo "sink_replica_margin_v = $&sink_replica_margin"
echo "low_replica_margin_v = $&low_replica_margin"
echo "bias_ivhigh_ua = $&ivhigh_ua"
echo "bias_ivmid_ua = $&ivmid_ua"
echo "bias_ivdd_ua = $&ivdd_ua"
echo "bias_power_uw = $&bias_power"
.endc
.end
