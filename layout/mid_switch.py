import sys

from drawing import Drawing

d = Drawing("mid_switch")


def stack(x1, y1, x2, y2, lower, upper):
    """Metal from lower to upper over one box with every via between; cuts keep the upper metal's end enclosure."""
    metals = ["met1", "met2", "met3", "met4"]
    first, last = metals.index(lower), metals.index(upper)
    for level in range(first, last + 1):
        d.box(metals[level], x1, y1, x2, y2)
    for level in range(first, last):
        cut = ("via1", "via2", "via3")[level]
        d.cuts(cut, x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1)


def resistor(x, y, body=2.07, width=0.69):
    """An xhigh_po resistor along x from x, centred on y; returns the centres of its two heads."""
    head = 2.3
    right = x + 2 * head + body
    d.box("poly", x, y - width / 2, right, y + width / 2)
    d.box("polyres", x + head, y - width / 2, x + head + body, y + width / 2)
    d.box("urpm", x - 0.2, y - 0.635, right + 0.2, y + 0.635)
    d.box("psdm", x - 0.11, y - width / 2 - 0.11, right + 0.11, y + width / 2 + 0.11)
    d.box("npc", x - 0.095, y - width / 2 - 0.095, right + 0.095, y + width / 2 + 0.095)
    for start in (x + 0.15, right - 2.15):
        d.box("licon", start, y - 0.095, start + 2.0, y + 0.095)
        d.box("li", start - 0.08, y - 0.175, start + 2.08, y + 0.175)
        d.cuts("mcon", start, y - 0.085, start + 2.0, y + 0.085)
        d.box("met1", start - 0.03, y - 0.16, start + 2.03, y + 0.16)
    return x + 1.15, right - 1.15


def small_mim(x1, y1, size, landing):
    """A MIM with its bottom plate on met3; the top plate leaves on a met4 tongue to a met2 landing at x."""
    x2, y2 = x1 + size, y1 + size
    d.box("capm", x1, y1, x2, y2)
    d.box("met3", x1 - 1.4, y1 - 1.4, x2 + 1.4, y2 + 1.4)
    d.cuts("via3", x1 + 0.3, y1 + 0.3, x2 - 0.3, y2 - 0.3)
    d.box("met4", x1 + 0.2, y1 + 0.2, x2 - 0.2, y2 - 0.2)
    d.box("met4", landing - 0.4, y2 - 0.5, landing + 0.4, y2 + 3.6)
    d.box("met3", landing - 0.4, y2 + 2.0, landing + 0.4, y2 + 3.6)
    d.cuts("via3", landing - 0.1, y2 + 3.1, landing + 0.1, y2 + 3.3)
    d.cuts("via2", landing - 0.1, y2 + 2.2, landing + 0.1, y2 + 2.4)
    d.box("met2", landing - 0.3, y2 + 2.1, landing + 0.3, y2 + 3.5)
    return y2 + 2.8


def bar_span(x, count):
    """Gate bar ends over a row of fingers; a single finger gets a bar wide enough for its contact."""
    if count == 1:
        return x + 0.1, x + 0.8
    return x + 0.29, x + 0.29 + (count - 1) * 0.44 + 0.15


def inverter(x, y, n_width, n_count, p_width, p_count):
    """A driver stage as in the high switch: nfet below, pfet in its vdd well above.

    The nfet ends at y + 4 and the pfet starts at y + 6.2 whatever their widths, so the input is
    always the met1 box at x + 0.25 .. x + 1.05, y + 4.22 .. y + 5.98, and the output the met2
    column at x + 0.4 .. x + 1.65.
    """
    n_low = y + 4 - n_width
    d.fingers(x, n_low, n_count, n_width, 0.15, "nsdm", n_low - 0.13, y + 4.375,
              ([], [(n_low + 0.3, y + 3.7)]))
    d.poly_bar(*bar_span(x, n_count), y + 4.375, met1=(x + 0.25, x + 1.05))
    d.tap_row(x - 0.5, x + 1.67, y - 0.495, "psdm", met1=(x - 2.95, x + 1.72))
    for k in range(0, n_count + 1, 2):
        d.box("met1", x + 0.015 + k * 0.44, y - 0.34, x + 0.275 + k * 0.44, n_low)
    d.ring(x - 0.9, y + 4.85, x + 2.95, y + 11.8, met1=False)
    d.cuts("mcon", x - 0.6, y + 11.51, x + 2.65, y + 11.68, pitch=0.5)
    d.box("met1", x - 0.7, y + 11.44, x + 2.75, y + 11.75)
    d.box("nwell", x - 0.3, y + 5.5, x + 2.35, y + 11.2)
    d.box("psdm", x - 1.025, y + 6.075, x + 3.075, y + 6.325 + p_width)
    d.fingers(x, y + 6.2, p_count, p_width, 0.15, "psdm", y + 5.7, y + 6.33 + p_width,
              ([], [(y + 6.3, y + 6.1 + p_width)]))
    d.poly_bar(*bar_span(x, p_count), y + 5.825)
    d.box("met1", x + 0.25, y + 4.22, x + 1.05, y + 5.98)
    d.tap_row(x - 0.1, x + 2.15, y + 10.705, "nsdm")
    for k in range(0, p_count + 1, 2):
        d.box("met1", x + 0.015 + k * 0.44, y + 6.2 + p_width, x + 0.275 + k * 0.44, y + 10.55)
    d.box("met2", x + 0.4, y + 0.2, x + 1.65, y + 10.2)


def cascode_well(x, y, gate_out=False):
    """Two rows of 25 thick-oxide nfet fingers, 10 um each, in a p-well over its own deep n-well.

    Odd strips (drains) meet the middle met2 bus and even strips (sources) the outer ones. The taps
    and the n-well ring share one net in met1. With gate_out the middle tap stops short, so that the
    gate bars can leave on a net of their own. Returns the outline of the hvi that covers it all.
    """
    right = 25 * 0.79 + 0.29
    # The gate bars keep 0.26 um between their contacts and the p-tap between them (licon.9).
    d.tap_row(x - 0.9, x + right + 0.91, y + 0.205, "psdm", met1=(x - 3.46, x + 23.51))
    d.fingers(x, y + 0.85, 25, 10, 0.5, "nsdm", y + 0.72, y + 11.25, ([(y + 0.95, y + 5.6)], [(y + 6.2, y + 10.75)]))
    d.poly_bar(x + 0.29, x + right - 0.29, y + 11.25, met1=(x + 0.24, x + 21.9))
    if gate_out:
        d.tap_row(x - 0.9, x + 20.3, y + 11.8, "psdm", met1=(x - 3.46, None))
    else:
        d.tap_row(x - 0.9, x + right + 0.91, y + 11.8, "psdm", met1=(x - 3.46, x + 23.51))
    d.poly_bar(x + 0.29, x + right - 0.29, y + 12.35, met1=(x + 0.24, x + 21.9))
    d.fingers(x, y + 12.75, 25, 10, 0.5, "nsdm", y + 12.35, y + 22.88, ([(y + 18.0, y + 22.65)], [(y + 12.85, y + 17.4)]))
    d.tap_row(x - 0.9, x + right + 0.91, y + 23.355, "psdm", met1=(x - 3.46, x + 23.51))
    d.box("met1", x + 21.0, y + 11.095, x + 21.9, y + 12.505)
    for low, high in ((y + 0.85, y + 10.85), (y + 12.75, y + 22.75)):
        d.box("hvntm", x - 0.185, low - 0.185, x + right + 0.185, high + 0.185)

    # WELLS
    hole = (x - 2.6, y - 1.7, x + 22.65, y + 25.1)
    deep = (hole[0] - 1.03, hole[1] - 1.03, hole[2] + 1.03, hole[3] + 1.03)
    d.box("dnwell", *deep)
    d.box("nwell", deep[0] - 0.4, deep[1] - 0.4, deep[2] + 0.4, deep[3] + 0.4)
    d.cut_out("nwell", *hole)
    d.ring(hole[0] - 0.92, hole[1] - 0.92, hole[2] + 0.92, hole[3] + 0.92, implant="nsdm")
    d.ring(deep[0] - 1.5, deep[1] - 1.5, deep[2] + 1.5, deep[3] + 1.5)

    # BUSES
    d.box("met2", x - 2.4, y + 0.8, x + 20.1, y + 5.7)
    d.box("met2", x - 0.8, y + 6.05, x + 20.1, y + 17.55)
    d.box("met2", x - 2.4, y + 17.85, x + 20.1, y + 22.8)
    return (deep[0] - 1.9, deep[1] - 1.9, deep[2] + 1.9, deep[3] + 1.9)


# SOURCE BRANCH
# The source input and cascode arrays repeat the high switch's rows, with the n-wells on vmid.
INPUT_FINGERS, CASCODE_FINGERS = 44, 30
input_right = INPUT_FINGERS * 0.44 + 0.29
cascode_right = CASCODE_FINGERS * 0.79 + 0.29

d.tap_row(-0.9, 23.5, 0.205, "nsdm", vias=[(-0.8, 23.3)])
d.poly_bar(0.29, input_right - 0.29, 0.72, met1=(-4.5, 26.71), vias=[(-4.4, -3.4)])
d.fingers(0, 1.1, INPUT_FINGERS, 6, 0.15, "psdm", 0.6, 7.23, ([(1.2, 3.8)], [(4.4, 7.0)]))

d.tap_row(-0.9, 24.9, 10.005, "nsdm", met1=(-2.8, 24.95), vias=[(-2.7, -1.5)])
d.fingers(0, 10.55, CASCODE_FINGERS, 20, 0.5, "psdm", 10.42, 30.9, ([(10.65, 20.2)], [(20.8, 30.45)]))
d.poly_bar(0.29, cascode_right - 0.29, 30.9, met1=(0.24, 29.9))
d.tap_row(-0.9, 24.9, 31.4, "nsdm", met1=(-2.8, 24.95), vias=[(-2.7, -1.5)])
d.poly_bar(0.29, cascode_right - 0.29, 31.9, met1=(0.24, 29.9))
d.box("met1", 25.3, 30.745, 29.9, 32.055)
d.fingers(0, 32.25, CASCODE_FINGERS, 20, 0.5, "psdm", 31.9, 52.38, ([(42.6, 52.15)], [(32.35, 42.0)]))
d.tap_row(-0.9, 24.9, 52.755, "nsdm", met1=(-2.8, 24.95), vias=[(-2.7, -1.5)])

d.fingers(0, 55.71, INPUT_FINGERS, 6, 0.15, "psdm", 55.58, 62.2, ([(59.11, 61.61)], [(55.81, 58.51)]))
d.poly_bar(0.29, input_right - 0.29, 62.09, met1=(-4.5, 23.0), vias=[(-4.4, -3.4)])
d.tap_row(-0.9, 23.5, 62.605, "nsdm", vias=[(-0.8, 23.3)])

# source charge device
d.box("diff", 2.0, -1.64, 6.0, -0.56)
d.box("psdm", 1.875, -1.765, 6.125, -0.435)
d.box("poly", 1.87, -1.35, 6.6, -0.85)
d.strap_row(2.0, 6.0, -0.705, vias=[(2.1, 5.9)])
d.strap_row(2.0, 6.0, -1.495, met1=(-4.5, 6.05), vias=[(-4.4, -3.4)])
d.cuts("licon", 6.3, -1.185, 6.47, -1.015)
d.box("npc", 6.2, -1.285, 6.57, -0.915)
d.box("li", 6.2, -1.185, 6.57, -1.015)
d.cuts("mcon", 6.3, -1.185, 6.47, -1.015)
d.box("met1", 6.24, -1.255, 7.6, -0.945)

# source clamp in the hole that the vmid n-well leaves over its deep n-well
HOLE = (25.7, 1.0, 28.3, 3.5)
DEEP = (HOLE[0] - 1.03, HOLE[1] - 1.03, HOLE[2] + 1.03, HOLE[3] + 1.03)
d.box("dnwell", *DEEP)
d.box("diff", 26.2, 1.95, 26.93, 2.95)
d.box("nsdm", 26.075, 1.825, 27.055, 3.075)
d.box("poly", 26.49, 1.25, 26.64, 3.08)
d.box("poly", 26.35, 1.25, 26.78, 1.7)
d.cuts("licon", 26.48, 1.39, 26.65, 1.56)
d.box("npc", 26.38, 1.29, 26.75, 1.66)
d.box("li", 26.38, 1.39, 26.75, 1.56)
d.cuts("mcon", 26.48, 1.39, 26.65, 1.56)
d.box("met1", 26.42, 0.565, 26.71, 1.62)
d.strap_column(26.345, 1.95, 2.95, [(2.05, 2.85)])
d.box("met2", 26.185, 1.95, 26.505, 2.95)
d.cuts("via2", 26.245, 2.05, 26.445, 2.85)
d.strap_column(26.785, 1.95, 2.95)
d.box("tap", 27.25, 1.6, 27.8, 3.1)
d.box("psdm", 27.125, 1.475, 27.925, 3.225)
d.strap_column(27.525, 1.6, 3.1, [(2.1, 2.6)])
d.box("li", 26.7, 2.3, 27.61, 2.6)
d.box("met2", 27.3, 2.05, 29.9, 2.65)

# source wells
# The thick-oxide well stays 2 um from the thin ones (nwell.8).
d.box("nwell", -1.2, -2.0, 24.5, 7.4)
d.box("nwell", DEEP[0] - 0.4, DEEP[1] - 0.4, DEEP[2] + 0.4, DEEP[3] + 0.4)
d.cut_out("nwell", *HOLE)
d.box("nwell", -1.3, 9.45, 25.3, 53.36)
d.box("hvi", -1.6, 9.15, 25.6, 53.66)
d.box("nwell", -1.2, 55.41, 24.1, 63.11)

# source buses
# source_cascode leaves to the right for its blocking diode.
d.box("met2", -3.0, -0.9, 23.6, 3.9)                 # vmid
d.box("met2", -1.0, 4.3, 26.6, 20.3)                 # source_drain
d.box("met2", -1.0, 20.7, 36.8, 42.1)                # source_cascode
d.box("met2", -1.0, 42.5, 26.6, 58.61)               # source_drain
d.box("met2", -3.0, 59.01, 23.6, 63.2)               # vmid
d.box("met2", -3.0, -0.9, -1.4, 68.5)                # vmid column
d.box("met3", 24.6, 1.9, 26.6, 58.61)                # source_drain strap
d.cuts("via2", 24.7, 4.4, 26.5, 20.2, pitch=0.8)
d.cuts("via2", 24.7, 42.6, 26.5, 58.5, pitch=0.8)
for y in (0.72, 62.09, -1.495):
    d.box("met2", -4.5, y - 0.3, -3.3, y + 0.3)
    d.cuts("via2", -4.4, y - 0.2, -3.4, y + 0.2)

# source level-shift capacitor
d.box("capm", -66.0, -0.5, -5.0, 60.5)
d.box("met3", -66.14, -0.64, -4.86, 60.64)
d.box("met3", -4.9, -1.9, -3.2, 62.5)
d.cuts("via3", -65.7, -0.2, -5.3, 60.2, pitch=3.0)
d.box("met4", -66.0, -0.5, -5.0, 60.5)

# source driver
DX, DY = -71.0, 20.0
inverter(DX, DY, 4, 2, 4, 4)
d.box("met1", -91.9, DY - 0.65, DX - 2.95, DY - 0.34)
d.box("met1", DX + 1.2, DY + 11.44, DX + 1.5, 63.7)
d.cuts("via2", DX + 0.49, DY + 1.0, DX + 1.56, DY + 3.0)
d.box("met3", DX + 0.4, DY + 0.8, DX + 1.65, DY + 3.2)
d.cuts("via3", DX + 0.5, DY + 1.0, DX + 1.55, DY + 3.0)
d.box("met4", DX + 0.4, DY + 0.8, -5.0, DY + 3.2)

# source input filter
FX = -88.0
source_pin, source_in = resistor(FX, DY + 4.5)
d.box("met1", source_in, DY + 4.3, DX + 0.5, DY + 4.7)
landing = source_in + 0.5
top = small_mim(source_in - 1.0, DY + 9.0, 3.0, landing)
d.box("met2", landing - 0.3, DY + 4.2, landing + 0.3, top + 0.7)
d.cuts("via1", landing - 0.1, DY + 4.35, landing + 0.1, DY + 4.65)
d.box("met3", -91.9, DY + 9.2, source_in - 0.9, DY + 10.5)
stack(-91.9, DY + 9.2, -90.6, DY + 10.5, "met1", "met3")

d.ring(-92.0, -3.2, 31.0, 63.9)

# BLOCKING DIODES AND SINK CASCODE
# Each sits in its own deep n-well ring. The diodes' gates, sources, taps and rings are one net.
MOD_X, MSD_X, CAS_X, WELL_Y = 38.0, 72.0, 106.0, 20.0
hvi = [cascode_well(x, WELL_Y, gate_out=(x == CAS_X)) for x in (MOD_X, MSD_X, CAS_X)]
d.box("hvi", hvi[0][0], hvi[0][1], hvi[-1][2], hvi[-1][3])
for x in (MOD_X, MSD_X):
    d.box("met2", x - 3.4, WELL_Y - 0.2, x - 1.2, WELL_Y + 23.7)
    for y in (0.205, 11.8, 23.355):
        d.cuts("via1", x - 2.3, WELL_Y + y - 0.075, x - 1.3, WELL_Y + y + 0.075)
    d.box("met1", x + 21.0, WELL_Y + 11.095, x + 23.51, WELL_Y + 12.505)

# diode joins
d.box("met2", MOD_X + 20.1, WELL_Y + 6.05, MSD_X - 3.4, WELL_Y + 17.55)
d.box("met2", MSD_X + 20.1, WELL_Y + 6.05, CAS_X - 0.8, WELL_Y + 17.55)

# sink cascode sources and gate
d.box("met2", CAS_X + 22.2, WELL_Y + 0.8, CAS_X + 24.4, WELL_Y + 22.8)
for y in (0.8, 17.85):
    d.box("met2", CAS_X + 20.1, WELL_Y + y, CAS_X + 22.2, WELL_Y + y + 4.95)
d.cuts("via1", CAS_X + 21.15, WELL_Y + 11.4, CAS_X + 21.75, WELL_Y + 12.2)
d.box("met2", CAS_X + 21.0, WELL_Y + 11.3, CAS_X + 21.9, WELL_Y + 12.3)
d.cuts("via2", CAS_X + 21.1, WELL_Y + 11.4, CAS_X + 21.8, WELL_Y + 12.2)
d.box("met3", CAS_X + 21.0, WELL_Y + 11.3, CAS_X + 21.9, 67.0)

# vss rings joined in met1
for left, right in ((31.0, hvi[0][0] + 0.4), (hvi[0][2] - 0.4, hvi[1][0] + 0.4), (hvi[1][2] - 0.4, hvi[2][0] + 0.4)):
    d.box("met1", left - 0.3, 45.0, right + 0.3, 45.6)

# THIN SINK INPUT
# Input rows and the charge device share a p-well on vmid over their own deep n-well.
IX, IY = 140.0, 20.0
low_right = 14 * 0.44 + 0.29
high_right = 13 * 0.44 + 0.29
d.tap_row(IX - 0.9, IX + low_right + 0.91, IY + 0.155, "psdm", met1=(IX - 3.06, IX + 9.0), vias=[(IX + 8.0, IX + 8.8)])
d.poly_bar(IX + 0.29, IX + low_right - 0.29, IY + 0.72, met1=(IX + 0.24, IX + 11.0), vias=[(IX + 10.0, IX + 10.9)])
d.fingers(IX, IY + 1.1, 14, 6, 0.15, "nsdm", IY + 0.6, IY + 7.23, ([(IY + 1.2, IY + 3.8)], [(IY + 4.4, IY + 7.0)]))
d.tap_row(IX - 0.9, IX + low_right + 0.91, IY + 7.8, "psdm", met1=(IX - 3.06, IX + 9.0), vias=[(IX + 8.0, IX + 8.8)])
d.fingers(IX, IY + 8.5, 13, 6, 0.15, "nsdm", IY + 8.37, IY + 14.99, ([(IY + 11.8, IY + 14.4)], [(IY + 8.6, IY + 11.2)]))
d.poly_bar(IX + 0.29, IX + high_right - 0.29, IY + 14.88, met1=(IX + 0.24, IX + 11.0), vias=[(IX + 10.0, IX + 10.9)])
d.tap_row(IX - 0.9, IX + low_right + 0.91, IY + 15.445, "psdm", met1=(IX - 3.06, IX + 9.0), vias=[(IX + 8.0, IX + 8.8)])

# sink charge device, poly contact on the left
d.box("diff", IX + 2.0, IY - 1.64, IX + 3.0, IY - 0.56)
d.box("nsdm", IX + 1.875, IY - 1.765, IX + 3.125, IY - 0.435)
d.box("poly", IX + 1.4, IY - 1.35, IX + 3.13, IY - 0.85)
d.strap_row(IX + 2.0, IX + 3.0, IY - 0.705, vias=[(IX + 2.1, IX + 2.9)])
d.strap_row(IX + 2.0, IX + 3.0, IY - 1.495, met1=(IX + 1.95, IX + 11.0), vias=[(IX + 10.0, IX + 10.9)])
d.cuts("licon", IX + 1.53, IY - 1.185, IX + 1.7, IY - 1.015)
d.box("npc", IX + 1.43, IY - 1.285, IX + 1.8, IY - 0.915)
d.box("li", IX + 1.43, IY - 1.185, IX + 1.8, IY - 1.015)
d.cuts("mcon", IX + 1.53, IY - 1.185, IX + 1.7, IY - 1.015)
d.box("met1", IX - 1.8, IY - 1.255, IX + 1.76, IY - 0.945)
d.cuts("via1", IX - 1.6, IY - 1.175, IX - 1.2, IY - 1.025)
d.box("met2", IX - 1.7, IY - 8.5, IX - 1.1, IY - 0.9)

# thin wells and rings
IHOLE = (IX - 2.2, IY - 3.0, IX + 8.9, IY + 17.2)
IDEEP = (IHOLE[0] - 1.03, IHOLE[1] - 1.03, IHOLE[2] + 1.03, IHOLE[3] + 1.03)
d.box("dnwell", *IDEEP)
d.box("nwell", IDEEP[0] - 0.4, IDEEP[1] - 0.4, IDEEP[2] + 0.4, IDEEP[3] + 0.4)
d.cut_out("nwell", *IHOLE)
d.ring(IHOLE[0] - 0.92, IHOLE[1] - 0.92, IHOLE[2] + 0.92, IHOLE[3] + 0.92, implant="nsdm", met1=False)
d.cuts("mcon", IHOLE[0] - 0.8, IY - 1.5, IHOLE[0] - 0.63, IY + 16.5, pitch=0.5)
d.box("met1", IHOLE[0] - 0.86, IY - 1.6, IHOLE[0] - 0.57, IY + 16.6)
ISS = (IDEEP[0] - 2.5, IDEEP[1] - 2.5, IDEEP[2] + 2.5, IDEEP[3] + 2.5)
d.ring(*ISS)
d.box("met1", hvi[2][2] - 0.7, 36.0, ISS[0] + 0.3, 36.6)

# sink buses
d.box("met2", IX - 0.5, IY - 0.9, IX + 9.4, IY + 3.9)            # vmid
d.box("met2", CAS_X + 22.2, IY + 4.3, IX + 6.6, IY + 11.3)       # sink_drain
d.box("met2", IX - 0.5, IY + 11.7, IX + 9.4, IY + 14.6)          # vmid
d.box("met2", IX + 7.6, IY - 0.9, IX + 9.4, 68.5)                # vmid column
for y in (0.72, 14.88, -1.495):
    d.box("met2", IX + 9.9, IY + y - 0.3, IX + 11.0, IY + y + 0.3)
    d.cuts("via2", IX + 10.0, IY + y - 0.2, IX + 10.9, IY + y + 0.2)
d.box("met3", IX + 9.8, IY - 1.9, IX + 11.5, IY + 15.3)          # sink_gate strap

# SINK LEVEL-SHIFT CAPACITOR
CAP = (154.0, 4.0, 186.0, 36.0)
d.box("capm", *CAP)
# The plate reaches 1.4 um past the capm, so that the straps joining it keep capm.11.
d.box("met3", CAP[0] - 1.4, CAP[1] - 1.4, CAP[2] + 1.4, CAP[3] + 1.4)
d.box("met3", IX + 11.5, IY - 1.9, CAP[0] - 1.0, IY + 15.3)
d.cuts("via3", CAP[0] + 0.3, CAP[1] + 0.4, CAP[2] - 0.3, CAP[3] - 0.4, pitch=3.0)
d.box("met4", *CAP)

# SINK CLAMP
# pfet on its own clamp_sink n-well below the thin input, drawn as the source clamp with implants swapped
OX, OY = IX - 24.2, IY - 13.95
d.box("diff", OX + 26.2, OY + 1.95, OX + 26.93, OY + 2.95)
d.box("psdm", OX + 26.075, OY + 1.825, OX + 27.055, OY + 3.075)
d.box("poly", OX + 26.49, OY + 1.25, OX + 26.64, OY + 3.08)
d.box("poly", OX + 26.35, OY + 1.25, OX + 26.78, OY + 1.7)
d.cuts("licon", OX + 26.48, OY + 1.39, OX + 26.65, OY + 1.56)
d.box("npc", OX + 26.38, OY + 1.29, OX + 26.75, OY + 1.66)
d.box("li", OX + 26.38, OY + 1.39, OX + 26.75, OY + 1.56)
d.cuts("mcon", OX + 26.48, OY + 1.39, OX + 26.65, OY + 1.56)
d.box("met1", OX + 26.3, OY + 0.4, OX + 26.8, OY + 1.62)
d.cuts("via1", OX + 26.45, OY + 0.5, OX + 26.65, OY + 0.9)
d.box("met2", OX + 26.3, OY + 0.4, OX + 26.8, OY + 1.0)
d.cuts("via2", OX + 26.45, OY + 0.5, OX + 26.65, OY + 0.9)
d.box("met3", OX + 26.2, OY + 0.3, OX + 26.9, OY + 1.1)
d.box("met3", OX + 26.2, OY + 0.3, CAP[0] + 1.0, OY + 1.1)
d.strap_column(OX + 26.345, OY + 1.95, OY + 2.95, [(OY + 2.05, OY + 2.85)])
d.box("met2", OX + 26.185, OY + 1.95, OX + 26.505, OY + 2.95)
d.cuts("via2", OX + 26.245, OY + 2.05, OX + 26.445, OY + 2.85)
d.box("met3", OX + 26.1, OY + 1.95, OX + 26.6, OY + 2.95)
d.box("met3", IX - 4.0, OY + 1.95, OX + 26.6, OY + 2.95)
d.box("met3", IX - 4.0, OY + 1.95, IX - 3.0, IY + 11.0)
d.cuts("via2", IX - 3.9, IY + 4.5, IX - 3.1, IY + 11.0)
d.strap_column(OX + 26.785, OY + 1.95, OY + 2.95)
d.box("tap", OX + 27.25, OY + 1.6, OX + 27.8, OY + 3.1)
d.box("nsdm", OX + 27.125, OY + 1.475, OX + 27.925, OY + 3.225)
d.strap_column(OX + 27.525, OY + 1.6, OY + 3.1, [(OY + 2.1, OY + 2.6)])
d.box("li", OX + 26.7, OY + 2.3, OX + 27.61, OY + 2.6)
d.box("met2", OX + 27.3, OY + 2.05, OX + 30.5, OY + 2.65)
d.box("nwell", OX + 25.6, OY + 0.9, OX + 28.3, OY + 3.6)
CLAMP_RING = (OX + 24.4, OY - 1.3, OX + 29.6, OY + 4.6)
d.ring(*CLAMP_RING)
d.box("met1", CLAMP_RING[0] + 0.1, CLAMP_RING[3] - 0.3, CLAMP_RING[0] + 0.7, ISS[1] + 0.3)

# SINK DRIVER
# Stage two sits next to the capacitor; stage one and the filter follow to the right.
S2X, S1X, SY = 192.0, 198.0, 10.0
inverter(S2X, SY, 4, 2, 4, 4)
inverter(S1X, SY, 1, 1, 2, 1)
d.box("met1", S2X + 1.72, SY - 0.65, S1X - 2.95, SY - 0.34)
d.box("met1", S2X + 2.2, SY + 10.55, S1X - 0.15, SY + 10.86)
d.box("met2", S1X - 1.5, SY + 4.2, S1X + 0.8, SY + 4.9)
d.cuts("via1", S1X - 1.4, SY + 4.45, S1X - 1.0, SY + 4.65)
d.box("met1", S2X + 0.5, SY + 4.25, S1X - 0.95, SY + 4.85)
d.cuts("via2", S2X + 0.49, SY + 1.0, S2X + 1.56, SY + 3.0)
d.box("met3", S2X + 0.4, SY + 0.8, S2X + 1.65, SY + 3.2)
d.cuts("via3", S2X + 0.5, SY + 1.0, S2X + 1.55, SY + 3.0)
d.box("met4", CAP[2] - 1.0, SY + 0.8, S2X + 1.65, SY + 3.2)

# sink input filter
sink_in, sink_pin = resistor(S1X + 4.5, SY + 4.5)
d.box("met1", S1X + 0.5, SY + 4.3, sink_in, SY + 4.7)
landing = sink_in
top = small_mim(S1X + 4.0, SY + 14.0, 5.0, landing + 1.5)
d.box("met2", landing + 1.2, SY + 4.2, landing + 1.8, top + 0.7)
d.cuts("via1", landing + 1.4, SY + 4.35, landing + 1.6, SY + 4.65)
d.box("met1", sink_in - 0.2, SY + 4.3, landing + 1.8, SY + 4.7)

DRIVER_RING = (S2X - 3.0, SY - 2.0, S1X + 14.0, SY + 24.0)
d.ring(*DRIVER_RING)
d.box("met1", S2X + 1.2, SY + 11.44, S2X + 1.5, DRIVER_RING[3])
d.box("met1", S1X + 1.2, SY + 11.44, S1X + 1.5, DRIVER_RING[3])
stack(S1X + 1.9, SY + 22.5, S1X + 3.4, DRIVER_RING[3], "met1", "met3")
d.box("met3", S1X + 1.9, SY + 15.0, S1X + 3.4, DRIVER_RING[3])
d.box("met1", ISS[2] - 0.3, 16.0, DRIVER_RING[0] + 0.3, 16.6)

# VMID RAIL
# One met4 rail along the top joins the source array, the sink cascode's ring and the thin input.
d.box("met4", -3.0, 65.5, IX + 9.4, 68.5)
stack(-3.0, 65.5, -1.4, 68.5, "met2", "met4")
stack(IX + 7.6, 65.5, IX + 9.4, 68.5, "met2", "met4")
stack(CAS_X + 5.0, WELL_Y + 25.0, CAS_X + 7.0, WELL_Y + 26.1, "met1", "met4")
d.box("met4", CAS_X + 5.0, WELL_Y + 25.0, CAS_X + 7.0, 68.5)

# VDD RAIL
# met4 over the top from the source driver's supply row to the sink driver's
for x, y in ((DX, DY), (S2X, SY)):
    d.box("met1", x - 2.0, y + 10.55, x, y + 10.86)
    stack(x - 2.0, y + 10.3, x - 1.1, y + 11.1, "met1", "met4")
    d.box("met4", x - 2.0, y + 10.3, x - 1.1, 71.5)
d.box("met4", DX - 2.0, 70.0, S2X - 1.1, 71.5)

# PORTS
d.label("met1", "mid_source_on", source_pin, DY + 4.5)
d.label("met1", "mid_sink_on", sink_pin, SY + 4.5)
d.label("met1", "charge_source_n", 7.2, -1.1)
d.label("met2", "charge_sink", IX - 1.4, IY - 8.0)
d.label("met2", "clamp_source", 29.5, 2.35)
d.label("met1", "gate_source", 29.5, 31.4)
d.label("met2", "clamp_sink", OX + 30.2, OY + 2.35)
d.label("met3", "gate_sink", CAS_X + 21.45, 66.0)
d.label("met2", "out", MSD_X - 1.8, WELL_Y + 11.7)
d.label("met4", "vmid", 60.0, 67.0)
d.label("met1", "vdd", DX + 1.0, DY + 10.705)
d.label("met1", "vss", 0.0, -3.0)

d.write(sys.argv[1])
