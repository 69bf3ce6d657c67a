* Zanthra power-up with the rails ramping in every order

.include circuits/pulser.spice
.include benches/sequencer_drive.inc

.param ramp=10u
.param high_start=0 mid_start=0 vdd_start=0
.param recharge_level=0

* RAILS
* The dc values serve the closing operating point only, since a transient starts from each ramp.
Vvhigh vhigh 0 dc {vhigh} pwl(0 0 {high_start + 1n} 0 {high_start + 1n + ramp} {vhigh})
Vvmid vmid 0 dc {vmid} pwl(0 0 {mid_start + 1n} 0 {mid_start + 1n + ramp} {vmid})
Vvdd vdd 0 dc {vdd} pwl(0 0 {vdd_start + 1n} 0 {vdd_start + 1n + ramp} {vdd})

* LOGIC
* Enables rest low. recharge_level picks a low or a high recharge, and the
* buffers ramp with vdd as the sequencer's own buffers would.
Erecharge recharge_in 0 vdd 0 {recharge_level}
Xhigh_buffer 0 high_on vdd 0 sequencer_output wire_r=18.6 wire_c=0.22f
Xsink_buffer 0 mid_sink_on vdd 0 sequencer_output wire_r=21.4 wire_c=0.31f
Xsource_buffer 0 mid_source_on vdd 0 sequencer_output wire_r=19.7 wire_c=0.28f
Xlow_buffer 0 low_on vdd 0 sequencer_output wire_r=21.4 wire_c=0.35f
Xrecharge_buffer recharge_in recharge vdd 0 sequencer_output wire_r=30.0 wire_c=0.92f

* PULSER
xdut high_on mid_sink_on mid_source_on low_on recharge out vhigh vmid vdd 0 pulser

* PIEZO
Cclamped out 0 50p
Rmotional out motional_a 500
Cmotional motional_a motional_b 5p
Lmotional motional_b 0 203u

.control
set num_threads=1
save all

* Each case ramps one rail alone and the other two 10 us after it (first),
* two together and the third 10 us later (last), or all three together. The
* run goes on 115 us past the last ramp, so a bias rail that settles within
* 100 us still holds its band for the settling figure.
foreach order together vhigh_first vmid_first vdd_first vhigh_last vmid_last vdd_last
  foreach level low high
    let high_start = 10u
    let mid_start = 10u
    let vdd_start = 10u
    let stop = 135u
    strcmp together $order together
    strcmp high_first $order vhigh_first
    strcmp mid_first $order vmid_first
    strcmp vdd_first $order vdd_first
    strcmp high_last $order vhigh_last
    strcmp mid_last $order vmid_last
    strcmp vdd_last $order vdd_last
    if $together = 0
      let high_start = 0
      let mid_start = 0
      let vdd_start = 0
      let stop = 125u
    end
    if $high_first = 0
      let high_start = 0
    end
    if $mid_first = 0
      let mid_start = 0
    end
    if $vdd_first = 0
      let vdd_start = 0
    end
    if $high_last = 0
      let mid_start = 0
      let vdd_start = 0
    end
    if $mid_last = 0
      let high_start = 0
      let vdd_start = 0
    end
    if $vdd_last = 0
      let high_start = 0
      let mid_start = 0
    end
    let recharge = 0
    strcmp recharge_low $level low
    if $recharge_low ne 0
      let recharge = 1
    end
    alterparam high_start = $&high_start
    alterparam mid_start = $&mid_start
    alterparam vdd_start = $&vdd_start
    alterparam recharge_level = $&recharge
    reset
    tran 10n $&stop 0 100n
    write startup_{$order}_{$level}.raw
    destroy all
  end
end

* DESIGNED OPERATING POINT
* every rail at its final value, against which each case's end is read
alterparam recharge_level = 1
reset
op
write bias_op.raw
.endc

.end
