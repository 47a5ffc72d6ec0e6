import os
import sys
from pathlib import Path

kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout"
sys.path[0:0] = [str(kit / "python"), str(kit / "python/pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

LAYERS = {
    "GatPoly": (5, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
}
LABEL = (8, 25)

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("out_buffer")

# The left half (OUTP) is drawn once and placed twice, the second time mirrored
# about x = 0 for OUTN, so that both outputs see the same wiring.
half = layout.create_cell("out_buffer_half")


# HELPERS

def device(name, params, x, y):
    cell = layout.create_cell(name, "SG13_dev", params)
    half.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))


def via(x, y, bottom, top_layer, columns=2, rows=2):
    device("via_stack", {"b_layer": bottom, "t_layer": top_layer,
                         "vn_columns": columns, "vn_rows": rows}, x, y)


def box(layer, x1, y1, x2, y2):
    half.shapes(layout.layer(*LAYERS[layer])).insert(
        db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def vertical(x, y1, y2, width, layer="Metal3"):
    box(layer, x - width / 2, y1, x + width / 2, y2)


def label(text, x, y):
    top.shapes(layout.layer(*LABEL)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


# FLOORPLAN
# Four rows of sink fingers under the follower. Even strips of a row are the
# source (down to its VSS bus), odd strips the drain (up to its OUTP bus); the
# gate bars run on to the axis, where VBN comes up on Metal2.
SINK_X = -26.5
ROWS = [0.0, 8.8, 17.6, 26.4]
FINGERS = 17
PITCH = 1.38
SOURCE_Y = (-1.5, -0.5)
BAR_Y = (5.18, 5.58)
DRAIN_Y = (5.9, 6.9)
FOLLOWER_X, FOLLOWER_Y = -19.2, 37.5
OUTER_VSS_X = SINK_X - 1.8
VSS_BUS_Y = (-5.0, -2.6)
VDD_BUS_Y = (FOLLOWER_Y + 1.6, FOLLOWER_Y + 4.6)
OUTP_X = (-17.5, -11.5)
INNER_VSS_X = -14.5
INPUT_X = -14.5
LEFT_EDGE = OUTER_VSS_X - 1.5


def strip(k):
    return SINK_X + 0.15 + PITCH * k


# SINKS
for row in ROWS:
    device("nmosHV", {"w": "85u", "l": "1u", "ng": FINGERS}, SINK_X, row)
    for k in range(FINGERS + 1):
        if k % 2:
            box("Metal1", strip(k) - 0.08, row + 5.0, strip(k) + 0.08, row + DRAIN_Y[0])
        else:
            box("Metal1", strip(k) - 0.08, row + SOURCE_Y[1], strip(k) + 0.08, row)
    box("Metal1", strip(1) - 0.08, row + DRAIN_Y[0], strip(FINGERS) + 0.08, row + DRAIN_Y[1])
    box("Metal1", LEFT_EDGE + 0.3, row + SOURCE_Y[0], strip(FINGERS - 1) + 0.08, row + SOURCE_Y[1])
    box("GatPoly", SINK_X + 0.34, row + BAR_Y[0], 0.0, row + BAR_Y[1])
    via(0.0, row + sum(BAR_Y) / 2, "GatPoly", "Metal2")

# VBN
vertical(0.0, VSS_BUS_Y[0] - 0.5, ROWS[-1] + sum(BAR_Y) / 2, 0.6, "Metal2")

# OUTP
# Two wide Metal3 straps take the drain buses up to the follower's emitter.
drain_middle = sum(DRAIN_Y) / 2
for x in OUTP_X:
    vertical(x, ROWS[0] + DRAIN_Y[0], FOLLOWER_Y + 0.5, 2.0)
    for row in ROWS:
        via(x, row + drain_middle, "Metal1", "Metal3", 4)
    via(x, FOLLOWER_Y, "Metal2", "Metal3", 4, 3)

# FOLLOWER
device("npn13G2", {"Nx": 6}, FOLLOWER_X, FOLLOWER_Y)
box("Metal1", INPUT_X - 0.35, FOLLOWER_Y - 1.15, INPUT_X + 0.35, FOLLOWER_Y - 1.65)
via(INPUT_X, FOLLOWER_Y - 1.65, "Metal1", "Metal4")
vertical(INPUT_X, FOLLOWER_Y - 1.65, VDD_BUS_Y[1] + 1.0, 0.6, "Metal4")

# VDD
collector_top = FOLLOWER_Y + 2.6
box("Metal1", FOLLOWER_X - 0.925, FOLLOWER_Y + 1.02, FOLLOWER_X + 10.175, collector_top)
via(FOLLOWER_X + 4.625, FOLLOWER_Y + 1.95, "Metal1", "Metal3", 20)
box("Metal3", LEFT_EDGE, VDD_BUS_Y[0], 0.0, VDD_BUS_Y[1])

# VSS AND SUBSTRATE TIES
source_middle = sum(SOURCE_Y) / 2
box("Metal3", LEFT_EDGE, VSS_BUS_Y[0], 0.0, VSS_BUS_Y[1])
for x, to_y in ((OUTER_VSS_X, ROWS[-1] + 2.8), (INNER_VSS_X, ROWS[-1] + SOURCE_Y[1])):
    vertical(x, VSS_BUS_Y[0], to_y, 1.6)
    for row in ROWS:
        via(x, row + source_middle, "Metal1", "Metal3", 3)
for row in ROWS:
    device("ptap1", {"w": "1u", "l": "2u"}, OUTER_VSS_X - 0.5, row + 1.5)
    via(OUTER_VSS_X, row + 2.5, "Metal1", "Metal3")
for x in (OUTER_VSS_X, -21.0, -8.0):
    device("ptap1", {"w": "2u", "l": "1u"}, x - 1.0, sum(VSS_BUS_Y) / 2 - 0.5)
    via(x, sum(VSS_BUS_Y) / 2, "Metal1", "Metal3", 3)

# HALVES AND PORTS
top.insert(db.DCellInstArray(half.cell_index(), db.DTrans()))
top.insert(db.DCellInstArray(half.cell_index(), db.DTrans(db.DTrans.M90)))
for name, side in (("P", 1), ("N", -1)):
    label("IN" + name, side * INPUT_X, FOLLOWER_Y - 1.65)
    label("OUT" + name, side * OUTP_X[0], ROWS[-1] + drain_middle)
label("VDD", FOLLOWER_X + 4.625, FOLLOWER_Y + 2.3)
label("VBN", 0.0, ROWS[0] + sum(BAR_Y) / 2)
label("VSS", OUTER_VSS_X, ROWS[0] + 2.5)

out = Path(sys.argv[1])
out.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(out))
