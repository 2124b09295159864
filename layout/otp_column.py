#!/usr/bin/env python3
"""Draws the read column otp_column from the kit's PCells."""

import argparse
import os
import sys
import tempfile
from pathlib import Path

KLAYOUT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout"
sys.path[:0] = [str(KLAYOUT / "python"), str(KLAYOUT / "python/pycell4klayout-api/source/python")]
import pya  # noqa: E402

# The kit's PCell library writes its preprocessed modules to the temp folder
# under fixed names, so a private folder keeps parallel builds apart.
with tempfile.TemporaryDirectory() as scratch:
    tempfile.tempdir = scratch
    import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev PCells
    tempfile.tempdir = None

ROOT = Path(__file__).resolve().parents[1]
ROWS = 16
PITCH = 3.0                  # bit cell height
WIDTH = 5.3                  # column width, so columns abut
LEFT = 1.2                   # left edge of every periphery device
GATE_X = 3.55                # gate contacts of the periphery
TRACK_Q, TRACK_SB, TRACK_SN, TRACK_BL = 1.45, 2.05, 2.65, 4.85   # metal 2 tracks

ACTIV, POLY, CONT, PSD, NWELL, TGO = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0), (44, 0)
M1, VIA1, M2, VIA2, M3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
TEXT = {M1: (8, 25), M2: (10, 25), M3: (30, 25)}

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001


def nm(value):
    return int(round(value * 1000))


class Device:
    """A placed PCell: its active box and its source/drain stripes and gates, sorted along the stripes' normal."""

    def __init__(self, cell, name, params, x, y, rotate):
        pcell = layout.create_cell(name, "SG13_dev", params)
        rotation = pya.Trans(pya.Trans.R90 if rotate else pya.Trans.R0)
        active = pcell.bbox_per_layer(layout.layer(*ACTIV)).transformed(rotation)
        shift = pya.Vector(nm(x) - active.left, nm(y) - active.bottom)
        trans = pya.Trans(rotation.rot, False, shift)
        cell.insert(pya.CellInstArray(pcell.cell_index(), trans))
        self.active = self.um(active.moved(shift))
        axis = 1 if rotate else 0
        self.stripes = sorted(set(self.boxes(pcell, M1, trans)), key=lambda box: box[axis])
        self.gates = sorted(set(self.boxes(pcell, POLY, trans)), key=lambda box: box[axis])

    @staticmethod
    def um(box):
        return (box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)

    def boxes(self, pcell, layer, trans):
        found = []
        shapes = pcell.begin_shapes_rec(layout.layer(*layer))
        while not shapes.at_end():
            if shapes.shape().is_box():
                found.append(self.um(shapes.shape().bbox().transformed(shapes.trans()).transformed(trans)))
            shapes.next()
        return found


def rect(cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*layer)).insert(pya.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(cell, layer, x, y, text):
    cell.shapes(layout.layer(*TEXT[layer])).insert(pya.Text(text, pya.Trans(nm(x), nm(y))))


def contact(cell, x, y):
    square(cell, CONT, x, y, 0.16)
    square(cell, M1, x, y, 0.31)


def via1(cell, x, y):
    square(cell, VIA1, x, y, 0.19)
    square(cell, M1, x, y, 0.31)
    square(cell, M2, x, y, 0.38)


def via2(cell, x, y):
    square(cell, VIA2, x, y, 0.19)
    square(cell, M2, x, y, 0.38)
    square(cell, M3, x, y, 0.38)


def poly_contact(cell, x, y, up_to=M1):
    square(cell, POLY, x, y, 0.30)
    contact(cell, x, y)
    if up_to in (M2, M3):
        via1(cell, x, y)
    if up_to == M3:
        via2(cell, x, y)


def middle(box, axis=1):
    return (box[axis] + box[axis + 2]) / 2


# BIT CELL
# AF, BM and AT side by side with vertical gates. The BM gates form one
# poly line (VGBM) and their thick oxide one stripe, so the cells abut.
bit = layout.create_cell("otp_column_bit")
Device(bit, "ptap1", {"w": "0.78u", "l": "0.78u"}, 0.0, 1.1, False)
antifuse = Device(bit, "nmos", {"w": "0.5u", "l": "0.2u", "ng": "1"}, 1.10, 0.55, False)
blocking = Device(bit, "nmosHV", {"w": "1u", "l": "0.45u", "ng": "1"}, 2.52, 0.55, False)
access = Device(bit, "nmos", {"w": "1u", "l": "0.13u", "ng": "1"}, 4.19, 0.55, False)
rect(bit, M1, 0.14, 0, 0.64, PITCH)                                            # VSS
rect(bit, TGO, blocking.active[0] - 0.27, 0, blocking.active[2] + 0.27, PITCH)
rect(bit, POLY, blocking.gates[0][0], 0, blocking.gates[0][2], PITCH)         # VGBM

# channel node CH and MID
top = antifuse.active[3] + 0.30
for stripe in antifuse.stripes:
    rect(bit, M1, stripe[0], stripe[1], stripe[2], top)
rect(bit, M1, antifuse.stripes[0][0], top - 0.30, blocking.stripes[0][2], top)
rect(bit, M1, blocking.stripes[1][0], 0.75, access.stripes[0][2], 1.05)

# gate line WP and word line WL in metal 3
wp_x = middle(antifuse.gates[0], 0)
rect(bit, POLY, wp_x - 0.15, 0.03, wp_x + 0.15, antifuse.gates[0][1] + 0.03)
poly_contact(bit, wp_x, 0.18, M3)
rect(bit, M3, 0, 0.03, WIDTH, 0.33)
wl_x = middle(access.gates[0], 0)
rect(bit, POLY, wl_x - 0.15, access.gates[0][3] - 0.03, wl_x + 0.15, 2.06)
poly_contact(bit, wl_x, 1.91)
rect(bit, M1, 3.945, 1.755, wl_x + 0.13, 2.065)
via1(bit, 4.10, 1.91)
via2(bit, 4.10, 1.91)
rect(bit, M3, 0, 1.76, WIDTH, 2.06)

# bitline in metal 2
via1(bit, TRACK_BL, 1.05)
rect(bit, M2, TRACK_BL - 0.15, 0, TRACK_BL + 0.15, PITCH)

column = layout.create_cell("otp_column")
for row in range(ROWS):
    y = row * PITCH
    column.insert(pya.CellInstArray(bit.cell_index(), pya.Trans(0, nm(y))))
    label(column, M3, 2.0, y + 0.18, f"WP{row}")
    label(column, M3, 2.0, y + 1.91, f"WL{row}")
    label(column, M1, 2.0, y + antifuse.active[3] + 0.15, f"CH{row}")


# PERIPHERY
# Devices below the cells are rotated, so gates run across the column and the
# sink's 2 um fingers stack downwards. Source/drain stripes reach VSS or VDD
# on the left and the metal 2 tracks through vias; gates take contacts at GATE_X.
def stripe_to_rail(stripe):
    rect(column, M1, 0.14, stripe[1], stripe[2], stripe[3])


def stripe_to_track(stripe, x):
    rect(column, M1, stripe[0], stripe[1], max(stripe[2], x + 0.155), stripe[3])
    via1(column, x, middle(stripe))


def gate_contact(device, up_to=M1):
    x = GATE_X
    y = middle(device.gates[len(device.gates) // 2])
    if len(device.gates) > 1:
        for gate in device.gates:
            rect(column, POLY, gate[2] - 0.05, gate[1], x, gate[3])
        rect(column, POLY, device.active[2] + 0.10, device.gates[0][1], x + 0.15, device.gates[-1][3])
    else:
        half = min(device.gates[0][3] - device.gates[0][1], 0.30) / 2
        rect(column, POLY, device.gates[0][2] - 0.05, y - half, x, y + half)
    poly_contact(column, x, y, up_to)
    return y


def dummy(width, length, y, outer):
    device = Device(column, "nmos", {"w": width, "l": length, "ng": "1"}, LEFT, y, True)
    for stripe in device.stripes:
        stripe_to_rail(stripe)
    tap(middle(device.stripes[outer]))
    y_gate = middle(device.gates[0])
    rect(column, POLY, 0.72, y_gate - 0.15, device.gates[0][0] + 0.05, y_gate + 0.15)
    poly_contact(column, 0.87, y_gate)
    rect(column, M1, 0.14, y_gate - 0.155, 0.87, y_gate + 0.155)
    return device


def tap(y):
    Device(column, "ptap1", {"w": "0.78u", "l": "0.78u"}, 0.0, y - 0.39, False)


def port_line(y, name):
    rect(column, M3, 0, y - 0.15, WIDTH, y + 0.15)
    label(column, M3, 0.5, y, name)


# VGBM leaves the poly line under the last cell
vgbm_x = middle(blocking.gates[0], 0)
rect(column, POLY, blocking.gates[0][0], -0.62, blocking.gates[0][2], 0)
poly_contact(column, vgbm_x, -0.45, M3)
port_line(-0.45, "VGBM")

# SINK with a dummy at each end, VSS stripes at even places
y = -1.1
upper = dummy("2u", "3u", y - 3.68, -1)
sink = Device(column, "nmos", {"w": "14u", "l": "3u", "ng": "7"}, LEFT, upper.active[1] - 0.25 - 23.96, True)
lower = dummy("2u", "3u", sink.active[1] - 0.25 - 3.68, 0)
for index, stripe in enumerate(sink.stripes):
    if index % 2 == 0:
        stripe_to_rail(stripe)
        tap(middle(stripe))
    else:
        stripe_to_track(stripe, TRACK_BL)
port_line(gate_contact(sink, M3), "VNB")

# CLAMP with a dummy at each end, BL stripes at even places
y = lower.active[1] - 1.0
upper = dummy("2u", "1u", y - 1.68, -1)
clamp = Device(column, "nmos", {"w": "8u", "l": "1u", "ng": "4"}, LEFT, upper.active[1] - 0.25 - 5.82, True)
lower = dummy("2u", "1u", clamp.active[1] - 0.25 - 1.68, 0)
for index, stripe in enumerate(clamp.stripes):
    stripe_to_track(stripe, TRACK_BL if index % 2 == 0 else TRACK_SN)
port_line(gate_contact(clamp, M3), "VCLAMP")
rect(column, M2, TRACK_BL - 0.15, middle(clamp.stripes[0]), TRACK_BL + 0.15, 0)
label(column, M2, TRACK_BL, -0.9, "BL")
sn_top = middle(clamp.stripes[-2])
rect(column, M1, 0.14, lower.active[1], 0.64, 0)                              # VSS


def inverter_device(name, width, y):
    return Device(column, name, {"w": width, "l": "0.13u", "ng": "1"}, LEFT, y, True)


def gate_to_track(device, x, over_m3):
    y = gate_contact(device, M3 if over_m3 else M2)
    if over_m3:
        rect(column, M3, x - 0.19, y - 0.15, GATE_X, y + 0.15)
        via2(column, x, y)
    else:
        rect(column, M2, x - 0.15, y - 0.15, GATE_X, y + 0.15)
    return y


# OUTPUT STAGE, NMOS
xn1 = inverter_device("nmos", "0.5u", lower.active[1] - 1.5)
xn2 = inverter_device("nmos", "1u", xn1.active[1] - 1.2)
for device, track in ((xn1, TRACK_SB), (xn2, TRACK_Q)):
    stripe_to_rail(device.stripes[0])
    tap(middle(device.stripes[0]))
    stripe_to_track(device.stripes[1], track)
gate_to_track(xn1, TRACK_SN, False)
gate_to_track(xn2, TRACK_SB, True)
rect(column, M1, 0.14, xn2.active[1] - 0.1, 0.64, lower.active[1])            # VSS
label(column, M1, 0.39, xn2.active[1], "VSS")
sb_top = middle(xn1.stripes[1])
q_top = middle(xn2.stripes[1])

# OUTPUT STAGE, PRECHARGE AND SOURCE IN ONE NWELL
well_top = xn2.active[1] - 0.8
xp2 = inverter_device("pmos", "2u", well_top - 0.6 - 0.81)
xp1 = inverter_device("pmos", "1u", xp2.active[1] - 1.2)
precharge = inverter_device("pmos", "1u", xp1.active[1] - 1.2)
source = Device(column, "pmos", {"w": "2u", "l": "2u", "ng": "1"}, LEFT, precharge.active[1] - 1.2 - 2.68, True)
for device, track in ((xp2, TRACK_Q), (xp1, TRACK_SB), (precharge, TRACK_SN), (source, TRACK_SN)):
    stripe_to_rail(device.stripes[0])
    stripe_to_track(device.stripes[1], track)
gate_to_track(xp2, TRACK_SB, True)
gate_to_track(xp1, TRACK_SN, False)
port_line(gate_contact(precharge, M3), "PRE_N")
port_line(gate_contact(source, M3), "VPB")
well_bottom = source.active[1] - 1.7
rect(column, NWELL, -0.44, well_bottom, WIDTH - 0.44, well_top)
rect(column, PSD, LEFT - 0.30, source.active[1] - 0.18, LEFT + 2.30, xp2.active[3] + 0.18)
for y in (middle(xp1.stripes[0]), middle(source.stripes[0])):
    Device(column, "ntap1", {"w": "1u", "l": "1u"}, -0.2, y - 0.5, False)
rect(column, M1, 0.14, well_bottom + 0.3, 0.64, well_top - 0.3)               # VDD
label(column, M1, 0.39, well_bottom + 0.6, "VDD")

# metal 2 tracks
rect(column, M2, TRACK_SN - 0.15, middle(source.stripes[1]), TRACK_SN + 0.15, sn_top)
rect(column, M2, TRACK_SB - 0.15, middle(xp1.stripes[1]), TRACK_SB + 0.15, sb_top)
rect(column, M2, TRACK_Q - 0.15, middle(xp2.stripes[1]), TRACK_Q + 0.15, q_top)
label(column, M2, TRACK_Q, (middle(xp2.stripes[1]) + q_top) / 2, "Q")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default=str(ROOT / "build/layout/otp_column.gds"))
    parser.add_argument("--png", help="also write a picture, as in: --png doc/otp_column_layout.png")
    args = parser.parse_args()
    Path(args.gds).parent.mkdir(parents=True, exist_ok=True)
    column.write(args.gds)
    box = column.dbbox()
    print(f"otp_column: {box.width():.2f} x {box.height():.2f} um, {args.gds}")
    if args.png:
        picture(args.gds, args.png)


def picture(gds, png):
    """The column turned on its side, cells to the left, as doc/otp_column_layout.png is made."""
    import klayout.lay as lay
    drawn = pya.Layout()
    drawn.read(gds)
    figure = drawn.create_cell("figure")
    figure.insert(pya.CellInstArray(drawn.cell("otp_column").cell_index(), pya.Trans(1, False, 0, 0)))
    view = lay.LayoutView()
    view.show_layout(drawn, False)
    view.load_layer_props(str(KLAYOUT / "tech/sg13g2.lyp"))
    view.active_cellview().cell = figure
    view.max_hier()
    view.zoom_fit()
    for key, value in (("background-color", "#ffffff"), ("grid-visible", "false"), ("text-visible", "false")):
        view.set_config(key, value)
    view.save_image(png, 2000, 140)
    print(f"picture: {png}")


if __name__ == "__main__":
    main()
