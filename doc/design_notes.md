# Design notes

Each failure met while building the pulser is kept here with its cause and its fix. Figures name the bench and corner that showed them, and all come from schematic simulation.

## Level shifters during a rail ramp

- **vdd last with `recharge` low.** The startup bench with vdd ramping after vhigh and vmid and `recharge` held low (fast, schematic) ended with clamp_high 54 mV and clamp_source 68 mV away from the designed operating point. The rail-good sense had already seen vhigh and vmid, and its 7 us delay node let the shifter arm the charge devices when vdd was at about 1.3 V, so the rest of each driver's rise kicked the high and source gates beyond their rails. The delay resistor is now 10 Mohm (20 us with its 2 pF), so the gates are armed only after vdd has arrived, and the same case ends 3 mV from the operating point.

- **High gate lagging vhigh.** In the startup bench the high input pfet saw 2.0 to 2.5 V gate-source while vhigh ramped, and the high switch turned on. The charge pfet was 1 um by 0.5 um, and its drive while vhigh is low comes from the pull-on diode, so it carried about 4 uA against the 6.5 uA that the 6 pF MIM needs at 1 V/us. We widened the high charge pfet to 8 um and the source charge pfet to 4 um. The largest lag is now 1.20 V, and their off leakage stays near 10 pA at ff and 85 C, so droop is unchanged.
- **Sink charge drive following vhigh.** At ff with vmid absent the sink charge nfet reached 1.978 V. The mirror's output current grows with vhigh - vmid through channel-length modulation, and a 1.2 Mohm resistor turned that into gate drive (2.26 V at ff). The resistor and diode were replaced by two stacked diode-connected nfets on vmid, which bound the drive to about 1.4 V.
- **Floating and over-stressed nodes in the recharge shifter.** sink_feed floated whenever `recharge` was high, so a 10 Mohm res_xhigh_po now holds it to vmid. The two gate-drain-shorted blocking nfets reached 4.7 to 4.95 V reverse gate-source when vmid came first. They are now gate-shorted junction diodes in their own deep n-well, like the blocking diodes of the mid switch. A pw2dn diode with vmid on both terminals was removed.
- **Shifter cascode near its drain-source rating.** With vdd absent the high-side shifter cascode reached 10.32 V. A second nfet_g5v0d10v5 cascode, gated from a tap near vhigh / 2, splits the voltage, and the sink feed pfet gets a cascode from the same tap. The largest drain-source voltage in the shifter is now 8.53 V.
- **Slower sink release (open).** The 10 Mohm resistor's parasitic capacitance slowed the release of the sink charge device from 12 ns to 73 ns at slow. This is inside the 200 ns from the fall of `recharge` to the first edge.

## Measurement

- The charge per transition was overstated by up to 30% at coarse time steps, because the window mean was taken over the samples inside the window but multiplied by the whole window. The mean is now integrated exactly over the window, and a test holds the charge to the same value at three time steps.
- A burst of five periods passed as four, because only the first sixteen segments were checked. The measurement now fails if a switch turns on after them.
- The first eight-period rails run kept the burst's 70 ns and 30 ns segments with the 25 ns dead time, so each mid segment had 5 ns of drive and the measurement stopped on an edge it could not find. The rails bench uses four equal 50 ns segments, which keep the 5 MHz period and leave 25 ns of drive after the longest dead time. Its edge figure still includes the output's drift during the dead time and is not read.
- A planted fault that tied the high cascode's gate to the clamp rail stopped the high switch altogether at slow, so the burst measurement ended with an error rather than a missed row, which does not count as a catch. The planted circuit fault puts the low switch's clamp on its gate rail instead, which leaves the burst running and fails the thin-oxide row (2.15 V at tt).
- The droop hold bench printed its measures without checking them. Each now starts at -1e9 and the deck fails if one is left there.

## Bias generator

- **pbh helper past its gate rating with vhigh low.** With vdd and vmid up and vhigh too low to run its master, the helper XMHPH held pbh near vhigh and saw up to 5.61 V gate-source in a DC sweep at fast (5.80 V in a 10 us ramp). Three diode-connected pfet_g5v0d10v5 from pbh to its master's drain now carry the master's current once that gate-source passes about 4.5 V. The sweep gives 3.48 V at fast and 4.35 V at slow (doc/bias_repairs.md).
- **Floating cascode nodes with vdd absent.** A DC sweep of vdd with the other rails up showed the node between each vdd-gated cascode and its sink floating up until the cascode saw 7.24 V gate-source (XMKH2, fast). A gate-shorted nfet_g5v0d10v5 in each cascode's p-well, with its drain on vdd, now holds the node within a diode of vdd (1.92 V at fast).
- **Helper loops ringing.** The pbh, pbq and nbm helper loops crossed over near 260 kHz with 7 to 11 degrees of phase margin. A series res_xhigh_po and stacked MIM from each master's drain to its rail bring the margin to 55 to 61 degrees in the kick bench and 72 to 78 degrees with the loop broken.
- **Clamp offset in the pulser (open).** The bias bench alone gives clamp offsets of 1.217 to 1.332 V over the corners, but in the pulser at fast the startup bench's operating point has clamp_low at 1.400 V and clamp_source at 1.261 V, because the off switches' leakage loads the class-A followers. That is outside the architecture's 1.2 to 1.35 V, on the same cause as the clamp rails under load below.

- **Impact ionisation in current sinks.** The PDK models impact ionisation in g5v0d10v5 devices, so an uncascoded current sink at 6 to 8 V drain-source ran 80% high. Every sink that sees a high rail is cascoded, with the cascode's body on its own source.
- **Matched devices in different bins.** The PDK picks a model bin by total width, so devices meant to match but of different total width differed by up to 75%. Matched devices are identical instances, or 20 um fingers with at least 20 um in all. Some 1.8 V sizes stop ngspice outright (W=4 L=1 nf=2, W=4 L=2 nf=2, pfet L=20 at ss), and are avoided.
- **Super source follower oscillated.** Its internal high-impedance node and the 20 to 40 pF rail capacitance made two low poles. The followers are class A.
- **Reference stuck at zero current.** With its two transistors at unequal densities the reference had a stable zero-current state at ss and -20 C. A start-up pull-down on the mirror diode turns off once the reference runs.
- **Resistor nodes lagging a ramp.** The 2.5 Mohm resistor nodes lagged a 1 V/us ramp by about 1 V, so the clamp offsets reached 2.0 V. Each resistor has 2 pF across it to its own reference rail.
- **Slow start of the bias buses.** A 0.3 uA master charging about 1000 um of L=8 gates took about 55 us, and the block settled in 117 us at slow. A small nfet now charges each main bus until a detector on the bus switches it off, the precision mirrors use lighter L=4 fingers, and the low and sink level shifts run at 0.2 uA. The block alone settles in 51 us at slow.
- **Level-shift sources widened the spread of Vc.** Uncascoded sources into the resistor nodes moved Vc with the rails through drain-voltage effects (139 to 144 mV spread over the corners). They are cascoded, which brings the spread to 114 to 118 mV.
- **Clamp rails under load (open).** A 10 uA load moves a clamp rail by 88 to 113 mV, and five 2 pC pulses by 129 to 166 mV, against the 50 mV aimed for. The class-A followers run at 2 to 4 uA in subthreshold, where the thick devices' slope factor is about 2. A current-feedback follower would cut this about fivefold, but it needs a buffered reference node and is not built.

- **Clamp rails lagging a rail ramp with the drawn wiring.** With the bias generator extracted and vdd, then vmid, then vhigh ramped over 10 us each, every rail settled before the next, vhigh less clamp_high peaked at the end of the vhigh ramp at 2.199 V at fast, 2.242 V at ff, -20 C and 1.966 V at tt, -20 C (`bias_ramp` bench in `signoff/cascode_bias.toml`, the high switch as its load). The resistor node ah and the follower gate bh track vhigh only through their MIMs. Besides the drawn wiring to vss and other rails, they charge the follower gates through the level-shift diodes, so while the bias currents run they fall behind vhigh, and MFH pulls clamp_high down with them. The same bench with 30 us ramps at ff, -20 C took clamp_sink 1.979 V above vmid, because the vhigh ramp couples through the sink followers' gate-drain capacitance into the resistor node as. We tried each remedy on the extracted netlist at fast first. Three times the ah branch current with a third of RH gave 2.26 V and twice gave 2.21 V, since the lag does not come from RH. 1 pF more on bh alone gave 1.96 V and 3 pF more on ah alone 1.57 V. The fix takes ah and as to 5 pF, ao to 3.5 pF, and bh and bo to 1 pF. The bench's largest clamp offset, vhigh loss included, is now 1.568 V at fast (clamp_high), 1.642 V at ff, -20 C, 1.482 V at tt and 1.417 V at slow (clamp_low, which rises about 0.25 V while vhigh ramps). The cost is settling, 66.5 / 84.9 / 55.6 us at tt / slow / fast against 44.5 / 56.4 / 35.0 us before, and about 1.5 degrees of helper margin.
- **vmd below vss when vhigh collapses.** The bench's vhigh loss stopped ngspice at tt. A collapse pulls clamp_high and gate_high below vss through their MIMs, and the high followers pull vmd after them, until the kit's deep n-well junction of the vmd dump diode nears 0.27 V forward, where ngspice stalls. Moving that deep n-well to vmid put a p-well junction into forward bias whenever the followers dump, and the pulser's start-up then stopped with a time step too small at slow (vmid last, `recharge` low). A 4 um vdd-gated nfet (XMVD) now holds vmd above vss during a collapse, and it is off whenever vmd is above vdd.
- **High gate behind a fast vhigh ramp (open).** The same bench prints how far the high input gate falls behind vhigh. A 1 us return after the loss gives 2.78 V at fast, and a vhigh-last ramp gives 2.83 V over 1 us and 2.13 V over 3 us (`make ramp_sweep`), against 1.95 V. The charge pfet was sized to slew the MIM at 1 V/us. 10 us ramps give 1.47 V.

## Well junction model

- **Clamp rails held 4.3 V off after power-up.** In the startup bench at tt, clamp_high came to rest 4.29 V below vhigh and clamp_source 3.14 V below vmid, and the high input pfet and its clamp saw 4.3 V. No device carried the current that held the rails down. The PDK's pw2dn junction has a series resistance of 900e-12 per unit area, about 36 pohm at 25 um2, and the rounding at that internal node left a false conductance of about 1.5 uS from each clamp rail to ground, whose sign follows the pivot order. The p-well junctions of the two clamps now use a local diode model with the PDK's pw2dn parameters (corner parameters included) and no series resistance. Current and capacitance match the PDK's model at -20, 27 and 85 C. The ps2dn junctions keep the PDK's model, because every one of them has its anode on vss, where the same rounding error is a few pA.

## Switches

- **Logic overshoot at the enable pins.** The benches drove the pins through a hand-made two-inverter buffer with 100 ohm, whose gate-drain overlap kicked each pin about 60 to 70 mV above vdd at the start of a falling edge. At ff, -20 C and the highest rails the sink and low drivers' first stages saw 1.961 and 1.955 V. Every bench now drives the pins through the cell that the routed sequencer places at each output (sky130_fd_sc_hd__clkdlybuf4s15_1, from the kit's netlist) with the routed port wire from the flow's extraction and a 10 fF estimate for the wiring between the blocks. Each logic input of the IP also has an RC of about 6 kohm and 20 to 55 fF ahead of its first stage (about 0.3 ns), so an overshoot of the pin does not reach a thin gate. The burst at ff, -20 C (schematic) now gives 1.902 V.

- **Switches too weak.** The first cut was sized for 35 mA at tt with 1 V of overdrive, but the overdrive at slow is Vc less the replica margin and the input drop, about 0.55 to 0.7 V. The high rise took 14.6 ns at slow and -20 C and 18.3 ns at slow and 85 C with the real bias. The PMOS cascodes went from 600 to 1200 um, the NMOS cascodes from 300 to 500 um, the input pfets from 240 to 624 um and the input nfets from 96 to 162 um, with the MIM couplers at 7.4 pF and the blocking diodes scaled with their cascodes. Each switch now peaks at 31.6 to 35.8 mA at slow and 85 C, and the slowest edge is 7.8 ns.
- **Entering skew changes sign with temperature (open).** The level-shifted gate of a PMOS input swings only about 0.95 vdd, so that device stays near its threshold and its current hardly changes with corner or temperature, while the NMOS path follows mobility. From slow and -20 C to fast and 85 C the PMOS current ratio is 0.78 and the NMOS ratio 1.04, and the entering skew goes from +0.75 ns to -0.55 ns. A wider pfet would help, but the 624 um input already draws 1.27 pC per transition at fast against the 1.5 pC limit, and the thin drivers' delays across corners have the wrong shape to cancel it. A gate swing above vdd for the PMOS inputs is the remaining way. With the 528 um high input, the sequencer's output cells and the 75 and 25 ns default segments, the sign-off burst gives 0.89 ns at slow and -20 C, 0.47 ns at tt and -0.20 ns at fast.
- **Enable pin overshoot at fast and cold.** At ff, -20 C, 1.89 V and the highest rails (`make crossings`, fast_cold_high) the sink and low drivers' first-stage nfets see 1.961 and 1.955 V. The enable pin goes 71 mV above vdd for about 30 ps at the start of its falling edge, while the first stage's output is still at 0 V. The bump comes from the gate-drain coupling of the logic buffer's output stage, and the small first stage loads the pin too lightly to absorb it. Extra pin capacitance would filter it but would move charge onto the logic's supply. The pins are now driven through the sequencer's own output cells with an RC ahead of each first stage, and on revision 4db9929 the same crossing gives 1.901 V (`make crossings`, schematic) and 1.900 V in CI with the drawn blocks extracted (thin_oxide_stress_fast_cold).
- **Enable edges kick the driver's first stage above vdd.** The enable edge couples through the first stage of each driver and pushed the sink driver's first-stage output to 1.951 V at ff. A stronger first stage made it worse (1.97 V), because its coupling grows with it. A larger second stage loads that node and brought it to 1.925 V. The low driver reached 1.948 V and has 50 fF of MIM on its first-stage output instead, so its delay is kept.
- **Arm gate of the recharge shifter.** When `recharge` rose at the end of the burst, arm_stack went to 2.028 V at ff (vdd + 0.14 V) through the gate overlap of the series pfet, and off_enable to 1.98 V. Both nodes now carry 0.13 pF of MIM to their own rails.
- **Wide thick devices.** The pfet_g5v0d10v5 model covers widths up to 1010 um. Through the PDK's start-up settings (ngbehavior=hsa) the model is chosen per finger, so W=1200 with 60 fingers is read correctly. A deck run without those settings finds no model.

## Idle output

- **Idle output off vmid.** Between bursts the 200 kohm bleeder did not hold the output at vmid against the off switches' leakage. At the end of the startup runs the output rested at 4.53 V at slow, 4.76 V at tt and 5.71 to 5.75 V at fast (vmid 5.25 V there), about 2.4 uA net at fast, and after a burst it took about 35 us to settle. With that bleeder the burst at fast (schematic) could not measure its settling at all, because out was still more than 10 mV from rest when the run ended. The bleeder is now about 5 kohm (res_xhigh_po, 5.73 um by 14 um). The burst at fast and 85 C (`signoff sim signoff/zanthra.toml burst --corner fast --schematic`) gives an idle level 6 mV below vmid, 2.3 mV from rest 2 us after the release, and out within 10 mV of rest 0.96 us after the last edge. It adds about 15 uW at 5 kHz bursts.
- **Idle level and the sink edge.** With out resting at vmid the first high step is a full 5 V, and by the fourth period the element's motional current moves out during the dead time before the sink turns on. The least sink cascode Vgs at the 10% point then fell from 1.64 V to 0.62 V at fast, on the last period only. The edge row is not affected (6.33 ns at fast and 85 C, schematic).

## Layout and extraction

- **Resistor bars cost simulation time.** Each res_xhigh_po bar is a behavioural resistor in the kit's model. The first drawing of the recharge shifter split its resistors into 208 bars of at most 45 um, and the tt burst with it extracted ran over 18 minutes against about 5 with its schematic. The bars now run up to 120 um (86 bars). The mid switch, whose wide devices extract finger by finger, alone takes the burst from about 280 s to 660 s of analysis time.
- **Step bench start levels.** With the 5 kohm bleeder the mid switch's sink step, started from vhigh by an initial condition only, had decayed toward vmid before the enable. Each step now holds out at its starting level through a switch that opens one 5 ns dead time before the enable, as the high and low switches would.
- **Diode figures lost with extraction.** The burst named the two blocking diodes by their schematic instances (xmsd, xmod). The extracted mid switch numbers its devices, so those two figures are no longer printed. The thick-oxide rows still cover both diodes, since they read every g5v0d10v5 device of the pulser.
- **Via stacks.** The shared drawing module's via stack left 0.04 um of met3 around via2 and 0.06 um of met4 around via3, under the kit's 0.065 um. Both margins are now 0.065 um.

- **Well junctions in the drawn block.** Magic extracts no well diodes, so the clamp p-well and deep n-well junctions of the high switch could not stay in its schematic, which must match the layout. They moved to the pulser netlist as `high_switch_wells`, with the drawn areas (p-well 6.5 um2 and 10.2 um, deep n-well 21.25 um2 and 18.44 um) in place of the estimates (25 and 64 um2).
- **Thick-oxide Vgs of 7.68 V after extraction.** The first burst with the extracted high switch reported 7.68 V gate-source on a cascode at tt. Magic writes each finger with its drain and source in either order, and the measurement took the source from the pin order, so for half the fingers it read gate to output. The measurement now takes the source as the conducting side (the lower diffusion of an nfet, the higher of a pfet), and a test holds the figures equal with the two pins swapped. The thick-oxide row stays at 2.29, 2.38 and 2.18 V at tt, slow and fast, as before the switches were drawn. The blocking diodes' Vgs now reads their forward drop (up to 1.32 V) while they conduct, where the pin order read 0.
- **Charge per transition at fast.** With both switches extracted the burst at fast draws 1.48 pC per transition against 1.27 pC on the schematic and the 1.5 pC limit (`signoff sim ... burst --corner fast`). The 318 fF that Magic lists from the drive plate to the gate is its metal4-over-metal3 overlap counted over the capacitor, in parallel with the device, and it accounts for only about 11 fC of the rise. The gate-side parasitics carry the rest: 61.5 fF from the metal3 plate to vss and 39.9 fF from the gate strap over the vhigh n-well, which the driver must also swing through the MIM. The margin is thin and is listed as such.
- **Charge per transition at fast, with the sequencer's output cell.** With the mid switch and recharge shifter extracted and the pins driven through the sequencer's own output cell and the input RC, the burst at fast drew 1.52 pC when the high switch turned off and 1.51 pC when the source switch did, against the 1.5 pC row (`signoff sim signoff/zanthra.toml burst --corner fast`, four blocks extracted). On the schematic the input RC alone adds 0.023 pC (1.308 against 1.285 pC), since each of these drivers is one inverter that then sees a slower input edge. The charge is mostly the gate node of the 624 um input pfet swung through the MIM, so both input pfets are now 528 um (88 fingers), which the edge rows can afford.

- **Bias generator extracted in the whole pulser.** With its layout key added, a burst at tt took 32.8 minutes of ngspice analysis against 13.7 minutes with four leaves extracted (`signoff sim` at tt, two or three runs at once). Magic gives every finger its own device, 922 in all against about 150 instances in the schematic, and the device evaluations set the time, since both runs took about 51,100 timepoints. KLU in place of ngspice's default sparse solver made the power bench slower, not faster. The whole-pulser configuration keeps the bias generator's schematic with its drawn well junctions, and `make five_leaves` runs the burst and start-up with all five leaves extracted outside CI.

- **Power bench time-out.** With the bias generator's junctions added, the power bench (nine microseconds of the whole pulser) passed its default 30 minute time-out in a clean-clone `.ci/run` with every core busy, and gave no value. It now has 60 minutes. A single tt run beside the fault stage took 15.4 minutes and met the row (0.236 mW). The power bench's own copy of the pulser had first lacked the new junction instance, which its netlist test caught.

## Simulation time

- **The bench clock set the time points.** A burst at tt (four leaves extracted) took 51,101 time points and 1,012 s of analysis. From the end of the burst to the release, 1.4 to 4.35 us, with nothing switching in the pulser, it still took about 8.5 points a nanosecond: the 200 MHz clock of the sequencer model passed through a DAC with 100 ps edges and two thin-oxide inverters before the co-simulation read it, and every edge was resolved in the analog solver. That analog copy drives no node of the IP and no figure. Fed straight from the digital ring, the run took 15,128 points and 224 s with figures within 0.1%, but the Icarus co-simulation cannot step back, and a rejected analog step after a clock event ended in a time-reversal error (3 of them at a 0.5 ns step cap, 17 at 2 ns), which voids a run. The clock now passes once through an analog node with 1 ps edges. With that clock and the step cap raised from 0.5 to 2 ns the run took 11,227 points and 175 s with no error. Against the old run, every burst figure moved by less than 0.2% (edge 6.146 against 6.153 ns, charge 1.1783 against 1.1785 pC, thin-oxide pair 1.80902 against 1.80904 V, idle offset unchanged); these runs were deck copies of `signoff sim signoff/zanthra.toml burst --corner tt`, schematic of the bias generator, the other four leaves extracted. The rails and power benches take the same 2 ns cap.

- **Stale pending row.** The clean-clone `.ci/run` of revision 0ff0a7a met every row and caught every planted fault, and still ended `SIGNOFF FAIL`, because the pending list kept the HD2 fault as not caught and signoff fails a pending row under which nothing fails. Revision 028a2fd removed the row, and its clean-clone `.ci/run` passed in 2,486 s.

- **Transistor HD2 within numerical noise of the agreement row.** The same tt burst gave a transistor HD2 of -53.36 dBc with the old clock, -53.43 and -53.27 dBc with the digital clock at 0.5 and 2 ns, -53.47 and -54.27 dBc with the sharp analog clock at 0.5 and 2 ns, -53.66 dBc at reltol 1e-4 and -53.49 dBc with a 0.1 ns cap. So at reltol 1e-3 the figure moves by up to 0.8 dB with the time steps, and its converged value is about -53.5 to -53.7 dBc. The model gave -50.45 dBc, so the landed 2.96 dB against the 3 dB agreement row was met only through that noise; with the sharp clock at 2 ns the agreement bench gave 3.86 dB (`signoff sim signoff/zanthra.toml agreement --corner tt`).

## Planted faults

- **Source MIM at a tenth, with the mid switch drawn.** The planted fault that draws the source MIM at a tenth of its size used to fail the HD2 row at slow (-23.2 dBc, schematic). With the mid switch extracted, the 528 um source input and the pins driven by the sequencer's output cells, the source input pfet no longer conducts at slow, so the model bench stops with no 10% or 90% point on its conduction edge, which is no catch, and tt and fast meet the row (-27.73 and -32.93 dBc). An eighth of the size still meets the row at slow (-26.35 dBc) and a ninth stops the bench again. A 100 kohm route on low_on stopped the delay fit at slow and tt. The fault stayed in, listed as not caught. With the bleeder in the model (see Model below), the model bench fits the weakened source switch at slow again, and the fault fails the HD2 row there at -22.29 dBc, with tt and fast at -32.75 dBc at best (fault stage of the clean-clone `.ci/run` of revision 0ff0a7a). The bleeder correction takes 0.5 to 1 mA out of each switch's measured current at the levels held 1 or 2 V from its rail, which had been booked to the switch; why the slow conduction edge is now found was not traced further.

## Model

- **Turn-on delay fitted against the idle level.** The first model started the output at vmid, while the transistor burst starts from the idle level, 4.76 V at tt (see the idle output above). The fit of the turn-on delays to the edges bench then moved the high switch's delay from 0.30 ns (as measured with the output held) to 0.59 ns to make up for the missing 0.24 V, and that error returned in every later period. The model's HD2 at tt was -48.8 dBc against -53.9 dBc from the transistor burst (`signoff sim signoff/zanthra.toml agreement --corner tt`), 5.1 dB apart. The edges bench now also reads the idle level before the opening edge and the model starts from it. The fitted delays are then within 0.04 ns of the held-output ones and the agreement is 0.45 dB.

- **Bleeder in the model.** The model had no bleeder. The switches bench read every switch's current as the current into the forced output less the capacitive part, so the 5 kohm bleeder's current was booked to whichever switch was on, and in the all-off ramp it was read as capacitance: 4.70 pF of output capacitance at tt, of which about 2.4 pF was the bleeder's (vmid - out)/R over a 0.25 V/ns ramp. Between the switches' conduction, in each dead time, the model's output then held its level while the transistors' moved toward vmid. The model now has the bleeder from the output to vmid in its load. The switches bench reads its conductance from the output held at vmid and at 0 V with every switch off and takes its current out of the capacitance and of every switch's table. On the tt agreement run's own block simulations (sharp clock, 2 ns cap), the bleeder reads 4.30 kohm, the output capacitance 2.28 pF, and the model's HD2 moves from -50.45 to -52.15 dBc, 2.16 dB from that run's transistor figure and about 1.4 dB from the converged one.

- **Agreement margin.** With out idling at vmid the burst's second harmonic fell to about -53 dBc at tt, where a small difference in dB is a small difference in volts. The sign-off run gives -50.45 dBc from the model against -53.40 dBc from the transistors, 2.96 dB against the 3 dB row (0.45 dB before, with the 200 kohm bleeder). That margin was within the transistor figure's numerical noise, and the bleeder entry above is the repair.

## HD2 at the rail crossings

- **Hot switches at the narrow crossing.** With vhigh 9.5 V and vmid 5.25 V the rails alone give -26.4 dBc with 70 ns high and low segments. At 85 C the switches' own level and edge asymmetry added to that, and `signoff/hd2_hot.toml` gave -25.77 dBc from the model and -25.71 dBc from the transistor burst at ff, 1.89 V, and -25.99 and -25.84 dBc at ss, 1.71 V (four blocks extracted, revision 6965b9c). In the model fitted at ff the high switch's making edge led the low switch's by about 1 ns (3.35 against 4.33 ns), which lengthens the positive half pulse, whose excursion is already the smaller. `make hd2_sweep` had run this crossing only at ss, -20 C and at tt, so the miss was not seen. The default setting is now 75 ns high and low and 25 ns mid, which keeps the 200 ns period and gives the imbalance less weight. In the CI run of revision 4db9929 hd2_hot gives -27.09 and -26.99 dBc at ff, 1.89 V, -27.22 and -27.13 dBc at ff, 1.71 V, and -27.32 and -27.11 dBc at ss, 1.71 V (model, then transistors), and `make hd2_sweep` on the same revision gives -27.1 dBc or better at all ten crossings (model, schematic). The shorter mid segment costs dead time. The sequencer keeps the dead time one clock under the 25 ns mid segment, so codes 4 and 5 both give 20 ns, and a burst at slow and 85 C (four blocks extracted, the bench's dead time edited) reached 8 of 16 plateaus with code 5, 14 of 16 with code 3 and 16 of 16 with code 2. By the same count the 70 and 30 ns setting left 5 and 10 ns of drive at codes 5 and 4 (not run). The longer codes are listed in `signoff/pending`. At tt, where vhigh is twice vmid, the model's HD2 moved from -52.15 to -51.44 dBc, against -54.17 dBc from the transistors now, so the agreement row went from 2.10 to 2.72 dB against its 3 dB (CI runs of 5ad64a0 and 4db9929).

## Sequencer and flow

- **Dead-time codes above 5.** The first-cut sequencer let codes 6 and 7 through as 30 and 35 ns whenever the segments were long enough. They are now taken as 5 (25 ns), and the sequencer bench sweeps every code.
- **Slow-corner setup slack.** With 1 ns input and output budgets the routed sequencer missed setup by 0.1 to 0.2 ns at the slow library, on the end-of-segment compare. Synthesis now maps against the slow library, and the three- and four-input OR cells are kept out, because their series pull-up was the slowest arc there (0.7 to 1.1 ns each). That left 15 ps. The compare also started from the segment decode and a width mux, so the segment length is now a register loaded with each segment, and the slack at slow is 0.217 ns (`signoff sim signoff/zanthra.toml flow`).
