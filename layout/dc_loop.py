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
    "Metal5": (67, 0),
    "TopMetal1": (126, 0),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
}
LABEL = (8, 25)

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("dc_loop")


# HELPERS

def device(name, params, x, y):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))


def via(x, y, bottom, top_layer):
    device("via_stack", {"b_layer": bottom, "t_layer": top_layer}, x, y)


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYERS[layer])).insert(
        db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def vertical(x, y1, y2, width=0.3, layer="Metal3"):
    box(layer, x - width / 2, y1, x + width / 2, y2)


def horizontal(y, x1, x2, width=0.62, layer="Metal2"):
    box(layer, x1, y - width / 2, x2, y + width / 2)


def track(y, points, width=0.3):
    """Metal4 track at y with a Metal3 riser from every (x, y) pad in points."""
    xs = [x for x, _ in points]
    box("Metal4", min(xs) - 0.35, y - width / 2, max(xs) + 0.35, y + width / 2)
    for x in sorted(set(xs)):
        via(x, y, "Metal3", "Metal4")
    for x, pad_y in points:
        vertical(x, pad_y, y)


def tap(x, y):
    """Metal2 to Metal3 via; returns the pad."""
    via(x, y, "Metal2", "Metal3")
    return (x, y)


def riser(a, b):
    vertical(a[0], a[1], b[1])


def label(text, x, y):
    top.shapes(layout.layer(*LABEL)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


# HV MOS, placed by the lower left corner of its active area. The gate
# fingers are joined by a GatPoly bar below or above the active area, with
# the contact beyond its left or right end. Source and drain strips may cross
# that bar on Metal1 to reach their Metal2 bars.
class Mos:
    def __init__(self, kind, w, l, x, y, ng=1, gate="below", end="left"):
        device(kind, {"w": f"{w}u", "l": f"{l}u", "ng": ng}, x, y)
        pitch = l + 0.38
        self.x, self.y = x, y
        self.width = ng * pitch + 0.30
        self.top = y + w / ng
        self.strips = [x + 0.15 + i * pitch for i in range(ng + 1)]
        first, last = x + 0.34, x + 0.34 + (ng - 1) * pitch + l
        self.gate_x = x - 0.65 if end == "left" else x + self.width + 0.65
        self.gate_y = y - 0.42 if gate == "below" else self.top + 0.42
        bar = (y - 0.74, y - 0.10) if gate == "below" else (self.top + 0.10, self.top + 0.74)
        box("GatPoly", min(first, self.gate_x - 0.32), bar[0], max(last, self.gate_x + 0.32), bar[1])
        via(self.gate_x, self.gate_y, "GatPoly", "Metal1")
        via(self.gate_x, self.gate_y, "Metal1", "Metal3")

    @property
    def gate(self):
        return (self.gate_x, self.gate_y)

    def strap(self, indices, level):
        """Strips to a Metal2 bar at level."""
        xs = [self.strips[i] for i in indices]
        start = self.y if level < self.y else self.top
        for x in xs:
            box("Metal1", x - 0.08, start, x + 0.08, level)
            via(x, level, "Metal1", "Metal2")
        horizontal(level, min(xs) - 0.35, max(xs) + 0.35)

    def gate_stub(self, dx):
        """Gate brought dx aside on Metal2, so that its riser clears another."""
        horizontal(self.gate_y, min(self.gate_x, self.gate_x + dx), max(self.gate_x, self.gate_x + dx))
        return tap(self.gate_x + dx, self.gate_y)


def resistor(w, l, x, y):
    """rppd by the lower left corner of its body; returns x and the two pad y."""
    device("rppd", {"w": f"{w}u", "l": f"{l}u"}, x, y)
    return x + w / 2, y - 0.28, y + l + 0.28


def ptap(x, y, length):
    """Substrate tie centred on x from y up, with a Metal1 to Metal3 via at its middle."""
    device("ptap1", {"w": "1u", "l": f"{length}u"}, x - 0.5, y)
    via(x, y + length / 2, "Metal1", "Metal3")
    return (x, y + length / 2)


# FLOORPLAN
# Rows from the bottom: the correction pair with IN and DIN on the bottom
# edge, the transconductor pair, the cascodes with the hold switches and the
# follower, and the PMOS row. Channels between rows hold Metal4 tracks. The
# reference divider, xcref and xcint are on the right.
SPINE_X = -1.5                  # VSS spine with substrate ties
CORR_AXIS = 11.34
PAIR_AXIS = 28.66
Y3, Y4, Y5 = 33.0, 69.5, 94.6   # NMOS pair row, cascode row, PMOS row
R4_TOP = Y4 + 10
EDGE_Y = -0.75

# Metal4 tracks, by channel
T_VREFC, T_REF = 20.0, 21.0
T_VSS, T_VINT, T_VBN, T_VGL, T_FN, T_FP = 24.6, 25.6, 26.6, 27.6, 28.6, 29.6
T_GMD1, T_VCASC, T_VSS34 = 64.8, 65.8, 66.8
(T_GMOUT, T_VINT45, T_VFOLLOW, T_RUNB, T_RUN, T_SBY, T_HLD, T_SBYB,
 T_FMIRROR) = (82.7 + i for i in range(9))

BANK_X = 59.5
VINT_X, DIV_X = 71.5, 72.5      # corridor risers
STRAP_X, CAP_VSS_X = 74.0, 76.0
CAP_X = 78.5
CASC_X = 33.0                   # xccasc, below the pair row
CASC_STRAP, CASC_VSS = (55.0, 8.0), (31.0, 8.0)

# CORRECTION PAIR AND FIXED SINK
# Mirrored about CORR_AXIS: xmf and xmfd outside, xmc1 and xmc2 inside. The
# gates are on top, so the drains come down to IN and DIN on the bottom edge.
xmc1 = Mos("nmosHV", 14, 1, CORR_AXIS - 0.6 - 3.06, 0, ng=2, gate="above", end="left")
xmc2 = Mos("nmosHV", 14, 1, CORR_AXIS + 0.6, 0, ng=2, gate="above", end="right")
xmf = Mos("nmosHV", 3, 1, xmc1.x - 3.0 - 1.68, 0, gate="above", end="left")
xmfd = Mos("nmosHV", 3, 1, xmc2.x + 3.06 + 3.0, 0, gate="above", end="right")

xmc1.strap([1], EDGE_Y)
xmc2.strap([1], EDGE_Y)
xmf.strap([1], EDGE_Y)
xmfd.strap([0], EDGE_Y)
horizontal(EDGE_Y, xmf.strips[1], xmc1.strips[1])
horizontal(EDGE_Y, xmc2.strips[1], xmfd.strips[0])
label("IN", xmc1.strips[1], EDGE_Y)
label("DIN", xmc2.strips[1], EDGE_Y)

# Degeneration resistors, each straight above its device
RES_Y = 10.5
S_Y = 8.3
xmc1.strap([0, 2], S_Y)
xmc2.strap([0, 2], S_Y)
rs1_x = xmc1.x + 1.85
rs2_x = 2 * CORR_AXIS - rs1_x
_, rs_bottom, rs_top = resistor(2, 3.6, rs1_x - 1, RES_Y)
resistor(2, 3.6, rs2_x - 1, RES_Y)
for x in (rs1_x, rs2_x):
    via(x, rs_bottom, "Metal1", "Metal2")
    vertical(x, S_Y, rs_bottom, 0.5, "Metal2")
    via(x, rs_top, "Metal1", "Metal2")
horizontal(rs_top, rs1_x, rs2_x)

# Gate resistor straight above the xmc1 gate
rg_x, rg_bottom, rg_top = resistor(1, 3, xmc1.gate_x - 0.5, RES_Y)
via(rg_x, rg_bottom, "Metal1", "Metal3")
vertical(rg_x, xmc1.gate_y, rg_bottom)
via(rg_x, rg_top, "Metal1", "Metal3")

# Sink resistor
sf_y = xmf.top + 1.3
xmf.strap([0], sf_y)
rf_x, rf_bottom, rf_top = resistor(1, 7.4, xmf.x + 0.34, RES_Y)
via(rf_x, rf_bottom, "Metal1", "Metal2")
horizontal(sf_y, xmf.strips[0], rf_x)
vertical(rf_x, sf_y, rf_bottom, 0.5, "Metal2")
via(rf_x, rf_top, "Metal1", "Metal3")

# Pair tail on the axis, above the degeneration
xmct = Mos("nmosHV", 12, 1, CORR_AXIS - 1.53, rs_top + 2.2, ng=2, gate="below", end="left")
xmct.strap([0, 2], rs_top + 0.9)
horizontal(rs_top + 0.6, xmct.strips[0], xmct.strips[2], 1.2)
xmct.strap([1], xmct.top + 0.75)
ct_vss = tap(xmct.strips[1], xmct.top + 0.75)

# Dummy sink tied off
tie_x = xmfd.x + 1.68 + 2.2
xmfd.strap([1], xmfd.top + 1.3)
box("Metal2", xmfd.strips[1] - 0.35, xmfd.gate_y - 0.31, xmfd.gate_x + 0.35, xmfd.top + 1.61)
device("ptap1", {"w": "1u", "l": "2u"}, tie_x - 0.5, 0.5)
via(tie_x, 1.5, "Metal1", "Metal2")
box("Metal2", xmfd.gate_x - 0.35, 1.19, tie_x + 0.35, xmfd.gate_y)

# Reference device, on vrefc with the xmc2 gate
xmr = Mos("nmosHV", 7, 1, tie_x + 2.8, 0, gate="above", end="left")
xmr.strap([0], S_Y)
xmr.strap([1], S_Y + 0.9)
box("Metal2", xmr.gate_x - 0.35, xmr.gate_y - 0.31, xmr.strips[0] + 0.35, S_Y + 0.31)
horizontal(xmc2.gate_y, xmc2.gate_x, xmr.gate_x)
rr_x, rr_bottom, rr_top = resistor(1, 3.6, xmr.strips[1] - 0.5, RES_Y)
via(rr_x, rr_bottom, "Metal1", "Metal2")
vertical(rr_x, S_Y + 0.9, rr_bottom, 0.5, "Metal2")
via(rr_x, rr_top, "Metal1", "Metal3")

# SENSE FILTERS AND TRANSCONDUCTOR
# The pair halves are common-centroid (1a 2a 2b 1b) about PAIR_AXIS, with a
# substrate tie on the axis. The tail devices share the gm_tail bar below.
_, fp_pad, sensep_pad = resistor(1, 7.6, 1.0, Y3)
_, fn_pad, sensen_pad = resistor(1, 7.6, 3.5, Y3)
for x in (1.5, 4.0):
    via(x, fp_pad, "Metal1", "Metal3")
label("SENSEP", 1.5, sensep_pad)
label("SENSEN", 4.0, sensen_pad)

xmgl = Mos("nmosHV", 1, 0.5, 7.0, Y3)
xmglz = Mos("nmosHV", 1, 0.5, 10.0, Y3)
xmgt = Mos("nmosHV", 3, 1, 13.0, Y3)
q1a = Mos("nmosHV", 30, 3.4, 17.0, Y3)
q2a = Mos("nmosHV", 30, 3.4, PAIR_AXIS - 1.5 - 4.08, Y3)
q2b = Mos("nmosHV", 30, 3.4, PAIR_AXIS + 1.5, Y3, end="right")
q1b = Mos("nmosHV", 30, 3.4, q2b.x + 4.08 + 2.0, Y3, end="right")
xmgtl = Mos("nmosHV", 6, 1, q1b.x + 4.08 + 2.5, Y3)
xmft = Mos("nmosHV", 10, 1, 51.0, Y3)
label("LG", *xmgl.gate)
label("LGB", *xmglz.gate)
label("VBN", *xmgt.gate)

NEAR3, FAR3 = Y3 - 1.3, Y3 - 2.2
xmgl.strap([0], NEAR3)
xmglz.strap([0], NEAR3)
horizontal(NEAR3, xmgl.strips[0], xmglz.strips[0])
vgl = tap(9.9, NEAR3)
xmgl.strap([1], FAR3)
vbn_gl = tap(xmgl.strips[1], FAR3)
xmglz.strap([1], FAR3)
xmgt.strap([0], FAR3)
horizontal(FAR3, xmglz.strips[1], xmgt.strips[0])
vss_left = tap(xmct.strips[1], FAR3)

xmgt.strap([1], NEAR3)
for half in (q1a, q2a):
    half.strap([0], NEAR3)
for half in (q2b, q1b):
    half.strap([1], NEAR3)
xmgtl.strap([0], NEAR3)
horizontal(NEAR3, xmgt.strips[1], xmgtl.strips[0])

xmgtl.strap([1], FAR3)
xmft.strap([0], FAR3)
horizontal(FAR3, xmgtl.strips[1], xmft.strips[0])
vss_right = tap(47.0, FAR3)

# Drains up to the cascodes
B3 = q1a.top + 0.75
q1a.strap([1], B3)
q1b.strap([0], B3)
q2a.strap([1], B3)
q2b.strap([0], B3)
horizontal(B3, q2a.strips[1], q2b.strips[0])
xmft.strap([1], xmft.top + 0.75)

axis_tie3 = ptap(PAIR_AXIS, Y3, 30)
right_tie3 = ptap(57.0, Y3, 10)

# CASCODES, HOLD SWITCHES AND FOLLOWER
xmcas1 = Mos("nmosHV", 80, 1, PAIR_AXIS - 1.5 - 11.34, Y4, ng=8)
xmcas2 = Mos("nmosHV", 80, 1, PAIR_AXIS + 1.5, Y4, ng=8, end="right")
NEAR4 = Y4 - 1.3
xmcas1.strap([0, 2, 4, 6, 8], NEAR4)
xmcas2.strap([0, 2, 4, 6, 8], NEAR4)
B4 = R4_TOP + 0.75
xmcas1.strap([1, 3, 5, 7], B4)
xmcas2.strap([1, 3, 5, 7], B4)
axis_tie4 = ptap(PAIR_AXIS, Y4, 10)

# Hold switches mirrored about SWITCH_AXIS, which carries gm_out. Their
# strips go up, gm_out to the near bar and vint or vfollow to the far one.
SWITCH_AXIS = 45.93
xsrn = Mos("nmosHV", 3, 0.5, 44.0, R4_TOP - 3, gate="above", end="left")
xshn = Mos("nmosHV", 3, 0.5, 2 * SWITCH_AXIS - 45.18, R4_TOP - 3, gate="above", end="right")
SW_NEAR, SW_FAR = R4_TOP + 1.3, R4_TOP + 2.2
xsrn.strap([1], SW_NEAR)
xshn.strap([0], SW_NEAR)
horizontal(SW_NEAR, xsrn.strips[1], xshn.strips[0])
xsrn.strap([0], SW_FAR)
xshn.strap([1], SW_FAR)
run_sw = xsrn.gate_stub(-1.0)
runb_sw = xshn.gate_stub(1.0)

xmf1 = Mos("nmosHV", 10, 1, 51.0, Y4)
xmf2 = Mos("nmosHV", 10, 1, 53.6, Y4, end="right")
xmf1.strap([0], NEAR4)
xmf2.strap([1], NEAR4)
horizontal(NEAR4, xmf1.strips[0], xmf2.strips[1])
xmf1.strap([1], B4)
xmf2.strap([0], B4)
riser(tap(xmft.strips[1], xmft.top + 0.75), tap(xmft.strips[1], NEAR4))

# Switch phases, NMOS
xmnn1 = Mos("nmosHV", 0.5, 0.5, 59.0, R4_TOP - 0.5, gate="above")
xmnn2 = Mos("nmosHV", 0.5, 0.5, 61.5, R4_TOP - 0.5, gate="above")
xmrn = Mos("nmosHV", 0.5, 0.5, 64.0, R4_TOP - 0.5, gate="above")
LOGIC_VSS = R4_TOP - 1.25
for logic in (xmnn1, xmnn2, xmrn):
    logic.strap([0], LOGIC_VSS)
device("ptap1", {"w": "1u", "l": "2u"}, 66.5, LOGIC_VSS - 1.0)
via(67.0, LOGIC_VSS, "Metal1", "Metal2")
horizontal(LOGIC_VSS, xmnn1.strips[0], 67.0)
xmnn1.strap([1], SW_NEAR)
xmnn2.strap([1], SW_NEAR)
horizontal(SW_NEAR, xmnn1.strips[1], xmnn2.strips[1])
run_nn = tap(61.7, SW_NEAR)
xmrn.strap([1], SW_NEAR)
label("HLD", *xmnn1.gate)

# PMOS ROW
# Mirror halves common-centroid on PAIR_AXIS; drains and gates come down,
# sources go up to the VDD bar.
NEAR5, FAR5 = Y5 - 1.3, Y5 - 2.2
VDD_Y = Y5 + 10.75
xmsm = Mos("pmosHV", 0.5, 0.5, 16.0, Y5)
m1a = Mos("pmosHV", 3, 2, PAIR_AXIS - 1.5 - 2.68 - 2.0 - 2.68, Y5)
m2a = Mos("pmosHV", 3, 2, PAIR_AXIS - 1.5 - 2.68, Y5)
m2b = Mos("pmosHV", 3, 2, PAIR_AXIS + 1.5, Y5, end="right")
m1b = Mos("pmosHV", 3, 2, PAIR_AXIS + 1.5 + 2.68 + 2.0, Y5, end="right")
label("SBYB", *xmsm.gate)

xmsm.strap([1], FAR5)
m1a.strap([0], FAR5)
m1b.strap([1], FAR5)
horizontal(FAR5, xmsm.strips[1], m1b.gate_x + 0.35)
for half in (m1a, m2a, m2b, m1b):
    riser(half.gate, tap(half.gate_x, FAR5))
m2a.strap([0], NEAR5)
m2b.strap([1], NEAR5)
horizontal(NEAR5, m2a.strips[0], m2b.strips[1])
riser(tap(21.5, B4), tap(21.5, FAR5))
gm_out_mirror = tap(PAIR_AXIS, NEAR5)

xsrp = Mos("pmosHV", 3, 0.5, 44.0, Y5)
xshp = Mos("pmosHV", 3, 0.5, xshn.x, Y5, end="right")
xsrp.strap([1], NEAR5)
xshp.strap([0], NEAR5)
horizontal(NEAR5, xsrp.strips[1], xshp.strips[0])
xsrp.strap([0], FAR5)
xshp.strap([1], FAR5)
riser(tap(SWITCH_AXIS, SW_NEAR), tap(SWITCH_AXIS, NEAR5))
riser(tap(xsrn.strips[0], SW_FAR), tap(xsrp.strips[0], FAR5))
riser(tap(xshn.strips[1], SW_FAR), tap(xshp.strips[1], FAR5))

xmfl1 = Mos("pmosHV", 10, 1, xmf1.x, Y5)
xmfl2 = Mos("pmosHV", 10, 1, xmf2.x, Y5, end="right")
xmsf = Mos("pmosHV", 0.5, 0.5, 58.0, Y5)
xmfl1.strap([1], NEAR5)
xmfl2.strap([0], NEAR5)
xmsf.strap([0], NEAR5)
riser(tap(xmf1.strips[1], B4), tap(xmfl1.strips[1], NEAR5))
riser(tap(xmf2.strips[0], B4), tap(xmfl2.strips[0], NEAR5))
f_mirror_sf = tap(xmsf.strips[0], NEAR5)

xmnp1 = Mos("pmosHV", 2, 0.5, 61.0, Y5)
xmnp2 = Mos("pmosHV", 2, 0.5, 63.5, Y5)
xmrp = Mos("pmosHV", 1.5, 0.5, 66.0, Y5)
xmsd = Mos("pmosHV", 10, 0.5, 68.5, Y5)
xmnp1.strap([1], NEAR5)
xmnp2.strap([0], NEAR5)
horizontal(NEAR5, xmnp1.strips[1], xmnp2.strips[0])
xmnp2.strap([1], FAR5)
horizontal(FAR5, xmnp2.strips[1], xmrp.gate_x)
riser(xmrp.gate, tap(xmrp.gate_x, FAR5))
xmrp.strap([0], NEAR5)
runb_rp = tap(xmrp.strips[0], NEAR5)
xmsd.strap([0], NEAR5)
horizontal(NEAR5, xmsd.strips[0], DIV_X)
tap(DIV_X, NEAR5)
label("SBY", *xmsd.gate)

# VDD bar and NWell ties
vdd_strips = [(xmsm, 0), (m1a, 1), (m2a, 1), (m2b, 0), (m1b, 0), (xmfl1, 0), (xmfl2, 1),
              (xmsf, 1), (xmnp1, 0), (xmrp, 1), (xmsd, 1)]
for pmos, index in vdd_strips:
    pmos.strap([index], VDD_Y)
horizontal(VDD_Y, xmsm.strips[0], xmsd.strips[1])
TIE_Y = Y5 + 11.6
for x in (17.0, 27.0, 37.0, 47.0, 56.5, 64.5):
    device("ntap1", {"w": "5u", "l": "1u"}, x, TIE_Y)
    via(x + 2.5, TIE_Y + 0.5, "Metal1", "Metal2")
    box("Metal2", x + 2.15, VDD_Y, x + 2.85, TIE_Y + 0.5)
label("VDD", 20.0, TIE_Y + 0.5)
box("NWell", 14.5, Y5 - 1.0, 70.5, TIE_Y + 1.5)

# REFERENCE DIVIDER
# xrtop is drawn as three straight 55u segments, which LVS merges: from
# div_top on the right, turning at the top and at the bottom, to vcasc.
BANK_Y = 10.0
rb_x, ref_tail_pad, rb_vss_pad = resistor(1, 66, BANK_X, BANK_Y)
mid_x, vrefc_pad, _ = resistor(1, 30, BANK_X + 2.5, BANK_Y + 25)
top3_x, _, vcasc_pad = resistor(1, 55, BANK_X + 5.0, BANK_Y)
top2_x, bottom_pad, top_pad = resistor(1, 55, BANK_X + 7.5, BANK_Y)
top1_x, div_pad, _ = resistor(1, 55, BANK_X + 10.0, BANK_Y)
box("Metal1", top2_x, top_pad - 0.15, top1_x, top_pad + 0.15)
box("Metal1", top3_x, bottom_pad - 0.15, top2_x, bottom_pad + 0.15)
for x, y in ((top1_x, div_pad), (top3_x, vcasc_pad), (mid_x, vcasc_pad), (mid_x, vrefc_pad),
             (rb_x, ref_tail_pad), (rb_x, rb_vss_pad)):
    via(x, y, "Metal1", "Metal3")
vertical(DIV_X, div_pad - 0.15, NEAR5)
horizontal(div_pad, top1_x, DIV_X + 0.15, 0.3, "Metal3")

# CAPACITORS
# Each top plate is reached by a TopMetal1 strap to a stack beyond its
# Metal5 plate, each bottom plate by a Metal5 tab to a VSS riser.
for x, y, side in ((CAP_X, 1.0, 26), (CAP_X, 30.0, 70.7), (CASC_X, 1.0, 15)):  # xcref, xcint, xccasc
    device("cmim", {"w": f"{side}u", "l": f"{side}u"}, x, y)

VREFC_STRAP, VINT_STRAP = 14.0, 60.8
for y, plate_x in ((VREFC_STRAP, CAP_X), (VINT_STRAP, CAP_X)):
    box("TopMetal1", STRAP_X - 0.82, y - 0.82, plate_x + 1.0, y + 0.82)
    via(STRAP_X, y, "Metal3", "TopMetal1")
box("TopMetal1", CASC_X + 13.0, CASC_STRAP[1] - 0.82, CASC_STRAP[0] + 0.82, CASC_STRAP[1] + 0.82)
via(*CASC_STRAP, "Metal3", "TopMetal1")

for y in (5.0, 35.0):
    box("Metal5", CAP_VSS_X - 0.35, y - 0.4, CAP_X, y + 0.4)
    via(CAP_VSS_X, y, "Metal3", "Metal5")
vertical(CAP_VSS_X, 5.0, 35.0, 0.5)
box("Metal5", CASC_VSS[0] - 0.35, CASC_VSS[1] - 0.4, CASC_X, CASC_VSS[1] + 0.4)
via(*CASC_VSS, "Metal3", "Metal5")

# VSS SPINE
for y in (0.5, Y3, Y3 + 20, Y4 + 4):
    ptap(SPINE_X, y, 2)
vertical(SPINE_X, 0.5, Y4 + 6, 1.0)
label("VSS", SPINE_X, 1.5)
box("Metal1", 62.7, 76.9, 63.3, 77.5)   # HLDB reaches no device
label("HLDB", 63.0, 77.2)

# TRACKS
track(T_VREFC, [(xmr.gate_x, xmr.gate_y), (mid_x, vrefc_pad), (STRAP_X, VREFC_STRAP)])
track(T_REF, [(rr_x, rr_top), (rb_x, ref_tail_pad)])
track(T_VSS, [(SPINE_X, T_VSS), (rf_x, rf_top), ct_vss, tap(tie_x, 1.5), vss_left, axis_tie3,
              vss_right, right_tie3, CASC_VSS, (CAP_VSS_X, T_VSS)])
track(T_VINT, [(rg_x, rg_top), (VINT_X, T_VINT)])
track(T_VBN, [xmf.gate, xmct.gate, vbn_gl, xmgt.gate, xmft.gate])
track(T_VGL, [vgl, xmgtl.gate])
track(T_FN, [(4.0, fn_pad), q2a.gate, q2b.gate])
track(T_FP, [(1.5, fp_pad), q1a.gate, q1b.gate])

track(T_GMD1, [tap(20.93, B3), tap(20.93, NEAR4), tap(q1b.strips[0], B3)])
riser(tap(q2b.strips[0], B3), tap(q2b.strips[0], NEAR4))
track(T_VCASC, [xmcas1.gate, xmcas2.gate, CASC_STRAP, (mid_x, vcasc_pad), (top3_x, vcasc_pad)])
track(T_VSS34, [(SPINE_X, T_VSS34), axis_tie4, tap(67.0, LOGIC_VSS), (rb_x, rb_vss_pad)])

vertical(VINT_X, T_VINT, T_VINT45)
via(VINT_X, VINT_STRAP, "Metal3", "Metal4")
box("Metal4", VINT_X - 0.35, VINT_STRAP - 0.15, STRAP_X, VINT_STRAP + 0.15)

track(T_GMOUT, [tap(39.97, B4), gm_out_mirror, (SWITCH_AXIS, T_GMOUT)])
track(T_VINT45, [(xsrn.strips[0], T_VINT45), xmf1.gate, (VINT_X, T_VINT45)])
track(T_VFOLLOW, [(xshn.strips[1], T_VFOLLOW), (xmf2.strips[0], T_VFOLLOW), xmf2.gate])
track(T_RUNB, [xsrp.gate, runb_sw, tap(xmrn.strips[1], SW_NEAR), runb_rp])
track(T_RUN, [run_sw, xshp.gate, run_nn, xmrn.gate, xmrp.gate])
track(T_SBY, [xmnn2.gate, xmnp2.gate, xmsd.gate])
track(T_HLD, [xmnn1.gate, xmnp1.gate])
track(T_SBYB, [xmsm.gate, xmsf.gate])
track(T_FMIRROR, [xmfl1.gate, (xmfl1.strips[1], T_FMIRROR), xmfl2.gate, f_mirror_sf])

# THICK GATE OXIDE
# One region for each row, so that no two device regions sit closer than
# the merge distance.
for x1, y1, x2, y2 in ((2.4, -0.6, 27.5, 7.6), (6.0, Y3 - 0.55, 53.0, Y3 + 30.55),
                       (14.5, Y4 - 0.55, 56.0, R4_TOP + 0.55), (58.3, R4_TOP - 1.05, 65.9, R4_TOP + 0.55),
                       (14.5, Y5 - 0.65, 70.5, Y5 + 10.65)):
    box("ThickGateOx", x1, y1, x2, y2)

out = Path(sys.argv[1])
out.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(out))
