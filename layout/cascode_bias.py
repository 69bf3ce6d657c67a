import sys

from drawing import Drawing, TAP


SD = 0.5        # source/drain strip, wide enough that every strip gets its own met2 riser
STUB = 0.3      # met2 riser width
PITCH = 0.85    # resistor bar pitch
LANE = 0.5      # met2 column pitch beside the resistor heads
TRACK = 0.8     # met3 track pitch
GAP = 4.0       # between the guard rings of two groups
ROW_WIDTH = 1000.0
HEAD = 2.08     # poly past the body at each end, for the 2 um licon slot
PORTS = ["clamp_high", "gate_high", "clamp_low", "gate_low", "clamp_sink", "gate_sink", "clamp_source",
         "gate_source", "vhigh", "vmid", "vdd", "vss"]

# DEVICES
# kind, W, L, nf, drain, gate, source
REFERENCE_N = ([("n", 4, 1, 1, "vss", "vss", "vss")] + [("n", 4, 1, 1, "g1", "g1", "rt")] * 4
               + [("n", 4, 1, 1, "p1", "g1", "s1")] + [("n", 4, 1, 1, "g1", "g1", "rt")] * 4
               + [("n", 4, 1, 1, "vss", "vss", "vss"), ("n", 1, 1, 1, "sx", "g1", "vss"),
                  ("n", 1, 1, 1, "p1", "sx", "vss"), ("n", 1, 1, 1, "vdd", "kb", "nb"),
                  ("n", 1, 1, 1, "vdd", "kq", "nbq")])
# reference mirror, diode in the middle
REFERENCE_P = [("p", 5, 2, 1, "vdd", "vdd", "vdd"), ("p", 5, 2, 1, "nbq", "p1", "vdd"),
               ("p", 5, 2, 1, "g1", "p1", "vdd"), ("p", 5, 2, 1, "kb", "p1", "vdd"),
               ("p", 5, 2, 1, "p1", "p1", "vdd"), ("p", 5, 2, 1, "kq", "p1", "vdd"),
               ("p", 5, 2, 1, "nb", "p1", "vdd"), ("p", 5, 2, 1, "nbq", "p1", "vdd"),
               ("p", 5, 2, 1, "vdd", "vdd", "vdd"), ("p", 0.42, 8, 1, "sx", "vss", "vdd")]
# nb copies, symmetric about the master
NB_MIRROR = [("nh", 20, 8, 1, "vss", "vss", "vss"), ("nh", 40, 8, 2, "kh1", "nb", "vss"),
             ("nh", 40, 8, 2, "kh3", "nb", "vss"), ("nh", 160, 8, 8, "kh2", "nb", "vss"),
             ("nh", 120, 8, 6, "kh", "nb", "vss"), ("nh", 120, 8, 6, "ks", "nb", "vss"),
             ("nh", 120, 8, 6, "nb", "nb", "vss"), ("nh", 120, 8, 6, "km2", "nb", "vss"),
             ("nh", 120, 8, 6, "kmq", "nb", "vss"), ("nh", 160, 8, 8, "ko2", "nb", "vss"),
             ("nh", 40, 8, 2, "ko3", "nb", "vss"), ("nh", 40, 8, 2, "ko1", "nb", "vss"),
             ("nh", 20, 8, 1, "vss", "vss", "vss")]
NBQ_MIRROR = [("nh", 20, 8, 1, "vss", "vss", "vss"), ("nh", 800, 8, 40, "clamp_low", "nbq", "vss"),
              ("nh", 240, 8, 12, "nbq", "nbq", "vss"), ("nh", 400, 8, 20, "gate_low", "nbq", "vss"),
              ("nh", 800, 8, 40, "clamp_low", "nbq", "vss"), ("nh", 20, 8, 1, "vss", "vss", "vss")]
LOW_REPLICA = ([("nh", 10, 0.5, 1, "vss", "vss", "vss")] + [("nh", 10, 0.5, 1, "cl", "cl", "al")] * 4
               + [("nh", 10, 0.5, 1, "vss", "vss", "vss"), ("nh", 60, 1, 3, "kb", "nb", "vss"),
                  ("nh", 60, 1, 3, "kq", "nbq", "vss"), ("nh", 4, 0.5, 1, "vdd", "vdd", "vmd")])
PBH_MIRROR = [("ph", 20, 8, 1, "vhigh", "vhigh", "vhigh"), ("ph", 800, 8, 40, "clamp_high", "pbh", "vhigh"),
              ("ph", 120, 8, 6, "pbhd", "pbh", "vhigh"), ("ph", 20, 8, 1, "pbh", "pbh", "vhigh"),
              ("ph", 400, 8, 20, "gate_high", "pbh", "vhigh"), ("ph", 20, 8, 1, "vhigh", "vhigh", "vhigh"),
              ("ph", 100, 0.5, 5, "ch", "ch", "ah")]
PBM_MIRROR = [("ph", 10, 4, 1, "vmid", "vmid", "vmid"), ("ph", 40, 4, 4, "kl1", "pbm", "vmid"),
              ("ph", 60, 4, 6, "pbm", "pbm", "vmid"), ("ph", 80, 4, 8, "kl4", "pbm", "vmid"),
              ("ph", 10, 4, 1, "vmid", "vmid", "vmid"), ("ph", 100, 0.5, 5, "co", "co", "ao")]
PBQ_MIRROR = [("ph", 20, 8, 1, "vmid", "vmid", "vmid"), ("ph", 800, 8, 40, "clamp_source", "pbq", "vmid"),
              ("ph", 120, 8, 6, "pbqd", "pbq", "vmid"), ("ph", 20, 8, 1, "pbq", "pbq", "vmid"),
              ("ph", 400, 8, 20, "gate_source", "pbq", "vmid"), ("ph", 20, 8, 1, "vmid", "vmid", "vmid")]
PBS_MIRROR = [("ph", 10, 4, 1, "vhs", "vhs", "vhs"), ("ph", 40, 4, 4, "ks1", "pbs", "vhs"),
              ("ph", 60, 4, 6, "pbs", "pbs", "vhs"), ("ph", 60, 4, 6, "nbmd", "pbs", "vhs"),
              ("ph", 80, 4, 8, "ks3", "pbs", "vhs"), ("ph", 10, 4, 1, "vhs", "vhs", "vhs")]
NBM_MIRROR = [("nh", 20, 8, 1, "vmid", "vmid", "vmid"), ("nh", 800, 8, 40, "clamp_sink", "nbm", "vmid"),
              ("nh", 120, 8, 6, "nbmd", "nbm", "vmid"), ("nh", 20, 8, 1, "nbm", "nbm", "vmid"),
              ("nh", 400, 8, 20, "gate_sink", "nbm", "vmid"), ("nh", 800, 8, 40, "clamp_sink", "nbm", "vmid"),
              ("nh", 20, 8, 1, "vmid", "vmid", "vmid")]
SINK_REPLICA = ([("nh", 10, 0.5, 1, "vmid", "vmid", "vmid")] + [("nh", 10, 0.5, 1, "cs", "cs", "as")] * 4
                + [("nh", 10, 0.5, 1, "vmid", "vmid", "vmid")])

# pfets each in an n-well on their own body
OWN_WELLS = [
    ("pbs", [("ph", 60, 4, 6, "pbsc", "pbsc", "pbs")]),
    ("pbh", [("ph", 20, 1, 1, "vmd", "pbhd", "pbh"), ("ph", 4, 2, 1, "lh1", "lh1", "pbh"),
             ("ph", 4, 2, 1, "lh2", "lh2", "lh1"), ("ph", 4, 2, 1, "pbhd", "pbhd", "lh2")]),
    ("ch", [("ph", 20, 1, 1, "dh", "dh", "ch")]),
    ("pbq", [("ph", 20, 1, 1, "vss", "pbqd", "pbq")]),
    ("co", [("ph", 20, 1, 1, "do", "do", "co")]),
    ("ks1", [("ph", 40, 4, 4, "ds", "pbsc", "ks1")]),
    ("ks3", [("ph", 80, 4, 8, "bs", "pbsc", "ks3")]),
    ("pbm", [("ph", 60, 4, 6, "pbmc", "pbmc", "pbm")]),
    ("kl1", [("ph", 40, 4, 4, "dl", "pbmc", "kl1")]),
    ("kl4", [("ph", 80, 4, 8, "bl", "pbmc", "kl4")]),
    ("ah", [("ph", 20, 1, 1, "bh", "bh", "ah")]),
    ("clamp_high", [("ph", 400, 1, 20, "vmd", "bh", "clamp_high")]),
    ("gate_high", [("ph", 200, 1, 10, "vmd", "dh", "gate_high")]),
    ("ao", [("ph", 20, 1, 1, "bo", "bo", "ao")]),
    ("clamp_source", [("ph", 400, 1, 20, "vss", "bo", "clamp_source")]),
    ("gate_source", [("ph", 200, 1, 10, "vss", "do", "gate_source")]),
]


def cascode(width, fingers, drain, node):
    return (node, [("nh", width, 1, fingers, drain, "vdd", node), ("nh", 1, 0.5, 1, "vdd", node, node)])


# nfets each in a p-well on their own body, over a deep n-well on the same net
OWN_POCKETS = [
    cascode(120, 6, "pbhd", "kh"), cascode(120, 6, "pbsc", "ks"), cascode(120, 6, "pbmc", "km2"),
    cascode(120, 6, "pbqd", "kmq"), cascode(40, 2, "dh", "kh1"), cascode(160, 8, "ah", "kh2"),
    cascode(40, 2, "bh", "kh3"), cascode(40, 2, "do", "ko1"), cascode(160, 8, "ao", "ko2"),
    cascode(40, 2, "bo", "ko3"),
    ("vhigh", [("nh", 20, 0.5, 1, "vhs", "vhigh", "vhigh")]),
    ("vmd", [("nh", 20, 0.5, 1, "vmid", "vmd", "vmd")]),
    ("nbm", [("nh", 20, 1, 1, "vhs", "nbmd", "nbm")]),
    ("cs", [("nh", 80, 1, 4, "ds", "ds", "cs")]),
    ("as", [("nh", 80, 1, 4, "bs", "bs", "as")]),
    ("clamp_sink", [("nh", 800, 1, 40, "vhs", "bs", "clamp_sink")]),
    ("gate_sink", [("nh", 400, 1, 20, "vhs", "ds", "gate_sink")]),
    ("cl", [("nh", 80, 1, 4, "dl", "dl", "cl")]),
    ("al", [("nh", 80, 1, 4, "bl", "bl", "al")]),
    ("clamp_low", [("nh", 800, 1, 40, "vdd", "bl", "clamp_low")]),
    ("gate_low", [("nh", 400, 1, 20, "vmid", "dl", "gate_low")]),
]

# RESISTOR BANK
# start, end, bars, bar length; bars of a group are interleaved, one bar of each resistor in turn,
# with a dummy bar on vss at each end of the group.
RESISTOR_GROUPS = [
    [("vhigh", "ah", 3, 108.4), ("vmid", "ao", 3, 108.0), ("as", "vmid", 3, 109.235), ("al", "vss", 3, 109.0)],
    [("vdd", "rt", 2, 98.3), ("s1", "vss", 2, 91.5), ("rt", "vss", 1, 47.5)],
    [("pbhd", "zh", 3, 120.0), ("nbmd", "zm", 5, 108.0), ("pbqd", "zq", 3, 120.0)],
]

# MIM PAIRS
# side, node on met4, node on met3 and met5
MIMS = ([(70.71, "clamp_high", "vhigh")] * 2 + [(70.71, "clamp_source", "vmid")] * 2
        + [(70.71, "clamp_sink", "vmid")] * 2 + [(70.71, "clamp_low", "vss")] * 2
        + [(45.96, "gate_high", "vhigh")] * 4 + [(45.96, "gate_source", "vmid")] * 4
        + [(45.96, "gate_sink", "vmid")] * 4 + [(45.96, "gate_low", "vss")] * 4
        + [(28.28, "zh", "vhigh"), (28.28, "zm", "vmid"), (28.28, "zq", "vmid")]
        + [(35.36, "ah", "vhigh"), (29.94, "ao", "vmid"), (35.36, "as", "vmid"), (22.63, "al", "vss")]
        + [(15.99, "bh", "vhigh"), (15.99, "bo", "vmid"), (11.31, "bs", "vmid"), (11.31, "bl", "vss")])

d = None
blocked = []    # (x1, y1, x2, y2, clearance) of met4 that a spine keeps away from
risers = []     # (x, net, y): a met2 riser from y down to the net's track
plates = []     # (x, net, y): a met4 riser from a capacitor plate at y down to the net's track


def mos(x0, y0, kind, width, length, fingers, drain, gate, source):
    """Vertical fingers on one diffusion at y0, contacted gate bar below, gate riser right of it.

    Even strips are sources. Returns the right edge of the diffusion.
    """
    finger = width / fingers
    pitch = length + SD
    right = x0 + fingers * pitch + SD
    d.box("diff", x0, y0, right, y0 + finger)
    d.box("psdm" if kind[0] == "p" else "nsdm", x0 - 0.125, y0 - 0.125, right + 0.125, y0 + finger + 0.125)
    if kind == "nh":
        d.box("hvntm", x0 - 0.185, y0 - 0.185, right + 0.185, y0 + finger + 0.185)
    for k in range(fingers + 1):
        centre = x0 + SD / 2 + k * pitch
        d.strap_column(centre, y0, y0 + finger, [(y0 + 0.06, y0 + 0.36)])
        risers.append((centre, source if k % 2 == 0 else drain, y0 + 0.37))
        if k < fingers:
            d.box("poly", centre + SD / 2, y0 - 0.625, centre + SD / 2 + length, y0 + finger + 0.13)
    d.poly_bar(x0 + SD, right + 0.7, y0 - 0.4)
    d.cuts("via1", right + 0.375, y0 - 0.475, right + 0.525, y0 - 0.325)
    risers.append((right + 0.45, gate, y0 - 0.24))
    return right


def row(x0, y0, devices):
    """Devices side by side from x0; returns the right edge of the last one's gate contact and the tallest finger."""
    x = x0
    for kind, width, length, fingers, drain, gate, source in devices:
        x = mos(x, y0, kind, width, length, fingers, drain, gate, source) + 0.75 + 0.6
    return x - 0.6, max(width / fingers for _, width, _, fingers, _, _, _ in devices)


def tap(x1, x2, y, implant, net, riser_x):
    d.tap_row(x1, x2, y, implant, vias=[(riser_x - 0.075, riser_x + 0.075)])
    d.box("met1", riser_x - 0.2, y - 0.2, riser_x + 0.2, y + 0.2)
    risers.append((riser_x, net, y + 0.16))


def vss_ring(ring, thick):
    d.ring(*ring)
    d.cuts("via1", ring[0] + 0.5, ring[1] + 0.13, ring[0] + 0.8, ring[1] + 0.28)
    risers.append((ring[0] + 0.65, "vss", ring[1] + 0.37))
    if thick:
        d.box("hvi", ring[0] - 0.18, ring[1] - 0.18, ring[2] + 0.18, ring[3] + 0.18)


def substrate_group(x0, y0, devices, thick):
    """nfets on the substrate inside their own vss ring."""
    right, tallest = row(x0 + TAP + 0.6, y0, devices)
    ring = (x0, y0 - 1.3, right + 0.3 + TAP, y0 + tallest + 0.5 + TAP)
    vss_ring(ring, thick)
    return ring[2], ring[3]


def bottom_tap(x1, x2, y0, implant, riser_x):
    """A second tap below the gate bars, on the riser of the one above, so no diffusion is 15 um from a tap."""
    d.tap_row(x1, x2, y0 - 1.2, implant, vias=[(riser_x - 0.075, riser_x + 0.075)])
    d.box("met1", riser_x - 0.2, y0 - 1.4, riser_x + 0.2, y0 - 1.0)


def well_group(x0, y0, devices, body, thick=True):
    """pfets in an n-well on body, inside a vss ring."""
    well_left = x0 + TAP + 0.6
    right, tallest = row(well_left + 1.2, y0, devices)
    well = (well_left, y0 - 2.2, right + 0.6, y0 + tallest + 1.5)
    d.box("nwell", *well)
    tap(well[0] + 0.4, well[2] - 0.4, y0 + tallest + 0.9, "nsdm", body, well[0] + 0.5)
    bottom_tap(well[0] + 0.4, well[2] - 0.4, y0, "nsdm", well[0] + 0.5)
    ring = (x0, well[1] - 0.6 - TAP, well[2] + 0.6 + TAP, well[3] + 0.6 + TAP)
    vss_ring(ring, thick)
    return ring[2], ring[3]


def pocket_group(x0, y0, devices, body):
    """Thick nfets in a p-well on body inside a deep n-well on body."""
    hole_left = x0 + TAP + 0.6 + 0.4 + 1.03
    right, tallest = row(hole_left + 1.8, y0, devices)
    hole = (hole_left, y0 - 2.2, right + 0.6, y0 + tallest + 1.5)
    deep = (hole[0] - 1.03, hole[1] - 1.03, hole[2] + 1.03, hole[3] + 1.03)
    well = (deep[0] - 0.4, deep[1] - 0.4, deep[2] + 0.4, deep[3] + 0.4)
    d.box("dnwell", *deep)
    d.box("nwell", *well)
    d.cut_out("nwell", *hole)
    tap(hole[0] + 0.4, hole[2] - 0.4, y0 + tallest + 0.9, "psdm", body, hole[0] + 0.5)
    bottom_tap(hole[0] + 0.4, hole[2] - 0.4, y0, "psdm", hole[0] + 0.5)
    tap(well[0] + 0.5, well[2] - 0.5, hole[3] + 0.715, "nsdm", body, hole[0] + 1.1)
    ring = (x0, well[1] - 0.6 - TAP, well[2] + 0.6 + TAP, well[3] + 0.6 + TAP)
    vss_ring(ring, True)
    return ring[2], ring[3]


# MIM PAIR
# capm under cap2m, one size; the met3 plate reaches right under a met4 island, where via3 and via4
# join it to the met5 plate. The island keeps 1.36 um from the shared met4 plate (cap2m.2b).
def mim(x0, y0, side, middle, outer):
    x1, y1 = x0 + 0.2, y0 + 0.6
    x2, y2 = x1 + side, y1 + side
    d.box("capm", x1, y1, x2, y2)
    d.box("cap2m", x1, y1, x2, y2)
    d.box("met3", x1 - 0.14, y1 - 0.14, x2 + 4.5, y2 + 0.14)
    d.box("met4", x1 - 0.14, y1 - 0.14, x2 + 0.14, y2 + 0.14)
    d.box("met5", x1, y1, x2 + 4.5, y2)
    d.cuts("via3", x1 + 0.9, y1 + 0.9, x2 - 0.9, y2 - 0.9, pitch=3.0)
    d.cuts("via4", x1 + 0.6, y1 + 0.6, x2 - 0.6, y2 - 0.6, pitch=3.0)
    d.box("met4", x2 + 1.5, y1, x2 + 4.5, y1 + 5.0)
    d.cuts("via3", x2 + 1.7, y1 + 0.2, x2 + 4.3, y1 + 2.6)
    d.cuts("via4", x2 + 2.6, y1 + 3.0, x2 + 3.4, y1 + 3.8)
    blocked.append((x1 - 0.14, y1 - 0.14, x2 + 4.5, y2 + 0.14, 1.5))
    plates.append((x1 + 1.0, middle, y1))
    plates.append((x2 + 3.0, outer, y1 + 0.5))
    return x2 + 4.5, y2 + 0.14


# RESISTOR BANK
def bar(x, y, length):
    """One res_xhigh_po bar along x, 0.35 um wide, with its body from x."""
    d.box("poly", x - HEAD, y - 0.175, x + length + HEAD, y + 0.175)
    d.box("polyres", x, y - 0.175, x + length, y + 0.175)
    head(x - HEAD, x + 0.08, y)
    head(x + length - 0.08, x + length + HEAD, y)


def head(low, high, y):
    d.box("licon", low + 0.08, y - 0.095, high - 0.08, y + 0.095)
    d.box("li", low, y - 0.175, high, y + 0.175)
    d.cuts("mcon", low + 0.06, y - 0.175, high - 0.06, y + 0.175)
    d.box("met1", low, y - 0.175, high, y + 0.175)


def bank(x0, y0):
    """Every resistor as equal bars stacked at PITCH; every end and join leaves a head in met1 to a met2 column.

    Bars join alternately at the right and the left, starting at the right, so the first end of every
    resistor is on the left. Columns run in the bands beyond the heads and never cross, since every
    head reaches its column in met1. A column that carries an end runs down to the channel.
    """
    slots = []      # (resistor, bar) or (None, dummy length), from the bottom
    for group in RESISTOR_GROUPS:
        slots.append((None, max(length for _, _, _, length in group)))
        for k in range(max(count for _, _, count, _ in group)):
            slots.extend((resistor, k) for resistor in group if k < resistor[2])
        slots.append((None, max(length for _, _, _, length in group)))
    longest = max(length for group in RESISTOR_GROUPS for _, _, _, length in group)
    ring_bottom = y0 - 1.3
    first = ring_bottom + TAP + 1.6
    where, length_at = {}, {}
    for i, (resistor, k) in enumerate(slots):
        if resistor is not None:
            where[resistor, k] = first + i * PITCH
            length_at[first + i * PITCH] = resistor[3]

    # CONNECTIONS
    # side, low y, high y, net or None for a join
    links = []
    for group in RESISTOR_GROUPS:
        for resistor in group:
            start, end, count, _ = resistor
            ys = [where[resistor, k] for k in range(count)]
            links.append(("left", ys[0], ys[0], start))
            for k in range(count - 1):
                links.append(("right" if k % 2 == 0 else "left", ys[k], ys[k + 1], None))
            links.append(("right" if count % 2 else "left", ys[-1], ys[-1], end))

    # Ends run down to the channel, so they take the whole span below their bar.
    columns = {"left": [], "right": []}
    placed = []
    for side, low, high, net in sorted(links, key=lambda link: link[3] is None):
        span = (ring_bottom - 10.0 if net else low, high)
        for index, taken in enumerate(columns[side]):
            if all(span[1] + 0.6 < other[0] or other[1] + 0.6 < span[0] for other in taken):
                taken.append(span)
                break
        else:
            index = len(columns[side])
            columns[side].append([span])
        placed.append((side, index, low, high, net))

    body = x0 + TAP + 1.0 + len(columns["left"]) * LANE + 0.8 + HEAD
    left_x = [body - HEAD - 0.8 - k * LANE for k in range(len(columns["left"]))]
    right_x = [body + longest + HEAD + 0.8 + k * LANE for k in range(len(columns["right"]))]
    right = right_x[-1] + 1.0 + TAP
    ring_top = first + (len(slots) - 1) * PITCH + 1.6 + TAP

    for i, (resistor, k) in enumerate(slots):
        y = first + i * PITCH
        if resistor is None:
            bar(body, y, k)
            d.box("met1", x0 + 0.1, y - 0.175, body - HEAD, y + 0.175)
            d.box("met1", body + k + HEAD, y - 0.175, right - 0.1, y + 0.175)
        else:
            bar(body, y, resistor[3])

    for side, index, low, high, net in placed:
        x = (left_x if side == "left" else right_x)[index]
        for y in {low, high}:
            length = length_at[y]
            if side == "left":
                d.box("met1", x - 0.2, y - 0.175, body - HEAD, y + 0.175)
            else:
                d.box("met1", body + length + HEAD, y - 0.175, x + 0.2, y + 0.175)
            d.cuts("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        if net:
            risers.append((x, net, low + 0.2))
        else:
            d.box("met2", x - STUB / 2, low - 0.2, x + STUB / 2, high + 0.2)

    top = first + (len(slots) - 1) * PITCH
    d.box("urpm", body - HEAD - 0.2, first - 0.8, body + longest + HEAD + 0.2, top + 0.8)
    d.box("npc", body - HEAD - 0.095, first - 0.5, body + longest + HEAD + 0.095, top + 0.5)
    d.box("psdm", body - HEAD - 0.11, first - 0.5, body + longest + HEAD + 0.11, top + 0.5)
    ring = (x0, ring_bottom, right, ring_top)
    vss_ring(ring, False)
    return ring[2], ring[3]


# ITEMS
def group_item(kind, devices, body=None, thick=True):
    if kind == "substrate":
        return lambda x, y: substrate_group(x, y, devices, thick)
    if kind == "well":
        return lambda x, y: well_group(x, y, devices, body, thick)
    return lambda x, y: pocket_group(x, y, devices, body)


ITEMS = ([bank] + [lambda x, y, m=m: mim(x, y, *m) for m in MIMS]
         + [group_item("substrate", REFERENCE_N, thick=False), group_item("well", REFERENCE_P, "vdd", False),
            group_item("substrate", NB_MIRROR), group_item("substrate", NBQ_MIRROR),
            group_item("substrate", LOW_REPLICA), group_item("well", PBH_MIRROR, "vhigh"),
            group_item("well", PBM_MIRROR, "vmid"), group_item("well", PBQ_MIRROR, "vmid"),
            group_item("well", PBS_MIRROR, "vhs"), group_item("pocket", NBM_MIRROR, "vmid"),
            group_item("pocket", SINK_REPLICA, "vmid")]
         + [group_item("well", devices, body) for body, devices in OWN_WELLS]
         + [group_item("pocket", devices, body) for body, devices in OWN_POCKETS])


def measure(item):
    """Width, height above its base and nets of one item, drawn once on a scratch cell."""
    global d, risers, plates
    kept = d, risers, plates
    d, risers, plates = Drawing("scratch"), [], []
    right, top = item(0.0, 0.0)
    nets = {net for _, net, _ in risers + plates}
    d, risers, plates = kept
    return right, top, nets


# ROWS
# Each row hangs over its own channel of met3 tracks. Items go tallest first, and widest first within
# 10 um of height, each into the first row with room left.
rows = []
sizes = [(measure(item), item) for item in ITEMS]
sizes.sort(key=lambda entry: (round(entry[0][1] / 10), entry[0][0]), reverse=True)
for (width, height, nets), item in sizes:
    room = [current for current in rows if current["width"] + GAP + width <= ROW_WIDTH]
    if not room:
        rows.append({"items": [], "width": -GAP, "height": 0.0, "nets": set()})
        room = rows[-1:]
    current = room[0]
    current["items"].append((current["width"] + GAP, item))
    current["width"] += GAP + width
    current["height"] = max(current["height"], height)
    current["nets"] |= nets

d = Drawing("cascode_bias")
blocked = []    # the scratch drawings of measure() left theirs here
tracks = []     # (net, y, left x, right x) of every track
base = 0.0
for current in rows:
    nets = sorted(current["nets"])
    track = {net: base + i * TRACK for i, net in enumerate(nets)}
    y0 = base + (len(nets) - 1) * TRACK + 6.5
    risers, plates = [], []
    for x, item in current["items"]:
        item(x, y0)
    for x, net, y in risers:
        d.box("met2", x - STUB / 2, track[net] - 0.2, x + STUB / 2, y)
        d.cuts("via2", x - 0.1, track[net] - 0.1, x + 0.1, track[net] + 0.1)
    for x, net, y in plates:
        d.box("met4", x - 0.4, track[net] - 0.3, x + 0.4, y + 0.2)
        blocked.append((x - 0.4, track[net] - 0.3, x + 0.4, y + 0.2, 1.5))
        d.cuts("via3", x - 0.1, track[net] - 0.1, x + 0.1, track[net] + 0.1)
    for net in nets:
        xs = [x for x, name, _ in risers + plates if name == net]
        tracks.append((net, track[net], min(xs), max(xs)))
    base = y0 + current["height"] + 2.5

# SPINES
# A net with tracks in more than one row joins them on a met4 spine, as near its risers as the MIM
# plates, their risers and the other spines leave room. The helper loops' drains go first, because
# a few hundred fF there sits across the lead resistor and costs phase margin.
rows_of = {}
for net, y, low, high in tracks:
    rows_of.setdefault(net, []).append((y, low, high))
FIRST = ["nbmd", "pbhd", "pbqd", "nbm", "pbh", "pbq"]
spines = sorted((net for net, spans in rows_of.items() if len(spans) > 1),
                key=lambda net: (net not in FIRST, FIRST.index(net) if net in FIRST else 0, net))


def extra(net, x):
    return sum(max(0.0, low - x) + max(0.0, x - high) for _, low, high in rows_of[net])


def free(x, y1, y2):
    return all(x + 0.4 + space <= bx1 or bx2 + space <= x - 0.4 or y2 + space <= by1 or by2 + space <= y1
               for bx1, by1, bx2, by2, space in blocked)


spine_x = {}
for net in spines:
    ys = [y for y, _, _ in rows_of[net]]
    y1, y2 = min(ys) - 0.3, max(ys) + 0.3
    ends = sorted(x for _, low, high in rows_of[net] for x in (low, high))
    best = ends[len(ends) // 2]
    step = 0
    while True:
        candidates = [best + step * 0.2, best - step * 0.2]
        found = [x for x in candidates if free(x, y1, y2)]
        if found:
            spine_x[net] = min(found, key=lambda x: extra(net, x))
            break
        step += 1
    x = spine_x[net]
    d.box("met4", x - 0.4, y1, x + 0.4, y2)
    blocked.append((x - 0.4, y1, x + 0.4, y2, 0.4))
labelled = set()
for net, y, low, high in tracks:
    if net in spine_x:
        low, high = min(low, spine_x[net]), max(high, spine_x[net])
        d.cuts("via3", spine_x[net] - 0.1, y - 0.1, spine_x[net] + 0.1, y + 0.1)
    d.box("met3", low - 0.45, y - 0.2, high + 0.45, y + 0.2)
    if net in PORTS and net not in labelled:
        d.label("met3", net, low, y)
        labelled.add(net)

d.write(sys.argv[1])
