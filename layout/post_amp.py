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
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal1": (126, 0),
}
LABEL = (8, 25)

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("post_amp")

# The left half (the chain from INP) is drawn once and placed twice, the
# second time mirrored about x = 0. Its tracks that end on the axis carry the
# nets that both halves share. Whatever crosses over is drawn in the top cell.
half = layout.create_cell("post_amp_half")


# HELPERS

class Drawing:
    def __init__(self, cell):
        self.cell = cell

    def place(self, name, params, x, y, flip=False, turn=False):
        pcell = layout.create_cell(name, "SG13_dev", params)
        self.cell.insert(db.DCellInstArray(pcell.cell_index(), db.DTrans(int(turn), flip, db.DVector(x, y))))

    def via(self, x, y, bottom, top_layer, columns=2, rows=2):
        self.place("via_stack", {"b_layer": bottom, "t_layer": top_layer, "vn_columns": columns, "vn_rows": rows}, x, y)

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(layout.layer(*LAYERS[layer])).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def vertical(self, x, y1, y2, width=0.3, layer="Metal3"):
        self.box(layer, x - width / 2, y1, x + width / 2, y2)

    def horizontal(self, y, x1, x2, width=0.3, layer="Metal4"):
        self.box(layer, x1, y - width / 2, x2, y + width / 2)

    def track(self, y, xs, width=0.3, reach=()):
        """Metal4 track at y joining Metal3 stubs at xs, drawn on to the x in reach."""
        ends = list(xs) + list(reach)
        self.horizontal(y, min(ends) - 0.35 * (min(ends) in xs), max(ends) + 0.35 * (max(ends) in xs), width)
        for x in xs:
            self.via(x, y, "Metal3", "Metal4")

    # npn13G2 terminals. A flipped device has its collector strip below and
    # its base strip on top. Both are brought 1.65 um out on Metal1, so that
    # the via's Metal2 clears the emitter's Metal2 plate.
    def npn(self, emitters, x, y, flip=False):
        self.place("npn13G2", {"Nx": emitters}, x, y, flip)

    def strip_via(self, x, y, side, to_y):
        self.box("Metal1", x - 0.35, y + 1.15 * side, x + 0.35, y + 1.65 * side)
        self.via(x, y + 1.65 * side, "Metal1", "Metal3")
        self.vertical(x, y + 1.65 * side, to_y)

    def collector(self, x, y, to_y, flip=False):
        self.strip_via(x, y, -1 if flip else 1, to_y)

    def base(self, x, y, to_y):
        self.strip_via(x, y, -1, to_y)

    def emitter(self, x, y, to_y):
        self.via(x, y, "Metal2", "Metal3")
        self.vertical(x, y, to_y)

    # A standing resistor has its body from (x, y) up by l, a lying one from
    # (x, y) to the right by l. The vias sit 0.4 um off the body.
    def resistor(self, model, w, l, x, y):
        self.place(model, {"w": f"{w}u", "l": f"{l}u"}, x, y)
        return y - 0.4, y + l + 0.4

    def bar(self, model, w, l, x, y):
        self.place(model, {"w": f"{w}u", "l": f"{l}u"}, x + l, y, turn=True)

    def end(self, x, y, to_y=None, width=0.3):
        self.via(x, y, "Metal1", "Metal3")
        if to_y is not None:
            self.vertical(x, y, to_y, width)


h, t = Drawing(half), Drawing(top)


def label(text, x, y):
    top.shapes(layout.layer(*LABEL)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


# FLOORPLAN
# The stages run bottom to top. Each pair row has its emitter rppd above it
# and then the collector track. Each follower row has its collector track
# below, its emitter track above and then the interleaved rsil loads. The
# tails and small sinks stand in side columns, the bias switches left and
# right of the input quad and the divider at the bottom. The x below are
# those of the left half, an npn's being that of its first emitter.
QUAD_X = [-11.55, -3.85, 3.85, 11.55]
CASCODE_X = -5.7
FOLLOWER_X = -7.55
FEEDBACK_X = -20.55
LOAD_RIGHT = -12.0
PAIR2_X, LOW_X, PAIR3_X = -14.95, -8.3, -13.1
BASE_RESISTOR_X, BASE_RESISTOR_L = -14.25, 2.1
FEEDBACK_RESISTOR_X = -27.0
SINK_RESISTOR_X = -29.5
VDD_X = -31.5
T3_RISER, CCB_TAB_X = -27.0, -45.0

QUAD_Y, CASCODE_Y = 0.0, 8.2
FOLLOWER1_Y, LOW_Y, PAIR2_Y, FOLLOWER2_Y, PAIR3_Y, FEEDBACK3_Y = 16.4, 29.2, 37.4, 50.0, 62.8, 75.7
EMITTER2_Y, EMITTER3_Y = 42.8, 68.2  # bottoms of the emitter rppd bodies
DIVIDER_Y = -45.3

# Tracks below the quad, and between the quad and the cascodes
INP_Y, INN_Y, E1P_Y, E1N_Y = -2.7, -3.8, -4.9, -6.0
C1N_Y, C1P_Y, CB_Y = 3.0, 4.1, 5.2

# Offsets from a follower row of the u and n tracks below it, of the VDD, d
# and s tracks above it, and of the load stack's rows and crossings
U_DOWN, N_DOWN, VDD_UP, D_UP, S_UP = 4.4, 3.2, 2.8, 4.0, 4.9
ROW1_UP, ROW2_UP = 5.2, 7.2
CROSS_UP = (8.9, 10.0)

N1_Y, N2_Y, OUT_Y = FOLLOWER1_Y - N_DOWN, FOLLOWER2_Y - N_DOWN, FEEDBACK3_Y - N_DOWN
D1_Y, D2_Y = FOLLOWER1_Y + D_UP, FOLLOWER2_Y + D_UP
T2_Y, T3_Y = 44.5, 70.2
E2L_Y, B2L_Y = LOW_Y, LOW_Y - 1.65
E2L_X = 1.89

# rsil loads of stages 1 to 3, and the x of their VDD ends
LOAD_LENGTHS = (45.05, 28.08, 11.16)
STACK_GAP = 5.0
STACK_ENDS = [STACK_GAP + length + 0.4 for length in LOAD_LENGTHS]

# Where the half's tracks meet the straps of the left column
COLUMN_TAPS = {"k1": -48.1, "u1": -37.5, "e2l": -47.0, "t2": -39.5, "u2": -37.5, "k2": -43.7, "u3": -38.0}


# CASCODES
h.npn(2, CASCODE_X, CASCODE_Y)
h.base(CASCODE_X + 0.925, CASCODE_Y, CB_Y)
h.collector(CASCODE_X - 0.3, CASCODE_Y, N1_Y)
h.track(CB_Y, [CASCODE_X + 0.925], reach=[0.0, CCB_TAB_X])


# FOLLOWER ROWS
# From the axis out: the follower, the stage's load rppd, the flipped
# feedback device with its base rsil above and its emitter rppd below, and
# the follower's sink rppd. The feedback collector and the follower base
# meet the stage's collector track below the row.
def follower_row(y, load, feedback, sink):
    h.npn(3, FOLLOWER_X, y)
    h.base(FOLLOWER_X + 1.55, y, y - N_DOWN)
    h.emitter(FOLLOWER_X + 2.775, y, y + D_UP)
    for x in (FOLLOWER_X - 0.55, FOLLOWER_X + 1.25):
        h.collector(x, y, y + VDD_UP)
    feedback_row(y, load, feedback, FEEDBACK_X, LOAD_RIGHT - load[0], FEEDBACK_RESISTOR_X)
    h.vertical(FEEDBACK_RESISTOR_X + 1.0, y + 2.5, y + D_UP)
    bottom, top_end = h.resistor("rppd", 1, sink, SINK_RESISTOR_X, y - 2.6)
    h.end(SINK_RESISTOR_X + 0.5, bottom)
    h.end(SINK_RESISTOR_X + 0.5, top_end, y + D_UP)


def feedback_row(y, load, feedback, device_x, load_x, resistor_x):
    """The load rppd (n below, s above), the flipped feedback npn, its base rsil and its emitter rppd."""
    n_y = y - N_DOWN
    width, length = load
    bottom, top_end = h.resistor("rppd", width, length, load_x, y - 1.6)
    h.end(load_x + width / 2, bottom, n_y)
    h.end(load_x + width / 2, top_end, y + S_UP)

    h.npn(1, device_x, y, flip=True)
    h.collector(device_x, y, n_y, flip=True)
    h.resistor("rsil", 2, 0.5, resistor_x, y + 1.6)
    h.box("Metal1", resistor_x + 0.02, y + 1.02, device_x - 0.7, y + 1.53)
    h.end(resistor_x + 1.0, y + 2.5)

    width, length = feedback
    bottom, top_end = h.resistor("rppd", width, length, resistor_x, y - 0.76 - length)
    h.end(resistor_x + width / 2, bottom, y - U_DOWN)
    h.via(resistor_x + width / 2, top_end, "Metal1", "Metal2")
    h.box("Metal2", resistor_x + width / 2, y - 0.6, device_x, y - 0.1)


follower_row(FOLLOWER1_Y, (2, 1.45), (1, 1.74), 5.19)
follower_row(FOLLOWER2_Y, (3, 1.11), (2, 1.09), 4.22)


# PAIR ROWS
# Emitters go up to the emitter rppd, collectors up past it to the track.
def pair_row(emitters, x, y, resistor, base, tail_track, collector_track, tails, taps):
    width, length, left, bottom_y = resistor
    h.npn(emitters, x, y)
    h.base(*base)
    bottom, top_end = h.resistor("rppd", width, length, left, bottom_y)
    for tap in taps:
        h.emitter(tap, y, bottom)
        h.end(tap, bottom)
    for tap in tails:
        h.end(tap, top_end, tail_track)
    h.collector(-9.4, y, collector_track)


pair_row(7, PAIR2_X, PAIR2_Y, (12, 1.12, -15.4, EMITTER2_Y), (-15.5, PAIR2_Y, D1_Y), T2_Y, N2_Y,
         (-14.0, -3.9), (-12.175, -8.5))
pair_row(6, PAIR3_X, PAIR3_Y, (15, 1.3, -16.0, EMITTER3_Y), (-9.4, PAIR3_Y, D2_Y), T3_Y, OUT_Y,
         (-14.5, -4.0), (-12.175, -6.625))
h.track(T2_Y, [-14.0, -3.9], 0.5, reach=[0.0, COLUMN_TAPS["t2"]])
h.track(T3_Y, [T3_RISER, -14.5, -4.0], 0.5, reach=[0.0])


# LOW-GAIN PAIR
# In a row of its own right under the stage 2 pair and close to the axis,
# so that b2l, which sets the low-gain roll-off with cb2l, stays short. The
# collector rises past the stage 2 pair on the follower's base column, and
# the degeneration rppd lies across the axis. The base rppd rises from d1 and
# the probe rsil stands on its top end, joined in Metal1.
h.npn(2, LOW_X, LOW_Y)
h.collector(FOLLOWER_X + 1.55, LOW_Y, N2_Y)
h.base(LOW_X - 0.5, LOW_Y, B2L_Y)
h.horizontal(B2L_Y, LOW_X - 0.5, BASE_RESISTOR_X + 0.5, 0.3, "Metal3")
bottom, top_end = h.resistor("rppd", 1, BASE_RESISTOR_L, BASE_RESISTOR_X, LOW_Y - 2.9)
h.end(BASE_RESISTOR_X + 0.5, bottom, D1_Y)
probe_y = top_end + 1.1
h.box("Metal1", BASE_RESISTOR_X + 0.02, top_end - 0.27, BASE_RESISTOR_X + 0.98, probe_y - 0.07)
h.end(BASE_RESISTOR_X + 0.5, h.resistor("rsil", 2, 0.5, BASE_RESISTOR_X - 0.5, probe_y)[1], B2L_Y)
h.via(LOW_X + 0.7, LOW_Y, "Metal2", "Metal4")
h.track(E2L_Y, [], reach=[COLUMN_TAPS["e2l"], -E2L_X])
h.via(-E2L_X, E2L_Y, "Metal1", "Metal4")
h.track(B2L_Y, [LOW_X - 0.5], reach=[-2.0])


# FEEDBACK 3
# There is no follower. The pair is driven from OUT through a long base
# rppd that stands outside the load stack.
FEEDBACK3_X, LOAD3_X, BASE3_X, RESISTOR3_X = -12.0, -6.6, -18.5, -21.7
feedback_row(FEEDBACK3_Y, (4, 2.15), (1, 2.2), FEEDBACK3_X, LOAD3_X, RESISTOR3_X)
bottom, top_end = h.resistor("rppd", 1, 14.05, BASE3_X, FEEDBACK3_Y - 1.9)
h.end(BASE3_X + 0.5, bottom, OUT_Y)
h.end(BASE3_X + 0.5, top_end)
h.vertical(RESISTOR3_X + 1.0, FEEDBACK3_Y + 2.5, top_end)
h.horizontal(top_end, RESISTOR3_X + 1.0, BASE3_X + 0.5, 0.3, "Metal3")


# TRACKS OF THE HALF
h.track(N1_Y, [CASCODE_X - 0.3, LOAD_RIGHT - 1.0, FEEDBACK_X])
h.track(N2_Y, [-9.4, FOLLOWER_X + 1.55, LOAD_RIGHT - 1.5, FEEDBACK_X])
h.track(OUT_Y, [-9.4, FEEDBACK3_X, LOAD3_X + 2.0, BASE3_X + 0.5])
h.track(D1_Y, [FOLLOWER_X + 2.775, -15.5, BASE_RESISTOR_X + 0.5, FEEDBACK_RESISTOR_X + 1.0, SINK_RESISTOR_X + 0.5])
h.track(D2_Y, [FOLLOWER_X + 2.775, -9.4, FEEDBACK_RESISTOR_X + 1.0, SINK_RESISTOR_X + 0.5])
for y, end in ((FOLLOWER1_Y, STACK_ENDS[0]), (FOLLOWER2_Y, STACK_ENDS[1])):
    h.track(y + VDD_UP, [FOLLOWER_X - 0.55, FOLLOWER_X + 1.25, VDD_X], 0.6, reach=[-end])
h.track(FEEDBACK3_Y + VDD_UP, [VDD_X], 0.6, reach=[-STACK_ENDS[2], 0.0])
h.vertical(VDD_X, DIVIDER_Y - 1.0, FEEDBACK3_Y + VDD_UP, 1.2)
h.track(FOLLOWER1_Y - 3.0, [SINK_RESISTOR_X + 0.5], reach=[COLUMN_TAPS["k1"]])
h.track(FOLLOWER2_Y - 3.0, [SINK_RESISTOR_X + 0.5], reach=[COLUMN_TAPS["k2"]])
h.track(FOLLOWER1_Y - U_DOWN, [FEEDBACK_RESISTOR_X + 0.5], reach=[0.0, COLUMN_TAPS["u1"]])
h.track(FOLLOWER2_Y - U_DOWN, [FEEDBACK_RESISTOR_X + 1.0], reach=[0.0, COLUMN_TAPS["u2"]])
h.track(FEEDBACK3_Y - U_DOWN, [RESISTOR3_X + 0.5], reach=[0.0, COLUMN_TAPS["u3"]])


# INPUT QUAD
# A B A B, with the two devices on INP first and third
for index, x in enumerate(QUAD_X):
    on_inp = index % 2 == 0
    t.npn(1, x, QUAD_Y)
    t.base(x + 0.55, QUAD_Y, INP_Y if on_inp else INN_Y)
    t.emitter(x - 0.55, QUAD_Y, E1P_Y if on_inp else E1N_Y)
    t.collector(x, QUAD_Y, C1N_Y if on_inp else C1P_Y)
t.track(INP_Y, [QUAD_X[0] + 0.55, QUAD_X[2] + 0.55])
t.track(INN_Y, [QUAD_X[1] + 0.55, QUAD_X[3] + 0.55])
label("INP", QUAD_X[0] + 0.55, QUAD_Y - 1.65)
label("INN", QUAD_X[3] + 0.55, QUAD_Y - 1.65)

# Emitter rppd, down to the stage 1 tail
RE1_Y, T1_Y = -9.2, -10.9
for side, track_y in ((-1, E1P_Y), (1, E1N_Y)):
    bottom, top_end = t.resistor("rppd", 2.5, 1.2, 2.5 * side - 1.25, RE1_Y)
    t.end(2.5 * side, top_end, track_y)
    t.end(2.5 * side, bottom, T1_Y)
    t.via(2.5 * side, T1_Y, "Metal1", "Metal3")
t.track(E1P_Y, [QUAD_X[0] - 0.55, QUAD_X[2] - 0.55, -2.5])
t.track(E1N_Y, [QUAD_X[1] - 0.55, QUAD_X[3] - 0.55, 2.5])

# Cascode emitters
t.emitter(-6.2, CASCODE_Y, C1N_Y)
t.emitter(6.2, CASCODE_Y, C1P_Y)
t.track(C1N_Y, [QUAD_X[0], QUAD_X[2], -6.2])
t.track(C1P_Y, [QUAD_X[1], QUAD_X[3], 6.2])


# LOAD STACKS
# Each rsil load is two halves in parallel. Left of the axis, row 1 holds a
# half of the left side's load and row 2 a half of the right side's, and
# right of the axis the reverse, so that the two loads share a centroid. The
# s ends meet in the middle, each side's through the s track below the stack
# and a crossing above it. The VDD ends go down to the row's VDD track.
def stack(y, length, load_x):
    rows = (y + ROW1_UP, y + ROW2_UP)
    for row in rows:
        t.bar("rsil", 1, length, -STACK_GAP - length, row)
        t.bar("rsil", 1, length, STACK_GAP, row)
    inner, outer = STACK_GAP - 0.4, STACK_GAP + length + 0.4
    one, two = rows[0] + 0.5, rows[1] + 0.5
    for side in (-1, 1):
        cross_y = y + CROSS_UP[side > 0]
        t.end(side * inner, one, y + S_UP, 0.7)
        t.end(-side * inner, two, cross_y)
        t.vertical(side * 3.5, y + S_UP, cross_y)
        t.track(y + S_UP, [-side * load_x, side * inner, side * 3.5])
        t.track(cross_y, [side * 3.5, -side * inner])
        t.end(side * outer, one, two)
        t.end(side * outer, two, y + VDD_UP)
        t.via(side * outer, y + VDD_UP, "Metal3", "Metal4")


stack(FOLLOWER1_Y, LOAD_LENGTHS[0], LOAD_RIGHT - 1.0)
stack(FOLLOWER2_Y, LOAD_LENGTHS[1], LOAD_RIGHT - 1.5)
stack(FEEDBACK3_Y, LOAD_LENGTHS[2], LOAD3_X + 2.0)


# CENTRE DEVICES
# re2l and cb2l lie between the low-gain devices and ce2 over the stage 2
# pair. Each MIM has its Metal5 bottom plate on the left net and a TopMetal1
# strap to the right one. TopMetal1 must be at least 1.64 um wide, so cb2l's
# small plate is covered by a strap that wide.
def cmim(size, x, y):
    t.place("cmim", {"w": f"{size}u", "l": f"{size}u"}, x, y)


t.bar("rppd", 2, 2.98, -1.49, LOW_Y - 1.0)

cmim(8.51, -4.255, PAIR2_Y - 4.255)                    # ce2
t.via(-4.0, EMITTER2_Y - 0.4, "Metal1", "Metal5")
t.via(8.5, PAIR2_Y + 2.8, "Metal3", "TopMetal1")
t.box("TopMetal1", 2.0, PAIR2_Y + 1.98, 8.5, PAIR2_Y + 3.62)

cmim(1.95, -0.975, B2L_Y - 0.975)                      # cb2l
t.horizontal(B2L_Y, -2.0, -0.75)
t.via(-0.75, B2L_Y, "Metal4", "Metal5")
t.horizontal(B2L_Y, 2.0, 2.6)
t.via(2.6, B2L_Y, "Metal4", "TopMetal1")
t.box("TopMetal1", -0.82, B2L_Y - 0.82, 2.6, B2L_Y + 0.82)


# SINKS
# An HV NMOS of 5 um fingers has its sources on a bus on one side and its
# drains, over the gate bar, on a bus on the other. The bar runs out to a
# GatPoly via at gate_x. A row drawn down has its drains below.
FINGER = 5.0


def sink(x, y, length, fingers, gate_x, down=False):
    """Returns the centre y of the drain bus and the strips' x."""
    t.place("nmosHV", {"w": f"{round(FINGER * fingers, 3)}u", "l": f"{length}u", "ng": fingers}, x, y)
    pitch = length + 0.38
    strips = [x + 0.15 + pitch * k for k in range(fingers + 1)]
    side = -1 if down else 1
    edge = y if down else y + FINGER          # the gate bar's side of the active area
    far = y + FINGER if down else y           # the source side
    bar = (edge + 0.18 * side, edge + 0.58 * side)
    drain = (edge + 0.9 * side, edge + 1.9 * side)
    source = (far - 0.5 * side, far - 1.5 * side)
    for k, strip in enumerate(strips):
        if k % 2:
            t.box("Metal1", strip - 0.08, edge, strip + 0.08, drain[0])
        else:
            t.box("Metal1", strip - 0.08, far, strip + 0.08, source[0])
    t.box("Metal1", strips[1] - 0.08, drain[0], strips[-1 - (fingers % 2 == 0)] + 0.08, drain[1])
    t.box("Metal1", strips[0] - 0.08, source[0], strips[-1 - fingers % 2] + 0.08, source[1])
    first, last = x + 0.34, x + 0.34 + pitch * (fingers - 1) + length
    t.box("GatPoly", min(first, gate_x), bar[0], max(last, gate_x), bar[1])
    t.via(gate_x, sum(bar) / 2, "GatPoly", "Metal2")
    # One ThickGateOx over the row, so that neighbours leave no gap under 0.86 um
    t.box("ThickGateOx", min(x, gate_x) - 1.0, min(drain + source) - 0.2,
          max(x + pitch * fingers + 0.3, gate_x) + 1.0, max(drain + source) + 0.2)
    return sum(drain) / 2, strips


# SIDE COLUMNS
# The small sinks and the stage 2 tail, each drain bus on or strapped to its
# net's track from the half. Gates of VBN and vg2 leave at the inner end,
# those of vg2l and foot at the outer end, each on a Metal2 lane down to its
# track under the quad.
COLUMN_OUTER, COLUMN_INNER = -50.0, -36.0
VBN_LANE, VG2_LANE, VG2L_LANE, FOOT_LANE = -35.2, -34.4, -51.2, -52.0
VSS_X = -54.0
GATE_TRACKS = {"VBN": -12.3, "vg2": -13.3, "vg2l": -14.3, "foot": -15.3}
VBN_JOG = 84.0


def width_of(length, fingers):
    return fingers * (length + 0.38) + 0.3


def column(side):
    """side -1 draws the left column and +1 the right one. mf2's five fingers split three and two."""
    def at(x, length, fingers):
        return x if side < 0 else -x - width_of(length, fingers)

    def outer(length, fingers, y, lane, down=False, offset=0.0):
        sink(at(COLUMN_OUTER + offset, length, fingers), y, length, fingers, side * -lane, down)

    def inner(length, fingers, y, lane, down=False):
        sink(at(COLUMN_INNER - width_of(length, fingers), length, fingers), y, length, fingers, side * -lane, down)

    def strap(x, y1, y2):
        t.via(side * -x, y1, "Metal1", "Metal3")
        t.vertical(side * -x, y1, y2)
        t.via(side * -x, y2, "Metal3", "Metal4")

    outer(0.5, 4, 3.5, FOOT_LANE)                                           # mk1
    outer(0.5, 4, 3.5, FOOT_LANE, offset=width_of(0.5, 4) + 0.6)            # mk2
    strap(COLUMN_TAPS["k1"], 9.9, FOLLOWER1_Y - 3.0)
    strap(COLUMN_TAPS["k2"], 9.9, FOLLOWER2_Y - 3.0)

    outer(1, 2, 13.9, VG2L_LANE, down=True)                                 # mf1l
    inner(1, 2, 13.9, VBN_LANE, down=True)                                  # mf1
    t.box("Metal1", side * 48.55, 12.0, side * 37.45, 13.0)
    t.via(side * -COLUMN_TAPS["u1"], 12.3, "Metal1", "Metal4")

    outer(0.5, 10, 26.6, VG2L_LANE)                                         # m2l
    inner(1, 3 if side < 0 else 2, 26.6, VBN_LANE)                          # mf2
    strap(COLUMN_TAPS["e2l"], 33.0, E2L_Y)
    strap(COLUMN_TAPS["u2"], 33.0, FOLLOWER2_Y - U_DOWN)

    inner(1, 10, T2_Y + 1.4, VG2_LANE, down=True)                           # xm2, first half
    inner(1, 10, T2_Y + 8.4, VG2_LANE)                                      # xm2, second half
    t.via(side * 38.5, T2_Y, "Metal1", "Metal4")
    strap(COLUMN_TAPS["t2"], T2_Y + 14.8, T2_Y)

    inner(1, 8, T2_Y + 17.2, VBN_LANE)                                      # mf3
    strap(COLUMN_TAPS["u3"], T2_Y + 23.6, FEEDBACK3_Y - U_DOWN)

    # Lanes, and the outer VSS rail with the source buses run out to it
    for lane, low, high in ((VBN_LANE, GATE_TRACKS["VBN"], VBN_JOG), (VG2_LANE, GATE_TRACKS["vg2"], T2_Y + 13.8),
                            (VG2L_LANE, GATE_TRACKS["vg2l"], 32.0), (FOOT_LANE, GATE_TRACKS["foot"], 8.9)):
        t.vertical(side * -lane, low, high, 0.3, "Metal2")
        t.via(side * -lane, low, "Metal2", "Metal4")
    for y in (2.5, 19.9, 25.6, T2_Y + 7.4, T2_Y + 16.2):
        t.box("Metal1", side * -VSS_X, y - 0.5, side * -COLUMN_INNER, y + 0.5)
        t.via(side * -VSS_X, y, "Metal1", "Metal3", 3)
        t.place("ptap1", {"w": "1u", "l": "2u"}, side * -VSS_X - 0.5, y + 1.0)
        t.via(side * -VSS_X, y + 2.0, "Metal1", "Metal3")


column(-1)
column(1)
for y in GATE_TRACKS.values():
    t.horizontal(y, VSS_X + 1.5, -VSS_X - 1.5)

# Stage 1 tail under the quad, stage 3 tail over the top
XM1_Y, XM3_Y = -17.3, 92.1
XM3_X, XM3_FINGERS = -47.76, 69
_, strips1 = sink(-17.4, XM1_Y, 1, 25, -17.95)
drain3, strips3 = sink(XM3_X, XM3_Y, 1, XM3_FINGERS, -48.31, down=True)
t.via(T3_RISER, drain3, "Metal1", "Metal3")
t.vertical(T3_RISER, T3_Y, drain3)
for side in (-1, 1):
    t.horizontal(VBN_JOG, side * -VBN_LANE, side * 48.31, 0.3, "Metal2")
    t.vertical(side * 48.31, VBN_JOG, XM3_Y - 0.38, 0.3, "Metal2")
# A substrate tie the length of xm3 above its source bus, joined to the bus on
# Metal1, so that every part of the row's N+ active lies within 20 um of a tie
# (LU.b); 0.4 um clear of the row's ThickGateOx
TIE3_Y = XM3_Y + FINGER + 2.1
t.place("ptap1", {"w": f"{round(width_of(1, XM3_FINGERS), 2)}u", "l": "0.6u"}, XM3_X, TIE3_Y)
t.box("Metal1", strips3[0] - 0.08, XM3_Y + FINGER + 1.5, strips3[-2] + 0.08, TIE3_Y + 0.4)


# SWITCHES
# Each switch is a one-finger HV MOS whose gate is brought out on GatPoly
# past one end of the channel to a GatPoly-Metal2 via, and whose strips run
# out past the other end. The NMOS stand on a VSS rail of Metal1 and the
# PMOS hang from a VDD rail. Drains leave on Metal3, gates on Metal2.
NMOS_Y, PMOS_TOP = -4.6, 9.6
VSS_RAIL, VDD_RAIL = (-8.3, -7.7), (10.6, 11.2)
DRAIN_PIN, SOURCE_PIN, HIGH_PIN = -5.7, -6.9, PMOS_TOP + 0.5
VSS_RAIL_Y = sum(VSS_RAIL) / 2


def switch(model, w, l, x, y, gate_up=True, fingers=1):
    t.place(model, {"w": f"{w}u", "l": f"{l}u", "ng": fingers}, x, y)
    finger = w / fingers
    pitch = l + 0.38
    strips = [x + 0.15 + pitch * k for k in range(fingers + 1)]
    first, last = x + 0.34, x + 0.34 + pitch * (fingers - 1) + l
    gate_x = (first + last) / 2
    if gate_up:
        t.box("GatPoly", first, y + finger + 0.18, last, y + finger + 0.85)
        gate_y = y + finger + 0.85
    else:
        t.box("GatPoly", first, y - 0.85, last, y - 0.18)
        gate_y = y - 0.85
    t.via(gate_x, gate_y, "GatPoly", "Metal2")
    return strips, (gate_x, gate_y)


def strip_to(x, y1, y2):
    t.box("Metal1", x - 0.08, min(y1, y2), x + 0.08, max(y1, y2))


def nmos(w, l, x, sources_on_rail=(0,)):
    strips, gate = switch("nmosHV", w, l, x, NMOS_Y)
    for k, strip in enumerate(strips):
        strip_to(strip, NMOS_Y, VSS_RAIL[1] if k in sources_on_rail else DRAIN_PIN)
    return strips, gate


def pmos(w, l, x, fingers=1):
    strips, gate = switch("pmosHV", w, l, x, PMOS_TOP - w / fingers, gate_up=False, fingers=fingers)
    for k, strip in enumerate(strips):
        strip_to(strip, PMOS_TOP, VDD_RAIL[0] if k % 2 == 0 else HIGH_PIN)
    return strips, gate


def pin(x, y):
    t.via(x, y, "Metal1", "Metal3")


def to_track(x, y, track):
    """Metal3 from a pin down to a gate track under the quad."""
    t.vertical(x, y, GATE_TRACKS[track])
    t.via(x, GATE_TRACKS[track], "Metal3", "Metal4")


# CASCODE LINE AND WAKE-UP (left block)
mhd, mhd_gate = nmos(1, 5, -30.6)                         # cbhold, gate VBN
mcbs, mcbs_gate = nmos(1, 0.5, -23.9)                     # cbs, gate cbhold
mhin, _ = nmos(1, 0.5, -21.7)                             # cbrun, gate cbhold
mt1z, mt1z_gate = nmos(1, 0.5, -19.5)                     # vg1, gate cbhold
mt1, mt1_gate = nmos(2, 0.5, -17.3, sources_on_rail=())   # VBN to vg1, gate cbrun
mcb, mcb_gate = pmos(10, 0.5, -30.0, fingers=2)           # cb, gate cbhold
mhu, mhu_gate = pmos(2, 0.5, -26.1)                       # cbhold, gate SBYB
mhip, mhip_gate = pmos(3, 0.5, -23.7)                     # cbrun, gate cbhold

# cbhold
for x in (mhd[1], mcbs[1], mhin[1]):
    pin(x, DRAIN_PIN)
t.vertical(mhd[1], DRAIN_PIN, HIGH_PIN)
pin(mhu[1], HIGH_PIN)
t.horizontal(mcbs_gate[1], mhd[1], mt1z_gate[0], 0.3, "Metal2")
t.horizontal(mcb_gate[1], mcb_gate[0], mhd[1], 0.3, "Metal2")
t.horizontal(mhip_gate[1], mhd[1], mhip_gate[0], 0.3, "Metal2")
for y in (mcbs_gate[1], mcb_gate[1], mhip_gate[1]):
    t.via(mhd[1], y, "Metal2", "Metal3")

# cbs, down to the end of the divider
t.vertical(mcbs[1], DRAIN_PIN, DIVIDER_Y - 0.7)

# cbrun
t.vertical(mhin[1], DRAIN_PIN, 0.5)
pin(mhip[1], HIGH_PIN)
t.vertical(mhip[1], 0.5, HIGH_PIN)
t.track(0.5, [mhin[1], mhip[1]], reach=[mt1_gate[0]])
t.vertical(mt1_gate[0], mt1_gate[1], 0.5, 0.3, "Metal2")
t.via(mt1_gate[0], 0.5, "Metal2", "Metal4")

# vg1 on Metal2 to the xm1 gate
for x in (mt1z[1], mt1[1]):
    t.via(x, DRAIN_PIN, "Metal1", "Metal2")
    t.vertical(x, DRAIN_PIN, -9.0, 0.3, "Metal2")
t.horizontal(-9.0, mt1z[1] - 0.15, mt1[1] + 0.15, 0.3, "Metal2")
t.vertical(-17.95, -9.0, XM1_Y + FINGER + 0.38, 0.3, "Metal2")

# VBN to the mhd gate and the mt1 source
t.vertical(mhd_gate[0], mhd_gate[1], GATE_TRACKS["VBN"], 0.3, "Metal2")
t.via(mhd_gate[0], GATE_TRACKS["VBN"], "Metal2", "Metal4")
strip_to(mt1[0], NMOS_Y, SOURCE_PIN)
pin(mt1[0], SOURCE_PIN)
to_track(mt1[0], SOURCE_PIN, "VBN")

# cb to the cascode base track
pin(mcb[1], HIGH_PIN)
t.vertical(mcb[1], HIGH_PIN, CB_Y)
t.via(mcb[1], CB_Y, "Metal3", "Metal4")

label("VBN", mt1[0], SOURCE_PIN)
label("SBYB", *mhu_gate)


# TAIL STEERING AND FOOT SWITCH (right block)
mg2, mg2_gate = nmos(2, 0.5, 16.8, sources_on_rail=())        # VBN to vg2, gate LGB
mg2z, mg2z_gate = nmos(1, 0.5, 19.0, sources_on_rail=(1,))    # vg2, gate LG
mg2l, mg2l_gate = nmos(2, 0.5, 21.2, sources_on_rail=())      # VBN to vg2l, gate LG
mg2lz, mg2lz_gate = nmos(1, 0.5, 23.4, sources_on_rail=(1,))  # vg2l, gate LGB
for strips in (mg2, mg2l):
    strip_to(strips[0], NMOS_Y, SOURCE_PIN)
    pin(strips[0], SOURCE_PIN)
    to_track(strips[0], SOURCE_PIN, "VBN")
for x, track in ((mg2[1], "vg2"), (mg2z[0], "vg2"), (mg2l[1], "vg2l"), (mg2lz[0], "vg2l")):
    pin(x, DRAIN_PIN)
    to_track(x, DRAIN_PIN, track)

# LG and LGB
t.horizontal(mg2z_gate[1], mg2z_gate[0], mg2l_gate[0], 0.3, "Metal2")
t.vertical(mg2l_gate[0], mg2z_gate[1], mg2l_gate[1], 0.3, "Metal2")
t.horizontal(-0.9, mg2_gate[0], mg2lz_gate[0], 0.3, "Metal2")
t.vertical(mg2_gate[0], mg2_gate[1], -0.9, 0.3, "Metal2")
t.vertical(mg2lz_gate[0], mg2lz_gate[1], -0.9, 0.3, "Metal2")
label("LG", *mg2z_gate)
label("LGB", *mg2_gate)

# Foot switch, mfd above the steering row and mfu in the PMOS row
MFD_Y, FOOT_Y, FOOT_RISER = 0.8, 3.3, 28.5
mfd, mfd_gate = switch("nmosHV", 0.5, 10, 16.8, MFD_Y)
mfu, mfu_gate = pmos(4, 0.5, 25.0)
for x in mfd:
    strip_to(x, MFD_Y, -0.2)
    pin(x, -0.2)
t.vertical(mfd[0], -0.2, FOOT_Y)
pin(mfu[1], HIGH_PIN)
t.vertical(mfu[1], FOOT_Y, HIGH_PIN)
t.track(FOOT_Y, [mfd[0], mfu[1], FOOT_RISER])
to_track(FOOT_RISER, FOOT_Y, "foot")
t.vertical(mfd[1], -0.2, VSS_RAIL_Y)
t.horizontal(mfd_gate[1], mfd_gate[0], mfu_gate[0], 0.3, "Metal2")
t.vertical(mfu_gate[0], mfd_gate[1], mfu_gate[1], 0.3, "Metal2")
label("SBY", *mfd_gate)

# Rails, wells and taps of both blocks
for left, right in ((-31.0, -16.2), (16.4, 28.7)):
    t.box("Metal1", left, VSS_RAIL[0], right, VSS_RAIL[1])
    t.box("ThickGateOx", left - 0.4, VSS_RAIL[0] - 0.5, right + 0.4, VDD_RAIL[1] + 0.9)
for left, right, tap_x, well_bottom in ((-31.5, -20.3, -21.4, 3.9), (24.3, 31.5, 27.4, 4.9)):
    t.box("Metal1", left, VDD_RAIL[0], right, VDD_RAIL[1])
    t.place("ntap1", {"w": "1u", "l": "2u"}, tap_x, PMOS_TOP - 2.0)
    t.box("Metal1", tap_x + 0.08, PMOS_TOP - 0.1, tap_x + 0.92, VDD_RAIL[0])
    t.box("NWell", max(left, -30.7), well_bottom, tap_x + 1.62, VDD_RAIL[1] + 0.62)
for x in (VDD_X, -VDD_X):
    t.via(x, sum(VDD_RAIL) / 2, "Metal1", "Metal3")
for x in (-29.0, 26.2, mfd[1]):
    pin(x, VSS_RAIL_Y)
    t.vertical(x, VSS_RAIL_Y, XM1_Y - 1.0)
    t.via(x, XM1_Y - 1.0, "Metal3", "Metal4")


# CAPACITORS
# chd lies over the left block and cfd over the right one, each with its VSS
# plate below. ccb sits beside the left column, with cb on its Metal5 plate.
cmim(14, -30.6, -4.0)                                  # chd
t.via(mhd[1], -5.2, "Metal3", "TopMetal1")
t.box("TopMetal1", mhd[1] - 0.82, -5.2, mhd[1] + 0.82, -2.0)
t.box("Metal5", -29.3, -6.3, -28.7, -4.0)
t.via(-29.0, -6.0, "Metal3", "Metal5")
t.vertical(-29.0, -6.0, VSS_RAIL_Y)

cmim(8, 18.0, -3.0)                                    # cfd
t.via(FOOT_RISER, 1.0, "Metal3", "TopMetal1")
t.box("TopMetal1", 24.0, 0.18, FOOT_RISER + 0.82, 1.82)
t.box("Metal5", 25.7, -6.4, 26.3, -3.0)
t.via(26.2, -6.1, "Metal3", "Metal5")
t.vertical(26.2, -6.1, VSS_RAIL_Y)

cmim(8, -50.0, -8.0)                                   # ccb
t.box("Metal5", CCB_TAB_X - 0.3, 0.0, CCB_TAB_X + 0.3, CB_Y + 0.3)
t.via(CCB_TAB_X, CB_Y, "Metal4", "Metal5")
t.horizontal(-4.0, VDD_X, -33.0, 0.6, "Metal3")
t.via(-33.0, -4.0, "Metal3", "TopMetal1")
t.box("TopMetal1", -43.0, -4.82, -33.0, -3.18)


# DIVIDER
# Fifty 25 um rppd strips in series, rcb1 being the first nineteen from the
# VDD end at the right. cb is taken between the two and runs up on Metal3 to
# its track, clear of the quad's stubs.
STRIPS, STRIP_L, STRIP_PITCH = 50, 25.0, 0.8
CB_STRIP, CB_RISER = 19, 7.7
for k in range(STRIPS):
    x = 19.5 - STRIP_PITCH * k
    t.resistor("rppd", 0.5, STRIP_L, x, DIVIDER_Y)
    if k < STRIPS - 1:
        pad_y = DIVIDER_Y + STRIP_L + 0.28 if k % 2 == 0 else DIVIDER_Y - 0.28
        t.box("Metal1", x - STRIP_PITCH + 0.02, pad_y - 0.15, x + 0.48, pad_y + 0.15)
first_x, last_x = 19.75, 19.75 - STRIP_PITCH * (STRIPS - 1)
cb_x = 19.75 - STRIP_PITCH * (CB_STRIP - 0.5)
for x in (first_x, last_x):
    pin(x, DIVIDER_Y - 0.4)
t.horizontal(DIVIDER_Y - 0.4, first_x, -VDD_X, 0.6, "Metal3")
t.horizontal(DIVIDER_Y - 0.4, last_x, mcbs[1] - 0.15, 0.6, "Metal3")
pin(cb_x, DIVIDER_Y + STRIP_L + 0.4)
t.horizontal(DIVIDER_Y + STRIP_L + 0.4, cb_x, CB_RISER, 0.3, "Metal3")
t.vertical(CB_RISER, DIVIDER_Y + STRIP_L + 0.4, CB_Y)
t.via(CB_RISER, CB_Y, "Metal3", "Metal4")


# RAILS AND PORTS
# VSS on the outer Metal3 rails and a Metal4 rail along each big tail's sources
for x in (VSS_X, -VSS_X):
    t.vertical(x, XM1_Y - 1.0, XM3_Y + FINGER + 1.0, 2.0)
for y, strips in ((XM1_Y - 1.0, strips1), (XM3_Y + FINGER + 1.0, strips3)):
    t.horizontal(y, VSS_X - 1.0, -VSS_X + 1.0, 1.0)
    for x in (VSS_X, -VSS_X):
        t.via(x, y, "Metal3", "Metal4", 3)
    for x in strips[::8]:
        t.via(x, y, "Metal1", "Metal4")
label("VSS", VSS_X, 4.5)
label("VDD", FOLLOWER_X - 0.55, FOLLOWER1_Y + 1.65)
label("OUTN", LOAD3_X + 2.0, FEEDBACK3_Y - 2.0)
label("OUTP", -(LOAD3_X + 2.0), FEEDBACK3_Y - 2.0)


# HALVES
top.insert(db.DCellInstArray(half.cell_index(), db.DTrans()))
top.insert(db.DCellInstArray(half.cell_index(), db.DTrans(db.DTrans.M90)))

out = Path(sys.argv[1])
out.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(out))
