# Zanthra transmit pulser

Zanthra is a three-level transmit pulser IP on SKY130 for a wearable ultrasound patch. It drives a burst of up to 10 V peak-to-peak at 5 MHz into a piezo element, between the 0, 5 and 10 V rails, straight from 1.8 V logic. Every switch is a thin-oxide input device (nfet_01v8 or pfet_01v8) under a g5v0d10v5 cascode whose gate sits on a decoupled bias rail. The logic therefore moves only small thin-oxide gates, and no thick-oxide gate driver or latch level shifter is needed. The high-side and mid-level input gates sit on their own rails and are reached through capacitive level shifters, each one MIM capacitor with one charge transistor. A SystemVerilog sequencer clocked at 200 MHz makes the burst.

## Block diagram

```
                 vhigh (9.5 to 10.5 V)                      vmid (4.75 to 5.25 V)
                    |                                         |
  high_on -[driver]-||- high gate -- pfet_01v8 -- pfet_g5v0d10v5 --+
                   MIM  charge pfet   clamp nfet to clamp_high      |  cascode gate on gate_high
                                                                    |
  mid_sink_on -[driver]-||-> sink:   out -> diode -> nfet_g5v0d10v5 -> nfet_01v8 -> vmid
  mid_source_on -[driver]-||-> source: vmid -> pfet_01v8 -> pfet_g5v0d10v5 -> diode -> out
                                                                    |
  low_on -[driver]------------> nfet_01v8 -- nfet_g5v0d10v5 --------+---- out ---- piezo
                                clamp pfet to clamp_low             |  cascode gate on gate_low
                                                         bleeder (res_xhigh_po) to vmid
  recharge --> recharge_shifter --> charge_high_n, charge_sink, charge_source_n
  cascode_bias --> clamp and gate rails of each switch (decoupled, replica-tracked)

  clk, start, abort, settings --> tx_sequencer --> high_on, mid_sink_on, mid_source_on, low_on, recharge
```

| block | contents | view |
|---|---|---|
| high_switch | driver, 7.4 pF MIM, charge pfet, 528 um input pfet, clamp, 1200 um cascode | drawn, extracted |
| low_switch | two-stage driver, 162 um input nfet, clamp, 500 um cascode | drawn, extracted |
| mid_switch | sink and source branches, each with level shifter, input device, clamp, cascode and gate-shorted blocking diode | drawn, extracted |
| cascode_bias | clamp and gate rails of the four switches, power-up clamps, compensated helper loops | drawn and extracted on its own; schematic with its drawn well junctions in the whole-pulser benches |
| recharge_shifter | charge-gate shifter with rail-good sense | drawn, extracted |
| tx_sequencer | burst sequencer, 200 MHz | RTL, routed on sky130hd |

## Pins

| pin | direction | level | function |
|---|---|---|---|
| vhigh | supply | 9.5 to 10.5 V | high rail |
| vmid | supply | 4.75 to 5.25 V | mid rail, sources and sinks current |
| vdd | supply | 1.71 to 1.89 V | drivers, recharge shifter input and bias reference |
| vss | ground | 0 V | low rail and substrate |
| high_on, mid_sink_on, mid_source_on, low_on | input | 1.8 V logic, active high | switch enables, from the sequencer; each through an RC of about 6 kohm and 20 to 55 fF (about 0.3 ns) |
| recharge | input | 1.8 V logic, active high | charge transistors on (the default); through the same kind of RC |
| out | output | 0 to 10.5 V | to the piezo element |

The sequencer's own ports are below.

| port | width | function |
|---|---|---|
| clk | 1 | 200 MHz clock |
| rst_n | 1 | asynchronous reset, active low |
| start | 1 | a rising edge starts one burst (synchronised) |
| abort | 1 | ends a burst through the closing mid hold (synchronised) |
| dead_time | 3 | dead time in clocks, 1 to 5 (5 to 25 ns) |
| high_low_width | 6 | high and low segment length in clocks |
| mid_width | 6 | mid segment length in clocks |
| periods | 4 | burst length in periods, 0 taken as 1 |
| high_on, mid_sink_on, mid_source_on, low_on, recharge | 1 each | to the pulser pins |
| busy | 1 | high from start to the release |

## Operating conditions

| quantity | min | typ | max |
|---|---|---|---|
| vhigh | 9.5 V | 10 V | 10.5 V |
| vmid | 4.75 V | 5 V | 5.25 V |
| vdd | 1.71 V | 1.8 V | 1.89 V |
| temperature | -20 C | 27 C | 85 C |
| clock | | 200 MHz | |
| load | BVD piezo: 50 pF clamped, 500 ohm + 5 pF + 203 uH motional (5 MHz) | | |
| burst rate | | 5 kHz | |

## Operation

A burst starts when `start` rises. The sequencer drops `recharge` and, 200 ns later, turns on sink and source together for one mid segment. Then come the periods, each of four segments (high, mid after high, low, mid after low). Each segment starts by turning off the switch that held the previous level, and its own switch turns on one dead time later, so no two switches that would short a rail ever conduct together. The default setting is a 5 ns dead time, 75 ns high and low segments and 25 ns mid segments, which makes a 200 ns (5 MHz) period. After the last period sink and source stay on for a 3 us closing mid hold, while the motional current of the piezo decays. Then every enable falls, `recharge` rises one clock later, and the bleeder holds the output near vmid until the next burst. An abort takes the same closing hold.

The level-shifted gates hold their charge while `recharge` is low. The recharge shifter keeps the charge transistors on whenever `recharge` is high, vdd is absent or the high and mid rails have not settled, so the shifted gates follow the rails during power-up. Its rail-good delay of about 20 us also covers vdd arriving last, so a gate is never armed while its driver is still rising.

Between bursts a 5 kohm res_xhigh_po bleeder holds the output at vmid. Inside the mid switch's dead band (about 0.65 V either side of vmid) the element rings through the closing hold, and out comes within 10 mV of its rest about 1 us after the last enable edge. The benches drive every pin through the cell that the routed sequencer places at each output (sky130_fd_sc_hd__clkdlybuf4s15_1) and its routed port wire, with 10 fF estimated between the sequencer and the pulser.

## Electrical characteristics

The figures come from `signoff run signoff/zanthra.toml`, the run that `.ci/run` makes, on a clean clone of revision 4db9929, with the default setting. Transistor figures come from ngspice with the high, low and mid switches and the recharge shifter extracted from their layouts (Magic, capacitance only), the bias generator from its schematic, the wiring between the blocks estimated, and the pins driven through the routed sequencer's own output cells. HD2 comes from the Python model, fitted at each corner to block simulations of the same netlists, with the bleeder in its load. Min and max are taken over the tt, slow and fast corners, or over the 8 mismatch samples at tt on the rows that say so, and typ is tt.

| parameter | condition | min | typ | max | specification | source |
|---|---|---|---|---|---|---|
| output swing | four-period burst | 9.35 V | 9.84 V | 10.31 V | at least 8.5 V | burst, extracted |
| plateaus that reach their level | four-period burst | 16 | 16 | 16 | 16 | burst, extracted |
| 10 to 90% time of a 5 V step, slowest | every edge of the burst | 6.07 ns | 6.18 ns | 8.58 ns (slow, 85 C) | at most 15 ns at slow | burst, extracted |
| charge from vdd per switch transition | level shifter included | 1.05 pC | 1.18 pC | 1.35 pC | at most 1.5 pC | burst, extracted |
| largest 1.8 V device terminal pair | whole burst, tail included | 1.723 V | 1.809 V | 1.898 V | at most 1.95 V | burst, extracted |
| the same, 8 mismatch samples | tt | 1.809 V | | 1.810 V | at most 1.95 V | burst, extracted |
| the same at ff, -20 C, 1.89 V, 10.5 V, 5.25 V | whole burst | | | 1.900 V | at most 1.95 V (project) | burst, extracted |
| largest g5v0d10v5 gate-source | whole burst | 2.17 V | 2.29 V | 2.37 V | at most 5.5 V | burst, extracted |
| largest g5v0d10v5 drain-source | whole burst | 8.21 V | 8.64 V | 9.09 V | at most 10.5 V | burst, extracted |
| largest voltage across a MIM | whole burst, high coupler | 7.91 V | 8.35 V | 8.79 V | kit documentation 0 to 5.0 V (not met) | burst, extracted |
| idle output less vmid | operating point before the burst | -5.9 mV | -5.9 mV | 9.7 mV | within 50 mV (project) | burst, extracted |
| the same, 8 mismatch samples | tt | -6.2 mV | | -5.5 mV | within 50 mV (project) | burst, extracted |
| out from its idle level 2 us after the release | | 2.3 mV | 2.5 mV | 2.7 mV | at most 10 mV (project) | burst, extracted |
| last enable edge until out stays within 10 mV of rest | | 0.96 us | 0.97 us | 1.05 us | | burst, extracted |
| level-shifter gate droop | 20 us after a recharge, 85 C | 0.80 mV | 0.80 mV | 2.39 mV | at most 0.1 V | droop, extracted |
| average power, all rails | 5 kHz bursts, tt | | 0.241 mW | | at most 0.4 mW | power, extracted |
| largest 1.8 V terminal pair during power-up | rails ramping in 10 us, all three together, each rail first with the other two together 10 us later, and each rail 10 us after the other two together, recharge low and high, bias generator as a schematic | 1.715 V | 1.804 V | 1.893 V | at most 1.95 V | startup, extracted |
| largest clamp rail distance from its reference rail during power-up | vdd, then vmid, then vhigh over 10 us each, each settled before the next, then vhigh lost for 30 us and returned over 1 us, high switch as the load | 1.417 V | 1.482 V | 1.568 V (1.642 V at -20 C) | at most 1.95 V (project) | bias_ramp, bias generator extracted |
| largest g5v0d10v5 gate-source during power-up | the same | 3.02 V | 3.06 V | 3.08 V | at most 5.5 V | startup, extracted |
| bias settling after the last rail | within 50 mV | 48.5 us | 62.0 us | 85.1 us | at most 100 us | startup, extracted |
| bias rails from their designed operating point | end of every order | 2.1 mV | 2.1 mV | 25.0 mV | at most 50 mV (project) | startup, extracted |
| voltage across the reference resistor (I1 R0) | end of every order | 0.341 V | 0.354 V | 0.365 V | at least 0.2 V (project) | startup, extracted |
| HD2 of the four-period burst | rectangular window, untrimmed | -52.96 dBc | -51.44 dBc | -44.16 dBc | at most -26 dBc | model |
| the same, 8 mismatch samples | tt | -57.09 dBc | | -47.37 dBc | at most -26 dBc | model |
| model HD2 against the transistor burst | tt | | 2.72 dB | | at most 3 dB | agreement, model and extracted |
| mid plateau distance from vmid (stretch) | four-period burst | 0.48 V | 0.56 V | 0.62 V | at most 0.7 V | burst, extracted |
| sequencer testbench failures | every setting, aborts, restarts | | 0 | | 0 | sequencer, RTL in Icarus |
| unknown sequencer outputs after reset | reset at eight moments | | 0 | | 0 | sequencer, RTL in Icarus |
| worst slack at slow | 200 MHz, 5% derate | | 0.217 ns | | at least 0 | flow, routed on sky130hd |
| worst slack at fast | 200 MHz, 5% derate | | 0.101 ns | | at least 0 | flow, routed on sky130hd |
| routing and DRC violations | routed sequencer | | 0 | | 0 | flow, routed on sky130hd |

"Extracted" means the four drawn blocks above from their layouts, with the bias generator as a schematic. The power-up rows cover 10 us ramps in the orders named. The clamp rails were also run at fast with vhigh ramping last over 1 to 100 us (`make ramp_sweep`, README), where the largest distance is 1.69 V at 30 us. Slower ramps, and other ramp times in the other orders, were not run. Ramps faster than about 5 us take the high input gate more than 1.95 V behind vhigh (listed below). At slow the edge runs at -20 C (6.90 ns) and at 85 C (8.58 ns), the two temperatures that the specification names. The power row is set at the typical corner only. Rows marked (project) are the project's own, from `signoff/zanthra.toml`.

HD2 is taken over a rectangular window of exactly four periods (800 ns) that starts at the first sink-off edge, the start of the first high segment, after the 25 ns opening mid segment. Windows started a few ns either side of it give figures several dB apart on the transistor waveform, so the window belongs with the figure.

The largest voltage across a MIM is that of the high coupler, which holds vhigh less the driver level. The kit's device documentation gives the MIM model's range as 0 to 5.0 V across the plates (MiM capacitor, spice model information). The technique of the specification, one MIM per shifted gate driven from the vdd domain, needs this, and no series pair of the two MIM layers brings both dielectrics under 5.0 V at 10.5 V. The sink and source couplers hold vmid, up to 5.25 V at fast. This is listed as open.

At the rail crossings (vhigh 9.5 V with vmid 5.25 V, and 10.5 V with 4.75 V) the rails alone make the high and low excursions unequal, and the hot switches add their own level and edge asymmetry at the narrow one. The default 75 ns high and low segments give this imbalance less weight than shorter ones. With vhigh 9.5 V and vmid 5.25 V at 85 C and the four blocks extracted, `signoff/hd2_hot.toml` gives -27.09 and -26.99 dBc at ff, 1.89 V, -27.22 and -27.13 dBc at ff, 1.71 V, and -27.32 and -27.11 dBc at ss, 1.71 V (model, then transistors, CI run of revision 4db9929). The sweep over every width setting at ten crossings is in [HD2 at the rail crossings](hd2_sweep.md), from `make hd2_sweep` (model, schematic). There the default setting meets the row at every crossing, by 1.1 dB at worst, and the earlier 70 ns default misses at the four hot narrow crossings. Shorter high and low segments miss the row (listed below).

## Curves

![Burst at the three corners](datasheet_burst.png)

![Spectrum of the burst](datasheet_spectrum.png)

![Edges at the slow corner](datasheet_edges.png)

![Start-up](datasheet_startup.png)

The curves are drawn by `scripts/plot_datasheet.py` from the rawfiles of `make plots`, which runs the burst at tt, slow (-20 C) and fast (85 C) and start-up at tt. The curves on this page were drawn from the rawfiles of the clean-clone sign-off run of revision 4db9929, which runs the same benches at the same corners, with the four drawn blocks extracted and the bias generator as a schematic. The edges are those of the fourth period, each aligned to the 50% point of the enable that makes it.

## Sequencer

The sequencer is `rtl/tx_sequencer.sv`. The same file runs inside the analog benches through ngspice's d_cosim, in the Icarus testbench and reset test, and through the stock OpenROAD flow on sky130hd (`flow/run_flow.py`). Routed at a 5 ns clock, it takes 4,436 um2 of standard cells at 54% utilisation. Its slack is read on the routed design with one corner loaded at a time (ss at 100 C and 1.60 V, ff at -40 C and 1.95 V), with the 5% derate. The slow slack is a setup check and the fast one a hold check.

| setting | code | interval |
|---|---|---|
| dead time | 1 to 5 (0 taken as 1, above 5 taken as 5) | 5 to 25 ns, and always one clock shorter than the shortest segment |
| high and low segment | 2 to 63 | 10 to 315 ns |
| mid segment | 2 to 63 | 10 to 315 ns |
| periods | 1 to 15 (0 taken as 1) | |
| recharge low ahead of the first edge | fixed | 200 ns |
| closing mid hold | fixed | 3 us |

A 5 MHz burst needs the high and low segment and the mid segment to add up to 100 ns. The mid segment must also hold its level after the dead time. At the default segments a 5 or 10 ns dead time reaches every plateau at slow and 85 C, but 15 ns and the 20 ns that codes 4 and 5 both give do not (listed below). A longer dead time needs a longer mid segment, and shorter high and low segments miss HD2 at the rail crossings. Settings are taken when a burst starts. A start while a burst runs is ignored. A reset during a burst drops every enable and raises `recharge` on the same clock, so it does not keep the one-clock order that the end of a burst keeps. The reset cases of `make crossings` apply it at eight phases of the fourth period at slow and fast, and every rating is met there (schematic).

## Layout

| block | size | area | MIM share | wiring capacitance | DRC, LVS |
|---|---|---|---|---|---|
| high_switch | 105.2 x 67.4 um | 7,089 um2 | 53% | 1,151 fF | clean, match |
| low_switch | 43.8 x 42.2 um | 1,848 um2 | 3% | 251 fF | clean, match |
| mid_switch | 304.2 x 74.8 um | 22,766 um2 | 21% | 2,186 fF | clean, match |
| recharge_shifter | 145.1 x 165.5 um | 24,019 um2 | 5% | 730 fF | clean, match |
| cascode_bias | 1006.6 x 449.5 um | 452,419 um2 | 18% | 33,797 fF | clean, match |
| core, five blocks | | 508,139 um2 | 18% | 38,115 fF | |

Every block is drawn by its own script in `layout/`, and the figures come from `signoff run signoff/BLOCK.toml` on this revision (Magic extraction, capacitance only). The MIM share is the footprint of both MIM layers over the block's area, printed by `scripts/layout_summary.py`. The blocks are not yet placed together, so the wiring between them is estimated in the pulser netlist. The bias generator is simulated from its schematic in the whole-pulser benches.

![High switch](layout_high_switch.png)
![Low switch](layout_low_switch.png)
![Mid switch](layout_mid_switch.png)
![Recharge shifter](layout_recharge_shifter.png)
![Bias generator](layout_cascode_bias.png)

## What was not simulated

- Reverse recovery of the blocking diodes. The PDK's junction model has no transit time.
- Substrate currents, including the vertical bipolar paths of the wells. ngspice does not show them.
- The noise of the clocked circuit. ngspice has no periodic noise analysis and its devices are silent in transient, and no estimate from `.noise` has been made.
- The bias generator after extraction inside the whole pulser's sign-off run. Its drawn well junctions are in the pulser netlist, and outside CI the pulser's start-up with all five leaves extracted was run at tt, slow and fast and its burst at tt (README, drawn blocks).
- Wire resistance, except in the single runs of the high, low and mid switches' step benches and the recharge shifter's ramp recorded in doc/layout_notes.md. The bias generator's run with wire resistance did not finish.
- The model's HD2 has been compared with the transistors at tt in the sign-off run, at the three hot narrow crossings of `signoff/hd2_hot.toml` and at five rail crossings of `make hd2_sweep` (schematic), and nowhere else.

## Unmet figures

Every row of the specification is met at tt, slow and fast in the sign-off run. These figures are still open and are listed in the project's pending list:

| figure | value | target | run | cause |
|---|---|---|---|---|
| charge per transition (goal of the project) | 1.352 pC at fast | at most 1.35 pC | burst, extracted | the 528 um input pfet's gate node swung through the MIM |
| largest voltage across a MIM | 8.8 V at fast (high coupler) | kit documentation: 0 to 5.0 V | burst, extracted | one MIM per shifted gate holds vhigh less the driver level, as the technique of the specification needs |
| entering skew (high rise less low fall, 50% delay) | 0.89 ns at slow, -20 C | within 0.5 ns (architecture budget) | burst, extracted | the PMOS input gate swings only about 0.95 vdd, so its current does not track temperature as the NMOS path does |
| clamp-rail excursion over a burst | 141 mV | within 50 mV (architecture budget) | rails bench, eight periods, schematic, earlier revision | the class-A bias followers run in subthreshold |
| clamp offset in the pulser | 1.401 V (clamp_low, fast) | 1.2 to 1.35 V (architecture budget) | startup, extracted | the off switches' leakage loads the class-A followers |
| HD2 at the rail crossings with high and low segments below 75 ns | -25.8 dBc at 70 ns (ff, 85 C, 9.5 V and 5.25 V), -15.6 dBc at 10 ns (ss, -20 C, 9.5 V and 5.25 V) | at most -26 dBc | `make hd2_sweep`, model, schematic | the unequal excursions weigh more in shorter segments |
| plateaus with dead times of 15 ns and more at the default segments | 14 of 16 at 15 ns, 8 of 16 at code 5 (20 ns), slow, 85 C | 16 | burst with its dead time edited, extracted | the mid switch turns on 10 or 5 ns before its 25 ns segment ends |
| high input gate behind vhigh during a fast vhigh ramp | 2.83 V (1 us ramp), 2.78 V (1 us return after a loss), fast | at most 1.95 V | bias_ramp and `make ramp_sweep`, bias generator extracted, high switch schematic | the charge pfet slews the high coupler for 10 us ramps |

The skew and clamp figures are budgets of the architecture, not rows of the specification. The HD2 row is met with them at every corner. The planted fault of the HD2 row (a source MIM at a tenth of its size) fails the row at slow (-22.38 dBc, model) in the fault stage of the run of revision 4db9929.
