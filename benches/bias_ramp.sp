* Bias generator with the high switch as its load: rails one after the other, then vhigh lost and restored

* the pulser netlist holds the well junctions of the drawn blocks
.include circuits/pulser.spice
.include circuits/cascode_bias.spice
.include circuits/high_switch.spice
.include circuits/recharge_shifter.spice
.include benches/sequencer_drive.inc

.param ramp=10u high_ramp=10u
.param vdd_start=0 mid_start=50u high_start=110u
.param loss=30u return=1u depth=1
.param loss_start={high_start + high_ramp + 100u}
.param back={loss_start + 2*return + loss}
.csparam high_start={high_start}
.csparam loss_start={loss_start}
.csparam returning={loss_start + return + loss}
.csparam stop={back + 68u}

* RAILS
* vdd, then vmid, then vhigh, each ramp starting once the bias has settled from the one before.
* vhigh then falls over 1 us, stays away for 30 us and returns over 1 us. depth=0 leaves the loss out.
Vvdd vdd 0 pwl(0 0 {vdd_start + 1n} 0 {vdd_start + 1n + ramp} {vdd})
Vvmid vmid 0 pwl(0 0 {mid_start} 0 {mid_start + ramp} {vmid})
Vvhigh vhigh 0 pwl(0 0 {high_start} 0 {high_start + high_ramp} {vhigh} {loss_start} {vhigh}
+ {loss_start + return} {vhigh*(1 - depth)} {loss_start + return + loss} {vhigh*(1 - depth)}
+ {loss_start + 2*return + loss} {vhigh})

* LOGIC
* the high enable low and recharge high, through the routed sequencer's output cells
Xhigh_buffer 0 high_on vdd 0 sequencer_output wire_r=18.6 wire_c=0.22f
Xrecharge_buffer vdd recharge vdd 0 sequencer_output wire_r=30.0 wire_c=0.92f

* BIAS, HIGH SWITCH AND RECHARGE
Xbias clamp_high gate_high clamp_low gate_low clamp_sink gate_sink clamp_source gate_source vhigh vmid vdd 0
+ cascode_bias
Xbias_wells clamp_high gate_high clamp_low gate_low clamp_sink gate_sink clamp_source gate_source vhigh vmid vdd 0
+ xbias.vhs xbias.vmd xbias.nbm xbias.kh xbias.ks xbias.km2 xbias.kmq xbias.kh1 xbias.kh2 xbias.kh3
+ xbias.ko1 xbias.ko2 xbias.ko3 xbias.as xbias.cs xbias.al xbias.cl xbias.kl1 xbias.kl4 xbias.ks1 xbias.ks3
+ xbias.pbh xbias.pbm xbias.pbs xbias.pbq xbias.ah xbias.ao xbias.ch xbias.co cascode_bias_wells
Xhigh high_on charge_high_n clamp_high gate_high out vhigh vdd 0 high_switch
Xhigh_wells clamp_high vhigh 0 high_switch_wells
Xrecharge recharge charge_high_n charge_sink charge_source_n vhigh vmid vdd 0 recharge_shifter
Xrecharge_wells xrecharge.on_feed xrecharge.sink_feed vmid 0 recharge_shifter_wells
XRBL out vmid 0 sky130_fd_pr__res_xhigh_po W=5.73 L=14

* PIEZO
Cclamped out 0 50p
Rmotional out motional_a 500
Cmotional motional_a motional_b 5p
Lmotional motional_b 0 203u

* CLAMP OFFSETS
* Each clamp rail from its own reference rail, on the side that stresses the thin-oxide devices
* that it holds. vhigh less clamp_high is also the clamp nfet's gate-source and the input pfet's
* source-drain while the high switch is off.
Bhigh_offset high_offset 0 V=v(vhigh)-v(clamp_high)
Bsource_offset source_offset 0 V=v(vmid)-v(clamp_source)
Bsink_offset sink_offset 0 V=v(clamp_sink)-v(vmid)
Blow_offset low_offset 0 V=v(clamp_low)
Bgate_lag gate_lag 0 V=v(vhigh)-v(xhigh.gate)

.control
set num_threads=1
save high_offset source_offset sink_offset low_offset gate_lag

tran 20n $&stop 0 100n
let last = time[length(time) - 1]
if last < stop - 1n
  echo "ERROR: the transient stopped at $&last s"
  quit 1
end

* WORST OF EACH RAIL
* Every measure starts beyond any real figure, so a measure that fails shows as an error.
let worst = -1
foreach rail high_offset source_offset sink_offset low_offset
  let peak = -1e9
  let dip = 1e9
  meas tran peak MAX $rail from=0 to=$&stop
  meas tran dip MIN $rail from=0 to=$&stop
  if peak < -1e8
    echo "ERROR: no maximum of $rail"
    quit 1
  end
  if dip > 1e8
    echo "ERROR: no minimum of $rail"
    quit 1
  end
  let excursion = max(peak, -dip)
  echo "{$rail}_v = $&excursion"
  let worst = max(worst, excursion)
end
echo "clamp_offset_v = $&worst"

* RAMP AND RETURN APART
let ramp_peak = -1e9
let return_peak = -1e9
let lag = -1e9
meas tran ramp_peak MAX high_offset from=$&high_start to=$&loss_start
meas tran return_peak MAX high_offset from=$&returning to=$&stop
meas tran lag MAX gate_lag from=0 to=$&stop
if ramp_peak < -1e8
  echo "ERROR: no figure for the vhigh ramp"
  quit 1
end
if return_peak < -1e8
  echo "ERROR: no figure for the vhigh return"
  quit 1
end
if lag < -1e8
  echo "ERROR: no figure for the high gate"
  quit 1
end
echo "high_offset_ramp_v = $&ramp_peak"
echo "high_offset_return_v = $&return_peak"
echo "high_gate_lag_v = $&lag"
.endc

.end
