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

The figures below come from `signoff run signoff/zanthra.toml` on the revision that added this table, the same run that `.ci/run` makes. The high and low switches are simulated from their extracted layouts (Magic, capacitance only), and the mid switch, bias generator and recharge shifter from their schematics with estimated wire loads. HD2 comes from the model (`model/pulser_model.py`), whose switch parameters the model bench fits at each corner and mismatch sample to block simulations of the same netlists (each switch's current against its drain-source voltage and its conduction edges with the output held, then one period into the piezo load). The agreement bench runs the transistor burst beside it at tt and compares the two HD2 figures over the same window. The sequencer's figures come from Icarus, and the flow's from OpenROAD on the routed sequencer (`flow/run_flow.py`, sky130hd, 5 ns clock, ss and ff libraries with a 5% derate). The corners are tt (27 C, 1.8 V, 10 V and 5 V rails), slow (ss, -20 C, 1.71 V, 9.5 V, 4.75 V, high resistance and capacitance) and fast (ff, 85 C, 1.89 V, 10.5 V, 5.25 V, low resistance and capacitance). The edge row also runs at slow and 85 C, and droop runs at 85 C at every corner. Mismatch is 8 fixed-seed samples at tt.

| figure (bench) | limit | tt | slow | fast | mismatch |
|---|---|---|---|---|---|
| plateaus reached (burst) | at least 16 | 16 | 16 | 16 | |
| output swing (burst) | at least 8.5 V | 9.87 V | 9.37 V | 10.34 V | |
| slowest 10 to 90% edge of a 5 V step (burst) | at most 15 ns | 5.76 ns | 6.23 ns (-20 C), 7.93 ns (85 C) | 5.82 ns | |
| charge from 1.8 V per switch transition (burst) | at most 1.5 pC | 1.33 pC | 1.19 pC | 1.48 pC | |
| largest 1.8 V device terminal pair (burst) | at most 1.95 V | 1.876 V | 1.817 V | 1.949 V | 1.872 to 1.880 V |
| largest g5v0d10v5 gate-source (burst) | at most 5.5 V | 2.29 V | 2.38 V | 2.18 V | |
| largest g5v0d10v5 drain-source (burst) | at most 10.5 V | 8.65 V | 8.22 V | 9.10 V | |
| level-shifter droop in 20 us at 85 C (droop) | at most 0.1 V | 0.22 mV | 0.93 mV | 0.46 mV | |
| average power at 5 kHz (power) | at most 0.4 mW | 0.226 mW | | | |
| largest 1.8 V device terminal pair during ramps (startup) | at most 1.95 V | 1.804 V | 1.715 V | 1.893 V | |
| largest g5v0d10v5 gate-source during ramps (startup) | at most 5.5 V | 3.09 V | 3.05 V | 3.10 V | |
| bias settling after the last rail (startup) | at most 100 us | 41.2 us | 50.8 us | 33.4 us | |
| mid plateau distance from vmid, stretch (burst) | at most 0.7 V | 0.54 V | 0.61 V | 0.46 V | |
| slowest edge, stretch (burst) | at most 10 ns | 5.76 ns | 6.23 ns | 5.82 ns | |
| HD2 of the four-period burst (model) | at most -26 dBc | -53.5 dBc | -45.1 dBc | -45.7 dBc | -65.2 to -51.1 dBc |
| model HD2 against the transistor burst (agreement) | at most 3 dB | 0.45 dB | | | |
| sequencer testbench failures and unknown outputs after reset (sequencer) | 0 and 0 | 0 and 0 | | | |
| worst slack at slow and at fast, and violations, routed sequencer (flow) | at least 0 ns, 0 | 0.217 ns, 0.101 ns, 0 | | | |

The same runs print figures for the design review. They gate nothing.

| figure (burst) | tt | slow, -20 C | slow, 85 C | fast |
|---|---|---|---|---|
| 50% delay, high rise / high fall / low fall / low rise (ns) | 3.67 / 2.69 / 3.38 / 2.69 | 4.14 / 2.67 / 3.40 / 2.87 | 4.98 / 3.83 / 4.87 / 3.65 | 3.51 / 3.03 / 3.72 / 2.69 |
| entering skew, high rise less low fall (budget 0.5 ns) | 0.29 ns | 0.73 ns | 0.11 ns | -0.57 ns |
| leaving skew, high fall less low rise (budget 0.5 ns) | -0.06 ns | -0.22 ns | 0.18 ns | 0.34 ns |
| half-pulse width difference | 0.35 ns | 0.95 ns | -0.28 ns | -0.92 ns |
| least cascode Vgs at the 10% point, high / sink / low / source (V) | 1.87 / 1.72 / 1.77 / 1.85 | 1.90 / 1.72 / 1.81 / 1.89 | 1.72 / 1.60 / 1.62 / 1.70 | 1.78 / 1.64 / 1.66 / 1.75 |
| largest bias-rail excursion over the burst | 93 mV | 79 mV | 75 mV | 102 mV |
| blocking diode Vds, sink / source (its Vgs is 0 while it blocks and at most 1.32 V, the forward drop, while it conducts) | 4.99 / 5.00 V | 4.74 / 4.75 V | 4.73 / 4.74 V | 5.23 / 5.25 V |
| ngspice transient points / analysis time | 51,072 / 281 s | 50,980 / 310 s | 50,118 / 296 s | 51,544 / 291 s |

At tt the power bench books 121 uW of idle power. Its idle current is booked to each block, and the current that no block carries is below 0.01 uA on every rail.

![Burst at tt](doc/burst_tt.png)

The plot is drawn by `scripts/plot_burst.py` from the rawfile of the tt burst of that run, which `make burst` repeats (high and low switches extracted).

### Drawn blocks

All five blocks are drawn by one klayout.db script each (`layout/`, run by `make layout` into `build/gds/`), sharing the layer table and drawing primitives of `layout/drawing.py`. Each block has its own configuration of kind analog, whose bench runs the block alone: one 5 V step into the piezo load for each switch (sink and source steps for the mid switch), and the charge gates through a 10 us rail ramp for the recharge shifter. The bias generator's configuration holds each rail's offset and settling after power-up and the phase margin of its three helper loops. The whole-pulser benches of `signoff/zanthra.toml` simulate the three switch blocks and the recharge shifter extracted (Magic, capacitance only), and the bias generator from its schematic: with it extracted as well, a burst would take well over the time-outs of CI, so this is listed in `signoff/pending`. The wiring between the blocks is still an estimate in `circuits/pulser.spice`, since the blocks are not placed together yet.

Sizes and MIM shares are printed from the GDS by `scripts/layout_summary.py`. The MIM share is the footprint of both MIM layers over the block's area. Wiring capacitance, DRC, LVS and the rows come from `signoff run signoff/BLOCK.toml` on this revision.

| block | size | area | MIM share | wiring capacitance | DRC, LVS | rows at tt / slow / fast |
|---|---|---|---|---|---|---|
| high_switch | 105.2 x 67.4 um | 7,089 um2 | 53% | 1,151 fF | clean, match | edge 5.38 / 5.84 / 5.39 ns; 1.8 V pair 1.806 / 1.723 / 1.909 V |
| low_switch | 43.8 x 42.2 um | 1,848 um2 | 3% | 251 fF | clean, match | edge 4.31 / 4.08 / 5.02 ns; 1.8 V pair 1.806 / 1.723 / 1.909 V |
| mid_switch | 304.2 x 74.8 um | 22,766 um2 | 21% | 2,186 fF | clean, match | sink edge 4.26 / 4.11 / 4.93 ns; source edge 5.01 / 5.33 / 5.07 ns; 1.8 V pair 1.808 / 1.719 / 1.898 V |
| recharge_shifter | 145.1 x 165.5 um | 24,019 um2 | 5% | 730 fF | clean, match | 1.8 V pair 1.800 / 1.710 / 1.890 V; g5v0d10v5 gate-source 1.57 / 1.62 / 1.65 V; least charge drive 1.33 / 1.42 / 1.24 V |
| cascode_bias | 1004.9 x 440.9 um | 443,028 um2 | 18% | 33,383 fF | clean, match | rail offset 0.016 / 0.030 / 0.017 V; settling 44.5 / 56.4 / 35.0 us; helper phase margin 53.8 / 53.5 / 53.1 degrees |
| core sum, five blocks | | 498,749 um2 | 18% | 37,701 fF | | |

![High switch](doc/layout_high_switch.png)
![Low switch](doc/layout_low_switch.png)
![Mid switch](doc/layout_mid_switch.png)
![Recharge shifter](doc/layout_recharge_shifter.png)
![Bias generator](doc/layout_cascode_bias.png)

The plots are drawn from the GDS by `scripts/plot_layout.py` (`make layout_plots`). How each block is drawn, the metal sized for the switch current, and each step bench run once with wire resistance (outside CI) are in `doc/layout_notes.md`.

### Crossings

`make crossings` runs each block's shortest bench at eight crossings of process, supply, temperature, rails and passives, and an abort, a reset and a 100 us hold at slow and fast. It takes about 28 minutes on three cores and is not part of CI. The results, with their one miss, are in `doc/crossings.md`.

### HD2 at the rail crossings

`make hd2_sweep` fits the model at the two rail crossings (vhigh 9.5 V with vmid 5.25 V, and 10.5 V with 4.75 V, each at its slow or fast process and at tt) and sweeps the high and low width in 5 ns steps. With the default 70 ns every crossing meets -26 dBc (by 0.5 dB at the narrowest), and widths below 70 ns miss at some or all of them. The table is in `doc/hd2_sweep.md`.

## Running

The project needs the `signoff` command, ngspice 45 with d_cosim and Icarus Verilog 13, OpenROAD and Yosys with OpenROAD-flow-scripts under `$FLOW_HOME`, the SKY130 PDK under `$PDK_ROOT`, and Python 3 with the packages in `requirements.txt` (numpy, pytest, matplotlib and the klayout module that draws the layouts; `python3 -m pip install -r requirements.txt`). `signoff` is the project's sign-off tool. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Run the burst at the typical corner and draw its waveform (`build/burst_tt.png`):

```
make burst
```

Run the tests (pytest on the measurement code, then the layouts and `signoff run` on every configuration in `signoff/`):

```
make test
```

`make bench BENCH=startup CORNER=slow` runs any bench at any corner, `make crossings` runs the crossings, `make hd2_sweep` records the model's HD2 at the rail crossings and `make plots` draws the datasheet's curves. CI runs `.ci/run`, which installs the packages and calls `make test`.

## Status

`signoff run` ends `SIGNOFF PASS` on `signoff/zanthra.toml`, `signoff/high_switch.toml` and `signoff/low_switch.toml`. Every row of the specification is built and met at tt, slow and fast, and over the mismatch samples where it has them, with the two switches extracted. The four planted faults are caught: the low switch's clamp on its gate rail (thin-oxide row), the source MIM at a tenth of its size (HD2 row, -23.2 dBc at slow), a missing via array in the high switch (LVS) and the sequencer's dead time counted one clock short (sequencer bench). `.ci/run` took 1488 s of wall time on 8 cores on a clean clone of the revision that added the datasheet; the spec rows took 879 s of it and the planted faults 552 s.

`signoff/pending` lists what is still open, none of it a row of the specification, so it does not hold back the verdict: the one crossing that misses a row, the high and low width settings below 70 ns that miss the HD2 row at the rail crossings (model), and the two budgets of the architecture that are not met (entering skew and clamp-rail excursion, described below). At ff, -20 C and the highest rails the thin-oxide figure is 1.961 V against 1.95 V, set by a 71 mV overshoot of an enable pin above vdd at the start of the logic buffer's falling edge. It is not mended yet.

Known margins and open points are kept in `doc/design_notes.md`. The thin-oxide figure at fast is 1.949 V against 1.95 V, set by the kick that the logic edges couple onto the input pins of the drivers and of the recharge shifter's arm gate. The charge per transition at fast is 1.48 pC against 1.5 pC since the high switch was extracted. The entering skew misses its 0.5 ns budget at slow and -20 C and at fast. The clamp rails move 88 to 166 mV under the bench loads of the bias generator, against a 50 mV aim. The blocking diodes' reverse recovery is not simulated, because the PDK's junction model has no transit time. Substrate currents are not simulated either.

The design review is kept in `doc/design_review.rst`, and the design failures met while building are in `doc/design_notes.md`.
