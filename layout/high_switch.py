import sys

from drawing import Drawing

drawing = Drawing("high_switch")
box, cuts, label = drawing.box, drawing.cuts, drawing.label
strap_column, strap_row, tap_row = drawing.strap_column, drawing.strap_row, drawing.tap_row
poly_bar, fingers, ring, resistor = drawing.poly_bar, drawing.fingers, drawing.ring, drawing.resistor


# INPUT AND CASCODE ROWS
# Rows run input, cascode, cascode, input. Each drain bus covers the drain half of an input row and the source
# half of the cascode row beside it, so the drain node stays a few microns long. Even strips are sources.
INPUT_FINGERS, CASCODE_FINGERS = 44, 30
input_right = INPUT_FINGERS * 0.44 + 0.29
cascode_right = CASCODE_FINGERS * 0.79 + 0.29

tap_row(-0.9, 23.5, 0.205, "nsdm", vias=[(-0.8, 23.3)])
poly_bar(0.29, input_right - 0.29, 0.72, met1=(-4.5, 26.71), vias=[(-4.4, -3.4)])
fingers(0, 1.1, INPUT_FINGERS, 6, 0.15, "psdm", 0.6, 7.23, ([(1.2, 3.8)], [(4.4, 7.0)]))

# A tap between the two cascode gate bars keeps every finger within the 15 um latch-up distance of a tap.
tap_row(-0.9, 24.9, 10.005, "nsdm", met1=(-2.8, 24.95), vias=[(-2.7, -1.5)])
fingers(0, 10.55, CASCODE_FINGERS, 20, 0.5, "psdm", 10.42, 30.9, ([(10.65, 20.2)], [(20.8, 30.45)]))
poly_bar(0.29, cascode_right - 0.29, 30.9, met1=(0.24, 29.9))
tap_row(-0.9, 24.9, 31.4, "nsdm", met1=(-2.8, 24.95), vias=[(-2.7, -1.5)])
poly_bar(0.29, cascode_right - 0.29, 31.9, met1=(0.24, 29.9))
box("met1", 25.3, 30.745, 29.9, 32.055)
fingers(0, 32.25, CASCODE_FINGERS, 20, 0.5, "psdm", 31.9, 52.38, ([(42.6, 52.15)], [(32.35, 42.0)]))
tap_row(-0.9, 24.9, 52.755, "nsdm", met1=(-2.8, 24.95), vias=[(-2.7, -1.5)])

fingers(0, 55.71, INPUT_FINGERS, 6, 0.15, "psdm", 55.58, 62.2, ([(59.11, 61.61)], [(55.81, 58.51)]))
poly_bar(0.29, input_right - 0.29, 62.09, met1=(-4.5, 23.0), vias=[(-4.4, -3.4)])
tap_row(-0.9, 23.5, 62.605, "nsdm", vias=[(-0.8, 23.3)])

# CHARGE DEVICE
box("diff", 2.0, -1.64, 10.0, -0.56)
box("psdm", 1.875, -1.765, 10.125, -0.435)
box("poly", 1.87, -1.35, 10.6, -0.85)
strap_row(2.0, 10.0, -0.705, vias=[(2.1, 9.9)])
strap_row(2.0, 10.0, -1.495, met1=(-4.5, 10.05), vias=[(-4.4, -3.4)])
cuts("licon", 10.3, -1.185, 10.47, -1.015)
box("npc", 10.2, -1.285, 10.57, -0.915)
box("li", 10.2, -1.185, 10.57, -1.015)
cuts("mcon", 10.3, -1.185, 10.47, -1.015)
box("met1", 10.24, -1.255, 11.6, -0.945)

# CLAMP IN ITS DEEP N-WELL
# The p-well is the hole that the vhigh n-well leaves over the deep n-well.
HOLE = (25.7, 1.0, 28.3, 3.5)
DEEP = (HOLE[0] - 1.03, HOLE[1] - 1.03, HOLE[2] + 1.03, HOLE[3] + 1.03)
box("dnwell", *DEEP)
box("diff", 26.2, 1.95, 26.93, 2.95)
box("nsdm", 26.075, 1.825, 27.055, 3.075)
box("poly", 26.49, 1.25, 26.64, 3.08)
box("poly", 26.35, 1.25, 26.78, 1.7)
cuts("licon", 26.48, 1.39, 26.65, 1.56)
box("npc", 26.38, 1.29, 26.75, 1.66)
box("li", 26.38, 1.39, 26.75, 1.56)
cuts("mcon", 26.48, 1.39, 26.65, 1.56)
box("met1", 26.42, 0.565, 26.71, 1.62)
strap_column(26.345, 1.95, 2.95, [(2.05, 2.85)])
box("met2", 26.185, 1.95, 26.505, 2.95)
cuts("via2", 26.245, 2.05, 26.445, 2.85)
strap_column(26.785, 1.95, 2.95)
box("tap", 27.25, 1.6, 27.8, 3.1)
box("psdm", 27.125, 1.475, 27.925, 3.225)
strap_column(27.525, 1.6, 3.1, [(2.1, 2.6)])
box("li", 26.7, 2.3, 27.61, 2.6)
box("met2", 27.3, 2.05, 29.9, 2.65)

# WELLS
# The thick-oxide well is on vhigh like the thin ones, but it must still stay 2 um from them (nwell.8).
box("nwell", -1.2, -2.0, 24.5, 7.4)
box("nwell", DEEP[0] - 0.4, DEEP[1] - 0.4, DEEP[2] + 0.4, DEEP[3] + 0.4)
drawing.cut_out("nwell", *HOLE)
box("nwell", -1.3, 9.45, 25.3, 53.36)
box("hvi", -1.6, 9.15, 25.6, 53.66)
box("nwell", -1.2, 55.41, 24.1, 63.11)

# BUSES
box("met2", -2.8, -0.9, 23.6, 3.9)                   # vhigh
box("met2", -1.0, 4.3, 26.6, 20.3)                   # drain
box("met2", -1.0, 20.7, 29.9, 42.1)                  # out
box("met2", -1.0, 42.5, 26.6, 58.61)                 # drain
box("met2", -2.8, 59.01, 23.6, 63.2)                 # vhigh
box("met2", -2.8, -0.9, -1.4, 63.2)                  # vhigh column
box("met3", 24.6, 1.9, 26.6, 58.61)                  # drain strap
cuts("via2", 24.7, 4.4, 26.5, 20.2, pitch=0.8)
cuts("via2", 24.7, 42.6, 26.5, 58.5, pitch=0.8)
for y in (0.72, 62.09, -1.495):
    box("met2", -4.5, y - 0.3, -3.3, y + 0.3)
    cuts("via2", -4.4, y - 0.2, -3.4, y + 0.2)

# LEVEL-SHIFT CAPACITOR
# The met3 bottom plate is the gate and runs on as the strap beside the array; the top plate is the drive.
box("capm", -66.0, -0.5, -5.0, 60.5)
box("met3", -66.14, -0.64, -4.86, 60.64)
box("met3", -4.9, -1.9, -3.2, 62.5)
cuts("via3", -65.7, -0.2, -5.3, 60.2, pitch=3.0)
box("met4", -66.0, -0.5, -5.0, 60.5)

# DRIVER
# A tap ring on vss guards the vdd n-well.
DX, DY = -71.0, 20.0
fingers(DX, DY, 2, 4, 0.15, "nsdm", DY - 0.13, DY + 4.375, ([], [(DY + 0.3, DY + 3.7)]))
poly_bar(DX + 0.29, DX + 0.88, DY + 4.375, met1=(DX + 0.25, DX + 1.05))
tap_row(DX - 0.5, DX + 1.67, DY - 0.495, "psdm", met1=(DX - 2.95, DX + 1.72))
for x in (0.015, 0.895):
    box("met1", DX + x, DY - 0.34, DX + x + 0.26, DY)
ring(DX - 0.9, DY + 4.85, DX + 2.95, DY + 11.8, met1=False)
cuts("mcon", DX - 0.78, DY + 5.6, DX - 0.61, DY + 11.0, pitch=0.5)
box("met1", DX - 0.84, DY + 5.5, DX - 0.54, DY + 11.1)
box("met1", DX - 2.95, DY + 7.8, DX - 0.54, DY + 8.2)
box("nwell", DX - 0.3, DY + 5.5, DX + 2.35, DY + 11.2)
box("psdm", DX - 1.025, DY + 6.075, DX + 3.075, DY + 10.325)
fingers(DX, DY + 6.2, 4, 4, 0.15, "psdm", DY + 5.7, DY + 10.33, ([], [(DY + 6.3, DY + 10.1)]))
poly_bar(DX + 0.29, DX + 1.76, DY + 5.825)
box("met1", DX + 0.25, DY + 4.22, DX + 1.05, DY + 5.98)
tap_row(DX - 0.1, DX + 2.15, DY + 10.705, "nsdm")
for x in (0.015, 0.895, 1.775):
    box("met1", DX + x, DY + 10.2, DX + x + 0.26, DY + 10.55)
box("met2", DX + 0.4, DY + 0.2, DX + 1.65, DY + 10.2)
cuts("via2", DX + 0.49, DY + 1.0, DX + 1.56, DY + 3.0)
box("met3", DX + 0.4, DY + 0.8, DX + 1.65, DY + 3.2)
cuts("via3", DX + 0.5, DY + 1.0, DX + 1.55, DY + 3.0)
box("met4", DX + 0.4, DY + 0.8, -5.0, DY + 3.2)

# INPUT FILTER
# The resistor stands right of the driver ring with its filter capacitor to the left. high_in runs under
# the ring to the gate bar in met1, then up to the resistor in met2.
box("met1", DX + 0.25, DY + 4.22, -67.55, DY + 4.53)
cuts("via1", -67.875, DY + 4.3, -67.725, DY + 4.45)
box("met2", -68.05, DY + 4.17, -67.55, 36.6)
resistor(-67.8, 35.3, 0.69, 2.07)
cuts("via1", -68.0, 33.4, -67.6, 35.0)

CIN = (-73.0, 33.5, -70.0, 36.5)
box("capm", *CIN)
box("met3", CIN[0] - 0.14, CIN[1] - 1.14, CIN[2] + 0.14, CIN[3] + 0.14)
cuts("via3", CIN[0] + 0.3, CIN[1] + 0.3, CIN[2] - 0.3, CIN[3] - 0.3)
box("met4", CIN[0] + 0.2, CIN[1] + 0.2, CIN[2] - 0.2, CIN[3] - 0.2)
box("met4", CIN[2] - 0.2, 35.6, -67.45, 36.4)
box("met3", -68.25, 35.6, -67.35, 36.4)
cuts("via3", -67.9, 35.9, -67.7, 36.1)
cuts("via2", -67.9, 35.9, -67.7, 36.1)

# bottom plate to the outer ring on the left
cuts("via2", CIN[0] + 0.1, CIN[1] - 0.95, CIN[2] - 0.1, CIN[1] - 0.65)
box("met2", -73.95, CIN[1] - 1.14, CIN[2] + 0.14, CIN[1] - 0.45)
box("met1", -73.94, CIN[1] - 1.14, -73.35, CIN[1] - 0.45)
cuts("via1", -73.85, CIN[1] - 1.0, -73.45, CIN[1] - 0.6)

# OUTER GUARD RING
ring(-74.0, -3.2, 31.0, 63.9)

# PORTS
label("met1", "high_on", -67.8, 38.4)
label("met1", "charge_high_n", 11.2, -1.1)
label("met2", "clamp_high", 29.5, 2.35)
label("met1", "gate_high", 29.5, 31.4)
label("met2", "out", 29.0, 25.0)
label("met2", "vhigh", -2.1, 30.0)
label("met1", "vdd", DX + 1.0, DY + 10.705)
label("met1", "vss", 0.0, -3.0)

drawing.write(sys.argv[1])
