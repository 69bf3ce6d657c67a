* Recharge shifter alone through a 10 us ramp of all three rails, recharge held low and high

* the pulser netlist holds recharge_shifter_wells
.include circuits/pulser.spice
.include circuits/recharge_shifter.spice
.include benches/sequencer_drive.inc

.param ramp=10u
.param recharge_level=0

* RAILS
Vvhigh vhigh 0 dc {vhigh} pwl(0 0 1n 0 {1n + ramp} {vhigh})
Vvmid vmid 0 dc {vmid} pwl(0 0 1n 0 {1n + ramp} {vmid})
Vvdd vdd 0 dc {vdd} pwl(0 0 1n 0 {1n + ramp} {vdd})

* RECHARGE
* The buffer ramps with vdd, as the sequencer's own would.
Erecharge recharge_in 0 vdd 0 {recharge_level}
Xrecharge_buffer recharge_in recharge vdd 0 sequencer_output wire_r=30.0 wire_c=0.92f

* SHIFTER
Xshifter recharge charge_high_n charge_sink charge_source_n vhigh vmid vdd 0 recharge_shifter
Xshifter_wells xshifter.on_feed xshifter.sink_feed vmid 0 recharge_shifter_wells

* CHARGE DEVICES
* The gates of the switches' charge transistors, with the wire estimates of the pulser netlist.
XMCH load_high charge_high_n vhigh vhigh sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMSCH load_sink charge_sink vmid vmid sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMOCH load_source charge_source_n vmid vmid sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
Rload_high load_high vhigh 1meg
Rload_sink load_sink vmid 1meg
Rload_source load_source vmid 1meg
CWCH charge_high_n 0 20f
CWCS charge_sink 0 20f
CWCO charge_source_n 0 20f

.control
set num_threads=1
* Recharge low is the case where the shifter must ignore the input until the rails have settled.
* Each case runs 30 us past the ramp, long enough for the rail-good delay.
foreach level 0 1
  alterparam recharge_level = $level
  reset
  save vhigh vmid vdd recharge charge_high_n charge_sink charge_source_n
  + xshifter.high_on xshifter.source_on xshifter.sink_on xshifter.arm_stack xshifter.sense_delayed
  + xshifter.off_enable xshifter.recharge_in xshifter.high_stack xshifter.high_degen xshifter.sink_ref
  + xshifter.source_ref xshifter.on_ref xshifter.tap_high xshifter.tap_mid xshifter.sense_stack
  + xshifter.tap_half xshifter.high_split xshifter.high_ref xshifter.feed_stack xshifter.source_degen
  tran 10n 40u 0 50n

  * THIN-OXIDE STRESS
  * every terminal pair of the block's 1.8 V devices and of the charge devices it drives
  let pairs = abs(xshifter.high_on - vhigh)
  let pairs = max(pairs, abs(xshifter.source_on - vmid))
  let pairs = max(pairs, abs(charge_sink - xshifter.sink_on))
  let pairs = max(pairs, abs(charge_sink - vmid))
  let pairs = max(pairs, abs(xshifter.sink_on - vmid))
  let pairs = max(pairs, abs(xshifter.arm_stack - xshifter.sense_delayed))
  let pairs = max(pairs, abs(xshifter.arm_stack - vdd))
  let pairs = max(pairs, abs(xshifter.sense_delayed - vdd))
  let pairs = max(pairs, abs(xshifter.off_enable - xshifter.recharge_in))
  let pairs = max(pairs, abs(xshifter.off_enable - xshifter.arm_stack))
  let pairs = max(pairs, abs(xshifter.off_enable - vdd))
  let pairs = max(pairs, abs(xshifter.recharge_in - xshifter.arm_stack))
  let pairs = max(pairs, abs(xshifter.recharge_in - vdd))
  let pairs = max(pairs, abs(xshifter.off_enable))
  let pairs = max(pairs, abs(xshifter.recharge_in))
  let pairs = max(pairs, abs(xshifter.sense_delayed))
  let pairs = max(pairs, abs(xshifter.off_enable - xshifter.sense_delayed))
  let pairs = max(pairs, abs(xshifter.high_stack - xshifter.off_enable))
  let pairs = max(pairs, abs(xshifter.high_stack - xshifter.high_degen))
  let pairs = max(pairs, abs(xshifter.high_stack))
  let pairs = max(pairs, abs(xshifter.off_enable - xshifter.high_degen))
  let pairs = max(pairs, abs(xshifter.high_degen))
  let pairs = max(pairs, abs(xshifter.sink_ref - vmid))
  let pairs = max(pairs, abs(charge_sink - xshifter.sink_ref))
  let pairs = max(pairs, abs(xshifter.source_ref - vmid))
  let pairs = max(pairs, abs(charge_source_n - xshifter.source_ref))
  let pairs = max(pairs, abs(charge_source_n - vmid))
  let pairs = max(pairs, abs(charge_high_n - vhigh))
  let stress = -1
  meas tran stress max pairs
  if stress < 0
    echo "ERROR: the thin-oxide measure failed"
    quit 1
  end

  * THICK-OXIDE GATE-SOURCE
  let vgs = abs(xshifter.on_ref - vhigh)
  let vgs = max(vgs, abs(xshifter.tap_high - xshifter.sense_stack))
  let vgs = max(vgs, abs(xshifter.tap_mid))
  let vgs = max(vgs, abs(vdd - xshifter.high_stack))
  let vgs = max(vgs, abs(xshifter.tap_half - xshifter.high_split))
  let vgs = max(vgs, abs(xshifter.high_ref - vhigh))
  let vgs = max(vgs, abs(xshifter.tap_half - xshifter.feed_stack))
  let vgs = max(vgs, abs(xshifter.off_enable - xshifter.source_degen))
  let gate_source = -1
  meas tran gate_source max vgs
  if gate_source < 0
    echo "ERROR: the thick-oxide measure failed"
    quit 1
  end

  * CHARGE GATE LEVELS
  * Drive is each gate's distance inside its rail, in the sense that turns its charge device on.
  let high_drive = vhigh - charge_high_n
  let sink_drive = charge_sink - vmid
  let source_drive = vmid - charge_source_n
  let high_end = -100
  let sink_end = -100
  let source_end = -100
  meas tran high_end find high_drive at=39.9u
  meas tran sink_end find sink_drive at=39.9u
  meas tran source_end find source_drive at=39.9u
  if min(min(high_end, sink_end), source_end) < -50
    echo "ERROR: a level measure failed"
    quit 1
  end
  echo "recharge $level: drives at the end $&high_end $&sink_end $&source_end"
end

* The low case ran in tran1 and the high case in tran2.
let lv_stress_v = max(tran1.stress, tran2.stress)
let hv_vgs_v = max(tran1.gate_source, tran2.gate_source)
let smallest_drive_v = min(min(tran2.high_end, tran2.sink_end), tran2.source_end)
let largest_drive_v = max(max(tran2.high_end, tran2.sink_end), tran2.source_end)
let off_level_v = max(max(abs(tran1.high_end), abs(tran1.sink_end)), abs(tran1.source_end))

echo "lv_stress_v = $&lv_stress_v"
echo "hv_vgs_v = $&hv_vgs_v"
echo "smallest_drive_v = $&smallest_drive_v"
echo "largest_drive_v = $&largest_drive_v"
echo "off_level_v = $&off_level_v"
.endc
.end
