# Crossings

The corners of the specification tie process, supply, temperature, rails and passives together: slow is ss, 1.71 V, -20 C, vhigh 9.5 V and vmid 4.75 V with high resistance and capacitance, and fast is ff, 1.89 V, 85 C, vhigh 10.5 V and vmid 5.25 V with low resistance and capacitance. The ranges of the specification also allow the crossings below, so we run the shortest bench of each block at each of them. These runs are outside CI and are recorded here, misses included.

Every figure on this page comes from the schematic (circuits/ with estimated wire loads and junction areas), simulated in ngspice by `signoff sim` through crossings/zanthra.toml. Every figure was made by `make crossings` on revision 4db9929, with the default 75 ns and 25 ns segments, whose run folders are under build/crossings/, and each table names its run group and gives the corner of every figure.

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

The step benches of the high and low switches are run with `--schematic` through the same configuration. The release bench sets abort_at or reset_at of the sequencer drive, which add a 20 ns pulse on abort or rst_n. Their default of 1 s lies beyond every run. A full `make crossings` took about 22 minutes of wall time at three runs at once. Each limit in the tables is that of the row of the specification for the same figure. Mismatch rows and rows of the typical corner alone are left out. The edge row binds only at slow and the droop row only at 85 C in the specification, but here both are applied at every crossing. The release and hold runs are held to the thin-oxide and thick-oxide rows of the burst, because the specification sets those ratings for every instant.

## Results

Every crossing meets every row that applies to it, and the release, reset and hold runs meet every rating that applies to them.

- **Thin-oxide margin.** The largest figure is 1.917 V, after a reset in the high segment at slow. In the bursts it is 1.901 V at fast_cold_high, which CI also runs with the drawn blocks extracted (thin_oxide_stress_fast_cold).
- **Stretch rows.** The mid plateau stays within 0.64 V of vmid and every edge within 8.6 ns, so both stretch rows are met at every crossing.

### Burst

The burst bench runs four periods from the sequencer into the piezo load, then the 3 us closing hold and a 2 us tail. Mid error is the largest distance of a mid plateau from vmid, and the source diode Vds is the reverse voltage on the blocking diode of the source branch. From `make crossings`, run group blocks, schematic.

| Corner | Plateaus, at least 16 | Swing (V), at least 8.5 | Edge (ns), at most 15, at most 10 (stretch) | Charge (pC), at most 1.5 | Thin oxide (V), at most 1.95 | Thick Vgs (V), at most 5.5 | Thick Vds (V), at most 10.5 | Mid error (V), at most 0.7 (stretch) | Source diode Vds (V) | Entering skew (ns) | Result |
|---|---|---|---|---|---|---|---|---|---|---|---|
| slow_cold | 16 | 9.35 | 6.774 | 0.8585 | 1.722 | 2.371 | 8.236 | 0.6262 | 4.733 | 0.75 | pass |
| slow_hot | 16 | 9.287 | 8.507 | 0.9388 | 1.718 | 2.041 | 8.27 | 0.5127 | 4.727 | 0.1658 | pass |
| fast_cold_high | 16 | 10.37 | 5.046 | 1.033 | 1.901 | 2.483 | 9.045 | 0.5611 | 5.231 | 0.586 | pass |
| fast_hot_low | 16 | 9.3 | 7.309 | 0.9966 | 1.719 | 1.959 | 8.278 | 0.4783 | 4.724 | -0.1654 | pass |
| split_wide | 16 | 10.3 | 6.43 | 1.142 | 1.899 | 2.168 | 9.105 | 0.4757 | 5.723 | 0.3923 | pass |
| split_narrow | 16 | 9.351 | 6.227 | 0.8586 | 1.722 | 2.372 | 8.238 | 0.634 | 4.235 | 0.2373 | pass |
| slow_passives_low | 16 | 9.341 | 6.998 | 0.8427 | 1.725 | 2.378 | 8.235 | 0.6225 | 4.728 | 1.065 | pass |
| fast_passives_high | 16 | 10.32 | 5.906 | 1.185 | 1.897 | 2.156 | 9.115 | 0.4756 | 5.231 | -0.4248 | pass |

### Droop

Droop is the largest gate drift over the 20 us after each recharge, in any of the three states of the bench. The gate swings are the drive of each level-shifted gate from its rail. From `make crossings`, run group blocks, schematic.

| Corner | Droop (V), at most 0.1 | High gate swing (V) | Sink gate swing (V) | Source gate swing (V) | Result |
|---|---|---|---|---|---|
| slow_cold | 0.000403 | 1.608 | 1.557 | 1.608 | pass |
| slow_hot | 0.000849 | 1.6 | 1.556 | 1.6 | pass |
| fast_cold_high | 0.000494 | 1.738 | 1.669 | 1.738 | pass |
| fast_hot_low | 0.002978 | 1.565 | 1.513 | 1.566 | pass |
| split_wide | 0.000374 | 1.727 | 1.668 | 1.727 | pass |
| split_narrow | 0.000298 | 1.608 | 1.558 | 1.608 | pass |
| slow_passives_low | 0.000916 | 1.584 | 1.522 | 1.584 | pass |
| fast_passives_high | 0.003108 | 1.758 | 1.71 | 1.758 | pass |

### Bias

Each clamp rail is given as its offset from its reference rail, and each gate rail as its offset from its clamp rail. No row of the specification applies to these figures. The clamp offsets stay between 1.16 and 1.39 V at every crossing. From `make crossings`, run group blocks, schematic.

| Corner | Clamp high (V) | Gate high (V) | Clamp low (V) | Gate low (V) | Clamp sink (V) | Gate sink (V) | Clamp source (V) | Gate source (V) | Power (uW) |
|---|---|---|---|---|---|---|---|---|---|
| slow_cold | 1.217 | 1.135 | 1.217 | 0.9472 | 1.219 | 0.9394 | 1.217 | 1.135 | 71.41 |
| slow_hot | 1.165 | 0.8626 | 1.163 | 0.7382 | 1.164 | 0.7294 | 1.165 | 0.8625 | 69.24 |
| fast_cold_high | 1.385 | 1.069 | 1.385 | 0.8689 | 1.387 | 0.8598 | 1.385 | 1.069 | 124.1 |
| fast_hot_low | 1.165 | 0.7679 | 1.161 | 0.6379 | 1.162 | 0.6285 | 1.164 | 0.7677 | 93.72 |
| split_wide | 1.334 | 0.807 | 1.33 | 0.671 | 1.332 | 0.6614 | 1.33 | 0.8065 | 123.1 |
| split_narrow | 1.215 | 1.134 | 1.217 | 0.9483 | 1.212 | 0.9366 | 1.219 | 1.135 | 69.64 |
| slow_passives_low | 1.21 | 1.143 | 1.21 | 0.9578 | 1.212 | 0.95 | 1.21 | 1.143 | 95.27 |
| fast_passives_high | 1.34 | 0.7949 | 1.339 | 0.6575 | 1.339 | 0.6471 | 1.34 | 0.7947 | 90.62 |

### High switch step

One 5 V rise from vmid to vhigh into the piezo load, with the bias generator and the recharge shifter. From `make crossings`, run group high_switch_step, schematic.

| Corner | Edge (ns), at most 15 | Thin oxide (V), at most 1.95 | Thick Vgs (V), at most 5.5 | Thick Vds (V), at most 10.5 | Result |
|---|---|---|---|---|---|
| slow_cold | 5.727 | 1.723 | 2.28 | 4.147 | pass |
| slow_hot | 7.26 | 1.723 | 1.959 | 4.306 | pass |
| fast_cold_high | 4.128 | 1.91 | 2.353 | 4.563 | pass |
| fast_hot_low | 6.384 | 1.718 | 1.846 | 4.283 | pass |
| split_wide | 5.743 | 1.91 | 2.038 | 5.185 | pass |
| split_narrow | 5.226 | 1.723 | 2.282 | 3.659 | pass |
| slow_passives_low | 5.933 | 1.723 | 2.265 | 4.147 | pass |
| fast_passives_high | 5.238 | 1.91 | 2.056 | 4.675 | pass |

### Low switch step

One 5 V fall from vmid to ground into the piezo load, with the bias generator. From `make crossings`, run group low_switch_step, schematic.

| Corner | Edge (ns), at most 15 | Thin oxide (V), at most 1.95 | Thick Vgs (V), at most 5.5 | Thick Vds (V), at most 10.5 | Result |
|---|---|---|---|---|---|
| slow_cold | 4.066 | 1.723 | 2.127 | 4.254 | pass |
| slow_hot | 6.261 | 1.723 | 1.865 | 4.378 | pass |
| fast_cold_high | 3.001 | 1.91 | 2.2 | 4.784 | pass |
| fast_hot_low | 5.77 | 1.718 | 1.751 | 4.378 | pass |
| split_wide | 4.618 | 1.91 | 1.95 | 4.328 | pass |
| split_narrow | 4.439 | 1.723 | 2.126 | 4.739 | pass |
| slow_passives_low | 4.085 | 1.723 | 2.121 | 4.249 | pass |
| fast_passives_high | 4.999 | 1.91 | 1.954 | 4.788 | pass |

### Release after an abort

A 20 ns abort pulse comes at each time in the table, eight points 25 ns apart in the fourth period, which opens at about 1138.5 ns. The sequencer turns high and low off, closes with both mid halves on and holds them for 3 us, so the release comes about 3.02 us after the pulse. The output has settled by then, and after the release it stays between 4.69 and 4.79 V at slow and between 5.21 and 5.30 V at fast. Thin oxide after is the largest figure from the release to the end of the run. Every rating holds. From `make crossings`, run group abort, schematic.

| Corner | Pulse at (ns) | Release (ns) | Out above vhigh (V) | Out below 0 (V) | Thin oxide (V), at most 1.95 | Thin oxide after (V), at most 1.95 | Thick Vgs (V), at most 5.5 | Thick Vds (V), at most 10.5 | Result |
|---|---|---|---|---|---|---|---|---|---|
| slow | 1156.0 | 4174 | -4.721 | -4.713 | 1.722 | 1.722 | 2.371 | 8.236 | pass |
| slow | 1181.0 | 4199 | -4.717 | -4.71 | 1.722 | 1.722 | 2.371 | 8.236 | pass |
| slow | 1206.0 | 4224 | -4.713 | -4.708 | 1.722 | 1.722 | 2.371 | 8.236 | pass |
| slow | 1231.0 | 4249 | -4.723 | -4.707 | 1.722 | 1.722 | 2.37 | 8.236 | pass |
| slow | 1256.0 | 4274 | -4.72 | -4.702 | 1.722 | 1.722 | 2.37 | 8.236 | pass |
| slow | 1281.0 | 4299 | -4.717 | -4.699 | 1.722 | 1.722 | 2.37 | 8.236 | pass |
| slow | 1306.0 | 4324 | -4.716 | -4.699 | 1.722 | 1.722 | 2.37 | 8.236 | pass |
| slow | 1331.0 | 4339 | -4.717 | -4.702 | 1.722 | 1.722 | 2.371 | 8.236 | pass |
| fast | 1156.0 | 4174 | -5.207 | -5.231 | 1.899 | 1.899 | 2.17 | 9.105 | pass |
| fast | 1181.0 | 4199 | -5.205 | -5.228 | 1.899 | 1.899 | 2.17 | 9.105 | pass |
| fast | 1206.0 | 4224 | -5.203 | -5.227 | 1.899 | 1.899 | 2.17 | 9.105 | pass |
| fast | 1231.0 | 4249 | -5.207 | -5.227 | 1.899 | 1.899 | 2.169 | 9.105 | pass |
| fast | 1256.0 | 4274 | -5.209 | -5.224 | 1.899 | 1.899 | 2.169 | 9.105 | pass |
| fast | 1281.0 | 4299 | -5.206 | -5.22 | 1.899 | 1.899 | 2.169 | 9.105 | pass |
| fast | 1306.0 | 4324 | -5.205 | -5.218 | 1.899 | 1.899 | 2.169 | 9.105 | pass |
| fast | 1331.0 | 4339 | -5.205 | -5.219 | 1.899 | 1.899 | 2.169 | 9.105 | pass |

### Release after a reset

A 20 ns pulse on rst_n comes at the same eight times. The sequencer then drops every enable at once and raises recharge with them, with no closing hold, which is the case of finding F4 of the design review. The piezo rings and out goes up to 0.80 V above vhigh (slow, reset at 1206 ns in the high segment) and 0.71 V below ground (slow, 1306 ns in the low segment). The largest thin-oxide figure after a reset is 1.917 V (slow, 1206 ns), 33 mV inside the row, and the largest thick-oxide drain-source figure is 9.66 V (fast, 1206 ns). No row is missed. At fast the thin-oxide figure over the run is the 1.899 V of the burst itself, before the reset. From `make crossings`, run group reset, schematic.

| Corner | Pulse at (ns) | Release (ns) | Out above vhigh (V) | Out below 0 (V) | Thin oxide (V), at most 1.95 | Thin oxide after (V), at most 1.95 | Thick Vgs (V), at most 5.5 | Thick Vds (V), at most 10.5 | Result |
|---|---|---|---|---|---|---|---|---|---|
| slow | 1156.0 | 1156 | -0.07358 | -3.082 | 1.722 | 1.713 | 2.336 | 8.236 | pass |
| slow | 1181.0 | 1181 | 0.6245 | -3.844 | 1.754 | 1.754 | 2.882 | 8.833 | pass |
| slow | 1206.0 | 1206 | 0.7987 | -3.933 | 1.917 | 1.917 | 3.048 | 9.006 | pass |
| slow | 1231.0 | 1231 | 0.7288 | -3.742 | 1.863 | 1.863 | 2.982 | 8.937 | pass |
| slow | 1256.0 | 1256 | -2.627 | -0.04675 | 1.723 | 1.723 | 2.338 | 8.236 | pass |
| slow | 1281.0 | 1281 | -3.532 | 0.6541 | 1.87 | 1.87 | 2.771 | 8.893 | pass |
| slow | 1306.0 | 1306 | -3.634 | 0.708 | 1.914 | 1.914 | 2.824 | 8.943 | pass |
| slow | 1331.0 | 1331 | -3.426 | 0.6867 | 1.9 | 1.9 | 2.803 | 8.923 | pass |
| fast | 1156.0 | 1156 | -0.08519 | -3.3 | 1.899 | 1.893 | 2.115 | 9.105 | pass |
| fast | 1181.0 | 1181 | 0.3555 | -3.898 | 1.899 | 1.893 | 2.384 | 9.423 | pass |
| fast | 1206.0 | 1206 | 0.5906 | -4.012 | 1.899 | 1.893 | 2.606 | 9.655 | pass |
| fast | 1231.0 | 1231 | 0.4892 | -3.782 | 1.899 | 1.899 | 2.511 | 9.555 | pass |
| fast | 1256.0 | 1256 | -2.856 | -0.0771 | 1.899 | 1.898 | 2.117 | 9.105 | pass |
| fast | 1281.0 | 1281 | -3.608 | 0.4948 | 1.899 | 1.898 | 2.435 | 9.593 | pass |
| fast | 1306.0 | 1306 | -3.709 | 0.5508 | 1.899 | 1.898 | 2.49 | 9.642 | pass |
| fast | 1331.0 | 1331 | -3.481 | 0.5323 | 1.899 | 1.899 | 2.472 | 9.626 | pass |

### Gates held on for 100 us

After a recharge, high and source are held on for 100 us and released, and 0.8 us later recharge rises again. Then sink and source are held on for 100 us and released in the same way. Drift is the change of each gate's drive from its rail between 1 us into the hold and the end of it (negative is lost drive). Beyond the rail is how far the gate goes past its rail, away from its driven level, between its release and the next recharge. The device figures are the largest terminal-pair voltage of each input, charge and clamp device over the whole run. The sink gate loses 2.4 mV in 100 us and goes 32 mV beyond vmid after its release, and the other gates stay within 8 mV of their rails. Every device stays under 1.74 V. From `make crossings`, run group droop_hold, schematic.

Corner fast.

| Figure | Value | Limit | Result |
|---|---|---|---|
| High gate drift over the hold (V) | -1.5e-05 | none | - |
| Source gate drift, first hold (V) | 0.000491 | none | - |
| Sink gate drift over the hold (V) | -0.002393 | none | - |
| Source gate drift, second hold (V) | 0.000833 | none | - |
| High gate beyond vhigh after release (V) | 0.007216 | none | - |
| Source gate beyond vmid after the first release (V) | 0.005639 | none | - |
| Sink gate beyond vmid after release (V) | 0.03214 | none | - |
| Source gate beyond vmid after the second release (V) | 0.00527 | none | - |
| High input device (V) | 1.736 | at most 1.95 | pass |
| High charge device (V) | 1.736 | at most 1.95 | pass |
| High clamp device (V) | 1.722 | at most 1.95 | pass |
| Sink input device (V) | 1.672 | at most 1.95 | pass |
| Sink charge device (V) | 1.672 | at most 1.95 | pass |
| Sink clamp device (V) | 1.672 | at most 1.95 | pass |
| Source input device (V) | 1.728 | at most 1.95 | pass |
| Source charge device (V) | 1.728 | at most 1.95 | pass |
| Source clamp device (V) | 1.728 | at most 1.95 | pass |

## Rail sweeps of the bias generator

Each rail of the bias generator was swept in DC from 0 to its maximum (vhigh to 10.5 V, vmid to 5.25 V, vdd to 1.89 V) with the other two at the corner's values, by `benches/bias_sweep.sp` through a copy of signoff/cascode_bias.toml (`signoff sim ... bias_sweep --corner slow,fast --schematic`), on the schematic of the repaired block. This run is outside CI. The figure is the largest gate-source voltage of any g5v0d10v5 device in the block (rating 5.5 V), and the largest voltage between two terminals of a 1.8 V device was 1.89 V in every sweep. The "before" column is the block as it was before the repairs, run in plain ngspice with the same deck and the kit's corner files.

| rail swept | slow, before | slow, after | fast, before | fast, after |
|---|---|---|---|---|
| vhigh | 5.285 V (XMHPH) | 4.348 V | 5.605 V (XMHPH) | 3.477 V |
| vmid | 2.151 V | 2.151 V | 1.890 V | 1.890 V |
| vdd | 6.635 V (XMKH2) | 2.115 V | 7.239 V (XMKH2) | 1.923 V |
