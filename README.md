# Zanthra

Zanthra is a three-level transmit pulser IP on SKY130 for a wearable ultrasound patch. It drives a 5 MHz burst of up to 10 V peak-to-peak into a piezo element straight from 1.8 V logic. Every switch is a thin-oxide nfet_01v8 or pfet_01v8 input device under a g5v0d10v5 cascode whose gate sits on a decoupled bias rail, so the logic only moves small thin-oxide gates. The high-side and mid-level input gates are reached through capacitive level shifters (one MIM capacitor and one charge transistor each).

```
                 vhigh (9.5 to 10.5 V)                     vmid (4.75 to 5.25 V)
                    |                                        |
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
```

| block | file |
|---|---|
| high-side PMOS cascode switch with its level shifter | `circuits/high_switch.spice` |
| low-side NMOS cascode switch, gated from logic | `circuits/low_switch.spice` |
| diode-steered mid-level switch (sink and source branches) | `circuits/mid_switch.spice` |
| cascode bias generator | `circuits/cascode_bias.spice` |
| recharge shifter with rail-good sense | `circuits/recharge_shifter.spice` |
| top level, bleeder, estimated wiring between the blocks and the drawn blocks' well junctions | `circuits/pulser.spice` |
| layout of every block, with the shared drawing module | `layout/high_switch.py`, `layout/low_switch.py`, `layout/mid_switch.py`, `layout/recharge_shifter.py`, `layout/cascode_bias.py`, `layout/drawing.py` |
| transmit sequencer, run in ngspice through d_cosim | `rtl/tx_sequencer.sv` |
| its self-checking testbench and reset test (Icarus) | `benches/tx_sequencer_tb.sv`, `benches/tx_sequencer_reset_tb.sv` |
| the sequencer through the stock OpenROAD flow (sky130hd) | `flow/` |
| model of level errors and edge asymmetry | `model/pulser_model.py` |
| the model's block benches and fit | `benches/model_switches.sp`, `benches/model_edges.sp`, `scripts/model_bench.py` |

The datasheet is [doc/datasheet.md](doc/datasheet.md).

## Results

The figures below come from `signoff run signoff/zanthra.toml` in a clean-clone `.ci/run` of revision 4db9929, with the default 75 ns high and low and 25 ns mid segments; later revisions change documents and the pending list only. The high, low and mid switches and the recharge shifter are simulated from their extracted layouts (Magic, capacitance only), and the bias generator from its schematic, with the wiring between the blocks estimated. The pins are driven through the routed sequencer's own output cells. HD2 comes from the model (`model/pulser_model.py`), whose switch parameters the model bench fits at each corner and mismatch sample to block simulations of the same netlists (each switch's current against its drain-source voltage and its conduction edges with the output held, the output capacitance and the bleeder's conductance with every switch off, then one period into the piezo load). The agreement bench runs the transistor burst beside it at tt and compares the two HD2 figures over the same window. The sequencer's figures come from Icarus, and the flow's from OpenROAD on the routed sequencer (`flow/run_flow.py`, sky130hd, 5 ns clock, ss and ff libraries with a 5% derate). The corners are tt (27 C, 1.8 V, 10 V and 5 V rails), slow (ss, -20 C, 1.71 V, 9.5 V, 4.75 V, high resistance and capacitance) and fast (ff, 85 C, 1.89 V, 10.5 V, 5.25 V, low resistance and capacitance). The edge row also runs at slow and 85 C, the fast-cold thin-oxide row at fast and -20 C, and droop runs at 85 C at every corner. Mismatch is 8 fixed-seed samples at tt. Rows marked (project) are the project's own, in `signoff/zanthra.toml`.

| figure (bench) | limit | tt | slow | fast | mismatch |
|---|---|---|---|---|---|
| plateaus reached (burst) | at least 16 | 16 | 16 | 16 | |
| output swing (burst) | at least 8.5 V | 9.84 V | 9.35 V | 10.31 V | |
| slowest 10 to 90% edge of a 5 V step (burst) | at most 15 ns | 6.18 ns | 6.90 ns (-20 C), 8.58 ns (85 C) | 6.07 ns | |
| charge from 1.8 V per switch transition (burst) | at most 1.5 pC | 1.18 pC | 1.05 pC | 1.35 pC | |
| largest 1.8 V device terminal pair (burst) | at most 1.95 V | 1.809 V | 1.723 V | 1.898 V | 1.809 to 1.810 V |
| the same at fast and -20 C (burst, project) | at most 1.95 V | | | 1.900 V | |
| largest g5v0d10v5 gate-source (burst) | at most 5.5 V | 2.29 V | 2.37 V | 2.17 V | |
| largest g5v0d10v5 drain-source (burst) | at most 10.5 V | 8.64 V | 8.21 V | 9.09 V | |
| idle output less vmid (burst, project) | within 50 mV | -5.9 mV | -5.2 mV | 9.7 mV | -6.2 to -5.5 mV |
| out from its rest 2 us after the release (burst, project) | at most 10 mV | 2.5 mV | 2.7 mV | 2.3 mV | |
| level-shifter droop in 20 us at 85 C (droop) | at most 0.1 V | 0.80 mV | 2.39 mV | 2.25 mV | |
| average power at 5 kHz (power) | at most 0.4 mW | 0.241 mW | | | |
| largest 1.8 V device terminal pair during ramps (startup) | at most 1.95 V | 1.804 V | 1.715 V | 1.893 V | |
| largest g5v0d10v5 gate-source during ramps (startup) | at most 5.5 V | 3.06 V | 3.02 V | 3.08 V | |
| bias settling after the last rail (startup) | at most 100 us | 62.0 us | 85.1 us | 48.5 us | |
| bias rails from their designed operating point, every order (startup, project) | at most 50 mV | 2.1 mV | 25.0 mV | 3.1 mV | |
| voltage across the reference resistor, every order (startup, project) | at least 0.2 V | 0.354 V | 0.341 V | 0.365 V | |
| mid plateau distance from vmid, stretch (burst) | at most 0.7 V | 0.56 V | 0.62 V | 0.48 V | |
| slowest edge, stretch (burst) | at most 10 ns | 6.18 ns | 6.90 ns | 6.07 ns | |
| HD2 of the four-period burst (model) | at most -26 dBc | -51.44 dBc | -44.16 dBc | -52.96 dBc | -57.09 to -47.37 dBc |
| model HD2 against the transistor burst (agreement) | at most 3 dB | 2.72 dB | | | |
| sequencer testbench failures and unknown outputs after reset (sequencer) | 0 and 0 | 0 and 0 | | | |
| worst slack at slow and at fast, and violations, routed sequencer (flow) | at least 0 ns, 0 | 0.217 ns, 0.101 ns, 0 | | | |

The same runs print figures for the design review. They gate nothing.

| figure (burst) | tt | slow, -20 C | slow, 85 C | fast |
|---|---|---|---|---|
| 50% delay, worst of each making switch, high / sink / low / source (ns) | 4.57 / 3.36 / 4.10 / 3.46 | 5.36 / 3.73 / 4.46 / 3.97 | 6.11 / 4.71 / 5.84 / 4.59 | 4.20 / 3.39 / 4.19 / 3.18 |
| entering skew, high rise less low fall (budget 0.5 ns) | 0.47 ns | 0.89 ns | 0.27 ns | -0.20 ns |
| leaving skew, high fall less low rise (budget 0.5 ns) | -0.13 ns | -0.26 ns | 0.12 ns | 0.21 ns |
| half-pulse width difference | 0.60 ns | 1.15 ns | 0.27 ns | -0.41 ns |
| least cascode Vgs at the 10% point, high / sink / low / source (V) | 1.83 / 0.78 / 1.76 / 1.22 | 1.87 / 0.94 / 1.81 / 1.63 | 1.69 / 0.74 / 1.62 / 1.50 | 1.75 / 0.64 / 1.66 / 0.86 |
| largest bias-rail excursion to the end of the closing hold | 91 mV | 77 mV | 72 mV | 106 mV |
| largest voltage across a MIM, high / mid / low / bias / recharge blocks (V) | 8.35 / 5.00 / 1.81 / 2.31 / 1.81 | 7.91 / 4.75 / 1.72 / 2.39 / 1.72 | 7.92 / 4.75 / 1.71 / 2.07 / 1.72 | 8.79 / 5.25 / 1.90 / 2.21 / 1.90 |
| last enable edge until out stays within 10 mV of rest | 0.97 us | 1.05 us | 0.97 us | 0.96 us |
| ngspice transient points / analysis time | 11,200 / 1,022 s | 11,182 / 369 s | 11,123 / 377 s | 11,119 / 1,017 s |

The least sink and source cascode Vgs are read at the last period, when the element's motional current already moves out during the dead time before the mid switch turns on. The MIM figures are the largest voltage across any MIM of the block over the whole run; the kit's device documentation gives the MIM model's range as 0 to 5.0 V (MiM capacitor, spice model information), and the high coupler is beyond it (listed in `signoff/pending`). The analysis times are those of CI, with every configuration running at once on 8 cores.

At tt the power bench books 121 uW of idle power, and with the 5 kohm bleeder the average at 5 kHz is 0.241 mW. Its idle current is booked to each block, and the current that no block carries is below 0.01 uA on every rail.

![Burst at tt](doc/burst_tt.png)

The plot is drawn by `scripts/plot_burst.py` from the rawfile of the tt burst of that run, which `make burst` repeats (four blocks extracted, the bias generator as a schematic).

### Drawn blocks

All five blocks are drawn by one klayout.db script each (`layout/`, run by `make layout` into `build/gds/`), sharing the layer table and drawing primitives of `layout/drawing.py`. Each block has its own configuration of kind analog, whose bench runs the block alone: one 5 V step into the piezo load for each switch (sink and source steps for the mid switch), and the charge gates through a 10 us rail ramp for the recharge shifter. The bias generator's configuration holds each rail's offset and settling after power-up, the phase margin of its three helper loops, and, with the high switch as its load, each clamp rail's distance from its reference rail while vdd, then vmid, then vhigh ramp over 10 us, each settled before the next, and while vhigh is lost for 30 us and returns over 1 us (`bias_ramp`, at tt, slow, fast and ff at -20 C). The whole-pulser benches of `signoff/zanthra.toml` simulate the three switch blocks and the recharge shifter extracted (Magic, capacitance only), and the bias generator from its schematic with its drawn well junctions (`cascode_bias_wells` in `circuits/pulser.spice`). The bias generator's extraction has 922 devices against about 150 instances in its schematic, because every finger becomes a device. A burst at tt with all five leaves extracted took 32.8 minutes of ngspice analysis against 13.7 minutes with four, each beside two or three other runs, so the corners and mismatch samples of the burst would take CI far past its time. This is listed in `signoff/pending`. The wiring between the blocks is still an estimate in `circuits/pulser.spice`, since the blocks are not placed together yet.

`make five_leaves` runs the burst and start-up with all five leaves extracted, from `offline/five_leaves.toml`, outside CI. The start-up figures below come from `signoff sim offline/five_leaves.toml startup --corner tt,slow,fast --samples 0 -j 3` on revision 89867e2. The tt burst came from `signoff sim offline/five_leaves.toml burst --corner tt --samples 0` on revision 0ff0a7a, with the earlier 70 ns and 30 ns segments, the junctions, the bench clock on one sharp analog node and the 2 ns step cap.

| figure (bench), five leaves extracted | limit | tt | slow | fast |
|---|---|---|---|---|
| output swing (burst) | at least 8.5 V | 9.83 V | | |
| slowest 10 to 90% edge (burst) | at most 15 ns | 6.13 ns | | |
| charge per switch transition (burst) | at most 1.5 pC | 1.18 pC | | |
| largest 1.8 V device terminal pair (burst) | at most 1.95 V | 1.809 V | | |
| idle output less vmid (burst, project) | within 50 mV | -5.9 mV | | |
| largest 1.8 V device terminal pair during ramps, the startup bench's orders (startup) | at most 1.95 V | 1.804 V | 1.715 V | 1.893 V |
| largest g5v0d10v5 gate-source during ramps (startup) | at most 5.5 V | 3.06 V | 3.02 V | 3.08 V |
| bias settling after the last rail (startup) | at most 100 us | 66.0 us | 89.1 us | 51.7 us |
| bias rails from their designed operating point (startup, project) | at most 50 mV | 3.6 mV | 25.0 mV | 3.2 mV |
| voltage across the reference resistor (startup, project) | at least 0.2 V | 0.355 V | 0.341 V | 0.365 V |

The tt burst met every row of the burst at tt, and its three runs (27, -20 and 85 C, three at once) took 574 to 605 s of ngspice analysis each, about three times a four-leaf burst. The start-up runs include the junctions. They ran the startup bench's seven orders with 10 us ramps: all three rails together, each rail first with the other two together 10 us later, and each rail 10 us after the other two together (vdd and vmid together, then vhigh, among them). The order vdd, then vmid, then vhigh, each settled before the next, is not among them. The bias generator's own configuration runs it with the block extracted and the high switch as its load (`bias_ramp`), and it is recorded over vhigh ramp times below. The bursts at slow and fast with five leaves have not been run on this revision.

`make ramp_sweep` (run once on revision 89867e2) runs the bias generator's ramp bench at fast (85 C) with vhigh ramping last, after vdd and vmid have settled, over 1 to 100 us and without the loss (bias generator extracted, high switch schematic). Each figure is the largest distance over the run, on the side that stresses the thin-oxide devices. The high gate's lag is the input pfet's gate-source and is listed in `signoff/pending`. Ramps slower than 100 us, other corners and the other orders at ramp times other than 10 us were not run. During the search for the fix, 30 us ramps of all three rails at ff, -20 C gave at most 1.72 V on the extracted netlist with the final capacitances added as ideal capacitors.

| vhigh ramp | vhigh less clamp_high | vmid less clamp_source | clamp_sink less vmid | clamp_low | vhigh less the high gate |
|---|---|---|---|---|---|
| 1 us | 1.382 V | 1.452 V | 1.361 V | 1.562 V | 2.826 V |
| 3 us | 1.410 V | 1.452 V | 1.361 V | 1.562 V | 2.131 V |
| 10 us | 1.568 V | 1.452 V | 1.360 V | 1.540 V | 1.466 V |
| 30 us | 1.690 V | 1.452 V | 1.372 V | 1.511 V | 0.995 V |
| 100 us | 1.560 V | 1.452 V | 1.493 V | 1.430 V | 0.637 V |

Sizes and MIM shares are printed from the GDS by `scripts/layout_summary.py`. The MIM share is the footprint of both MIM layers over the block's area. Wiring capacitance, DRC, LVS and the rows come from `signoff run signoff/BLOCK.toml` on this revision.

| block | size | area | MIM share | wiring capacitance | DRC, LVS | rows at tt / slow / fast |
|---|---|---|---|---|---|---|
| high_switch | 105.2 x 67.4 um | 7,089 um2 | 53% | 1,151 fF | clean, match | edge 5.38 / 5.84 / 5.39 ns; 1.8 V pair 1.806 / 1.723 / 1.909 V |
| low_switch | 43.8 x 42.2 um | 1,848 um2 | 3% | 251 fF | clean, match | edge 4.31 / 4.08 / 5.02 ns; 1.8 V pair 1.806 / 1.723 / 1.909 V |
| mid_switch | 304.2 x 74.8 um | 22,766 um2 | 21% | 2,186 fF | clean, match | sink edge 4.26 / 4.11 / 4.93 ns; source edge 5.01 / 5.33 / 5.07 ns; 1.8 V pair 1.808 / 1.719 / 1.898 V |
| recharge_shifter | 145.1 x 165.5 um | 24,019 um2 | 5% | 730 fF | clean, match | 1.8 V pair 1.800 / 1.710 / 1.890 V; g5v0d10v5 gate-source 1.57 / 1.62 / 1.65 V; least charge drive 1.33 / 1.42 / 1.24 V |
| cascode_bias | 1006.6 x 449.5 um | 452,419 um2 | 18% | 33,797 fF | clean, match | rail offset 0.018 / 0.030 / 0.017 V; settling 66.5 / 84.9 / 55.6 us; helper phase margin 52.3 / 52.3 / 51.9 degrees; clamp offset through the ramps 1.482 / 1.417 / 1.568 V (1.642 V at ff, -20 C) |
| core sum, five blocks | | 508,139 um2 | 18% | 38,115 fF | | |

![High switch](doc/layout_high_switch.png)
![Low switch](doc/layout_low_switch.png)
![Mid switch](doc/layout_mid_switch.png)
![Recharge shifter](doc/layout_recharge_shifter.png)
![Bias generator](doc/layout_cascode_bias.png)

The plots are drawn from the GDS by `scripts/plot_layout.py` (`make layout_plots`). How each block is drawn, the metal sized for the switch current, and each step bench run once with wire resistance (outside CI) are in `doc/layout_notes.md`.

### Crossings

`make crossings` runs each block's shortest bench at eight crossings of process, supply, temperature, rails and passives, and an abort, a reset and a 100 us hold at slow and fast. It takes about 22 minutes on three cores and is not part of CI. On revision 4db9929 every crossing met every row that applies to it (`doc/crossings.md`).

### HD2 at the rail crossings

`make hd2_sweep` fits the model at ten rail crossings (vhigh 9.5 V with vmid 5.25 V, and 10.5 V with 4.75 V, at tt and at the slow or fast process, cold and hot) and sweeps the high and low width in 5 ns steps, then runs the transistor burst beside the model at five of them (schematic). With the default 75 ns every crossing meets -26 dBc, by 1.1 dB at worst (ff, 85 C, 1.89 V, 9.5 V and 5.25 V), and the model and the transistors agree within 0.28 dB where both ran. Widths below 75 ns miss at some or all of them, 70 ns at the four hot narrow crossings. In CI, `signoff/hd2_hot.toml` runs the model and the transistor burst beside it with vhigh 9.5 V and vmid 5.25 V at 85 C and four leaves extracted, and gives -27.09 and -26.99 dBc at ff, 1.89 V, -27.22 and -27.13 dBc at ff, 1.71 V, and -27.32 and -27.11 dBc at ss, 1.71 V (model, then transistors). The table is in `doc/hd2_sweep.md`, run on revision 4db9929.

## Running

The project needs the `signoff` command, ngspice 45 with d_cosim and Icarus Verilog 13, OpenROAD and Yosys with OpenROAD-flow-scripts under `$FLOW_HOME`, the SKY130 PDK under `$PDK_ROOT`, and Python 3 with the packages in `requirements.txt` (numpy, pytest, matplotlib and the klayout module that draws the layouts; `python3 -m pip install -r requirements.txt`). `signoff` is the project's sign-off tool. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Run the burst at the typical corner and draw its waveform (`build/burst_tt.png`):

```
make burst
```

Run the tests (pytest on the measurement code, then the layouts and `signoff run` on every configuration in `signoff/`, all configurations at once):

```
make test
```

`make bench BENCH=startup CORNER=slow` runs any bench at any corner, `make crossings` runs the crossings, `make hd2_sweep` records the model's HD2 at the rail crossings and `make plots` draws the datasheet's curves and `make layout_plots` the layout plots. CI runs `.ci/run`, which installs the packages and calls `make test`. A clean-clone `.ci/run` of revision 4db9929, with an empty HOME and alone on the machine, passed in 2,775 s (46 minutes) of wall time on 8 cores. The 30 minutes aimed for are not reached yet.

## Status

`signoff run` ends `SIGNOFF PASS` on `signoff/high_switch.toml`, `signoff/low_switch.toml`, `signoff/mid_switch.toml`, `signoff/recharge_shifter.toml` and `signoff/cascode_bias.toml`, each on its extracted layout, `SIGNOFF PASS` on `signoff/hd2_hot.toml`, and `SIGNOFF OPEN` on `signoff/zanthra.toml`, in the clean-clone `.ci/run` of revision 4db9929. There every row of the whole pulser was met at every corner and sample, all three planted faults failed their rows, and the only open item was the charge goal. Only `SIGNOFF PASS` is signed off.

`signoff/pending` lists what is still open:
- the project's goal of at most 1.35 pC per transition is missed at fast, with 1.352 pC;
- the bias generator is drawn and signs off on its own, but the whole-pulser benches of CI still simulate its schematic (with its drawn well junctions), because a burst with it extracted takes about three times as long;
- the high coupler holds about 8.8 V across a MIM whose model the kit documents from 0 to 5.0 V;
- three budgets of the architecture (entering skew, clamp-rail excursion, clamp offset in the pulser);
- the high and low width settings below 75 ns, which miss the HD2 row at some rail crossings (model), and dead times of 15 ns and more at the default segments, which leave the mid switch too little of its 25 ns segment at slow and 85 C;
- the high input gate falls up to 2.8 V behind vhigh when vhigh ramps or returns within a few microseconds, since the charge pfet is sized for 10 us ramps.

The other goals are met: every 1.8 V pair within 1.92 V in the burst and at start-up, and HD2 at or below -40 dBc at every corner. The blocking diodes' reverse recovery is not simulated, because the PDK's junction model has no transit time. Substrate currents are not simulated either.

The design review is kept in `doc/design_review.rst`, and the design failures met while building are in `doc/design_notes.md`.
