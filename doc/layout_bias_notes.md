# Bias generator layout

The bias generator is drawn by one klayout.db script on the shared layer table and primitives. Every device, resistor and MIM of the schematic is drawn as it stands there, with no change of size or fingering. The block is a stack of eight rows, about 1000 um wide. Each row hangs over its own channel of horizontal met3 tracks, one track per net used in that row. Every source, drain, gate, tap and resistor end drops to its track on its own met2 riser, and every MIM plate on a met4 riser. A net used in more than one row joins its tracks on a vertical met4 spine. The spine is placed as near the net's risers as the MIM plates, their risers and the other spines allow, and the drains of the three helper loops (nbmd, pbhd, pbqd) and their buses are placed first.

## Rows and wells

Items are packed tallest first, and widest first within 10 um of height, each into the first row with room. The 70.71 um, 45.96 um and 28.28 um MIM pairs and the resistor bank fill the two lowest rows, with four device groups at the end of the second. The device groups fill the six rows above, with the smaller pairs of the resistor nodes and follower gates (35.36 um down to 11.31 um) between them.

- Devices are grouped by body, each group in its own vss guard ring: thin nfets on the substrate, the vdd n-well, thick nfets on the substrate, the vhigh, vmid and vhs n-wells, and one n-well for each other pfet body (16 of them, the pbh well holding XMHPH and the three XMLH diodes).
- An nfet whose p-well is off vss sits in a p-well pocket over a deep n-well, and the deep n-well and its n-well ring are tied to the p-well's net. There are 23 pockets: the vmid pocket of the nbm mirror, the vmid pocket of the sink replica, and one for each other body (kh, ks, km2, kmq, kh1 to kh3, ko1 to ko3, vhigh, vmd, nbm, cs, as, cl, al, clamp_sink, gate_sink, clamp_low, gate_low).
- Fingers stand vertically, up to 20 um tall. Every n-well and pocket has a tap row above its fingers and a second one below the gate bars on the same riser, because Magic's latch-up rules (LU.2.1, LU.3) allow no diffusion more than 15 um from a tap.

## Matching

Matched devices share one row and one guard ring, with a dummy at each end. A dummy has the finger of its neighbours, with gate, source and drain on the ring's rail, so LVS drops it. Placement is by device, not by finger.

| row | order, left to right |
|---|---|
| reference nfets | dummy, XM0a to XM0d, XM1, XM0e to XM0h, dummy, then XMSD, XMSU, XMBS, XMQS |
| reference pfets | dummy, XMP4a, XMP0, XMBU, XMP1, XMQU, XMP2, XMP4b, dummy, then XMSP |
| nb mirror | dummy, XMNH1, XMNH3, XMNH2, XMNH, XMNS, XMNB, XMNM2, XMNMQ, XMNO2, XMNO3, XMNO1, dummy |
| nbq mirror | dummy, XMNL1a, XMNQ, XMNL2, XMNL1b, dummy |
| pbh mirror | dummy, XMPH1a, XMPH, XMUPH, XMPH2, dummy, then XMRH |
| pbq mirror | dummy, XMPO1a, XMPMQ, XMUPQ, XMPO2, dummy |
| pbm mirror | dummy, XMPL1, XMPM, XMPL3, dummy, then XMRO |
| pbs mirror | dummy, XMPS1, XMPS, XMPM2, XMPS3, dummy |
| nbm mirror | dummy, XMNS1a, XMNM, XMUNM, XMNS2, XMNS1b, dummy |
| low replica | dummy, XMRLa to XMRLd, dummy, then XMBD, XMQD |
| sink replica | dummy, XMRSa to XMRSd, dummy |

The resistors are straight res_xhigh_po bars, 0.35 um wide and at most 120 um long, stacked horizontally at 0.85 um pitch in one bank. Each resistor has the fewest equal bars that keep under 120 um (3 for each 325 um clamp resistor, 5 of 108 um for XRKM, 1 for XRB), 28 bars in all. The bars of a group are interleaved, one bar of each resistor in turn, between two dummy bars with both heads on the vss ring.

| group | bars, bottom to top |
|---|---|
| clamp offsets | XRH, XRO, XRS, XRL repeated three times |
| reference | XRA, XR0, XRB, XRA, XR0 |
| lead networks | XRKH, XRKM, XRKQ repeated three times, then XRKM twice |

Bars join alternately at the right and the left. Every head reaches its own met2 column in met1, so no two columns cross, and a column that carries an end runs down to the channel.

## MIM pairs

Each schematic pair is one stack of the same size: capm on met3 under met4, and cap2m on met4 under met5. The met4 plate is the signal node (clamp, gate, z or a, b node), and met3 and met5 are the rail. The met3 plate reaches 4.5 um past the right edge under a met4 island 1.36 um from the met4 plate, where a via3 and a via4 join met3 to met5 and the rail's riser leaves. There are 35 pairs, and the MIM footprint is 80,872 um2.

## Results

| figure | value |
|---|---|
| size | 1006.6 x 449.5 um |
| area | 452,419 um2 |
| MIM share | 18% |
| wiring | 33,797 fF |

Wiring is Magic's capacitance-only extraction. Much of it is the met4-over-met3 and met5-over-met4 overlap that Magic counts as wiring across every MIM, and the largest pairs are vmid to vss and the rails to their clamp and gate rails. The helper drains carry 146 fF (nbmd), 212 fF (pbhd) and 187 fF (pbqd).

| row | limit | tt | slow | fast | schematic, worst |
|---|---|---|---|---|---|
| rail offset (V) | at most 0.05 | 0.0183 | 0.0304 | 0.0172 | 0.0293 |
| rail settling (us) | at most 100 | 66.5 | 84.9 | 55.6 | 52.6 |
| helper phase margin (deg) | at least 45 | 52.3 | 52.3 | 51.9 | 55.4 |
| clamp offset through the ramps (V) | at most 1.95 | 1.482 | 1.417 | 1.568 | |

The rows are on the extracted block, from `signoff run signoff/cascode_bias.toml` at tt, slow and fast on revision 89867e2. The clamp offset row also runs at ff, -20 C (1.642 V). The schematic column repeats the worst corner of the bias generator repairs note, which predates the larger resistor-node MIMs that slowed the settling (design notes, bias generator). The least margin is the nbm loop's at every corner. A first placement, with upright resistor bars and every spine along the left edge of the block, put 467 fF on nbmd and left 45.3 degrees at slow.

## Wells outside the extraction

Magic extracts no well junctions, so they are in `cascode_bias_wells` in the pulser netlist, beside the block, with the areas below (measured from the GDS with klayout.db). Each deep n-well joins vss to its own net through the kit's ps2dn junction. Each n-well joins vss to its net through `nw_psub`, which takes the kit's n-well to p-well parameters, since the combined models hold no n-well to substrate junction by that name. A p-well pocket shares its net with the deep n-well below it, so it adds no junction of its own. The power bench carries the same instance in its copy of the pulser. The bias generator's settling and stability benches and the switches' step benches place cascode_bias without these junctions; its ramp bench places them.

| deep n-well | area (um2) | perimeter (um) |
|---|---|---|
| vmid (nbm mirror and sink replica) | 24,630.0 | 2011.6 |
| clamp_low, clamp_sink (each) | 1692.7 | 182.9 |
| gate_low, gate_sink (each) | 919.9 | 122.9 |
| kh2, ko2 (each) | 529.6 | 92.6 |
| kh, ks, km2, kmq (each) | 452.4 | 86.6 |
| al, as, cl, cs (each) | 301.7 | 74.9 |
| kh1, kh3, ko1, ko3 (each) | 297.8 | 74.6 |
| nbm | 185.7 | 65.9 |
| vhigh, vmd (each) | 172.9 | 64.9 |

| n-well | area (um2) | perimeter (um) |
|---|---|---|
| vmid (pbm and pbq mirrors) | 16,734.6 | 1507.0 |
| vhigh | 14,353.9 | 1258.7 |
| vhs | 1771.4 | 286.0 |
| clamp_high, clamp_source (each) | 783.3 | 113.5 |
| kl4, ks3 (each) | 535.0 | 105.5 |
| vdd | 441.1 | 118.8 |
| gate_high, gate_source (each) | 427.8 | 83.5 |
| pbh | 417.1 | 82.6 |
| pbm, pbs (each) | 411.7 | 87.5 |
| kl1, ks1 (each) | 288.4 | 69.5 |
| ah, ao, ch, co, pbq (each) | 107.8 | 56.5 |
