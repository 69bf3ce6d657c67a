# Layout notes

The drawn blocks are placed by one short klayout.db script each, on the layer table and primitives of `layout/drawing.py`. Figures on this page come from `signoff run signoff/BLOCK.toml` on the extracted layouts (Magic, capacitance only) unless a line says otherwise.

## Input filters

The high and low switches now carry the input RC of their schematics. Each resistor is one straight res_xhigh_po bar (0.69 um by 2.07 um) drawn as the kit's generator draws it: the poly-resistor marker spans exactly the body length, each head runs 2.08 um past it with a single 0.19 um by 2.0 um licon slot, and urpm (at least 1.27 um wide), npc and psdm cover the bar. The pin label sits on the far head, so the logic input reaches the driver only through the filter.

| block | resistor place | filter MIM | size (um) | area (um2) | MIM share | wiring (fF) |
|---|---|---|---|---|---|---|
| high_switch | right of the driver ring, high_in under the ring in met1 then met2 | 3 x 3, left of the resistor, bottom plate to the outer ring | 105.25 x 67.35 | 7088.6 | 52.6% | 1151.1 |
| low_switch | left of the driver, low_in on the old input strap | 5 x 5, bottom plate to the left vss strap | 43.78 x 42.20 | 1847.5 | 2.7% | 250.8 |

Sizes, areas and wiring are from `signoff run signoff/high_switch.toml` and `signoff run signoff/low_switch.toml` (capacitance only), and the MIM share is the capm area over the cell's bounding box.

## Recharge shifter

The recharge shifter is drawn as three bands. Its resistors form one bank at the bottom, its four MIM capacitors sit over the bank on met3 and met4, and its transistors stand in one row at the top. Between the bank and the row, a channel holds one horizontal met3 track per net (31 tracks). Every device terminal and every resistor end rises to its track on its own met2 riser, and each capacitor plate on a met4 riser. A resistor slides right in the bank until its two risers keep clear of the device row's risers.

- Each resistor is an even number of equal straight res_xhigh_po bars (0.35 um wide, at most 120 um long, 0.85 um pitch) joined in met1, so both ends are at the top and no bend rule applies. The bar lengths multiply back to the schematic's lengths within 0.01% (for example 6 bars of 119.84 um for 719 um), and LVS merges them in series. The 0.69 um arm filter resistor is a single bar. The bank has 86 narrow bars and the wide one in one urpm, npc and psdm region inside a vss ring. A first drawing with bars of at most 45 um (208 bars) made the tt burst with the shifter extracted run over 18 minutes, because each bar is a behavioural resistor in the kit's model.
- The transistors are grouped by body, each group in its own vss guard ring: thin nfets on the substrate, the vdd n-well, the thick nfets on the substrate, the thin vhigh n-well, the thick vhigh n-well, one deep n-well pocket for each blocking diode (p-well and deep n-well on on_feed, and on sink_feed) and the vmid pocket. The vmid pocket holds the thin sink nfets in a p-well on vmid over a deep n-well on vmid, and its n-well runs on beside the pocket to hold the vmid pfets. The on_ref and on_out mirror pair sits side by side at the left of the thick vhigh group.
- Source and drain strips are 0.5 um wide, so that every strip of a 0.15 um device gets its own riser.

Magic extracts no well diodes, so the three deep n-well junctions moved to recharge_shifter_wells in the pulser netlist, with the drawn areas (37.31 um2 for each blocking diode's deep n-well, 147.75 um2 for the vmid one). Two of them sit on inner nodes of the block, which the instance reaches by their hierarchical names (xrecharge.on_feed, xrecharge.sink_feed). A bench that places recharge_shifter directly must add the same instance to keep the junctions.

| figure | value |
|---|---|
| size | 145.1 um x 165.5 um |
| area | 24,019 um2 |
| MIM share | 5% |
| wiring | 730 fF |

The ramp testbench (benches/recharge_shifter_ramp.sp) takes the block alone, with the gates of the three charge devices it drives, through a 10 us ramp of vdd, vmid and vhigh together. It runs once with `recharge` held low and once held high, and reads the gates 30 us after the ramp. The drive is each gate's distance inside its rail in the sense that turns its charge device on. The stress limits are the specification's. The drive band is the design's intent: at least 1.0 V, so that each charge device turns on with margin, and at most 1.95 V, the thin-oxide rating of the charge devices. With `recharge` low the gates must rest within 0.1 V of their rails once the rail-good delay has passed. Figures are from `signoff run signoff/recharge_shifter.toml`, extracted layout, capacitance only.

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| 1.8 V device terminal pair (V) | at most 1.95 | 1.801 | 1.711 | 1.891 |
| g5v0d10v5 gate-source (V) | at most 5.5 | 1.571 | 1.647 | 1.649 |
| smallest on-drive (V) | at least 1.0 | 1.330 | 1.417 | 1.243 |
| largest on-drive (V) | at most 1.95 | 1.513 | 1.557 | 1.467 |
| off level (V) | at most 0.1 | 0.0069 | 0.0064 | 0.0079 |

## Low-switch return path and output metal

We size every wire that carries switch current from the measured 53 mA peak and 9 mA in-burst RMS. The limits are the kit's electromigration figures at 90 C from the sky130_fd_sc_hd technology LEF (nominal corner):

| layer or cut | average | RMS |
|---|---|---|
| met1, met2 | 2.8 mA/um | 6.1 mA/um |
| met3, met4 | 6.8 mA/um | 14.9 mA/um |
| via1 | 0.29 mA per cut | |
| via2, via3 | 0.48 mA per cut | |

We hold the RMS current to the RMS figure, and where it costs little we also hold the peak to the average figure.

- The top and bottom vss buses rise through met2 and met3 into one met4 plane over the array (21.9 um wide). Each bus has 136 via1, 108 via2 and 108 via3 over the plane's width, so half the peak (26.5 mA) is 0.25 mA per via2 or via3 and 0.19 mA per via1. Both buses are labelled vss.
- The out bus keeps its 1.5 um of met1 and gains 1.8 um of met2 and an 8 um met3 strip, joined by 268 via1 and 212 via2. The pin is on the met3. At 53 mA peak the met3 carries 6.6 mA/um, and 9 mA RMS is 1.1 mA/um.
- The finger straps keep their widths. A 0.4 um cascode drain strap carries one 26th of the current (0.9 mA/um RMS), and a 0.23 um input source strap one 15th (2.6 mA/um RMS), both within the met1 RMS figure.

The plane adds 43 fF of wiring capacitance, and the capacitance-only edges move by under 0.2%.

## Edges with wire resistance

Each drawn step bench was run once with wire resistance, from a copy of the block's configuration with `parasitics = "rc"` on its cell (build/high_switch_rc.toml and build/low_switch_rc.toml, run with `signoff run build/CELL_rc.toml`). The low switch was also run before the return-path change, with the same filter, to show what the change buys. Every figure is from the extracted layout.

| run | tt (ns) | slow (ns) | fast (ns) |
|---|---|---|---|
| high_switch, capacitance only | 4.93 | 5.28 | 4.98 |
| high_switch, with wire resistance | 5.95 | 6.36 | 5.99 |
| low_switch, capacitance only | 4.26 | 4.04 | 4.94 |
| low_switch, with wire resistance | 5.25 | 5.02 | 5.95 |
| low_switch before the return-path change, capacitance only | 4.26 | 4.03 | 4.93 |
| low_switch before the return-path change, with wire resistance | 5.64 | 5.42 | 6.34 |

Wire resistance slows the high switch's edge by about 20% and the low switch's by 20 to 24%. The joined return and wider output took back about 0.4 ns of the low switch's resistive slowdown. Every edge stays well inside the 15 ns row. The thin-oxide stress figures did not change with wire resistance (1.83, 1.78 and 1.90 V at tt, slow and fast).

## Mid switch

The source branch repeats the high switch's array in n-wells on vmid. The sink cascode and the two blocking diodes each sit in their own deep n-well ring, the thin sink input has its own deep n-well on vmid, and the sink clamp has its own n-well on clamp_sink. Every vss ring is joined in met1, and vdd and vmid run as met4 rails across the top. The well junctions (the two diodes' deep n-wells, 788.2 um2 each, the three deep n-wells on vmid, 1,102.4 um2 together, and the source clamp's p-well) are in `mid_switch_wells` in the pulser netlist, with the drawn areas.

Metal that carries switch current: out and source_cascode run in 2.2 um met2 columns, the buses and joins in 4.9 to 21 um of met2, sink_drain in a 2.2 um column, and vmid in 1.8 um and 1.6 um of met2 into a 3 um met4 rail, joined by via stacks of 28 cuts. The narrowest, the 1.6 um column, carries 9.8 mA RMS at the 6.1 mA/um met2 figure against about 9 mA in a burst.

| figure | value |
|---|---|
| size | 304.2 um x 74.8 um |
| area | 22,766 um2 |
| MIM share | 21% |
| wiring | 2,186 fF |

A mid-switch step never settles exactly at vmid, because the conducting blocking diode leaves out a junction drop short of it (5.43 to 5.79 V after the sink step, 4.07 to 4.71 V after the source step). The step bench (`benches/mid_switch_step.sp`) therefore takes each step between the level just before the enable and the level 40 to 45 ns after it, and fails if that level is more than 1 V from vmid. Out is held at its starting level through a switch that opens one 5 ns dead time before the enable.

The mid switch and the recharge shifter were run the same way (build/mid_switch_rc.toml and build/recharge_shifter_rc.toml, `signoff run`, on the revision that added the bias generator's well junctions). Each figure is from the extracted layout.

| run | tt | slow | fast |
|---|---|---|---|
| mid switch sink edge, capacitance only (ns) | 4.26 | 4.11 | 4.93 |
| mid switch sink edge, with wire resistance (ns) | 6.19 | no value | 6.90 |
| mid switch source edge, capacitance only (ns) | 5.01 | 5.33 | 5.07 |
| mid switch source edge, with wire resistance (ns) | 6.56 | no value | 6.64 |
| recharge shifter 1.8 V pair, with wire resistance (V) | 1.801 | 1.711 | 1.890 |
| recharge shifter least charge drive, with wire resistance (V) | 1.330 | 1.417 | 1.243 |

Wire resistance slows the mid switch's edges by 30 to 45%, far more than the other switches'. Where that resistance sits was not traced and nothing was changed, and every edge that was measured stays inside the 15 ns row. At slow the signoff run gave no value: its operating point failed (gmin and source stepping both failed under the compatibility mode that signoff selects), the transient operating point left both switches off, and the bench stopped because out never came within 1 V of vmid. The same deck run straight in ngspice, without the compatibility mode, found the operating point and gave 6.02 ns (sink) and 6.96 ns (source). The recharge shifter's figures moved by under 1 mV from the capacitance-only run.

The bias generator's run with wire resistance (build/cascode_bias_rc.toml) did not finish: every bench passed its 30 minute time-out while other simulations held every core, so it has no figures.
