import sys

from drawing import Drawing, TAP


SD = 0.5        # source/drain strip, wide enough that every strip gets its own met2 riser
STUB = 0.3      # met2 riser width
PITCH = 0.85    # resistor bar pitch
TRACK = 0.8     # met3 track pitch
GAP = 4.0       # between the guard rings of two groups

# NETS
# One met3 track per net in the channel between the resistor bank and the device row.
NETS = ["vss", "vdd", "vhigh", "vmid", "recharge", "recharge_in", "charge_high_n", "charge_sink",
        "charge_source_n", "high_on", "tap_half", "tap_high", "source_on", "tap_mid", "on_ref", "on_feed",
        "sink_on", "sense", "sense_stack", "sense_delayed", "arm_stack", "off_enable", "high_stack",
        "high_degen", "high_split", "high_ref", "feed_stack", "sink_feed", "sink_ref", "source_ref",
        "source_degen"]
PORTS = ["recharge", "charge_high_n", "charge_sink", "charge_source_n", "vhigh", "vmid", "vdd", "vss"]

# RESISTOR BANK
# Every resistor is an even number of equal straight bars joined in met1, so both ends are at the top.
# Bars run up to 120 um, since each bar is one more behavioural resistor in every pulser simulation.
# The bars multiply back to the schematic's lengths within 0.01%, since LVS merges them in series.
RESISTORS = [
    ("high_on", "charge_high_n", 2, 43.5), ("charge_high_n", "tap_half", 6, 119.667),
    ("tap_half", "tap_high", 6, 119.84), ("tap_high", "vss", 2, 106.5),
    ("source_on", "charge_source_n", 2, 43.5), ("charge_source_n", "tap_mid", 4, 116.25),
    ("tap_mid", "vss", 2, 106.5), ("on_ref", "vss", 16, 107.688), ("vdd", "sense", 6, 113),
    ("sense", "sense_delayed", 12, 113.253), ("high_degen", "vss", 2, 20.5), ("high_ref", "vhigh", 4, 68),
    ("sink_feed", "vmid", 12, 113.253), ("sink_ref", "vmid", 4, 68), ("source_degen", "vss", 2, 20.5),
    ("source_ref", "vmid", 4, 68),
]
BODY = 3.0      # bottom of every bar body
HEAD = 2.08     # poly past the body at each end, for the 2 um licon slot
ARM_FILTER = 2.07


# kind, W, L, nf, drain, gate, source
ARM_N = [("n", 0.5, 0.15, 1, "off_enable", "recharge_in", "vss"),
         ("n", 0.5, 0.15, 1, "off_enable", "sense_delayed", "vss"),
         ("n", 1, 0.15, 1, "high_stack", "off_enable", "high_degen")]
ARM_P = [("p", 1, 0.15, 1, "arm_stack", "sense_delayed", "vdd"),
         ("p", 1, 0.15, 1, "off_enable", "recharge_in", "arm_stack")]
SENSE = [("nh", 4, 1, 1, "sense", "tap_high", "sense_stack"), ("nh", 4, 1, 1, "sense_stack", "tap_mid", "vss"),
         ("nh", 2, 0.5, 1, "high_split", "vdd", "high_stack"), ("nh", 2, 0.5, 1, "high_ref", "tap_half", "high_split"),
         ("nh", 2, 0.5, 1, "source_ref", "off_enable", "source_degen")]
HIGH_ON = [("p", 1, 1, 1, "high_on", "high_on", "vhigh")]
# the on_ref / on_out mirror pair sits side by side at the left of the row
HIGH_MIRRORS = [("ph", 1, 2, 1, "on_ref", "on_ref", "vhigh"), ("ph", 1, 2, 1, "on_feed", "on_ref", "vhigh"),
                ("ph", 2, 1, 1, "high_ref", "high_ref", "vhigh"),
                ("ph", 10, 0.5, 2, "charge_high_n", "high_ref", "vhigh"),
                ("ph", 2, 1, 1, "feed_stack", "high_ref", "vhigh"),
                ("ph", 2, 0.5, 1, "sink_feed", "tap_half", "feed_stack")]
ON_BLOCK = [("nh", 1, 0.5, 1, "charge_sink", "on_feed", "on_feed")]
SINK_BLOCK = [("nh", 1, 0.5, 1, "sink_ref", "sink_feed", "sink_feed")]
SINK = [("n", 2, 1, 1, "charge_sink", "charge_sink", "sink_on"), ("n", 2, 1, 1, "sink_on", "sink_on", "vmid"),
        ("n", 1, 1, 1, "sink_ref", "sink_ref", "vmid"), ("n", 4, 1, 1, "charge_sink", "sink_ref", "vmid")]
SOURCE = [("p", 1, 1, 1, "source_on", "source_on", "vmid"), ("p", 1, 1, 1, "source_ref", "source_ref", "vmid"),
          ("p", 8, 0.5, 2, "charge_source_n", "source_ref", "vmid")]

drawing = Drawing("recharge_shifter")
box, cuts = drawing.box, drawing.cuts
risers = []     # (x, net, y): a met2 riser from y to the net's track
plates = []     # (x, net, y): a met4 riser from a capacitor plate at y to the net's track
BANK_TOP = BODY + max(length for _, _, _, length in RESISTORS) + HEAD
BANK_RING_TOP = BANK_TOP + 1.4
CHANNEL = BANK_RING_TOP + 1.2
track = {net: CHANNEL + i * TRACK for i, net in enumerate(NETS)}
DEVICE_Y = CHANNEL + len(NETS) * TRACK + 4.5


def head(x, width, low, high):
    box("licon", x - 0.095, low + 0.08, x + 0.095, high - 0.08)
    box("li", x - width / 2, low, x + width / 2, high)
    cuts("mcon", x - width / 2, low + 0.06, x + width / 2, high - 0.06)
    box("met1", x - width / 2, low, x + width / 2, high)


def bar(x, width, length):
    """One res_xhigh_po bar with its body from BODY; returns the spans of its bottom and top heads."""
    bottom, top = BODY - HEAD, BODY + length + HEAD
    box("poly", x - width / 2, bottom, x + width / 2, top)
    box("polyres", x - width / 2, BODY, x + width / 2, BODY + length)
    spans = ((bottom, BODY + 0.08), (BODY + length - 0.08, top))
    for low, high in spans:
        head(x, width, low, high)
    return spans


# DEVICES
def mos(x0, kind, width, length, fingers, drain, gate, source):
    """Vertical fingers on one diffusion at DEVICE_Y, contacted gate bar below, gate riser right of it.

    Even strips are sources. Returns the right edge of the diffusion.
    """
    finger = width / fingers
    pitch = length + SD
    right = x0 + fingers * pitch + SD
    y0 = DEVICE_Y
    box("diff", x0, y0, right, y0 + finger)
    box("psdm" if kind[0] == "p" else "nsdm", x0 - 0.125, y0 - 0.125, right + 0.125, y0 + finger + 0.125)
    if kind == "nh":
        box("hvntm", x0 - 0.185, y0 - 0.185, right + 0.185, y0 + finger + 0.185)
    for k in range(fingers + 1):
        centre = x0 + SD / 2 + k * pitch
        drawing.strap_column(centre, y0, y0 + finger, [(y0 + 0.06, y0 + 0.36)])
        risers.append((centre, source if k % 2 == 0 else drain, y0 + 0.37))
        if k < fingers:
            box("poly", centre + SD / 2, y0 - 0.625, centre + SD / 2 + length, y0 + finger + 0.13)
    drawing.poly_bar(x0 + SD, right + 0.7, y0 - 0.4)
    cuts("via1", right + 0.375, y0 - 0.475, right + 0.525, y0 - 0.325)
    risers.append((right + 0.45, gate, y0 - 0.24))
    return right


def row(x0, devices):
    """Devices side by side from x0; returns the right edge of the last one's gate contact and the tallest finger."""
    x = x0
    for kind, width, length, fingers, drain, gate, source in devices:
        x = mos(x, kind, width, length, fingers, drain, gate, source) + 0.75 + 0.6
    return x - 0.6, max(width / fingers for _, width, _, fingers, _, _, _ in devices)


def tap(x1, x2, y, implant, net, riser_x):
    drawing.tap_row(x1, x2, y, implant, vias=[(riser_x - 0.075, riser_x + 0.075)])
    box("met1", riser_x - 0.2, y - 0.2, riser_x + 0.2, y + 0.2)
    risers.append((riser_x, net, y + 0.16))


def substrate_group(x0, devices, thick):
    """nfets on the substrate inside their own vss ring."""
    right, tallest = row(x0 + TAP + 0.6, devices)
    ring = (x0, DEVICE_Y - 1.3, right + 0.3 + TAP, DEVICE_Y + tallest + 0.5 + TAP)
    drawing.ring(*ring)
    cuts("via1", ring[0] + 0.5, ring[1] + 0.13, ring[0] + 0.8, ring[1] + 0.28)
    risers.append((ring[0] + 0.65, "vss", ring[1] + 0.37))
    if thick:
        box("hvi", ring[0] - 0.18, ring[1] - 0.18, ring[2] + 0.18, ring[3] + 0.18)
    return ring[2]


def well_group(x0, devices, body, thick):
    """pfets in an n-well on body, inside a vss ring."""
    well_left = x0 + TAP + 0.6
    right, tallest = row(well_left + 1.2, devices)
    well = (well_left, DEVICE_Y - 1.0, right + 0.6, DEVICE_Y + tallest + 1.5)
    box("nwell", *well)
    tap(well[0] + 0.4, well[2] - 0.4, DEVICE_Y + tallest + 0.9, "nsdm", body, well[0] + 0.5)
    ring = (x0, well[1] - 0.6 - TAP, well[2] + 0.6 + TAP, well[3] + 0.6 + TAP)
    drawing.ring(*ring)
    cuts("via1", ring[0] + 0.5, ring[1] + 0.13, ring[0] + 0.8, ring[1] + 0.28)
    risers.append((ring[0] + 0.65, "vss", ring[1] + 0.37))
    if thick:
        box("hvi", ring[0] - 0.18, ring[1] - 0.18, ring[2] + 0.18, ring[3] + 0.18)
    return ring[2]


def pocket_group(x0, devices, body, thick, pfets=()):
    """nfets in a p-well on body inside a deep n-well on body, with optional pfets in the n-well beside it."""
    hole_left = x0 + TAP + 0.6 + 0.4 + 1.03
    right, tallest = row(hole_left + 1.8, devices)
    hole = (hole_left, DEVICE_Y - 1.0, right + 0.6, DEVICE_Y + tallest + 1.5)
    deep = (hole[0] - 1.03, hole[1] - 1.03, hole[2] + 1.03, hole[3] + 1.03)
    well = [deep[0] - 0.4, deep[1] - 0.4, deep[2] + 0.4, deep[3] + 0.4]
    if pfets:
        right, _ = row(deep[2] + 1.5, pfets)
        well[2] = right + 0.6
    box("dnwell", *deep)
    box("nwell", *well)
    drawing.cut_out("nwell", *hole)
    tap(hole[0] + 0.4, hole[2] - 0.4, DEVICE_Y + tallest + 0.9, "psdm", body, hole[0] + 0.5)
    tap(well[0] + 0.5, well[2] - 0.5, hole[3] + 0.715, "nsdm", body, hole[0] + 1.1)
    ring = (x0, well[1] - 0.6 - TAP, well[2] + 0.6 + TAP, well[3] + 0.6 + TAP)
    drawing.ring(*ring)
    cuts("via1", ring[0] + 0.5, ring[1] + 0.13, ring[0] + 0.8, ring[1] + 0.28)
    risers.append((ring[0] + 0.65, "vss", ring[1] + 0.37))
    if thick:
        box("hvi", ring[0] - 0.18, ring[1] - 0.18, ring[2] + 0.18, ring[3] + 0.18)
    return ring[2], deep


def clear(x, net, y):
    """True if a riser at x from y to the net's track keeps clear of every riser drawn so far."""
    low_a, high_a = sorted((y, track[net]))
    for other_x, other_net, other_y in risers:
        if abs(other_x - x) < STUB + 0.24 and (other_net != net or abs(other_x - x) > 1e-6):
            low_b, high_b = sorted((other_y, track[other_net]))
            if low_a < high_b + 0.5 and low_b < high_a + 0.5:
                return False
    return True


# DEVICE ROW
x = 0.0
x = substrate_group(x, ARM_N, False) + GAP
x = well_group(x, ARM_P, "vdd", False) + GAP
x = substrate_group(x, SENSE, True) + GAP
x = well_group(x, HIGH_ON, "vhigh", False) + GAP
x = well_group(x, HIGH_MIRRORS, "vhigh", True) + GAP
x, _ = pocket_group(x, ON_BLOCK, "on_feed", True)
x, _ = pocket_group(x + GAP, SINK_BLOCK, "sink_feed", True)
x, _ = pocket_group(x + GAP, SINK, "vmid", False, SOURCE)

# BANK
# A resistor slides right until both of its end risers clear the device row's risers.
x = 1.0
for start, end, count, length in RESISTORS:
    top_head = BODY + length - 0.08
    while not (clear(x, start, top_head + 0.2) and clear(x + (count - 1) * PITCH, end, top_head + 0.2)):
        x += 0.05
    for k in range(count):
        spans = bar(x + k * PITCH, 0.35, length)
        if k < count - 1:
            low, high = spans[k % 2]
            box("met1", x + k * PITCH - 0.175, low, x + (k + 1) * PITCH + 0.175, high)
    risers.append((x, start, top_head + 0.2))
    risers.append((x + (count - 1) * PITCH, end, top_head + 0.2))
    for end_x in (x, x + (count - 1) * PITCH):
        cuts("via1", end_x - 0.075, top_head + 0.2, end_x + 0.075, top_head + 0.6)
    x += count * PITCH

# The arm filter resistor is a single wide bar, so its lower head reaches a riser beside it in met1.
x += 0.2
upper, lower = BODY + ARM_FILTER - 0.08, BODY - HEAD
while not (clear(x, "recharge_in", upper + 0.2) and clear(x + 0.95, "recharge", lower + 0.4)):
    x += 0.05
bar(x, 0.69, ARM_FILTER)
risers.append((x, "recharge_in", upper + 0.2))
cuts("via1", x - 0.075, upper + 0.2, x + 0.075, upper + 0.6)
box("met1", x, lower + 0.4, x + 1.2, lower + 0.9)
cuts("via1", x + 0.875, lower + 0.5, x + 1.025, lower + 0.8)
risers.append((x + 0.95, "recharge", lower + 0.4))
BANK_RIGHT = x + 1.6

box("urpm", 0.3, BODY - HEAD - 0.2, BANK_RIGHT - 0.2, BANK_TOP + 0.2)
box("npc", 0.6, BODY - HEAD - 0.095, BANK_RIGHT - 0.5, BANK_TOP + 0.095)
box("psdm", 0.6, BODY - HEAD - 0.11, BANK_RIGHT - 0.5, BANK_TOP + 0.11)
BANK_RING = (-1.0, BODY - HEAD - 1.4, BANK_RIGHT + 1.0, BANK_RING_TOP)
drawing.ring(*BANK_RING)
cuts("via1", BANK_RING[0] + 0.3, BANK_RING[3] - 0.28, BANK_RING[0] + 0.6, BANK_RING[3] - 0.13)
if not clear(BANK_RING[0] + 0.45, "vss", BANK_RING[3] - 0.37):
    raise SystemExit("the bank ring's riser meets a device riser")
risers.append((BANK_RING[0] + 0.45, "vss", BANK_RING[3] - 0.37))

# CAPACITORS OVER THE BANK
# Top plate on met4 rises straight to its track; the bottom plate reaches past the capm on the right,
# where a via3 lifts it to its own met4 riser.
CAPACITORS = [("vdd", "sense_delayed", 32.0), ("recharge_in", "vss", 5.0), ("arm_stack", "vdd", 8.0),
              ("off_enable", "vss", 8.0)]
x = 4.0
for top_net, bottom_net, side in CAPACITORS:
    x1, y1, x2, y2 = x, BODY + 2.0, x + side, BODY + 2.0 + side
    box("capm", x1, y1, x2, y2)
    box("met3", x1 - 0.14, y1 - 0.14, x2 + 1.6, y2 + 0.14)
    cuts("via3", x1 + 0.3, y1 + 0.3, x2 - 0.3, y2 - 0.3, pitch=2.0)
    box("met4", x1 + 0.2, y1 + 0.2, x2 - 0.2, y2 - 0.2)
    cuts("via3", x2 + 0.7, y2 - 1.2, x2 + 1.3, y2 - 0.2)
    box("met4", x2 + 0.6, y2 - 1.3, x2 + 1.4, y2 - 0.1)
    plates.append((x1 + 1.0, top_net, y2 - 0.5))
    plates.append((x2 + 1.0, bottom_net, y2 - 1.3))
    x = x2 + 6.0

# RISERS AND TRACKS
for x, net, y in risers:
    box("met2", x - STUB / 2, min(y, track[net] - 0.2), x + STUB / 2, max(y, track[net] + 0.2))
    cuts("via2", x - 0.1, track[net] - 0.1, x + 0.1, track[net] + 0.1)
for x, net, y in plates:
    box("met4", x - 0.4, y, x + 0.4, track[net] + 0.3)
    cuts("via3", x - 0.1, track[net] - 0.1, x + 0.1, track[net] + 0.1)

for net in NETS:
    xs = [x for x, name, _ in risers + plates if name == net]
    box("met3", min(xs) - 0.45, track[net] - 0.2, max(xs) + 0.45, track[net] + 0.2)
    if net in PORTS:
        drawing.label("met3", net, min(xs), track[net])

drawing.write(sys.argv[1])
