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
| top level, bleeder and estimated wire loads | `circuits/pulser.spice` |
| transmit sequencer (first cut, run in ngspice through d_cosim) | `rtl/tx_sequencer.sv` |

## Results

Every figure below is from the schematic (no layout is drawn yet), measured by `signoff run signoff/zanthra.toml` inside `.ci/run` on a clean clone of the revision that added this table. The corners are tt (27 C, 1.8 V, 10 V and 5 V rails), slow (ss, -20 C, 1.71 V, 9.5 V, 4.75 V, high resistance and capacitance) and fast (ff, 85 C, 1.89 V, 10.5 V, 5.25 V, low resistance and capacitance). The edge row also runs at slow and 85 C, and droop runs at 85 C at every corner.

| figure (bench) | limit | tt | slow | fast |
|---|---|---|---|---|
| plateaus reached (burst) | at least 16 | 16 | 16 | 16 |
| output swing (burst) | at least 8.5 V | 9.87 V | 9.38 V | 10.34 V |
| slowest 10 to 90% edge of a 5 V step (burst) | at most 15 ns | 5.77 ns | 6.11 ns (-20 C), 7.85 ns (85 C) | 5.82 ns |
| charge from 1.8 V per switch transition (burst) | at most 1.5 pC | 1.13 pC | 1.00 pC | 1.27 pC |
| largest 1.8 V device terminal pair (burst) | at most 1.95 V | 1.876 V | 1.817 V | 1.949 V |
| the same over 8 mismatch samples at tt (burst) | at most 1.95 V | 1.873 to 1.880 V | | |
| largest g5v0d10v5 gate-source (burst) | at most 5.5 V | 2.29 V | 2.38 V | 2.18 V |
| largest g5v0d10v5 drain-source (burst) | at most 10.5 V | 8.67 V | 8.24 V | 9.12 V |
| level-shifter droop in 20 us at 85 C (droop) | at most 0.1 V | 0.23 mV | 0.29 mV | 0.52 mV |
| average power at 5 kHz (power) | at most 0.4 mW | 0.227 mW | | |
| largest 1.8 V device terminal pair during ramps (startup) | at most 1.95 V | 1.804 V | 1.715 V | 1.893 V |
| largest g5v0d10v5 gate-source during ramps (startup) | at most 5.5 V | 3.09 V | 3.05 V | 3.10 V |
| bias settling after the last rail (startup) | at most 100 us | 41.2 us | 50.8 us | 33.4 us |
| mid plateau distance from vmid, stretch (burst) | at most 0.7 V | 0.55 V | 0.61 V | 0.46 V |
| HD2 from the model, and its agreement with the transistors | at most -26 dBc, 3 dB | not built | not built | not built |

The same runs print figures for the design review. They gate nothing.

| figure (burst) | tt | slow, -20 C | slow, 85 C | fast |
|---|---|---|---|---|
| 50% delay, high rise / high fall / low fall / low rise (ns) | 3.59 / 2.70 / 3.34 / 2.70 | 4.00 / 2.69 / 3.35 / 2.88 | 4.88 / 3.85 / 4.81 / 3.66 | 3.45 / 3.05 / 3.69 / 2.70 |
| entering skew, high rise less low fall (budget 0.5 ns) | 0.24 ns | 0.65 ns | -0.13 ns | -0.59 ns |
| leaving skew, high fall less low rise (budget 0.5 ns) | -0.05 ns | -0.21 ns | 0.20 ns | 0.35 ns |
| half-pulse width difference | 0.29 ns | 0.86 ns | -0.33 ns | -0.94 ns |
| least cascode Vgs at the 10% point, high / sink / low / source (V) | 1.87 / 1.72 / 1.76 / 1.84 | 1.91 / 1.73 / 1.81 / 1.88 | 1.73 / 1.60 / 1.62 / 1.70 | 1.79 / 1.64 / 1.66 / 1.75 |
| largest bias-rail excursion over the burst | 83 mV | 70 mV | 66 mV | 92 mV |
| blocking diode Vds, sink / source (Vgs is 0) | 4.99 / 5.00 V | 4.74 / 4.75 V | 4.73 / 4.74 V | 5.23 / 5.25 V |
| ngspice transient points / analysis time | 51,109 / 137 s | 50,941 / 138 s | 50,901 / 155 s | 51,626 / 141 s |

At tt the power bench books 121 uW of idle power, and 21.9 nJ for the burst from release to the settled tail. Its idle current is booked to each block, and the current that no block carries is below 0.01 uA on every rail.

![Burst at tt](doc/burst_tt.png)

The plot is drawn by `scripts/plot_burst.py` from the rawfile of `make burst` (schematic, tt).

## Running

The project needs the `signoff` command, ngspice 45 with d_cosim and Icarus Verilog 13, the SKY130 PDK under `$PDK_ROOT`, and Python 3 with the packages in `requirements.txt` (`python3 -m pip install -r requirements.txt`). `signoff` is the project's sign-off tool. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Run the burst at the typical corner and draw its waveform (`build/burst_tt.png`):

```
make burst
```

Run the tests (pytest on the measurement code, then `signoff run` on every configuration in `signoff/`):

```
make test
```

`make bench BENCH=startup CORNER=slow` runs any bench at any corner. CI runs `.ci/run`, which installs the packages and calls `make test`.

## Status

`signoff run` ends `SIGNOFF OPEN`. Every row that has its bench is met at tt, slow and fast on the schematic. `.ci/run` took 317 s of wall time on 8 cores.

The following are not built yet, and each is listed in `signoff/pending`:
- the Python model of level errors and edge asymmetry, so the HD2 rows and the model's agreement with the transistors are not measured;
- the finished sequencer with its self-checking bench, reset test and flow through the stock OpenROAD flow (the first-cut sequencer runs only inside the analog benches);
- the layout and extraction of the high and low switches;
- the four planted faults;
- the runs at the rail and process crossings;
- the datasheet.

Known margins and open points are kept in `doc/design_notes.md`. The thin-oxide figure at fast is 1.949 V against 1.95 V, set by the kick that the logic edges couple onto the input pins of the drivers and of the recharge shifter's arm gate. The entering skew misses its 0.5 ns budget at slow and -20 C and at fast. The clamp rails move 88 to 166 mV under the bench loads of the bias generator, against a 50 mV aim. The blocking diodes' reverse recovery is not simulated, because the PDK's junction model has no transit time. Substrate currents are not simulated either.

The design review is kept in `doc/design_review.rst`, and the design failures met while building are in `doc/design_notes.md`.
