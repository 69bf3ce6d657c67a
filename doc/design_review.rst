Design review
=============

The plan was reviewed before any design work, and again after the first-cut switches were simulated with ideal bias rails. Each finding below was shown with a concrete failing case. The table keeps the case, its severity, the fix taken into the architecture, and the bench or run that covers it. Where a finding is not covered yet, the row says so and why.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 28 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - PMOS cascodes with their gate on the clamp rail get only 0.2 to 0.5 V of overdrive at ss and -20 C, so an edge takes about 110 ns.
     - Edge row at slow
     - Separate gate and clamp rails. Each gate rail sits one replica Vgs beyond its clamp rail, so the off cascode is about 0.25 V under threshold and the on cascode has about 1 V of overdrive at every corner.
     - ``burst`` prints the cascode Vgs at the 10% point of each edge type (``cascode_vgs_*_v``); ``bias`` prints every rail offset and replica margin at each corner.
   * - F2
     - A clamp on the cascode gate rail pumps 1 to 2 fC per um of cascode width into that rail each period, 0.4 to 0.8 V over a burst, always weakening the cascode.
     - Function, swing and edge at slow
     - Clamps on their own rails and small. Gate rails carry only charge that sums to zero over a period, with decoupling for a kick under 10% of the overdrive and followers strong in the turn-on direction.
     - ``burst`` prints every bias rail's largest excursion and its drift over the burst (``*_excursion_v``, ``*_drift_v``); ``bias_load`` kicks and loads each rail. ``rails`` runs eight periods of 50 ns segments at the 25 ns dead time (``make bench BENCH=rails CORNER=slow``, schematic, no row). At slow and -20 C the largest excursion was 126 mV (clamp_source) and the largest drift 87 mV; at fast and 85 C, 141 mV (clamp_high) and 65 mV. The gate rails moved at most 92 mV, under 10% of the cascode overdrive.
   * - F3
     - A diode-connected g5v0d10v5 blocking diode sees 5.75 V gate-source, and a p+/n-well diode sends most of the source current to the substrate through its vertical PNP.
     - Thick-oxide Vgs, function on silicon, latch-up
     - Gate-shorted nfet_g5v0d10v5 in its own deep n-well, with gate, source, p-well and deep n-well on the anode. It blocks on its drain-source rating.
     - ``burst`` prints each diode's Vgs and Vds (``sink_diode_*``, ``source_diode_*``), at fast in CI and at both rail crossings in ``make crossings`` (doc/crossings.md, schematic). Vgs is 0 while a diode blocks and at most 1.49 V (its forward drop, taken from the conducting side, sink diode at fast_cold_high) while it conducts, and Vds reaches 5.72 V at the wide rail split (revision 4db9929). Reverse recovery is not modelled by the PDK and is not simulated. With the mid switch extracted its devices carry Magic's names, so the burst no longer prints the two diode figures; the thick-oxide rows still hold every g5v0d10v5 device, the diodes included.
   * - F4
     - Releasing the load after a short closing segment lets it ring up to 3.9 V beyond a rail, and the clamp pfet of the low switch then sees 2.05 to 2.2 V.
     - Thin-oxide stress, latch-up
     - Every burst and every abort end with a 3 us closing mid hold. The clamp offset stays near 1.3 V.
     - ``burst`` runs the hold and a 2 us tail, with the stress figures over the whole run. ``make crossings`` runs an abort and a sequencer reset at eight phases of the fourth period at slow and fast (``release`` bench, schematic, doc/crossings.md). After a reset the output went at most 0.80 V beyond a rail and the worst 1.8 V device saw 1.917 V (revision 4db9929).
   * - F5
     - Rails ramping together leave the high gate of the level shifter unprotected for 3 to 5 us, and 9.5 V source-to-gate if vhigh comes first.
     - Start-up stress, latch-up
     - Charge transistors on by default through res_xhigh_po pull-ons. Deep n-wells on their own domain's rail. Logic through vdd-powered buffers in every bench.
     - ``startup`` with every ramp order and ``recharge`` low and high.
   * - F6
     - A resistor tap between vmid and vhigh gives 1.84 V or 1.36 V above vmid at the two rail crossings.
     - Thin-oxide stress at one crossing, edge at the other
     - Every offset is a current times a res_xhigh_po hung from its own reference rail.
     - ``bias`` prints each offset at tt, slow and fast, and ``make crossings`` at the eight crossings, both rail splits included (schematic, doc/crossings.md). The clamp offsets stay between 1.16 and 1.39 V.
   * - F7
     - A recharge ending inside the shifter's release time pulls back the first edge, and the gate overshoots its rail by up to 0.6 V.
     - Thin-oxide stress
     - At least 200 ns from the fall of ``recharge`` to the first edge (the sequencer waits 40 clocks).
     - ``burst`` stress figures. ``make crossings`` holds every enable on for 100 us at fast and 85 C and then releases it (``droop_hold``, schematic): the gates drift at most 2.4 mV and land at most 32 mV beyond their rail (revision 4db9929). The ``sequencer`` bench checks in every burst that ``recharge`` falls at least 40 clocks (200 ns) before the first enable edge.
   * - F8
     - Unequal rails and PMOS/NMOS edge skew each cost several dB of HD2, so the budget was short at the rail crossings and at the fast corner.
     - HD2 at rail crossings and at fast
     - Partner edges within 0.5 ns at every corner, widths settable in 5 ns steps, crossings recorded from the model.
     - ``burst`` prints the 50% delay of each edge type and the two skews. The ``model`` bench gives HD2 at tt, slow and fast and over mismatch (-52.15, -44.83 and -52.08 dBc, and -47.38 dBc at worst), and ``agreement`` holds it within 3 dB of the transistor burst at tt (2.16 dB; clean-clone ``.ci/run`` of revision 0ff0a7a, four leaves extracted). ``make hd2_sweep`` records ten rail crossings over every width setting (doc/hd2_sweep.md, model, schematic): the default 75 ns meets -26 dBc at all ten, and shorter widths miss at some.
   * - F9
     - A 200 MHz clock with real edges costs about 5,600 time points a microsecond, so start-up and power runs at every corner would exceed the CI budget.
     - CI time
     - The clock stops while the sequencer is idle, idle power comes from a clock-free transient, and start-up stops once the rails settle. The running clock reaches the analog solver only through one node with 1 ps edges, which the Icarus co-simulation needs.
     - ``burst`` prints ngspice's transient points and analysis time (``timepoints``, ``analysis_time_s``); the wall time of CI is in the README.
   * - F10
     - A 35 ns dead time inside a 30 ns mid segment drops the sink's turn-on, and the sink diode then blocks about 9.8 V.
     - Sequence
     - Dead time from 5 to 25 ns and always shorter than the shortest segment. The sequencer saturates any setting that breaks this.
     - The saturation is in the sequencer. The ``sequencer`` bench (Icarus) sweeps every dead-time code against the width settings and checks each making edge against its reference model.
   * - R1
     - With ``recharge`` held low while the rails ramp, the high gate follows a tenth of the vhigh ramp and its input pfet sees about 9 V.
     - Start-up stress
     - The recharge shifter ignores a low ``recharge`` until a rail-good sense, with a delay, says that vhigh and vmid have settled.
     - ``startup`` runs every ramp order with ``recharge`` low as well as high.
   * - R2
     - Recharging at the end of the closing hold, while the mid enables are still high, leaves both mid gates a whole driver swing beyond vmid when the enables fall.
     - Thin-oxide stress, latch-up
     - The enables fall while the charge transistors are still off, and ``recharge`` rises one clock later.
     - The sequencer's HOLD and RELEASE states keep this order, and the ``sequencer`` bench checks it in every burst and abort. ``burst`` stress figures cover the end of the hold and the tail. A reset drops the enables and raises ``recharge`` on the same clock; the reset cases of ``make crossings`` meet every rating (doc/crossings.md, schematic).
   * - C1
     - With ideal bias rails the high rise took 17.2 ns at ss and -20 C in the fourth period. The high switch peaked at 16.9 mA against up to 6.8 mA of opposing motional current.
     - Edge row at slow
     - Every switch sized for at least 30 mA at slow, at -20 C and at 85 C.
     - ``burst`` at slow at both temperatures (``edge`` row).
   * - C2
     - At ss the 50% delays were 11.3 ns (high rise), 6.4 ns (low fall), 3.7 ns (high fall) and 5.2 ns (low rise), so the half pulses differed by 6.4 ns and HD2 was -30 dBc.
     - HD2 margin
     - Entering edges within 0.5 ns of each other, and leaving edges within 0.5 ns, by sizing and driver delay.
     - ``burst`` prints ``entering_skew_ns``, ``leaving_skew_ns`` and ``width_difference_ns``, period by period, and the HD2 row gates their effect through the ``model`` bench. The entering pair still misses its 0.5 ns budget at slow and -20 C and at fast (listed as pending), with HD2 at -45.1 dBc at worst.
   * - C3
     - The low fall took 13.1 ns at ff and 85 C against 9.5 ns at ss and -20 C, because the tracking bias makes the current follow mobility.
     - Edge row
     - Slow and hot is treated as the worst case of every switch.
     - ``edge`` row at slow, 85 C.
   * - C4
     - clamp_high and clamp_source each absorb 2.1 pC a period, and clamp_low and clamp_sink supply 0.6 to 0.9 pC, always in one direction.
     - Bias rail drift
     - Clamp followers sized for this current, in the right direction.
     - ``burst`` prints each rail's excursion and drift; ``bias_load`` loads each clamp rail.
   * - C5
     - In every ramp order the high input pfet saw 2.0 to 2.5 V gate-source while vhigh ramped, because the 1 um charge pfet could not slew its 6 pF MIM.
     - Start-up stress
     - Wider charge transistors, sized for the MIM current of a 10 us ramp on the pull-on's least drive.
     - ``startup`` in every order with ``recharge`` low and high.
   * - C6
     - At ff with vmid absent the sink charge nfet reached 1.978 V.
     - Start-up stress
     - The sink charge drive is bounded by two stacked diodes on vmid.
     - ``startup``, vhigh first and vdd first.
   * - C7
     - A clamp rail left at 0 V while vmid is up puts 5 V on the sink clamp.
     - Start-up stress
     - clamp_sink and clamp_source derive from vmid alone, and every rail is decoupled to its own reference rail.
     - ``startup`` and ``bias_load`` (four ramp orders).
   * - C8
     - sink_feed floated while ``recharge`` was high, a well diode had vmid on both ends, and the high shifter cascode reached 10.32 V with vdd absent.
     - Margins
     - A DC path for every node, a second cascode on a tap near vhigh / 2.
     - ``startup`` stress figures.

Review of the landed design
---------------------------

The landed design, with the high and low switches drawn, was reviewed again by reading its netlists, layouts, benches and measurement code and by simulating it. The findings V1 to V9 and the runs that now cover them are below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 28 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - With vdd and vmid up and vhigh ramping last, the pbh helper XMHPH saw 5.69 V source-gate at fast, and 5.64 V in a DC sweep at vhigh = 6.4 V.
     - Start-up thick-oxide row at a legal order
     - Three diode-connected pfet_g5v0d10v5 from pbh to its master's drain bound the helper's gate-source. A gate-shorted nfet_g5v0d10v5 on vdd holds each vdd-gated cascode's middle node when vdd is absent, a second fault the sweeps showed (7.24 V at fast).
     - ``startup`` runs each rail first and each rail last, with ``recharge`` low and high (startup rows). The DC sweeps of each rail at slow and fast are recorded in doc/crossings.md (``bias_sweep``, outside CI).
   * - V2
     - The thin-oxide figure at fast was the bench's own buffer kicking the ``recharge`` pin 59 mV over vdd; at ff and -20 C the burst gave 1.961 V.
     - Thin-oxide row
     - Every bench drives the pins through the sequencer's own output cell (sky130_fd_sc_hd__clkdlybuf4s15_1, kit netlist) and its routed port wire, with 10 fF of estimated wiring between the blocks. Each logic input has an RC ahead of its first stage.
     - The ``thin_oxide_stress_fast_cold`` row (burst at ff, -20 C, 1.89 V, 10.5 V and 5.25 V) and the thin-oxide rows, with the drawn blocks extracted.
   * - V3
     - The idle output rested at 5.72 V against vmid 5.25 V at fast and took about 35 us to settle after a burst.
     - Bleeder statement of the specification
     - The bleeder is about 5 kohm.
     - The ``idle_level``, ``idle_level_mismatch`` and ``release_settle`` rows of the burst.
   * - V4
     - The pbh, pbq and nbm helper loops peaked by 33 to 37 dB and rang with about 8 degrees of phase margin.
     - Loop stability
     - A series res_xhigh_po and stacked MIM from each master's drain to its rail.
     - ``bias_stability`` (the ``helper_phase_margin`` row of signoff/cascode_bias.toml) at tt, slow and fast, on the drawn block extracted.
   * - V5
     - The settling figure passed a reference that never starts.
     - Start-up proof
     - ``startup`` reads every rail at the end of each order against the designed operating point, and prints the reference voltage across R0 (I1 times R0) and the four clamp offsets.
     - The ``startup_rail_offset`` and ``startup_reference`` rows. The same reading found the shifter arming too early when vdd comes last with ``recharge`` low, now mended (doc/design_notes.md).
   * - V6
     - The low switch's two vss buses joined through one narrow met1 strap, and its output was 1.5 um of met1.
     - Electromigration, edge with wire resistance
     - Both vss buses rise into one met4 plane, and out gains met2 and an 8 um met3 strip. Metal carrying switch current is sized for 53 mA peak and 9 mA in-burst RMS.
     - The layout scripts, and each drawn step bench run once with wire resistance outside CI (doc/layout_notes.md).
   * - V7
     - The high coupler holds about 8.8 V across a MIM whose model the kit documents from 0 to 5.0 V.
     - Reliability outside the documented range
     - None in the circuit, since the technique of the specification needs it.
     - The burst prints the largest voltage across the MIMs of each block (``mim_*_v``). The datasheet states it beside the kit's range, and signoff/pending lists it.
   * - V8
     - The note on the 1.48 pC blamed MIM fringe; the bias-rail excursion stopped at the end of the burst; the HD2 window was not stated.
     - Documentation and windows
     - The note names the gate-side parasitics; the excursion is read to the end of the closing hold; the datasheet states the HD2 window.
     - ``burst`` (``*_excursion_v``) and the datasheet.
   * - V9
     - Inside the mid switch's dead band the element rings for about 1.5 us of the closing hold.
     - Receive timing
     - None in the mid switch.
     - The burst prints the time from the last edge until out stays within 10 mV of its rest (``quiet_after_edge_us``).
   * - V10
     - With the bias generator extracted, vhigh ramping last took vhigh less clamp_high to 2.24 V (ff, -20 C).
     - Thin-oxide rating
     - More MIM on the resistor nodes and follower gates, and vmd held above vss.
     - ``bias_ramp`` rows.
   * - V11
     - With vhigh 9.5 V and vmid 5.25 V at 85 C, the earlier 70 ns default gave -25.77 dBc (model, ff).
     - HD2 at the rail crossings
     - Default segments of 75 ns high and low and 25 ns mid.
     - ``hd2_hot`` rows and ``make hd2_sweep``.

Review of the default segment setting
-------------------------------------

The change of the default setting from 70 ns high and low and 30 ns mid segments to 75 and 25 ns was reviewed against the specification and a one-page plan alone, before the change was committed. The reviewer worked its cases with ideal waveforms and a behavioural switch model, and the runs named below check them on transistors.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 28 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - At the default segments the sequencer cuts the 25 ns dead-time code to 20 ns, one clock short of the 25 ns mid segment, so the mid switch turns on 5 ns before its segment ends.
     - Plateaus at the longest dead times
     - None. The 70 and 30 ns setting left the same 5 ns at the 25 ns code. The 20 ns code now does the same, so the default narrows the usable dead times by one code.
     - A burst at slow and 85 C (four blocks extracted, the burst bench's dead time edited, run once) reached 8 of 16 plateaus with code 5, every mid plateau short of its level at the segment's end, 14 of 16 with code 3 and 16 of 16 with code 2. Listed in ``signoff/pending``.
   * - D2
     - The ideal gain is 1.48 dB, and with the hot switches' edge lead about 1.2 dB, so about 0.85 ns more lead would use the margin. The crossing at fast, hot and low supply was not in the plan.
     - HD2 margin
     - ff at 1.71 V, 85 C with the narrow rails added to ``signoff/hd2_hot.toml``.
     - ``hd2_hot`` rows at three hot corners (-27.09 and -26.99 dBc at ff, 1.89 V, -27.22 and -27.13 dBc at ff, 1.71 V, and -27.32 and -27.11 dBc at ss, 1.71 V (model, then transistors)).
   * - D3
     - At the wide crossing at ss and -20 C the low edge's lead adds to the level term, about -27.5 dBc by estimate, with no run.
     - HD2 at the rail crossings
     - cold_wide_slow and cold_wide_fast added to ``make hd2_sweep``, with the transistor burst beside the model.
     - -27.22 dBc (model) and -27.47 dBc (transistors) at ss, -20 C; -27.65 and -27.88 dBc at ff, -20 C (schematic).
   * - D4
     - The fundamental grows by 3.7%, so the motional loss grows by about 3.5 uW at tt.
     - Power
     - None, since the margin is far larger.
     - ``power`` row at tt: 0.241 mW in the CI run of revision 4db9929, against 0.236 mW with 70 and 30 ns (revision 5ad64a0).
