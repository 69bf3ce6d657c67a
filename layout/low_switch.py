import sys

from drawing import Drawing, SD, TAP

drawing = Drawing("low_switch")
box, cuts, label, resistor = drawing.box, drawing.cuts, drawing.label, drawing.resistor


def via1(x, y1, y2):
    """A met1 to met2 landing 0.4 um wide at x, with its vias."""
    box("met1", x - 0.2, y1, x + 0.2, y2)
    box("met2", x - 0.2, y1, x + 0.2, y2)
    cuts("via1", x - 0.115, y1 + 0.085, x + 0.115, y2 - 0.085)


class Row:
    """A row of vertical fingers on one diffusion, with its poly strap on the top or bottom side.

    Each column in contacts gets a gate contact on the strap: a met1 island and a via1 into a met2
    strap. The other columns can then cross the strap in met1.
    """

    def __init__(self, x0, y0, fingers, width, length, strap, contacts, implant, island=0.32):
        self.pitch = length + SD
        self.y0, self.y1 = y0, y0 + width
        self.x1 = x0 + fingers * length + (fingers + 1) * SD
        self.columns = [x0 + SD / 2 + j * self.pitch for j in range(fingers + 1)]
        box("diff", x0, y0, self.x1, self.y1)
        box(implant, x0 - 0.125, y0 - 0.125, self.x1 + 0.125, self.y1 + 0.125)

        # SOURCE AND DRAIN CONTACTS
        self.li = (y0 + 0.02, self.y1 - 0.02)
        for x in self.columns:
            cuts("licon", x - 0.085, y0 + 0.1, x + 0.085, self.y1 - 0.1)
            box("li", x - 0.085, self.li[0], x + 0.085, self.li[1])
            cuts("mcon", x - 0.085, self.li[0] + 0.06, x + 0.085, self.li[1] - 0.06)

        # GATES AND STRAP
        if strap == "top":
            self.strap = (self.y1 + 0.3, self.y1 + 0.7)
            finger = (y0 - 0.15, self.strap[1])
        else:
            self.strap = (y0 - 0.7, y0 - 0.3)
            finger = (self.strap[0], self.y1 + 0.15)
        gates = [x0 + SD + i * self.pitch for i in range(fingers)]
        for x in gates:
            box("poly", x, finger[0], x + length, finger[1])
        reach = [self.columns[j] for j in contacts]
        middle = sum(self.strap) / 2
        box("poly", min(reach[0] - 0.165, gates[0]), self.strap[0], max(reach[-1] + 0.165, gates[-1] + length), self.strap[1])
        box("npc", reach[0] - 0.185, middle - 0.185, reach[-1] + 0.185, middle + 0.185)
        box("li", reach[0] - 0.165, middle - 0.085, reach[-1] + 0.165, middle + 0.085)
        for x in reach:
            cuts("licon", x - 0.085, middle - 0.085, x + 0.085, middle + 0.085)
            cuts("mcon", x - 0.085, middle - 0.085, x + 0.085, middle + 0.085)
            box("met1", x - island / 2, self.strap[0], x + island / 2, self.strap[1])
            cuts("via1", x - 0.075, middle - 0.075, x + 0.075, middle + 0.075)
        self.gate = (reach[0] - island / 2, reach[-1] + island / 2)
        box("met2", self.gate[0], self.strap[0], self.gate[1], self.strap[1])

    def out(self, j, target, width=0.23):
        """The met1 strip of column j, from its contacts to a bus at y = target."""
        x = self.columns[j]
        box("met1", x - width / 2, min(self.li[0], target), x + width / 2, max(self.li[1], target))


def tap_strip(x1, y1, x2, y2, kind, mcon=(), reach=0.0):
    """A contacted tap; mcon lists the spans along it that get mcons for a met1 strap on top.

    reach stretches the li past the ends, to join the li of a ring's end strips.
    """
    box("tap", x1, y1, x2, y2)
    box("psdm" if kind == "p" else "nsdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    if x2 - x1 < y2 - y1:
        middle = (x1 + x2) / 2
        cuts("licon", middle - 0.085, y1 + 0.12, middle + 0.085, y2 - 0.12)
        box("li", middle - 0.145, y1 + 0.04 - reach, middle + 0.145, y2 - 0.04 + reach)
        for low, high in mcon:
            cuts("mcon", middle - 0.085, low, middle + 0.085, high)
    else:
        middle = (y1 + y2) / 2
        cuts("licon", x1 + 0.12, middle - 0.085, x2 - 0.12, middle + 0.085)
        box("li", x1 + 0.04 - reach, middle - 0.145, x2 - 0.04 + reach, middle + 0.145)
        for low, high in mcon:
            cuts("mcon", low, middle - 0.085, high, middle + 0.085)


def tap_ring(x1, y1, x2, y2, kind, mcon=None):
    """Four tap strips inside the box; mcon maps a side (left, right, bottom, top) to its spans."""
    mcon = mcon or {}
    tap_strip(x1, y1, x2, y1 + TAP, kind, mcon.get("bottom", ()))
    tap_strip(x1, y2 - TAP, x2, y2, kind, mcon.get("top", ()))
    # The side strips stop short of the corners so that their licons keep clear of the end strips'.
    tap_strip(x1, y1 + TAP, x1 + TAP, y2 - TAP, kind, mcon.get("left", ()), TAP / 2)
    tap_strip(x2 - TAP, y1 + TAP, x2, y2 - TAP, kind, mcon.get("right", ()), TAP / 2)


# SWITCH ARRAY
# Cascode rows inside, input rows outside, mirrored about the out bus at y = 0, so that each drain
# bus runs between an input row and a cascode row.
XA = 12.5                   # left edge of the cascode diffusion
OUT_BUS = 0.75              # half height of the out bus
DRAIN_BUS = (12.05, 13.15)
VSS_BUS = (20.3, 21.1)
XG, XD = XA - 1.6, XA - 2.4  # met2 columns of gate and drain

cascode_rows, input_rows = [], []
for side, fingers in ((1, 14), (-1, 13)):
    cascode = Row(XA, 1.8 if side > 0 else -11.8, 25, 10.0, 0.5, "bottom" if side > 0 else "top",
                  range(0, 26, 2), "nsdm", island=0.4)
    length = fingers * 0.15 + (fingers + 1) * SD
    switch = Row(XA + (cascode.x1 - XA - length) / 2, 13.41 if side > 0 else -19.41, fingers, 6.0, 0.15,
                 "top" if side > 0 else "bottom", range(1, fingers + 1, 2), "nsdm")
    cascode_rows.append(cascode)
    input_rows.append(switch)

    # odd cascode columns are out, even ones the drain; odd input columns are the drain
    middle = sum(DRAIN_BUS) / 2 * side
    for j in range(len(cascode.columns)):
        cascode.out(j, -OUT_BUS * side if j % 2 else middle, 0.4)
    for j in range(len(switch.columns)):
        switch.out(j, middle if j % 2 else sum(VSS_BUS) / 2 * side)
    box("met1", XD - 0.3, DRAIN_BUS[0] * side, cascode.columns[-2] + 0.2, DRAIN_BUS[1] * side)
    via1(XD, middle - 0.3, middle + 0.3)
XB = cascode_rows[0].x1     # right edge of the cascode diffusion

# The out bus carries the whole switch current (53 mA peak, 9 mA RMS within a burst), so met2 and an 8 um
# met3 strip run over its met1 and the pin is on the met3.
box("met1", XA - 0.2, -OUT_BUS, XB + 2.4, OUT_BUS)
box("met2", XA - 0.2, -0.9, XB + 1.3, 0.9)
cuts("via1", XA - 0.115, -OUT_BUS + 0.085, XB + 1.215, OUT_BUS - 0.085)
box("met3", XA - 0.2, -4.0, XB + 3.6, 4.0)
cuts("via2", XA - 0.115, -0.815, XB + 1.215, 0.815)
label("met3", "out", XB + 3.2, 0)

# cascode straps joined right of the array
for cascode in cascode_rows:
    box("met2", cascode.gate[0], cascode.strap[0], XB + 1.9, cascode.strap[1])
box("met2", XB + 1.5, cascode_rows[1].strap[0], XB + 1.9, cascode_rows[0].strap[1])
box("met2", XB + 1.5, cascode_rows[0].strap[0], XB + 2.4, cascode_rows[0].strap[1])
label("met2", "gate_low", XB + 2.2, sum(cascode_rows[0].strap) / 2)

# thick-oxide region in its own vss guard ring
ring = (XA - 0.91, -12.71, XB + 0.91, 12.71)
tap_ring(*ring, "p", {"left": [(5.9, 7.0)], "right": [(1.3, 12.3), (-12.3, -1.3)]})
box("hvi", ring[0] - 0.18, ring[1] - 0.18, ring[2] + 0.18, ring[3] + 0.18)
box("hvntm", XA - 0.185, -11.985, XB + 0.185, 11.985)
box("met1", ring[2] - 0.45, 1.2, ring[2] + 0.04, VSS_BUS[1])
box("met1", ring[2] - 0.45, -VSS_BUS[1], ring[2] + 0.04, -1.2)

# input straps and drain buses meet their met2 columns left of the ring
for switch in input_rows:
    box("met2", XG - 0.2, switch.strap[0], switch.gate[1], switch.strap[1])
box("met2", XG - 0.2, input_rows[1].strap[0], XG + 0.2, input_rows[0].strap[1])
box("met2", XD - 0.2, -12.9, XD + 0.2, 12.9)

# vss taps and buses along the top and bottom edges
for side in (1, -1):
    tap_strip(0.88, min(20.45 * side, 20.86 * side), XB + 0.91, max(20.45 * side, 20.86 * side), "p", [(0.95, XB + 0.85)])
    box("met1", 0.88, VSS_BUS[0] * side, XB + 0.91, VSS_BUS[1] * side)
    label("met1", "vss", XB, sum(VSS_BUS) / 2 * side)

# VSS PLANE
# Both buses rise through met2 and met3 into one met4 plane over the array, so the top and bottom
# input rows see the same return whichever bus the level above feeds.
PLANE = (XA - 0.91, XB + 0.91)
for side in (1, -1):
    low, high = sorted((VSS_BUS[0] * side, VSS_BUS[1] * side))
    box("met2", PLANE[0], low, PLANE[1], high)
    box("met3", PLANE[0], low, PLANE[1], high)
    cuts("via1", PLANE[0] + 0.085, low + 0.085, PLANE[1] - 0.085, high - 0.085)
    cuts("via2", PLANE[0] + 0.085, low + 0.085, PLANE[1] - 0.085, high - 0.085)
    cuts("via3", PLANE[0] + 0.09, low + 0.09, PLANE[1] - 0.09, high - 0.09)
box("met4", PLANE[0], -VSS_BUS[1], PLANE[1], VSS_BUS[1])

# DRIVER
# Inverter 1 (MDN1, MDP1) and inverter 2 (MDN2, MDP2) side by side, nfets under the vss bus and
# pfets in the vdd well below them. The output buses run between the two straps.
X1, X2 = 3.0, 4.93
OUTPUT = (14.35, 14.95)
mdn1 = Row(X1, 15.85, 1, 2.0, 0.15, "bottom", [0], "nsdm")
mdn2 = Row(X2, 15.85, 2, 4.0, 0.15, "bottom", [0, 2], "nsdm")
mdp1 = Row(X1, 8.29, 1, 4.0, 0.15, "top", [0], "psdm")
mdp2 = Row(X2, 8.29, 4, 4.0, 0.15, "top", [0, 2, 4], "psdm")
for row in (mdn1, mdn2):
    for j in range(len(row.columns)):
        row.out(j, OUTPUT[0] if j % 2 else sum(VSS_BUS) / 2)
for row in (mdp1, mdp2):
    for j in range(len(row.columns)):
        row.out(j, OUTPUT[1] if j % 2 else 7.58)
for n, p in ((mdn1, mdp1), (mdn2, mdp2)):
    box("met2", n.columns[0] - 0.2, p.strap[0], n.columns[0] + 0.2, n.strap[1])
box("met1", mdn1.columns[1] - 0.115, OUTPUT[0], mdn2.columns[0] + 0.16, OUTPUT[1])    # drive_n
cuts("via1", mdn2.columns[0] - 0.075, OUTPUT[0] + 0.1, mdn2.columns[0] + 0.075, OUTPUT[1] - 0.1)
box("met1", mdn2.columns[1] - 0.115, OUTPUT[0], XG, OUTPUT[1])                          # gate
via1(XG, OUTPUT[0], OUTPUT[1])

box("met2", 0.0, 13.3, mdn1.columns[0], 13.7)

# vdd well with its n ring, inside a vss p ring
box("nwell", 1.69, 7.08, 8.29, 14.0)
tap_ring(1.99, 7.38, 7.99, 13.7, "n", {"bottom": [(2.05, 7.93)]})
box("met1", 1.99, 7.38, 7.99, 7.79)
label("met1", "vdd", 2.4, 7.58)
tap_ring(0.88, 6.27, 9.1, 14.81, "p", {"left": [(6.7, 14.4)], "bottom": [(1.35, 8.64)]})

# the left vss strap joins both buses, the p rings on the left and the cascode ring
box("met1", 0.88, -VSS_BUS[1], 1.29, VSS_BUS[1])
box("met1", 0.88, 6.27, XA - 0.5, 6.68)
box("met1", XA - 0.91, 5.8, XA - 0.5, 7.1)

# CLAMP
# pfet on its own clamp_low well, ringed like the driver well
mcl = Row(3.0, 0.79, 1, 1.0, 0.15, "top", [0], "psdm")
mcl.out(0, 0.09)
mcl.out(1, 4.9)
box("nwell", 1.69, -0.42, 4.94, 3.5)
tap_ring(1.99, -0.12, 4.64, 3.2, "n", {"bottom": [(2.05, 4.58)]})
box("met1", 1.99, -0.12, 4.64, 0.29)
label("met1", "clamp_low", 2.4, 0.09)
tap_ring(0.88, -1.23, 5.75, 4.31, "p", {"left": [(-0.82, 3.9)]})

box("met1", mcl.columns[1] - 0.115, 4.6, XD + 0.2, 4.9)                      # drain
cuts("via1", XD - 0.075, 4.675, XD + 0.075, 4.825)
box("met2", mcl.gate[0], mcl.strap[0], mcl.gate[1], 5.6)                     # gate
cuts("via1", mcl.columns[0] - 0.075, 5.375, mcl.columns[0] + 0.075, 5.525)
box("met1", mcl.gate[0], 5.3, XG - 0.2, 5.6)
via1(XG, 5.2, 5.7)

# DRIVE CAPACITOR
# Top plate on drive_n through met4, bottom plate on vss. The bottom plate reaches past the capm,
# because via2 must keep 0.1 um from it.
CAP = (1.8, -19.0, 6.8, -14.0)
box("capm", *CAP)
box("met3", CAP[0] - 0.14, CAP[1] - 1.14, CAP[2] + 0.14, CAP[3] + 0.14)
cuts("via3", CAP[0] + 0.3, CAP[1] + 0.3, CAP[2] - 0.3, CAP[3] - 0.3)
box("met4", CAP[0] + 0.2, CAP[1] + 0.2, CAP[2] - 0.2, CAP[3] - 0.2)
cuts("via2", CAP[0] + 0.1, CAP[1] - 0.95, CAP[2] - 0.1, CAP[1] - 0.65)
box("met2", CAP[0] - 0.14, CAP[1] - 1.14, CAP[2] + 0.14, CAP[1] - 0.45)
box("met2", 0.88, -VSS_BUS[1], CAP[0] + 0.5, CAP[1] - 0.45)
cuts("via1", 1.0, -20.9, 1.2, -20.5)

# the top plate lands on met3 1.5 um above the capm, then rises in met2 to inverter 2's gate
x = mdn2.columns[0]
box("met4", x - 0.4, CAP[3] - 0.5, x + 0.4, CAP[3] + 2.5)
box("met3", x - 0.4, CAP[3] + 1.5, x + 0.4, CAP[3] + 3.1)
cuts("via3", x - 0.1, CAP[3] + 2.1, x + 0.1, CAP[3] + 2.3)
cuts("via2", x - 0.1, CAP[3] + 1.7, x + 0.1, CAP[3] + 1.9)
box("met2", x - 0.2, CAP[3] + 1.6, x + 0.2, mdp2.strap[0])

# INPUT FILTER
# Resistor and capacitor left of the driver; low_in reaches inverter 1's gate on the met2 input strap.
resistor(-0.6, 13.7, 0.69, 2.07)
box("met2", -1.1, 12.1, 0.2, 13.7)
cuts("via1", -0.9, 12.9, -0.3, 13.6)
label("met1", "low_on", -0.6, 16.8)

CIN = (-7.5, 11.0, -2.5, 16.0)
box("capm", *CIN)
box("met3", CIN[0] - 0.14, CIN[1] - 1.14, CIN[2] + 0.14, CIN[3] + 0.14)
cuts("via3", CIN[0] + 0.3, CIN[1] + 0.3, CIN[2] - 0.3, CIN[3] - 0.3)
box("met4", CIN[0] + 0.2, CIN[1] + 0.2, CIN[2] - 0.2, CIN[3] - 0.2)
box("met4", CIN[2] - 0.2, 12.1, -0.3, 12.8)
box("met3", -1.1, 12.1, -0.3, 12.8)
cuts("via3", -0.8, 12.35, -0.6, 12.55)
cuts("via2", -0.8, 12.35, -0.6, 12.55)

# bottom plate to the left vss strap
cuts("via2", CIN[0] + 0.1, CIN[1] - 0.95, CIN[2] - 0.1, CIN[1] - 0.65)
box("met2", CIN[0] - 0.14, CIN[1] - 1.14, 1.29, CIN[1] - 0.45)
cuts("via1", 0.93, CIN[1] - 1.0, 1.24, CIN[1] - 0.6)

drawing.write(sys.argv[1])
