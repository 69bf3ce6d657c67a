.subckt sequencer_drive start vdd_logic vss high_on mid_sink_on mid_source_on low_on recharge
+ dead_time=2 high_low_width=15 mid_width=5 periods=4 abort_at=1 reset_at=1

* SETTINGS
* One DC level a bit, so the settings stay subcircuit parameters.
Vdead0 dead0 vss {floor(dead_time/1) - 2*floor(dead_time/2)}
Vdead1 dead1 vss {floor(dead_time/2) - 2*floor(dead_time/4)}
Vdead2 dead2 vss {floor(dead_time/4) - 2*floor(dead_time/8)}
Vwide0 wide0 vss {floor(high_low_width/1) - 2*floor(high_low_width/2)}
Vwide1 wide1 vss {floor(high_low_width/2) - 2*floor(high_low_width/4)}
Vwide2 wide2 vss {floor(high_low_width/4) - 2*floor(high_low_width/8)}
Vwide3 wide3 vss {floor(high_low_width/8) - 2*floor(high_low_width/16)}
Vwide4 wide4 vss {floor(high_low_width/16) - 2*floor(high_low_width/32)}
Vwide5 wide5 vss {floor(high_low_width/32) - 2*floor(high_low_width/64)}
Vmid0 mid0 vss {floor(mid_width/1) - 2*floor(mid_width/2)}
Vmid1 mid1 vss {floor(mid_width/2) - 2*floor(mid_width/4)}
Vmid2 mid2 vss {floor(mid_width/4) - 2*floor(mid_width/8)}
Vmid3 mid3 vss {floor(mid_width/8) - 2*floor(mid_width/16)}
Vmid4 mid4 vss {floor(mid_width/16) - 2*floor(mid_width/32)}
Vmid5 mid5 vss {floor(mid_width/32) - 2*floor(mid_width/64)}
Vperiods0 periods0 vss {floor(periods/1) - 2*floor(periods/2)}
Vperiods1 periods1 vss {floor(periods/2) - 2*floor(periods/4)}
Vperiods2 periods2 vss {floor(periods/4) - 2*floor(periods/8)}
Vperiods3 periods3 vss {floor(periods/8) - 2*floor(periods/16)}
Asettings [dead2 dead1 dead0 wide5 wide4 wide3 wide2 wide1 wide0 mid5 mid4 mid3 mid2 mid1 mid0
+ periods3 periods2 periods1 periods0]
+ [dead2_d dead1_d dead0_d wide5_d wide4_d wide3_d wide2_d wide1_d wide0_d
+ mid5_d mid4_d mid3_d mid2_d mid1_d mid0_d periods3_d periods2_d periods1_d periods0_d] setting_bridge
.model setting_bridge adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p

* RESET
* d_cosim starts the sequencer with its inputs at 0 before any process runs,
* so a reset that is low from the start is never seen. rst_n is therefore
* high at the operating point, low from 10 ps and released at 1 ns, and
* power_on holds recharge high until the release. A second 20 ns reset
* pulse comes at reset_at, by default beyond every run.
Vreset reset_level vss pwl(0 1 10p 1 11p 0 1n 0 1.001n 1
+ {reset_at} 1 {reset_at+1e-12} 0 {reset_at+20e-9} 0 {reset_at+20.001e-9} 1)
Vpower_on power_on_level vss pwl(0 1 1n 1 1.001n 0)
Areset [reset_level power_on_level start] [rst_n_d power_on_d start_d] input_bridge
.model input_bridge adc_bridge in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p

* ABORT
* A 20 ns pulse at abort_at, timed from the fall of power_on_d at 1.002 ns. It is made in the
* digital domain, so the default of 1 s, beyond every run, leaves the analog solution unchanged.
Aabort_rise power_on_d abort_rise abort_rise_delay
.model abort_rise_delay d_inverter rise_delay={abort_at-1.002e-9} fall_delay=1p
Aabort_fall power_on_d abort_fall abort_fall_delay
.model abort_fall_delay d_inverter rise_delay={abort_at+20e-9-1.002e-9} fall_delay=1p
Aabort [abort_rise ~abort_fall] abort_d abort_and
.model abort_and d_and rise_delay=1p fall_delay=1p

* GATED CLOCK
* A NAND ring with 2.5 ns of loop delay gives exactly 200 MHz while start or
* busy is high, and stops with clock_ring high, so no clock events reach the
* analog solver between bursts. The clock drives no analog node of the IP. It
* passes once through an analog node with 1 ps edges because the Icarus
* co-simulation cannot step back in time: fed straight from the ring, a
* rejected analog step after a clock event ends in a time-reversal error. A
* copy through two inverters with 100 ps edges had set about three quarters of
* a burst's time points.
Aclock_enable [start_d busy_d] clock_enable clock_or
.model clock_or d_or rise_delay=1p fall_delay=1p
Aclock_nand [clock_enable clock_loop] clock_ring clock_nand
.model clock_nand d_nand rise_delay=1p fall_delay=1p
Aclock_delay clock_ring clock_loop clock_delay
.model clock_delay d_buffer rise_delay=2.499n fall_delay=2.499n
Aclock_dac [clock_ring] [clock_analog] clock_dac
.model clock_dac dac_bridge out_low=0 out_high=1 t_rise=1p t_fall=1p
Aclock_adc [clock_analog] [clock_d] clock_adc
.model clock_adc adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p
* a DC path for the bridge node alone; 1 uA at most, from no supply of the IP
Rclock clock_analog vss 1meg

* SEQUENCER
* A vector port takes its most significant bit first.
Asequencer [clock_d rst_n_d start_d abort_d dead2_d dead1_d dead0_d
+ wide5_d wide4_d wide3_d wide2_d wide1_d wide0_d
+ mid5_d mid4_d mid3_d mid2_d mid1_d mid0_d periods3_d periods2_d periods1_d periods0_d]
+ [high_d sink_d source_d low_d recharge_raw_d busy_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/tx_sequencer.vvp"] delay=1p

Arecharge_hold [recharge_raw_d power_on_d] recharge_d recharge_or
.model recharge_or d_or rise_delay=1p fall_delay=1p

* OUTPUT BUFFERS
Aoutput_dac [high_d sink_d source_d low_d recharge_d]
+ [high_drive sink_drive source_drive low_drive recharge_drive] output_dac
.model output_dac dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* wire of each port from the routed sequencer's extraction
Xhigh_buffer high_drive high_on vdd_logic vss sequencer_output wire_r=18.6 wire_c=0.22f
Xsink_buffer sink_drive mid_sink_on vdd_logic vss sequencer_output wire_r=21.4 wire_c=0.31f
Xsource_buffer source_drive mid_source_on vdd_logic vss sequencer_output wire_r=19.7 wire_c=0.28f
Xlow_buffer low_drive low_on vdd_logic vss sequencer_output wire_r=21.4 wire_c=0.35f
Xrecharge_buffer recharge_drive recharge vdd_logic vss sequencer_output wire_r=30.0 wire_c=0.92f
.ends sequencer_drive

* SEQUENCER OUTPUT
* The routed sequencer (flow/run_flow.py) drives every output port through a
* sky130_fd_sc_hd__clkdlybuf4s15_1, which the flow's port buffering places; the
* kit's own netlist of that cell is used. The port wire is its routed R with
* half its C at each end (6_final.spef, default of the high_on port). The
* 10 fF between the sequencer and the pulser is an estimate, the output load
* that the flow's constraints assume.
.subckt sequencer_output in out vdd_logic vss wire_r=18.6 wire_c=0.22f
Xcell in vss vss vdd_logic vdd_logic driven sky130_fd_sc_hd__clkdlybuf4s15_1
Rwire driven out {wire_r}
Cdriven driven vss {wire_c}
Cport out vss {wire_c}
Cinterblock out vss 10f
.ends sequencer_output

