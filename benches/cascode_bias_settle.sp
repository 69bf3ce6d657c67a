* cascode_bias power-up in every rail order: settling, follower offsets and the clamp offset band
.param ramp=10u
.param high_start=0 mid_start=0 vdd_start=0

* RAMPED COPY
VHI vhigh 0 PWL(0 0 {high_start} 0 {high_start + ramp} {vhigh})
VMI vmid 0 PWL(0 0 {mid_start} 0 {mid_start + ramp} {vmid})
VDD vdd 0 PWL(0 0 {vdd_start} 0 {vdd_start + ramp} {vdd})
xb clamp_high gate_high clamp_low gate_low clamp_sink gate_sink clamp_source gate_source vhigh vmid vdd 0 cascode_bias

* STEADY COPY
VHR vhigh_ref 0 {vhigh}
VMR vmid_ref 0 {vmid}
VDR vdd_ref 0 {vdd}
xr ref_clamp_high ref_gate_high ref_clamp_low ref_gate_low ref_clamp_sink ref_gate_sink ref_clamp_source ref_gate_source
+ vhigh_ref vmid_ref vdd_ref 0 cascode_bias

* DISTANCE FROM THE STEADY COPY
Bsettle_clamp_high settle_clamp_high 0 V=abs(v(clamp_high)-v(ref_clamp_high))
Bsettle_gate_high settle_gate_high 0 V=abs(v(gate_high)-v(ref_gate_high))
Bsettle_clamp_low settle_clamp_low 0 V=abs(v(clamp_low)-v(ref_clamp_low))
Bsettle_gate_low settle_gate_low 0 V=abs(v(gate_low)-v(ref_gate_low))
Bsettle_clamp_sink settle_clamp_sink 0 V=abs(v(clamp_sink)-v(ref_clamp_sink))
Bsettle_gate_sink settle_gate_sink 0 V=abs(v(gate_sink)-v(ref_gate_sink))
Bsettle_clamp_source settle_clamp_source 0 V=abs(v(clamp_source)-v(ref_clamp_source))
Bsettle_gate_source settle_gate_source 0 V=abs(v(gate_source)-v(ref_gate_source))

* FOLLOWER OFFSETS
* Each clamp rail is designed to sit on its resistor node, and each gate rail on its replica's gate.
Boffset_clamp_high offset_clamp_high 0 V=abs(v(clamp_high)-v(xb.ah))
Boffset_gate_high offset_gate_high 0 V=abs(v(gate_high)-v(xb.ch))
Boffset_clamp_low offset_clamp_low 0 V=abs(v(clamp_low)-v(xb.al))
Boffset_gate_low offset_gate_low 0 V=abs(v(gate_low)-v(xb.cl))
Boffset_clamp_sink offset_clamp_sink 0 V=abs(v(clamp_sink)-v(xb.as))
Boffset_gate_sink offset_gate_sink 0 V=abs(v(gate_sink)-v(xb.cs))
Boffset_clamp_source offset_clamp_source 0 V=abs(v(clamp_source)-v(xb.ao))
Boffset_gate_source offset_gate_source 0 V=abs(v(gate_source)-v(xb.co))

.control
set num_threads=1
save settle_clamp_high settle_gate_high settle_clamp_low settle_gate_low settle_clamp_sink settle_gate_sink settle_clamp_source settle_gate_source
+ offset_clamp_high offset_gate_high offset_clamp_low offset_gate_low offset_clamp_sink offset_gate_sink offset_clamp_source offset_gate_source
+ vhigh_ref vmid_ref ref_clamp_high ref_clamp_low ref_clamp_sink ref_clamp_source

* CLAMP OFFSETS ON STEADY RAILS
op
let vc_high = v(vhigh_ref) - v(ref_clamp_high)
let vc_low = v(ref_clamp_low)
let vc_sink = v(ref_clamp_sink) - v(vmid_ref)
let vc_source = v(vmid_ref) - v(ref_clamp_source)
let vc_min = min(min(vc_high, vc_low), min(vc_sink, vc_source))
let vc_max = max(max(vc_high, vc_low), max(vc_sink, vc_source))
if vc_min < 0.5
  echo "ERROR: reference collapsed"
  quit 1
end
echo "clamp_offset_min_v = $&vc_min"
echo "clamp_offset_max_v = $&vc_max"
destroy all

* POWER-UP ORDERS
* A case starts its named rail alone (first) or the other two (last), and the rest 20 us later. Settling counts
* from the last rail's arrival and needs a 50 mV band held to the end of the run, 110 us later.
* Worst figures are kept as variables, because every case's vectors are destroyed with its plot.
set settle_worst = 0
set offset_worst = 0
foreach order together vhigh_first vmid_first vdd_first vhigh_last vmid_last vdd_last
  let high_start = 0
  let mid_start = 0
  let vdd_start = 0
  strcmp is_together $order together
  if $is_together ne 0
    let high_start = 20u
    let mid_start = 20u
    let vdd_start = 20u
  end
  strcmp case $order vhigh_first
  if $case = 0
    let high_start = 0
  end
  strcmp case $order vmid_first
  if $case = 0
    let mid_start = 0
  end
  strcmp case $order vdd_first
  if $case = 0
    let vdd_start = 0
  end
  strcmp case $order vhigh_last
  if $case = 0
    let high_start = 20u
    let mid_start = 0
    let vdd_start = 0
  end
  strcmp case $order vmid_last
  if $case = 0
    let high_start = 0
    let mid_start = 20u
    let vdd_start = 0
  end
  strcmp case $order vdd_last
  if $case = 0
    let high_start = 0
    let mid_start = 0
    let vdd_start = 20u
  end
  let arrival = max(max(high_start, mid_start), vdd_start) + 10u
  let stop = arrival + 110u
  let tail = stop - 5u
  alterparam high_start = $&high_start
  alterparam mid_start = $&mid_start
  alterparam vdd_start = $&vdd_start
  reset
  tran 20n $&stop 0 100n

  let order_settle = 0
  let order_offset = 0
  foreach rail clamp_high gate_high clamp_low gate_low clamp_sink gate_sink clamp_source gate_source
    meas tran rail_end MAX settle_$rail from=$&tail to=$&stop
    let rail_settle = stop
    if rail_end < 0.05
      let rail_settle = arrival
      meas tran rail_settle WHEN settle_$rail=0.05 CROSS=LAST
    end
    let order_settle = max(order_settle, rail_settle - arrival)
    meas tran rail_offset MAX offset_$rail from=$&tail to=$&stop
    let order_offset = max(order_offset, rail_offset)
  end
  let order_settle_us = 1e6 * order_settle
  echo "{$order}_settle_us = $&order_settle_us"
  echo "{$order}_offset_error_v = $&order_offset"
  let settle_worst = max($settle_worst, order_settle_us)
  let offset_worst = max($offset_worst, order_offset)
  set settle_worst = $&settle_worst
  set offset_worst = $&offset_worst
  destroy all
end
echo "settle_us = $settle_worst"
echo "offset_error_v = $offset_worst"
.endc
.end
