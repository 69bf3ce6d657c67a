# Crossings

The corners of the specification tie process, supply, temperature, rails and passives together: slow is ss, 1.71 V, -20 C, vhigh 9.5 V and vmid 4.75 V with high resistance and capacitance, and fast is ff, 1.89 V, 85 C, vhigh 10.5 V and vmid 5.25 V with low resistance and capacitance. The ranges of the specification also allow the crossings below, so we run the shortest bench of each block at each of them. These runs are outside CI and are recorded here, misses included.

Every figure on this page comes from the schematic (circuits/ with estimated wire loads and junction areas), simulated in ngspice by `signoff sim` through crossings/zanthra.toml. Every figure was made by `make crossings`, whose run folders are under build/crossings/, and each table names its run group and gives the corner of every figure.

## Corners

| Corner | Process | vdd (V) | Temperature (C) | vhigh (V) | vmid (V) | Resistors and capacitors |
|---|---|---|---|---|---|---|
| slow_cold | ss | 1.71 | -20 | 9.5 | 4.75 | high |
| slow_hot | ss | 1.71 | 85 | 9.5 | 4.75 | high |
| fast_cold_high | ff | 1.89 | -20 | 10.5 | 5.25 | low |
| fast_hot_low | ff | 1.71 | 85 | 9.5 | 4.75 | low |
| split_wide | ff | 1.89 | 85 | 10.5 | 4.75 | low |
| split_narrow | ss | 1.71 | -20 | 9.5 | 5.25 | high |
| slow_passives_low | ss | 1.71 | -20 | 9.5 | 4.75 | low |
| fast_passives_high | ff | 1.89 | 85 | 10.5 | 5.25 | high |
| slow | ss | 1.71 | -20 | 9.5 | 4.75 | high |
| fast | ff | 1.89 | 85 | 10.5 | 5.25 | low |

The last two are the corners of the specification. They carry the release and hold runs.

## Runs

| Group (build/crossings/) | Benches | Corners |
|---|---|---|
| blocks | burst (whole pulser, mid switch included), droop (recharge shifter and level shifters), bias (cascode_bias) | the eight crossings |
| high_switch_step | high switch step | the eight crossings |
| low_switch_step | low switch step | the eight crossings |
| abort | release, with abort pulsed at eight phases of the fourth period | slow, fast |
| reset | release, with rst_n pulsed at the same eight phases | slow, fast |
| droop_hold | gates held on for 100 us, then released | fast |

The step benches of the high and low switches are run with `--schematic` through the same configuration. The release bench sets abort_at or reset_at of the sequencer drive, which add a 20 ns pulse on abort or rst_n. Their default of 1 s lies beyond every run, and the burst bench at tt gives the same 51143 time points and the same waveforms with and without them. A full `make crossings` took 27.5 minutes of wall time at three runs at once, and 74 minutes of CPU time (72 user, 1.7 system). Each limit in the tables is that of the row of the specification for the same figure. Mismatch rows and rows of the typical corner alone are left out. The edge row binds only at slow and the droop row only at 85 C in the specification, but here both are applied at every crossing. The release and hold runs are held to the thin-oxide and thick-oxide rows of the burst, because the specification sets those ratings for every instant.

## Results

We found one miss among the crossings, on the thin-oxide row at fast_cold_high. The release, reset and hold runs meet every rating that applies to them.

- **Thin oxide at fast_cold_high (miss).** The burst reached 1.961 V against 1.95 V. The device is the first-stage nfet of the sink driver (xdut.xmid.xmsdn1), and the voltage is on its gate, the mid_sink_on pin. As mid_sink_on starts to fall at 1143.45 ns (the start of the fourth period) the pin rises to 1.961 V, 71 mV over the 1.89 V supply, for a single time point of about 30 ps before it falls. The low_on pin does the same at 1113.45 ns and reaches 1.955 V on xdut.xlow.xmdn1. The pin is driven through 100 ohm by the testbench's model of the sequencer output buffer. We have not yet found whether that buffer model or the pin's own load makes the overshoot. At the fast corner of the specification (85 C) the same figure is 1.949 V. The circuits were not changed.
- **Thin-oxide margin at 1.89 V and 85 C.** split_wide, fast_passives_high and every release run at fast reach 1.949 V, 1 mV inside the row.
- **Stretch rows.** The mid plateau stays within 0.62 V of vmid and every edge within 7.9 ns, so both stretch rows are met at every crossing.

### Burst

The burst bench runs four periods from the sequencer into the piezo load, then the 3 us closing hold and a 2 us tail. Mid error is the largest distance of a mid plateau from vmid, and the source diode Vds is the reverse voltage on the blocking diode of the source branch. From `make crossings`, run group blocks, schematic.

| Corner | Plateaus, at least 16 | Swing (V), at least 8.5 | Edge (ns), at most 15, at most 10 (stretch) | Charge (pC), at most 1.5 | Thin oxide (V), at most 1.95 | Thick Vgs (V), at most 5.5 | Thick Vds (V), at most 10.5 | Mid error (V), at most 0.7 (stretch) | Source diode Vds (V) | Entering skew (ns) | Result |
|---|---|---|---|---|---|---|---|---|---|---|---|
| slow_cold | 16 | 9.376 | 6.111 | 0.9982 | 1.817 | 2.377 | 8.243 | 0.6146 | 4.746 | 0.6503 | pass |
| slow_hot | 16 | 9.321 | 7.845 | 1.083 | 1.792 | 2.046 | 8.283 | 0.4815 | 4.744 | -0.1312 | pass |
| fast_cold_high | 16 | 10.4 | 4.739 | 1.178 | 1.961 | 2.491 | 9.055 | 0.5607 | 5.247 | 0.4316 | miss lv_stress_v |
| fast_hot_low | 16 | 9.34 | 6.74 | 1.131 | 1.774 | 1.969 | 8.296 | 0.4643 | 4.745 | -0.5392 | pass |
| split_wide | 16 | 10.34 | 6.101 | 1.275 | 1.949 | 2.178 | 9.12 | 0.4652 | 5.745 | -0.1718 | pass |
| split_narrow | 16 | 9.376 | 6.093 | 0.9984 | 1.817 | 2.378 | 8.246 | 0.613 | 4.247 | 0.1794 | pass |
| slow_passives_low | 16 | 9.374 | 6.319 | 0.9754 | 1.817 | 2.384 | 8.246 | 0.615 | 4.746 | 0.8119 | pass |
| fast_passives_high | 16 | 10.35 | 5.801 | 1.304 | 1.949 | 2.167 | 9.128 | 0.4617 | 5.247 | -0.6676 | pass |

### Droop

Droop is the largest gate drift over the 20 us after each recharge, in any of the three states of the bench. The gate swings are the drive of each level-shifted gate from its rail. From `make crossings`, run group blocks, schematic.

| Corner | Droop (V), at most 0.1 | High gate swing (V) | Sink gate swing (V) | Source gate swing (V) | Result |
|---|---|---|---|---|---|
| slow_cold | 0.000156 | 1.591 | 1.557 | 1.591 | pass |
| slow_hot | 0.000293 | 1.581 | 1.555 | 1.582 | pass |
| fast_cold_high | 0.0002 | 1.713 | 1.668 | 1.714 | pass |
| fast_hot_low | 0.000135 | 1.542 | 1.512 | 1.543 | pass |
| split_wide | 0.000447 | 1.701 | 1.667 | 1.701 | pass |
| split_narrow | 0.000233 | 1.591 | 1.557 | 1.591 | pass |
| slow_passives_low | 0.000155 | 1.563 | 1.521 | 1.564 | pass |
| fast_passives_high | 0.000119 | 1.736 | 1.709 | 1.737 | pass |

### Bias

Each clamp rail is given as its offset from its reference rail, and each gate rail as its offset from its clamp rail. No row of the specification applies to these figures. The clamp offsets stay between 1.16 and 1.39 V at every crossing. From `make crossings`, run group blocks, schematic.

| Corner | Clamp high (V) | Gate high (V) | Clamp low (V) | Gate low (V) | Clamp sink (V) | Gate sink (V) | Clamp source (V) | Gate source (V) | Power (uW) |
|---|---|---|---|---|---|---|---|---|---|
| slow_cold | 1.217 | 1.135 | 1.217 | 0.9472 | 1.219 | 0.9394 | 1.217 | 1.135 | 71.41 |
| slow_hot | 1.165 | 0.8626 | 1.163 | 0.7382 | 1.164 | 0.7294 | 1.165 | 0.8625 | 69.24 |
| fast_cold_high | 1.385 | 1.069 | 1.385 | 0.8689 | 1.387 | 0.8598 | 1.385 | 1.069 | 124.1 |
| fast_hot_low | 1.165 | 0.768 | 1.161 | 0.638 | 1.163 | 0.6285 | 1.165 | 0.7678 | 93.73 |
| split_wide | 1.334 | 0.8071 | 1.33 | 0.671 | 1.332 | 0.6615 | 1.331 | 0.8066 | 123.2 |
| split_narrow | 1.215 | 1.134 | 1.217 | 0.9483 | 1.212 | 0.9366 | 1.219 | 1.135 | 69.64 |
| slow_passives_low | 1.21 | 1.143 | 1.21 | 0.9578 | 1.212 | 0.95 | 1.21 | 1.143 | 95.27 |
| fast_passives_high | 1.341 | 0.795 | 1.339 | 0.6576 | 1.339 | 0.6471 | 1.341 | 0.7948 | 90.63 |

### High switch step

One 5 V rise from vmid to vhigh into the piezo load, with the bias generator and the recharge shifter. From `make crossings`, run group high_switch_step, schematic.

| Corner | Edge (ns), at most 15 | Thin oxide (V), at most 1.95 | Thick Vgs (V), at most 5.5 | Thick Vds (V), at most 10.5 | Result |
|---|---|---|---|---|---|
| slow_cold | 5.184 | 1.755 | 2.286 | 4.212 | pass |
| slow_hot | 6.689 | 1.738 | 1.965 | 4.357 | pass |
| fast_cold_high | 3.778 | 1.911 | 2.36 | 4.661 | pass |
| fast_hot_low | 5.884 | 1.723 | 1.853 | 4.339 | pass |
| split_wide | 5.297 | 1.907 | 2.046 | 5.245 | pass |
| split_narrow | 4.744 | 1.755 | 2.287 | 3.724 | pass |
| slow_passives_low | 5.356 | 1.755 | 2.273 | 4.203 | pass |
| fast_passives_high | 4.858 | 1.907 | 2.061 | 4.761 | pass |

### Low switch step

One 5 V fall from vmid to ground into the piezo load, with the bias generator. From `make crossings`, run group low_switch_step, schematic.

| Corner | Edge (ns), at most 15 | Thin oxide (V), at most 1.95 | Thick Vgs (V), at most 5.5 | Thick Vds (V), at most 10.5 | Result |
|---|---|---|---|---|---|
| slow_cold | 4.027 | 1.777 | 2.131 | 4.247 | pass |
| slow_hot | 6.169 | 1.747 | 1.87 | 4.375 | pass |
| fast_cold_high | 2.972 | 1.912 | 2.204 | 4.774 | pass |
| fast_hot_low | 5.662 | 1.726 | 1.757 | 4.386 | pass |
| split_wide | 4.548 | 1.904 | 1.956 | 4.322 | pass |
| split_narrow | 4.393 | 1.777 | 2.13 | 4.733 | pass |
| slow_passives_low | 4.033 | 1.777 | 2.126 | 4.249 | pass |
| fast_passives_high | 4.938 | 1.902 | 1.959 | 4.819 | pass |

### Release after an abort

A 20 ns abort pulse comes at each time in the table, eight points 25 ns apart in the fourth period, which opens at 1143.5 ns. The sequencer turns high and low off, closes with both mid halves on and holds them for 3 us, so the release comes about 3.02 us after the pulse. The output has settled by then, and after the release it stays between 4.65 and 4.79 V at slow and between 5.27 and 5.41 V at fast. Thin oxide after is the largest figure from the release to the end of the run. Every rating holds. From `make crossings`, run group abort, schematic.

| Corner | Pulse at (ns) | Release (ns) | Out above vhigh (V) | Out below 0 (V) | Thin oxide (V), at most 1.95 | Thin oxide after (V), at most 1.95 | Thick Vgs (V), at most 5.5 | Thick Vds (V), at most 10.5 | Result |
|---|---|---|---|---|---|---|---|---|---|
| slow | 1156.0 | 4174 | -4.744 | -4.666 | 1.817 | 1.787 | 2.377 | 8.243 | pass |
| slow | 1181.0 | 4199 | -4.721 | -4.681 | 1.817 | 1.792 | 2.377 | 8.243 | pass |
| slow | 1206.0 | 4224 | -4.709 | -4.686 | 1.817 | 1.782 | 2.377 | 8.243 | pass |
| slow | 1231.0 | 4249 | -4.72 | -4.684 | 1.817 | 1.788 | 2.377 | 8.243 | pass |
| slow | 1256.0 | 4274 | -4.735 | -4.664 | 1.817 | 1.779 | 2.376 | 8.243 | pass |
| slow | 1281.0 | 4299 | -4.739 | -4.653 | 1.817 | 1.791 | 2.376 | 8.243 | pass |
| slow | 1306.0 | 4324 | -4.728 | -4.663 | 1.817 | 1.792 | 2.376 | 8.243 | pass |
| slow | 1331.0 | 4349 | -4.73 | -4.671 | 1.817 | 1.791 | 2.377 | 8.243 | pass |
| fast | 1156.0 | 4174 | -5.088 | -5.292 | 1.949 | 1.913 | 2.18 | 9.121 | pass |
| fast | 1181.0 | 4198 | -5.089 | -5.287 | 1.949 | 1.912 | 2.18 | 9.121 | pass |
| fast | 1206.0 | 4224 | -5.092 | -5.281 | 1.949 | 1.912 | 2.18 | 9.121 | pass |
| fast | 1231.0 | 4248 | -5.092 | -5.282 | 1.949 | 1.913 | 2.181 | 9.121 | pass |
| fast | 1256.0 | 4274 | -5.094 | -5.275 | 1.949 | 1.913 | 2.18 | 9.121 | pass |
| fast | 1281.0 | 4298 | -5.093 | -5.272 | 1.949 | 1.913 | 2.18 | 9.121 | pass |
| fast | 1306.0 | 4324 | -5.094 | -5.268 | 1.949 | 1.913 | 2.18 | 9.121 | pass |
| fast | 1331.0 | 4348 | -5.093 | -5.271 | 1.949 | 1.913 | 2.18 | 9.121 | pass |

### Release after a reset

A 20 ns pulse on rst_n comes at the same eight times. The sequencer then drops every enable at once and raises recharge with them, with no closing hold, which is the case of finding F4 of the design review. The piezo rings and out goes up to 0.81 V above vhigh (slow, reset at 1206 ns in the high segment) and 0.72 V below ground (slow, 1306 ns in the low segment). The largest thin-oxide figure after a reset is 1.923 V (slow, 1206 ns), 27 mV inside the row, and the largest thick-oxide drain-source figure is 9.68 V (fast, 1206 ns). No row is missed. At fast the thin-oxide figure over the run is the 1.949 V of the burst itself, before the reset. From `make crossings`, run group reset, schematic.

| Corner | Pulse at (ns) | Release (ns) | Out above vhigh (V) | Out below 0 (V) | Thin oxide (V), at most 1.95 | Thin oxide after (V), at most 1.95 | Thick Vgs (V), at most 5.5 | Thick Vds (V), at most 10.5 | Result |
|---|---|---|---|---|---|---|---|---|---|
| slow | 1156.0 | 1156 | -0.3774 | -3.05 | 1.817 | 1.719 | 2.344 | 8.243 | pass |
| slow | 1181.0 | 1181 | 0.7535 | -4.942 | 1.884 | 1.884 | 3.003 | 8.962 | pass |
| slow | 1206.0 | 1206 | 0.8117 | -5.132 | 1.923 | 1.923 | 3.059 | 9.019 | pass |
| slow | 1231.0 | 1231 | 0.7692 | -4.694 | 1.905 | 1.905 | 3.019 | 8.977 | pass |
| slow | 1256.0 | 1256 | -2.771 | -0.05254 | 1.817 | 1.734 | 2.345 | 8.243 | pass |
| slow | 1281.0 | 1281 | -4.367 | 0.6903 | 1.903 | 1.903 | 2.807 | 8.931 | pass |
| slow | 1306.0 | 1306 | -4.533 | 0.7159 | 1.92 | 1.92 | 2.832 | 8.952 | pass |
| slow | 1331.0 | 1331 | -4.158 | 0.7041 | 1.916 | 1.916 | 2.82 | 8.942 | pass |
| fast | 1156.0 | 1156 | -0.2054 | -3.602 | 1.949 | 1.893 | 2.123 | 9.121 | pass |
| fast | 1181.0 | 1181 | 0.5598 | -5.206 | 1.949 | 1.893 | 2.579 | 9.628 | pass |
| fast | 1206.0 | 1206 | 0.6168 | -5.38 | 1.949 | 1.895 | 2.633 | 9.683 | pass |
| fast | 1231.0 | 1231 | 0.5717 | -4.888 | 1.949 | 1.912 | 2.591 | 9.639 | pass |
| fast | 1256.0 | 1256 | -2.928 | -0.2333 | 1.949 | 1.912 | 2.124 | 9.121 | pass |
| fast | 1281.0 | 1281 | -4.612 | 0.537 | 1.949 | 1.912 | 2.474 | 9.638 | pass |
| fast | 1306.0 | 1306 | -4.789 | 0.5509 | 1.949 | 1.912 | 2.488 | 9.643 | pass |
| fast | 1331.0 | 1331 | -4.345 | 0.5438 | 1.949 | 1.912 | 2.481 | 9.64 | pass |

### Gates held on for 100 us

After a recharge, high and source are held on for 100 us and released, and 0.8 us later recharge rises again. Then sink and source are held on for 100 us and released in the same way. Drift is the change of each gate's drive from its rail between 1 us into the hold and the end of it (negative is lost drive). Beyond the rail is how far the gate goes past its rail, away from its driven level, between its release and the next recharge. The device figures are the largest terminal-pair voltage of each input, charge and clamp device over the whole run. The sink gate loses 2.3 mV in 100 us and goes 33 mV beyond vmid after its release, and the other gates stay within 9 mV of their rails. Every device stays under 1.72 V. From `make crossings`, run group droop_hold, schematic.

Corner fast.

| Figure | Value | Limit | Result |
|---|---|---|---|
| High gate drift over the hold (V) | 3.7e-05 | none | - |
| Source gate drift, first hold (V) | -1.7e-05 | none | - |
| Sink gate drift over the hold (V) | -0.002255 | none | - |
| Source gate drift, second hold (V) | 5.6e-05 | none | - |
| High gate beyond vhigh after release (V) | 0.008926 | none | - |
| Source gate beyond vmid after the first release (V) | 0.007293 | none | - |
| Sink gate beyond vmid after release (V) | 0.03348 | none | - |
| Source gate beyond vmid after the second release (V) | 0.007109 | none | - |
| High input device (V) | 1.711 | at most 1.95 | pass |
| High charge device (V) | 1.711 | at most 1.95 | pass |
| High clamp device (V) | 1.702 | at most 1.95 | pass |
| Sink input device (V) | 1.682 | at most 1.95 | pass |
| Sink charge device (V) | 1.682 | at most 1.95 | pass |
| Sink clamp device (V) | 1.666 | at most 1.95 | pass |
| Source input device (V) | 1.702 | at most 1.95 | pass |
| Source charge device (V) | 1.701 | at most 1.95 | pass |
| Source clamp device (V) | 1.702 | at most 1.95 | pass |

## Rail sweeps of the bias generator

Each rail of the bias generator was swept in DC from 0 to its maximum (vhigh to 10.5 V, vmid to 5.25 V, vdd to 1.89 V) with the other two at the corner's values, by `benches/bias_sweep.sp` through a copy of signoff/cascode_bias.toml (`signoff sim ... bias_sweep --corner slow,fast --schematic`), on the schematic of the repaired block. This run is outside CI. The figure is the largest gate-source voltage of any g5v0d10v5 device in the block (rating 5.5 V), and the largest voltage between two terminals of a 1.8 V device was 1.89 V in every sweep. The "before" column is the block as it was before the repairs, run in plain ngspice with the same deck and the kit's corner files.

| rail swept | slow, before | slow, after | fast, before | fast, after |
|---|---|---|---|---|
| vhigh | 5.285 V (XMHPH) | 4.348 V | 5.605 V (XMHPH) | 3.477 V |
| vmid | 2.151 V | 2.151 V | 1.890 V | 1.890 V |
| vdd | 6.635 V (XMKH2) | 2.115 V | 7.239 V (XMKH2) | 1.923 V |

## Since these tables were made

The burst at fast_cold_high missed the thin-oxide row (1.961 V) in the tables above. The enable pins are now driven through the sequencer's own output cells, and each logic input of the IP has an RC ahead of its first stage. That crossing is now a row of the project's configuration (thin_oxide_stress_fast_cold), run in CI with the drawn blocks extracted. The tables above were not run again.
