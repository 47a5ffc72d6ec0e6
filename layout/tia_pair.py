import os
import sys
from pathlib import Path

kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout"
sys.path[0:0] = [str(kit / "python"), str(kit / "python/pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

LAYERS = {
    "Metal1": (8, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal1": (126, 0),
}
LABEL = (8, 25)

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("tia_pair")


# HELPERS

def device(name, params, x, y):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))


def via(x, y, bottom, top_layer):
    device("via_stack", {"b_layer": bottom, "t_layer": top_layer}, x, y)


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYERS[layer])).insert(
        db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def vertical(x, y1, y2, width=0.3):
    box("Metal3", x - width / 2, y1, x + width / 2, y2)


def track(y, xs, width=0.3):
    """Metal4 track at y joining Metal3 stubs at xs."""
    box("Metal4", min(xs) - 0.35, y - width / 2, max(xs) + 0.35, y + width / 2)
    for x in xs:
        via(x, y, "Metal3", "Metal4")


def label(text, x, y):
    top.shapes(layout.layer(*LABEL)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


# npn13G2 terminals, relative to the first emitter: the collector strip is on
# top and the base strip below. Both are brought 1.65 um out on Metal1, so
# that the via's Metal2 clears the emitter's Metal2 plate.
TERMINAL = 1.65


def collector(x, y, to_y, width=0.3):
    box("Metal1", x - 0.35, y + 1.15, x + 0.35, y + TERMINAL)
    via(x, y + TERMINAL, "Metal1", "Metal3")
    vertical(x, y + TERMINAL, to_y, width)


def base(x, y, to_y, width=0.3):
    box("Metal1", x - 0.35, y - 1.15, x + 0.35, y - TERMINAL)
    via(x, y - TERMINAL, "Metal1", "Metal3")
    vertical(x, y - TERMINAL, to_y, width)


def emitter(x, y, to_y, width=0.3):
    via(x, y, "Metal2", "Metal3")
    vertical(x, y, to_y, width)


def resistor_end(x, y, to_y, width=0.3):
    via(x, y, "Metal1", "Metal3")
    vertical(x, y, to_y, width)


# FLOORPLAN
# Rows from the bottom: Q1 halves, cascodes, followers, resistors. The Q1
# halves alternate main and dummy, so IN and DIN are equally long; the
# followers are common-centroid with the main pair inside, to keep TOUT short.
Q1_ROW, CASCODE_ROW, FOLLOWER_ROW, RESISTOR_ROW = 0.0, 8.2, 16.4, 22.5
Q1_X = {"xq1a": 0.0, "xd1a": 11.4, "xq1b": 22.8, "xd1b": 34.2}
CASCODE_X = {"xq1c": 11.4, "xd1c": 22.8}
FOLLOWER_X = {"xd2a": 7.4, "xq2a": 15.1, "xq2b": 22.8, "xd2b": 30.5}
RESISTORS = {  # left edge, w, l
    "xr2": (10.0, 1.0, 3.0),
    "xdr2": (12.5, 1.0, 3.0),
    "xrc": (16.0, 2.0, 0.85),
    "xdrc": (19.5, 2.0, 0.85),
    "xrf": (24.0, 2.0, 4.0),
    "xdrf": (27.5, 2.0, 4.0),
}
RESISTOR_VIA = {"xr2": 10.5, "xdr2": 13.0, "xrc": 17.0, "xdrc": 20.5, "xrf": 25.0, "xdrf": 28.2}
VSS_LEFT, VSS_RIGHT = -6.5, 53.0

# Tracks, by channel
IN_Y, DIN_Y, VSS_Y = -2.7, -3.8, -5.2
MC1_Y, DC1_Y, VCAS_Y = 3.0, 4.1, 5.2
TOUT_Y, TREF_Y = 10.9, 13.5
ME2_Y, DE2_Y, VTIA_Y = 19.0, 20.0, 21.0
VTIA_TOP_Y, VSS_TOP_Y = 27.8, 29.2

# DEVICES
for x in Q1_X.values():
    device("npn13G2", {"Nx": 3}, x, Q1_ROW)
for x in CASCODE_X.values():
    device("npn13G2", {"Nx": 3}, x, CASCODE_ROW)
for x in FOLLOWER_X.values():
    device("npn13G2", {"Nx": 1}, x, FOLLOWER_ROW)
for left, width, length in RESISTORS.values():
    device("rppd", {"w": f"{width}u", "l": f"{length}u"}, left, RESISTOR_ROW)

# Q1 HALVES
for name, x in Q1_X.items():
    main = name.startswith("xq")
    base(x + 0.4, Q1_ROW, IN_Y if main else DIN_Y)
    emitter(x + 3.3, Q1_ROW, VSS_Y, 0.8)
    collector(x + 1.85, Q1_ROW, MC1_Y if main else DC1_Y, 0.5)
track(IN_Y, [Q1_X["xq1a"] + 0.4, Q1_X["xq1b"] + 0.4])
label("IN", Q1_X["xq1a"] + 0.4, Q1_ROW - TERMINAL)
label("DIN", Q1_X["xd1a"] + 0.4, Q1_ROW - TERMINAL)

# CASCODES
for name, x in CASCODE_X.items():
    main = name == "xq1c"
    base(x + 0.4, CASCODE_ROW, VCAS_Y)
    emitter(x + 3.3, CASCODE_ROW, MC1_Y if main else DC1_Y, 0.5)
    collector(x + 1.85, CASCODE_ROW, TOUT_Y if main else TREF_Y)
track(MC1_Y, [Q1_X["xq1a"] + 1.85, Q1_X["xq1b"] + 1.85, CASCODE_X["xq1c"] + 3.3], 0.5)
track(DC1_Y, [Q1_X["xd1a"] + 1.85, Q1_X["xd1b"] + 1.85, CASCODE_X["xd1c"] + 3.3], 0.5)
track(VCAS_Y, [x + 0.4 for x in CASCODE_X.values()])
label("VCAS", CASCODE_X["xq1c"] + 0.4, CASCODE_ROW - TERMINAL)
label("TOUT", CASCODE_X["xq1c"] + 1.85, CASCODE_ROW + TERMINAL)
label("TREF", CASCODE_X["xd1c"] + 1.85, CASCODE_ROW + TERMINAL)

# FOLLOWERS
for name, x in FOLLOWER_X.items():
    main = name.startswith("xq")
    base(x, FOLLOWER_ROW, TOUT_Y if main else TREF_Y)
    collector(x + 0.45, FOLLOWER_ROW, VTIA_Y, 0.5)
    emitter(x - 0.5, FOLLOWER_ROW, ME2_Y if main else DE2_Y, 0.5)

# RESISTORS
# Every bottom end comes down on Metal3 to its track; Rc's reaches past the
# followers to TOUT or TREF between the follower stubs.
bottom = RESISTOR_ROW - 0.4
tops = {name: RESISTOR_ROW + length + 0.4 for name, (_, _, length) in RESISTORS.items()}
resistor_end(RESISTOR_VIA["xrc"], bottom, TOUT_Y)
resistor_end(RESISTOR_VIA["xdrc"], bottom, TREF_Y)
for name in ("xr2", "xrf"):
    resistor_end(RESISTOR_VIA[name], bottom, ME2_Y, 0.5)
for name in ("xdr2", "xdrf"):
    resistor_end(RESISTOR_VIA[name], bottom, DE2_Y, 0.5)
for name in ("xrc", "xdrc"):
    resistor_end(RESISTOR_VIA[name], tops[name], VTIA_TOP_Y, 0.5)
for name in ("xr2", "xdr2"):
    resistor_end(RESISTOR_VIA[name], tops[name], VSS_TOP_Y, 0.5)
for name in ("xrf", "xdrf"):
    via(RESISTOR_VIA[name], tops[name], "Metal1", "Metal3")
label("RFM", RESISTOR_VIA["xrf"], tops["xrf"])
label("RFD", RESISTOR_VIA["xdrf"], tops["xdrf"])

track(TOUT_Y, [FOLLOWER_X["xq2a"], FOLLOWER_X["xq2b"], CASCODE_X["xq1c"] + 1.85, RESISTOR_VIA["xrc"]])
track(TREF_Y, [FOLLOWER_X["xd2a"], FOLLOWER_X["xd2b"], CASCODE_X["xd1c"] + 1.85, RESISTOR_VIA["xdrc"]])
track(ME2_Y, [FOLLOWER_X["xq2a"] - 0.5, FOLLOWER_X["xq2b"] - 0.5,
              RESISTOR_VIA["xr2"], RESISTOR_VIA["xrf"]], 0.5)
track(DE2_Y, [FOLLOWER_X["xd2a"] - 0.5, FOLLOWER_X["xd2b"] - 0.5,
              RESISTOR_VIA["xdr2"], RESISTOR_VIA["xdrf"]], 0.5)

# VTIA
vtia_link = FOLLOWER_X["xq2b"] + 0.45
track(VTIA_Y, [x + 0.45 for x in FOLLOWER_X.values()] + [vtia_link], 0.6)
track(VTIA_TOP_Y, [RESISTOR_VIA["xrc"], RESISTOR_VIA["xdrc"], vtia_link], 0.6)
vertical(vtia_link, VTIA_Y, VTIA_TOP_Y, 0.6)
label("VTIA", RESISTOR_VIA["xrc"], tops["xrc"])

# DUMMY INPUT CAPACITOR
# The top plate is DIN, reached by a TopMetal1 strap from a stack on the DIN
# track; the bottom plate is VSS through a Metal5 tab.
cap_x, cap_y = 26.0, -12.8
device("cmim", {"w": "5.77u", "l": "5.77u"}, cap_x, cap_y)
strap_x = cap_x + 2.885
track(DIN_Y, [Q1_X["xd1a"] + 0.4, Q1_X["xd1b"] + 0.4])
via(strap_x, DIN_Y, "Metal4", "TopMetal1")
box("TopMetal1", strap_x - 0.82, DIN_Y, strap_x + 0.82, cap_y + 3.0)
tab_x = cap_x + 6.37 + 0.6
box("Metal5", cap_x + 6.0, cap_y + 2.5, tab_x + 0.35, cap_y + 3.3)
via(tab_x, cap_y + 2.9, "Metal3", "Metal5")
vertical(tab_x, cap_y + 2.9, VSS_Y, 0.8)
via(tab_x, VSS_Y, "Metal3", "Metal4")

# VSS AND SUBSTRATE TIES
box("Metal4", VSS_LEFT - 0.5, VSS_Y - 0.5, VSS_RIGHT + 0.5, VSS_Y + 0.5)
box("Metal4", VSS_LEFT - 0.5, VSS_TOP_Y - 0.5, VSS_RIGHT + 0.5, VSS_TOP_Y + 0.5)
for x in Q1_X.values():
    via(x + 3.3, VSS_Y, "Metal3", "Metal4")
for name in ("xr2", "xdr2"):
    via(RESISTOR_VIA[name], VSS_TOP_Y, "Metal3", "Metal4")
for x in (VSS_LEFT, VSS_RIGHT):
    vertical(x, VSS_Y, VSS_TOP_Y, 1.0)
    via(x, VSS_Y, "Metal3", "Metal4")
    via(x, VSS_TOP_Y, "Metal3", "Metal4")
    for y in (Q1_ROW, CASCODE_ROW, FOLLOWER_ROW, RESISTOR_ROW + 2.0):
        device("ptap1", {"w": "1u", "l": "2u"}, x - 0.5, y - 1.0)
        via(x, y, "Metal1", "Metal3")
label("VSS", VSS_LEFT, Q1_ROW)

out = Path(sys.argv[1])
out.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(out))
