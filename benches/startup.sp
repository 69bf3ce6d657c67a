* Zanthra power-up with the rails ramping in every order

.include circuits/pulser.spice
.include benches/sequencer_drive.inc

.param ramp=10u
.param high_start=0 mid_start=0 vdd_start=0
.param recharge_level=0

* RAILS
Vvhigh vhigh 0 pwl(0 0 {high_start + 1n} 0 {high_start + 1n + ramp} {vhigh})
Vvmid vmid 0 pwl(0 0 {mid_start + 1n} 0 {mid_start + 1n + ramp} {vmid})
Vvdd vdd 0 pwl(0 0 {vdd_start + 1n} 0 {vdd_start + 1n + ramp} {vdd})

* LOGIC
* Enables rest low. recharge_level picks a low or a high recharge, and the
* buffers ramp with vdd as the sequencer's own buffers would.
Erecharge recharge_in 0 vdd 0 {recharge_level}
Xhigh_buffer 0 high_on vdd 0 sequencer_buffer
Xsink_buffer 0 mid_sink_on vdd 0 sequencer_buffer
Xsource_buffer 0 mid_source_on vdd 0 sequencer_buffer
Xlow_buffer 0 low_on vdd 0 sequencer_buffer
Xrecharge_buffer recharge_in recharge vdd 0 sequencer_buffer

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

* Each case ramps its first rail alone and the other two after it, or all
* three together. The run goes on 115 us past the last ramp, so a bias
* rail that settles within 100 us still holds its band for the settling figure.
foreach order together vhigh_first vmid_first vdd_first
  foreach level low high
    let high_start = 10u
    let mid_start = 10u
    let vdd_start = 10u
    let stop = 135u
    strcmp together $order together
    strcmp high_first $order vhigh_first
    strcmp mid_first $order vmid_first
    strcmp vdd_first $order vdd_first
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
.endc

.end
