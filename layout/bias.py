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
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
    "TopMetal1": (126, 0),
}
LABEL = (8, 25)

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("bias")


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
    """Metal4 track at y joining Metal3 stubs at xs; stubs closer than a via pitch share one via."""
    xs = sorted(xs)
    box("Metal4", xs[0] - 0.35, y - width / 2, xs[-1] + 0.35, y + width / 2)
    last = None
    for x in xs:
        if last is not None and x - last < 0.95:
            box("Metal3", last - 0.35, y - 0.31, x + 0.35, y + 0.31)
            continue
        via(x, y, "Metal3", "Metal4")
        last = x


def label(text, x, y):
    top.shapes(layout.layer(*LABEL)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


# HV MOS
# The kit's PCell draws bare Metal1 strips. The gate fingers are joined by a
# GatPoly bar on the source side and contacted beside the device; the
# sources run out past that bar and the drains out of the other side. An
# NMOS faces up (drain on top), a PMOS down.
RAIL = (1.9, 2.7)  # supply rail, beyond the source side
GATE_OUT = 0.8


def mos(kind, x, edge, w, l, ng, source_to_rail, facing, gate_right=False):
    """Draw a device whose source-side active edge is at edge; return its stub points."""
    finger = w / ng
    pitch = l + 0.38
    right = x + ng * pitch + 0.3
    y = edge if facing > 0 else edge - finger
    device(kind, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": ng}, x, y)

    def out_source(distance):
        return edge - facing * distance

    def out_drain(distance):
        return edge + facing * (finger + distance)

    strips = [x + 0.15 + i * pitch for i in range(ng + 1)]
    sources, drains = strips[0::2], strips[1::2]
    gate_x = right + GATE_OUT if gate_right else x - GATE_OUT
    poly = (x + 0.34, x + 0.34 + (ng - 1) * pitch + l)
    box("GatPoly", min(poly[0], gate_x - 0.32), out_source(0.18), max(poly[1], gate_x + 0.32), out_source(0.82))
    via(gate_x, out_source(0.5), "GatPoly", "Metal3")

    reach = RAIL[0] + 0.1 if source_to_rail else 1.61
    for strip in sources:
        box("Metal1", strip - 0.08, edge, strip + 0.08, out_source(reach))
    if not source_to_rail:
        box("Metal1", sources[0] - 0.08, out_source(0.99), sources[-1] + 0.08, out_source(1.61))
        via(sources[0], out_source(1.3), "Metal1", "Metal3")
    for strip in drains:
        box("Metal1", strip - 0.08, out_drain(0), strip + 0.08, out_drain(1.61))
    box("Metal1", drains[0] - 0.08, out_drain(0.99), drains[-1] + 0.08, out_drain(1.61))
    via(drains[0], out_drain(1.3), "Metal1", "Metal3")
    return {"gate": (gate_x, out_source(0.5)), "source": (sources[0], out_source(1.3)),
            "drain": (drains[0], out_drain(1.3)), "drains": [(d, out_drain(1.3)) for d in drains],
            "right": right}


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


def resistor(x, y, w, l):
    device("rppd", {"w": f"{w:g}u", "l": f"{l:g}u"}, x, y)


def resistor_end(x, y, to_y, width=0.3):
    via(x, y, "Metal1", "Metal3")
    vertical(x, y, to_y, width)


def chain(x, y, l, count, first_join="bottom", pitch=2.0):
    """Segments of w=1u side by side, joined alternately at the bottom and the top; returns the two free ends."""
    ends = {"bottom": y - 0.4, "top": y + l + 0.4}
    pads = {"bottom": y - 0.43, "top": y + l + 0.13}
    sides = [first_join, "top" if first_join == "bottom" else "bottom"]
    for i in range(count):
        resistor(x + i * pitch, y, 1.0, l)
    for i in range(count - 1):
        pad = pads[sides[i % 2]]
        box("Metal1", x + i * pitch + 0.02, pad, x + (i + 1) * pitch + 0.98, pad + 0.3)
    return (x + 0.5, ends[sides[1]]), (x + (count - 1) * pitch + 0.5, ends[sides[(count - 1) % 2]])


# FLOORPLAN
# Rows from the bottom: the PTAT ring, the NMOS row on the VSS rail,
# channel B, the PMOS row under the VDD rail, then the VCAS diodes and the
# pass device with channel C above them. The core replica takes the right
# edge, and the MIM plates cover everything. Metal3 spines at both sides
# carry VSS up to channel C.
N_EDGE, P_EDGE = 0.0, 35.0  # source-side active edges of the two MOS rows
CHANNEL_B = 12.6
CHANNEL_C = {"VTIA": 65.0, "VCAS": 66.5, "VSS": 67.6}
VSS_LEFT, VSS_RIGHT, VDD_LEFT = -4.0, 113.0, -2.2

# MOS ROWS
# name, w, l, ng, drain, gate, source. The NMOS row faces the PMOS row across
# channel B, where every terminal off a supply rail meets its track.
NMOS = [
    ("xmcoff", 2, 0.5, 1, "casc", "SBY", "VSS"),
    ("xmca", 40, 1, 4, "casc", "casc", "qb"),
    ("xmcb", 40, 1, 4, "pptat", "casc", "qc"),
    ("xmnkick", 1, 1, 1, "running", "VBN", "VSS"),
    ("xmiref", 40, 2, 4, "IREF", "IREF", "siref"),
    ("xmsref", 20, 0.5, 2, "siref", "VDD", "VSS"),
    ("xmicopy", 20, 2, 2, "pmirror", "IREF", "scopy"),
    ("xmscopy", 10, 0.5, 1, "scopy", "SBYB", "VSS"),
    ("xmvbn", 5, 1, 1, "VBN", "VBN", "VSS"),
    ("xmvoff", 4, 0.5, 1, "VBN", "SBY", "VSS"),
    ("xmnsd", 10, 2, 1, "nsense", "nsense", "VSS"),
    ("xmnss", 10, 2, 1, "vset", "nsense", "VSS"),
    ("xmtail", 2, 1, 1, "ea_tail", "VBN", "VSS"),
    ("xmea1", 10, 1, 1, "ea_mirror", "vset", "ea_tail"),
    ("xmea2", 10, 1, 1, "eaout", "r_out", "ea_tail"),
    ("xmpullsink", 1, 1, 1, "pull", "VBN", "VSS"),
    ("xmpull", 2, 1, 1, "pgate", "vtia_low", "pull"),
    ("xmlown", 2, 1, 1, "vtia_low", "VTIA", "VSS"),
    ("xmpedr", 2.2, 2, 1, "r_in", "VBN", "VSS"),
]
PMOS = [
    ("xmpcas", 40, 1, 4, "VCAS", "pptat", "VDD"),
    ("xmpa", 20, 1, 2, "casc", "pptat", "VDD"),
    ("xmpb", 20, 1, 2, "pptat", "pptat", "VDD"),
    ("xmpswitch", 2, 1, 1, "casc", "running", "inject"),
    ("xmprun", 20, 1, 2, "running", "pptat", "VDD"),
    ("xmpsense", 20, 1, 2, "nsense", "pptat", "VDD"),
    ("xmpref", 20, 2, 2, "pmirror", "pmirror", "VDD"),
    ("xmpvbn", 20, 2, 2, "VBN", "pmirror", "VDD"),
    ("xmpmoff", 2, 0.5, 1, "pmirror", "SBYB", "VDD"),
    ("xmpstart", 4, 2, 1, "inject", "pmirror", "VDD"),
    ("xmlowp", 2, 2, 1, "vtia_low", "pmirror", "VDD"),
    ("xmel1", 4, 1, 1, "ea_mirror", "ea_mirror", "VDD"),
    ("xmel2", 4, 1, 1, "eaout", "ea_mirror", "VDD"),
    ("xmpgoff", 4, 0.5, 1, "pgate", "SBYB", "VDD"),
]
SUPPLY = {"nmosHV": "VSS", "pmosHV": "VDD"}
GAP = 2.0
P_SHIFT = {"xmpvbn": 0.6}  # keeps its drain off the pmirror stub below

stubs = {}  # net: [(x, y)] of the row terminals


def mos_row(kind, devices, x, edge, facing, shift):
    for name, w, l, ng, drain, gate, source in devices:
        x += shift.get(name, 0.0)
        points = mos(kind, x, edge, w, l, ng, source == SUPPLY[kind], facing)
        terminals = {"drain": drain, "gate": gate} | ({} if source == SUPPLY[kind] else {"source": source})
        for terminal, net in terminals.items():
            stubs.setdefault(net, []).append(points[terminal])
        x = points["right"] + GAP
    return x - GAP


n_right = mos_row("nmosHV", NMOS, 0.0, N_EDGE, 1, {})
p_right = mos_row("pmosHV", PMOS, 0.0, P_EDGE, -1, P_SHIFT)
# One oxide region per row, because the PMOS devices' own regions would sit
# closer than TGO.e allows.
box("ThickGateOx", -0.27, N_EDGE - 0.52, n_right + 0.27, N_EDGE + 10.52)
box("ThickGateOx", -0.62, P_EDGE - 10.62, p_right + 0.62, P_EDGE + 0.62)

# CHANNEL B
# Tracks by row above CHANNEL_B. Where an NMOS stub and a PMOS stub of
# different nets nearly line up, the NMOS net's track is the lower one.
TRACK_B = {
    "VDD": 0, "scopy": 0, "ea_tail": 0, "pull": 0, "r_in": 0,
    "SBY": 1, "vset": 1,
    "casc": 2, "siref": 2, "vtia_low": 2,
    "running": 3, "nsense": 3, "r_out": 3,
    "VBN": 4,
    "IREF": 5, "ea_mirror": 5, "VTIA": 5,
    "pmirror": 6, "eaout": 6,
    "pptat": 7, "SBYB": 7,
    "inject": 8,
    "pgate": 9,
}
joins = {}  # net: x of every Metal3 stub that ends on its channel B track


def track_b(net):
    return CHANNEL_B + 1.1 * TRACK_B[net]


def join(net, x, y):
    vertical(x, y, track_b(net))
    joins.setdefault(net, []).append(x)


for net, points in stubs.items():
    if net in TRACK_B:
        for x, y in points:
            join(net, x, y)

# SUPPLY RAILS AND WELLS
n_rail, p_rail = N_EDGE - sum(RAIL) / 2, P_EDGE + sum(RAIL) / 2
box("Metal1", VSS_LEFT - 0.6, N_EDGE - RAIL[1], VSS_RIGHT + 0.6, N_EDGE - RAIL[0])
device("ptap1", {"w": f"{VSS_RIGHT - 1.5:g}u", "l": "0.6u"}, -1.0, N_EDGE - 2.6)
box("Metal1", VDD_LEFT - 0.4, P_EDGE + 1.8, 73.0, P_EDGE + 2.8)  # covers the tie row's Metal1
device("ntap1", {"w": f"{p_right - 1.5:g}u", "l": "1u"}, -1.0, P_EDGE + 1.8)
box("NWell", -1.6, P_EDGE - 11.0, p_right + 1.4, P_EDGE + 3.1)

# PTAT CORE
# A ring of eight Nx=2 units on the 8x side around the two Nx=1 units of
# the 1x side. Tracks run in the channels between the rows; qb, qe and qc
# meet at the ring's sides, and the cascodes above take qb and qc from
# channel 3.
RING_X, RING_PITCH = 6.0, 8.6
RING_Y = [N_EDGE - 24.5 + row * RING_PITCH for row in range(3)]
RING = {  # name: (x, row)
    "xqb1": (RING_X, 0), "xqb2": (RING_X + 12.475, 0), "xqb3": (RING_X + 24.95, 0),
    "xqb4": (RING_X, 1), "xqa1": (RING_X + 9.55, 1), "xqa2": (RING_X + 17.25, 1), "xqb5": (RING_X + 24.95, 1),
    "xqb6": (RING_X, 2), "xqb7": (RING_X + 12.475, 2), "xqb8": (RING_X + 24.95, 2),
}
RING_TRACKS = {  # (channel, net): offset from the row below it; channel 0 is under row 0
    (0, "qb"): -2.6, (0, "qe"): -3.7,
    (1, "qc"): 2.6, (1, "qe"): 3.7, (1, "VSS"): 4.8, (1, "qb"): 5.9,
    (2, "qc"): 2.6, (2, "qb"): 3.7,
    (3, "qc"): 2.6, (3, "qe"): 3.7, (3, "qb"): 4.8,
}
RING_SIDE = {"qe": RING_X - 5.6, "qb": RING_X - 4.6, "qc": RING_X + 31.0}
RING_VSS = (RING_X - 7.1, RING_X + 32.5)  # Metal1 strips with the ring's ties


def ring_track(channel, net):
    return RING_Y[max(channel - 1, 0)] + RING_TRACKS[(channel, net)]


ring_joins = {}
for name, (x, row) in RING.items():
    y = RING_Y[row]
    if name.startswith("xqa"):
        device("npn13G2", {"Nx": 1}, x, y)
        ends = [(base, x - 0.45, 1, "qb"), (collector, x - 0.45, 2, "qb"), (emitter, x + 0.45, 1, "VSS")]
    else:
        device("npn13G2", {"Nx": 2}, x, y)
        ends = [(base, x - 0.45, row, "qb"), (collector, x + 0.925, row + 1, "qc"),
                (emitter, x + 2.3, row + 1 if row == 2 else row, "qe")]
    for draw, stub, channel, net in ends:
        draw(stub, y, ring_track(channel, net))
        ring_joins.setdefault((channel, net), []).append(stub)
for net in ("qb", "qc"):
    for stub, y in stubs[net]:
        vertical(stub, y, ring_track(3, net))
        ring_joins.setdefault((3, net), []).append(stub)

# Tracks and side verticals
for (channel, net), xs in ring_joins.items():
    side = RING_SIDE.get(net, RING_VSS[1])
    track(ring_track(channel, net), xs + [side])
for net, side in RING_SIDE.items():
    ys = [ring_track(channel, other) for channel, other in RING_TRACKS if other == net]
    vertical(side, min(ys), max(ys))
via(RING_VSS[1], ring_track(1, "VSS"), "Metal1", "Metal3")
# Substrate ties
for x in RING_VSS:
    box("Metal1", x - 0.5, RING_Y[0] - 3.0, x + 0.5, n_rail)
    for y in RING_Y:
        device("ptap1", {"w": "1u", "l": "2u"}, x - 0.5, y - 1.0)

# PTAT resistor
rptat_y = N_EDGE - 2.5 - 0.43 - 7.55
resistor(RING_X - 9.5, rptat_y, 1.0, 7.55)
box("Metal1", RING_X - 9.48, rptat_y + 7.55, RING_X - 8.52, n_rail)
via(RING_X - 9.0, rptat_y - 0.4, "Metal1", "Metal3")
box("Metal3", RING_X - 9.15, rptat_y - 0.55, RING_SIDE["qe"] + 0.15, rptat_y - 0.25)

# VCAS
# xqv1 sits on the line of xmpcas's drain, which rises straight through the
# PMOS row; each diode is one Metal3 line from collector to base.
vcas_x, vcas_y = stubs["VCAS"][0]
QV_Y = P_EDGE + 8.5
QV_X = (vcas_x + 0.45, vcas_x + 8.45)
for x in QV_X:
    device("npn13G2", {"Nx": 1}, x, QV_Y)
    base(x - 0.45, QV_Y, QV_Y + TERMINAL)
    collector(x - 0.45, QV_Y, QV_Y)
vertical(vcas_x, vcas_y, CHANNEL_C["VCAS"])
label("VCAS", vcas_x, QV_Y + TERMINAL)
# vcas_mid and vcas_low
emitter(QV_X[0] + 0.45, QV_Y, QV_Y + 3.5)
box("Metal3", QV_X[0] + 0.3, QV_Y + 3.35, QV_X[1] - 0.3, QV_Y + 3.65)
vertical(QV_X[1] - 0.45, QV_Y + TERMINAL, QV_Y + 3.65)
rv_x = QV_X[1] + 5.0
resistor(rv_x, QV_Y + 0.4, 1.0, 1.9)
emitter(QV_X[1] + 0.45, QV_Y, QV_Y)
box("Metal3", QV_X[1] + 0.3, QV_Y - 0.15, rv_x + 0.65, QV_Y + 0.15)
via(rv_x + 0.5, QV_Y, "Metal1", "Metal3")
resistor_end(rv_x + 0.5, QV_Y + 2.7, CHANNEL_C["VSS"])
device("ptap1", {"w": "1u", "l": "2u"}, VSS_LEFT - 0.5, QV_Y - 1.0)
via(VSS_LEFT, QV_Y, "Metal1", "Metal3")

# PASS DEVICE
# Sources on the VDD rail below, drains up to VTIA in channel C; a second
# tie row above the drains keeps every finger within the latch-up distance.
PASS_X, PASS_EDGE = 26.2, P_EDGE + RAIL[1] + RAIL[0]
pass_device = mos("pmosHV", PASS_X, PASS_EDGE, 1000, 0.5, 50, True, 1, gate_right=True)
tie_y = PASS_EDGE + 20 + 2.2
device("ntap1", {"w": "44u", "l": "1u"}, PASS_X, tie_y)
box("Metal1", PASS_X - 1.6, tie_y + 0.1, pass_device["right"] + 2.4, tie_y + 0.9)
for x in (PASS_X - 1.2, pass_device["right"] + 2.0):
    via(x, tie_y + 0.5, "Metal1", "Metal3")
    vertical(x, p_rail, tie_y + 0.5)
    via(x, p_rail, "Metal1", "Metal3")
box("NWell", PASS_X - 1.7, P_EDGE + 2.5, pass_device["right"] + 2.7, tie_y + 1.5)
# Drains up to channel C
drains = [x for x, _ in pass_device["drains"]]
for x, y in pass_device["drains"]:
    if x != pass_device["drain"][0]:
        via(x, y, "Metal1", "Metal3")
    vertical(x, y, CHANNEL_C["VTIA"], 0.5)
join("pgate", *pass_device["gate"])
label("VTIA", drains[0], pass_device["drain"][1])

# ERROR AMPLIFIER BREAK
break_x, break_y = p_right + 4.5, P_EDGE - 10.0
resistor(break_x, break_y, 2.0, 0.5)
for net, x, y in (("eaout", break_x + 0.5, break_y - 0.4), ("pgate", break_x + 1.5, break_y + 0.9)):
    via(x, y, "Metal1", "Metal3")
    join(net, x, y)

# CORE REPLICA
# Stacked as in the TIA core, with the TIA core's orientation: Q1, its
# cascode, then the follower, on the block's right edge. The resistor
# chains sit above and the reference drop beside the stack.
REP_X = 107.5
REP_Y = (28.0, 36.6, 45.2)
RES_Y, RM_Y = 51.8, 28.0
R_IN_X, VTIA_X, R_OUT_X, VCAS_X = 91.5, 92.5, 95.0, 96.0
for y in REP_Y:
    device("npn13G2", {"Nx": 1}, REP_X, y)
lead_x, emitter_x = REP_X - 0.45, REP_X + 0.45  # base and collector stubs, emitter stubs
q1, q1c, q2 = REP_Y
rc1_y, vcas_rep_y, r_out_y = q1 + 2.6, q1 + 3.7, q1c + 2.6
vtia_rep_y, re2_y, vss_rep_y = q2 + 2.6, q2 + 3.7, q2 + 4.8

# Q1, cascode and follower
base(lead_x, q1, track_b("r_in"))
joins["r_in"].append(lead_x)
emitter(emitter_x, q1, n_rail)
via(emitter_x, n_rail, "Metal1", "Metal3")
collector(lead_x, q1, rc1_y)
emitter(emitter_x, q1c, rc1_y)
box("Metal3", lead_x - 0.15, rc1_y - 0.15, emitter_x + 0.15, rc1_y + 0.15)
base(lead_x, q1c, vcas_rep_y)
collector(lead_x, q1c, r_out_y)
base(lead_x, q2, r_out_y)
collector(lead_x, q2, vtia_rep_y)
emitter(emitter_x, q2, re2_y)

# R_F, Rc and R2 above the stack, the reference drop beside it
rf_in, rf_e2 = chain(93.0, RES_Y, 4.0, 3)
rc_vtia, rc_out = chain(99.0, RES_Y, 0.85, 3)
r2_e2, r2_vss = chain(105.0, RES_Y, 3.0, 2, "top")
rm_vtia, rm_set = chain(98.0, RM_Y, 12.42, 3)
resistor_end(*rf_e2, re2_y)
resistor_end(*r2_e2, re2_y)
resistor_end(*r2_vss, vss_rep_y)
resistor_end(*rc_out, r_out_y)
resistor_end(*rc_vtia, CHANNEL_C["VTIA"])
resistor_end(*rm_vtia, vtia_rep_y)
resistor_end(*rm_set, track_b("vset"))
joins["vset"].append(rm_set[0])
resistor_end(*rf_in, rf_in[1] + 1.3)
track(rf_in[1] + 1.3, [R_IN_X, rf_in[0]])

# Links to channels B and C
vertical(R_IN_X, track_b("r_in"), rf_in[1] + 1.3)
joins["r_in"].append(R_IN_X)
vertical(VTIA_X, track_b("VTIA"), CHANNEL_C["VTIA"])
joins["VTIA"].append(VTIA_X)
vertical(R_OUT_X, track_b("r_out"), r_out_y)
joins["r_out"].append(R_OUT_X)
vertical(VCAS_X, vcas_rep_y, CHANNEL_C["VCAS"])
# Replica tracks
track(vcas_rep_y, [VCAS_X, lead_x])
track(r_out_y, [R_OUT_X, rc_out[0], lead_x])
track(vtia_rep_y, [VTIA_X, rm_vtia[0], lead_x])
track(re2_y, [rf_e2[0], r2_e2[0], emitter_x])
track(vss_rep_y, [r2_vss[0], VSS_RIGHT])
# Substrate ties
for y in REP_Y:
    device("ptap1", {"w": "1u", "l": "2u"}, VSS_RIGHT - 0.5, y - 1.0)
    via(VSS_RIGHT, y, "Metal1", "Metal3")

# CAPACITORS
# The MIM plates lie over the circuit, VBN's and VCAS's on the left so that
# the replica keeps the right edge. Tops are reached through stacks in the
# gaps between plates; the Metal5 bottom plates are joined across the gaps
# by tabs and dropped to VSS in the middle gap.
CAPS = {  # name: (MIM side, x, y)
    "xcvtia1": (58, -5.4, -29.4), "xcvtia2": (58, 56.6, -29.4),
    "xcvtia3": (58, -5.4, 32.6), "xcvtia4": (58, 56.6, 32.6),
    "xcvbn": (50, -60.8, -29.4), "xcvcas": (30, -40.8, 60.6),
}
for side, x, y in CAPS.values():
    device("cmim", {"w": f"{side}u", "l": f"{side}u"}, x, y)
GAPS = (54.6, -8.1)  # centres of the gaps between plate columns
ROW_GAP = 30.6

# Top plates
via(GAPS[0], CHANNEL_C["VTIA"], "Metal4", "TopMetal1")
box("TopMetal1", 52.0, CHANNEL_C["VTIA"] - 1.0, 57.2, CHANNEL_C["VTIA"] + 1.0)
for x in (20.0, 85.0):
    box("TopMetal1", x - 1.0, ROW_GAP - 3.0, x + 1.0, ROW_GAP + 3.0)
for y in (track_b("VBN"), CHANNEL_C["VCAS"]):
    via(GAPS[1], y, "Metal4", "TopMetal1")
    box("TopMetal1", -12.0, y - 1.0, GAPS[1] + 0.82, y + 1.0)
joins["VBN"].append(GAPS[1])

# Bottom plates
for x, y in ((GAPS[0], n_rail), (GAPS[1], n_rail), (GAPS[0], CHANNEL_C["VSS"]), (GAPS[1], 80.4)):
    box("Metal5", x - 2.2, y - 0.4, x + 2.2, y + 0.4)
via(GAPS[0], n_rail, "Metal1", "Metal5")
via(GAPS[0], CHANNEL_C["VSS"], "Metal4", "Metal5")

# CHANNEL B TRACKS, SPINES AND CHANNEL C
join("VDD", VDD_LEFT, p_rail)
via(VDD_LEFT, p_rail, "Metal1", "Metal3")
for net in TRACK_B:
    track(track_b(net), joins[net])
for x in (VSS_LEFT, VSS_RIGHT):
    via(x, n_rail, "Metal1", "Metal3")
    vertical(x, n_rail, CHANNEL_C["VSS"], 0.5)
track(CHANNEL_C["VTIA"], drains + [VTIA_X, rc_vtia[0]], 1.0)
track(CHANNEL_C["VCAS"], [GAPS[1], vcas_x, VCAS_X])
track(CHANNEL_C["VSS"], [VSS_LEFT, rv_x + 0.5, VSS_RIGHT])

# PORTS
for text, net in (("IREF", "IREF"), ("SBY", "SBY"), ("SBYB", "SBYB"), ("VBN", "VBN")):
    label(text, *stubs[net][0])
label("VDD", VDD_LEFT, p_rail)
label("VSS", VSS_LEFT, n_rail)

out = Path(sys.argv[1])
out.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(out))
