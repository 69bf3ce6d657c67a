# Bias generator repairs

The bias generator had two faults from the review of the landed design. The pbh helper went past its gate rating when vhigh was low (V1), and the three beta-helper loops rang (V4). The repairs below keep the normal operating point. At tt every rail offset and rail current of the bias bench (`signoff sim signoff/zanthra.toml bias --corner tt --samples 0`) is unchanged to within 0.1 mV and 0.1 nA, with the clamp offsets at 1.279 to 1.281 V and 92.39 uW drawn. All figures are from the schematic.

## Gate-source bounds in every rail state

When vhigh is too low to run the vhigh master, pbhd falls to the cascode's source and the helper XMHPH keeps pbh near vhigh, so its gate-source approached vhigh itself. Three diode-connected pfet_g5v0d10v5 (XMLH1 to XMLH3, 4 um by 2 um, one n-well on pbh) now join pbh to pbhd. They carry the 0.3 uA of the master's sink once the helper's gate-source passes about 3.5 V at fast and 4.3 V at slow. In normal operation each diode sees about 0.3 V and passes a fraction of a nA. A stack of four was tried first. Body effect on the shared n-well held its bound at slow to 5.28 V, no better than without it.

A DC sweep of vdd with vhigh and vmid up showed a second fault that the review did not list. With vdd near zero every vdd-gated cascode and its sink are off, and the node between them floats up on the cascode's drain leakage until the cascode's gate-source reaches 7.2 V (XMKH2 at fast). The cascodes keep their p-well on their own source, because impact-ionisation current must return through the sink. A trial with the p-wells on vss moved clamp_high and clamp_sink by up to 1.6 V at fast. Each cascode now has a gate-shorted nfet_g5v0d10v5 in its p-well with its drain on vdd (XMJH and the nine others, 1 um by 0.5 um). Its drain junction holds the node within a diode of vdd when vdd is absent. In normal operation the junction is reverse biased by about 1.3 V. Its off-state leakage lowers the clamp offsets at fast by 0.2 to 0.4 mV and the vhigh current by 2 nA. At tt and slow no offset moves by more than 0.1 mV (bias bench, schematic).

The bias sweep testbench sweeps each rail from 0 to its maximum (vhigh to 10.5 V, vmid to 5.25 V, vdd to 1.89 V) with the other two at the corner's values. It prints the largest g5v0d10v5 gate-source voltage and the largest voltage between any two terminals of a 1.8 V device.

| sweep | slow, before | slow, after | fast, before | fast, after |
|---|---|---|---|---|
| vhigh, thick gate-source (V) | 5.285 (XMHPH) | 4.348 (XMHPH) | 5.605 (XMHPH) | 3.477 (XMHPH) |
| vmid, thick gate-source (V) | 2.151 | 2.151 | 1.890 | 1.890 |
| vdd, thick gate-source (V) | 6.635 (XMKH2) | 2.115 | 7.239 (XMKH2) | 1.923 |
| largest 1.8 V terminal pair (V) | 1.890 | 1.890 | 1.890 | 1.890 |

The after columns and the fast before column come from `signoff sim` of the sweep bench with the schematic. The slow before column comes from the same deck in plain ngspice with the kit's ss corner files. The fast before run used steps five times finer.

A 10 us ramp of vhigh after vdd and vmid, on the block alone, gave 5.80 V on XMHPH at fast before the repair. After it the largest thick gate-source in any rail-last ramp is 2.00 V at fast (XMGH) and 1.88 V at slow. This check was run in plain ngspice and is not a testbench of the project.

## Helper loop stability

Each helper loop has two poles below its crossover, at the master's drain and at the bus, and about 42 dB of loop gain. The loops crossed over at 140 to 275 kHz with 7 to 11 degrees of phase margin. A res_xhigh_po in series with a stacked MIM now runs from each master's drain to that master's rail. The MIM makes the drain the dominant pole, and the resistor adds a zero that restores the phase at the crossover. pbhd and pbqd take 360 um of resistor (about 2.4 Mohm) and 3.2 pF. nbmd takes 540 um, because its loop had the least margin.

The stability testbench works on the extracted netlist as well as the schematic. It kicks each bus with 20 fC and converts the ratio of the two largest opposite excursions to a damping factor and then to a phase margin. A check with each loop broken at the helper's gate (an inductor of 1 MH and an AC source through 1 F, outside CI) gives higher margins than the kick. The kick figure is the one the row holds.

| loop | corner | broken loop, before | broken loop, after | kick, before | kick, after |
|---|---|---|---|---|---|
| pbh | slow | 8.1 | 76.0 | 10.7 | 60.5 |
| pbq | slow | 6.7 | 76.8 | 9.4 | 61.0 |
| nbm | slow | 8.9 | 72.1 | 9.0 | 58.0 |
| pbh | fast | 9.3 | 77.2 | 10.9 | 56.8 |
| pbq | fast | 8.1 | 78.1 | 9.6 | 57.0 |
| nbm | fast | 11.5 | 73.2 | 10.9 | 55.4 |

Phase margins are in degrees. Broken-loop crossovers moved from 140 to 275 kHz down to 68 to 128 kHz.

## Stacked MIMs

Every MIM is now a cap_mim_m3_1 under a cap_mim_m3_2 of the same size, in parallel. met3 and met5 sit on one node and the shared met4 on the other, so each capacitance takes half its former footprint. The kit gives both layers the same capacitance per area. Each side shrinks by the square root of two (100 to 70.71 um, 65 to 45.96 um, 32 to 22.63 um, 16 to 11.31 um), and the totals are unchanged. The MIM footprint of the block falls from about 152,700 um2 to about 76,400 um2, or 78,800 um2 with the three new 28.28 um pairs.

## Block rows

The block's own configuration holds three rows on the extracted block. The power-up testbench ramps the rails together, each rail first and each rail last. The offset figure is the largest distance of a clamp rail from its resistor node, or of a gate rail from its replica's gate, at the end of each case. Settling counts from the last rail's arrival until every rail holds within 50 mV of a copy on steady rails.

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| rail offset (V) | at most 0.05 | 0.0180 | 0.0293 | 0.0171 |
| rail settling (us) | at most 100 | 43.8 | 52.6 | 33.4 |
| helper phase margin (deg) | at least 45 | 57.2 | 58.0 | 55.4 |

These are schematic figures from `signoff sim signoff/cascode_bias.toml BENCH --corner C --schematic`. The drawn block's figures, from `signoff run signoff/cascode_bias.toml` on the extraction, are in doc/layout_bias_notes.md and the README.

The bias load bench at tt barely moves. The step ring falls from 0.059 to 0.050, the gate kicks stay at 58 to 60 mV, and the power-up settling goes from 41.0 to 42.6 us. The figure before the repair is from plain ngspice with the kit's tt files, the one after from `signoff sim`.

## Stacked MIM check

One stacked pair of 20 um was drawn alone and passed KLayout's and Magic's DRC and the LVS match. The capm contacts (via3) sit under the cap2m. met3 and met5 join through a via3 and via4 stack on a met4 island 1.36 um from the shared met4 plate, which cap2m.2b asks for. Magic counted 65 fF from plate to plate as wiring, about 4% of the pair's 1.6 pF.
