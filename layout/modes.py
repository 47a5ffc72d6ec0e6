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
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
}
LABEL = (8, 25)

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("modes")


# HELPERS

def device(name, params, x, y):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))


def via(x, y, bottom, top_layer):
    device("via_stack", {"b_layer": bottom, "t_layer": top_layer}, x, y)


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYERS[layer])).insert(
        db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(text, x, y):
    top.shapes(layout.layer(*LABEL)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


# FLOORPLAN
# Three buffers side by side between the rails, NMOS on VSS and PMOS hung from
# VDD; the three pull-downs are stacked under the VSS rail. Each pin comes up
# on Metal2 at the left and crosses to its first gate on Metal3.
BUFFERS = [  # pin, first output, second output
    ("LOWGAIN", "LGB", "LG"),
    ("HOLD", "HLDB", "HLD"),
    ("STANDBY", "SBYB", "SBY"),
]
INVERTER_PITCH = 2.6
PMOS_TOP = 10.5
VSS_RAIL_Y = (-1.6, -0.6)
VDD_RAIL_Y = (PMOS_TOP + 0.8, PMOS_TOP + 1.8)
INPUT_Y = [1.7, 2.6, 3.5]
SECOND_GATE_Y = 3.5
PIN_X = [-1.6, -2.6, -3.6]
PULL_DOWN_Y = [-4.0, -6.4, -8.8]
PULL_DOWN_LENGTH = 20.68
SUPPLY_X = 19.6
LEFT, RIGHT = -4.2, PULL_DOWN_LENGTH + 0.3


# INVERTERS
# The gate is contacted left of the device, between the NMOS and the PMOS;
# the drains meet on a Metal1 strap on the right.
def inverter(x, n_width, p_width, gate_y, gate_layer):
    device("nmosHV", {"w": f"{n_width}u", "l": "0.5u"}, x, 0.0)
    device("pmosHV", {"w": f"{p_width}u", "l": "0.5u"}, x, PMOS_TOP - p_width)
    box("Metal1", x + 0.07, VSS_RAIL_Y[1], x + 0.23, 0.0)
    box("Metal1", x + 0.07, PMOS_TOP, x + 0.23, VDD_RAIL_Y[0])
    box("Metal1", x + 0.95, 0.0, x + 1.25, PMOS_TOP)
    box("GatPoly", x + 0.34, n_width, x + 0.84, PMOS_TOP - p_width)
    box("GatPoly", x - 0.5, gate_y - 0.2, x + 0.84, gate_y + 0.2)
    via(x - 0.5, gate_y, "GatPoly", gate_layer)
    return x + 1.1


for index, (pin, inverted, buffered) in enumerate(BUFFERS):
    first = 2 * index * INVERTER_PITCH
    second = first + INVERTER_PITCH
    first_out = inverter(first, 1, 3, INPUT_Y[index], "Metal3")
    second_out = inverter(second, 2, 6, SECOND_GATE_Y, "Metal1")
    box("Metal1", first_out, SECOND_GATE_Y - 0.2, second - 0.5, SECOND_GATE_Y + 0.2)
    label(inverted, first_out, 5.0)
    label(buffered, second_out, 5.0)

    # PULL-DOWN AND PIN
    pull_y = PULL_DOWN_Y[index]
    device("nmosHV", {"w": "0.5u", "l": "20u"}, 0.0, pull_y)
    box("Metal1", PIN_X[index] - 0.35, pull_y, 0.23, pull_y + 0.5)
    via(PIN_X[index], pull_y + 0.25, "Metal1", "Metal2")
    box("Metal2", PIN_X[index] - 0.2, pull_y + 0.25, PIN_X[index] + 0.2, INPUT_Y[index])
    via(PIN_X[index], INPUT_Y[index], "Metal2", "Metal3")
    box("Metal3", PIN_X[index], INPUT_Y[index] - 0.25, first - 0.5, INPUT_Y[index] + 0.25)
    label(pin, PIN_X[index], pull_y + 0.25)

    # The gate is tied to VDD below the channel, clear of the source strap.
    box("GatPoly", SUPPLY_X - 0.3, pull_y - 0.75, SUPPLY_X + 0.3, pull_y)
    via(SUPPLY_X, pull_y - 0.75, "GatPoly", "Metal2")

# RAILS
box("Metal1", LEFT, VSS_RAIL_Y[0], RIGHT + 0.35, VSS_RAIL_Y[1])
box("Metal1", PULL_DOWN_LENGTH - 0.23, PULL_DOWN_Y[-1], PULL_DOWN_LENGTH + 0.27, VSS_RAIL_Y[1])
box("Metal1", LEFT, VDD_RAIL_Y[0], RIGHT, VDD_RAIL_Y[1])
box("Metal2", SUPPLY_X - 0.3, PULL_DOWN_Y[-1] - 0.75, SUPPLY_X + 0.3, sum(VDD_RAIL_Y) / 2)
via(SUPPLY_X, sum(VDD_RAIL_Y) / 2, "Metal1", "Metal2")
label("VSS", 0.5, sum(VSS_RAIL_Y) / 2)
label("VDD", 0.5, sum(VDD_RAIL_Y) / 2)

# TAPS AND WELLS
# One ThickGateOx over the block and one NWell over the PMOS row and its ties
# leave no gaps between the devices' own layers. Inside ThickGateOx the NWell
# must enclose an ntap1 by 0.62 um (NW.e1).
for x in (-2.0, 4.0, 9.5, 15.0):
    device("ptap1", {"w": "2u", "l": "0.6u"}, x, VSS_RAIL_Y[0] + 0.2)
    device("ntap1", {"w": "2u", "l": "1u"}, x, VDD_RAIL_Y[0])
box("NWell", LEFT, PMOS_TOP - 3.62, RIGHT, VDD_RAIL_Y[1] + 0.62)
box("ThickGateOx", LEFT - 0.3, PULL_DOWN_Y[-1] - 1.2, RIGHT + 0.6, VDD_RAIL_Y[1] + 1.0)

out = Path(sys.argv[1])
out.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(out))
