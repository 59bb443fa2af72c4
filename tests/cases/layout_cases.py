# ---------------------------------------------------------------------------
# layout_cases.py    small GDS cases for the layout check
# ---------------------------------------------------------------------------

import os
import random
import sys

import klayout.db as db

# ---------------------------------------------------------------- layers

DIFF, TAP        = (65, 20), (65, 44)
PSDM, NSDM       = (94, 20), (93, 44)
POLY, LICON      = (66, 20), (66, 44)
LI, MCON, MET1   = (67, 20), (67, 44), (68, 20)
MET2             = (69, 20)
LABEL = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5)}

# ---------------------------------------------------------------- unit geometry (um)

# One nfet unit about its gate centre: L 0.5, W 1.0, diffusion 0.29 beyond the gate, the
# gate contact above on a poly pad, S/D contacts 0.145 from the gate (drain left).
GATE_L      = 0.5
GATE_W      = 1.0
DIFF_HALF   = 0.54
SD_X        = 0.395
PAD_Y       = 0.80
PITCH       = 1.5
RING_W      = 0.3
ROW1_Y      = 9.0
ROW2_Y      = 5.5
RING_TOP    = 15.0


class Case:
    def __init__(self, top="small"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(top)
        self.unit = self.make_unit("nunit", False)
        self.dummy = self.make_unit("ndummy", True)
        self.skip = set()
        self.texts = []

    def layer_index(self, layer):
        return self.layout.layer(*layer)

    def rect(self, cell, layer, x1, y1, x2, y2):
        cell.shapes(self.layer_index(layer)).insert(db.DBox(x1, y1, x2, y2))

    def square(self, cell, layer, x, y, s=0.17):
        self.rect(cell, layer, x - s / 2, y - s / 2, x + s / 2, y + s / 2)

    def label(self, layer, text, x, y):
        self.texts.append((layer, text, x, y))

    def make_unit(self, name, dummy):
        c = self.layout.create_cell(name)
        self.rect(c, DIFF, -DIFF_HALF, -GATE_W / 2, DIFF_HALF, GATE_W / 2)
        self.rect(c, NSDM, -DIFF_HALF - 0.125, -GATE_W / 2 - 0.125, DIFF_HALF + 0.125,
                  GATE_W / 2 + 0.125)
        self.rect(c, POLY, -GATE_L / 2, -GATE_W / 2 - 0.13, GATE_L / 2, PAD_Y + 0.15)
        self.square(c, LICON, 0, PAD_Y)
        self.rect(c, LI, -0.2, PAD_Y - 0.13, 0.2, PAD_Y + 0.13)
        for x in (-SD_X, SD_X):
            self.square(c, LICON, x, 0)
            self.rect(c, LI, x - 0.085, -0.4, x + 0.085, 0.4)
        if dummy:
            self.rect(c, LI, -SD_X - 0.085, -0.4, SD_X + 0.085, PAD_Y + 0.13)
        return c

    # A unit named inst at gate centre x y; nets labels its gate, drain and source.
    def place(self, inst, x, y, g, d, s, in_gate=False):
        t = db.DCellInstArray(self.unit.cell_index(), db.DTrans(x, y))
        i = self.top.insert(t)
        i.set_property(61, inst)
        if in_gate:
            self.square(self.top, MCON, x, y + PAD_Y)
        else:
            self.label(LI, g, x, y + PAD_Y)
        self.label(LI, d, x - SD_X, y)
        self.label(LI, s, x + SD_X, y)

    def place_dummy(self, inst, x, y, net="VSS"):
        i = self.top.insert(db.DCellInstArray(self.dummy.cell_index(), db.DTrans(x, y)))
        i.set_property(61, inst)
        self.label(LI, net, x, y)

    # The p+ (or n+) tap ring from 0 0 to rx RING_TOP, RING_W wide, with contacts along its
    # bottom and li and metal1 all round; gap (x1 x2) leaves the tap open on the top side.
    def ring(self, rx, select=PSDM, gap=None):
        w = RING_W
        sides = [(0, 0, rx, w), (0, RING_TOP - w, rx, RING_TOP), (0, 0, w, RING_TOP),
                 (rx - w, 0, rx, RING_TOP)]
        tap = db.Region()
        for s in sides:
            tap += db.Region(db.DBox(*s).to_itype(self.layout.dbu))
        if gap is not None:
            cut = db.DBox(gap[0], RING_TOP - w, gap[1], RING_TOP).to_itype(self.layout.dbu)
            tap -= db.Region(cut)
        for layer in (TAP, select):
            self.top.shapes(self.layer_index(layer)).insert(tap.merged())
        for s in sides:
            self.rect(self.top, LI, *s)
            self.rect(self.top, MET1, *s)
        x = 1.0
        while x < rx - 0.9:
            self.square(self.top, LICON, x, w / 2)
            self.square(self.top, MCON, x, w / 2)
            x += 1.0
        self.label(MET1, "VSS", w / 2, RING_TOP / 2)

    # A pair row: dummy A B B A dummy from x0 at y; shift moves the last A unit by dx dy,
    # right_dummy puts the right dummy that far from the last A (None: no right dummy),
    # between puts a unit of another device in the middle.
    def pair_row(self, a, b, x0, y, nets_a, nets_b, in_gate, shift=(0, 0), right_dummy=PITCH,
                 between=False):
        names = [a, b, b, a]
        if between:
            names = [a, b, "mx", b, a]
        count = {}
        self.place_dummy("DUMMY_%s_l" % a, x0, y)
        xs = []
        for k, n in enumerate(names):
            x = x0 + (k + 1) * PITCH
            yy = y
            if k == len(names) - 1:
                x += shift[0]
                yy += shift[1]
            count[n] = count.get(n, 0) + 1
            if n == "mx":
                self.place("mx_1", x, yy, "VB", "x3", "VSS")
                continue
            nets = nets_a if n == a else nets_b
            self.place("%s_%d" % (n, count[n]), x, yy, in_gate=in_gate, **nets)
            xs.append((x, yy))
        if right_dummy is not None:
            self.place_dummy("DUMMY_%s_r" % a, x + right_dummy, y)
        return xs

    # IN: a metal1 bus over the gate contacts, a riser up from its middle, VSS metal2 over
    # the riser and the bus under it (plates: list of y ranges; default one plate over all).
    def in_route(self, gates, plates=None):
        y = gates[0][1] + PAD_Y
        x1 = min(g[0] for g in gates) - 0.2
        x2 = max(g[0] for g in gates) + 0.2
        self.rect(self.top, MET1, x1, y - 0.15, x2, y + 0.15)
        xm = (min(g[0] for g in gates) + max(g[0] for g in gates)) / 2
        top = gates[0][1] + 4.65
        self.rect(self.top, MET1, xm - 0.15, y - 0.15, xm + 0.15, top)
        self.label(MET1, "IN", xm, top - 0.1)
        if plates is None:
            plates = [(gates[0][1] + 0.5, top + 0.25)]
        for p1, p2 in plates:
            self.rect(self.top, MET2, xm - 0.5, p1, xm + 0.5, p2)
            self.label(MET2, "VSS", xm, (p1 + p2) / 2)

    # An IN metal1 wire (x 3..8, y 1.9..2.1) between VSS metal1 lines gap um away; other
    # puts a metal1 line of another net 0.6 um beyond the wire's right end.
    def flank(self, gap, other=False):
        self.rect(self.top, MET1, 3.0, 1.9, 8.0, 2.1)
        self.label(MET1, "IN", 5.5, 2.0)
        for y1, y2 in ((1.9 - gap - 0.3, 1.9 - gap), (2.1 + gap, 2.1 + gap + 0.3)):
            self.rect(self.top, MET1, 2.5, y1, 8.5, y2)
            self.label(MET1, "VSS", 5.5, (y1 + y2) / 2)
        if other:
            self.rect(self.top, MET1, 8.6, 1.5, 8.9, 2.5)
            self.label(MET1, "OTH", 8.75, 2.0)

    def write(self, path):
        for layer, text, x, y in self.texts:
            if text in self.skip:
                continue
            self.top.shapes(self.layout.layer(*LABEL[layer])).insert(db.DText(text, x, y))
        self.layout.write(path)


PAIR_A = dict(g="IN", d="x1", s="VSS")
PAIR_B = dict(g="IN", d="x2", s="VSS")
PAIR_C = dict(g="VB", d="y1", s="VSS")
PAIR_D = dict(g="VB", d="y2", s="VSS")


# The small cell: a p+ ring, the pair row ma/mb on IN with its bus and riser under VSS
# metal2, optionally a second pair row mc/md. Keyword options vary one feature.
def small(x0=1.05, rx=12.0, select=PSDM, gap=None, shift=(0, 0),
          right_dummy=PITCH, between=False, plates=None, flank=None, other=False,
          second=None, outside=False, skip=()):
    c = Case()
    c.ring(rx, select, gap)
    gates = c.pair_row("ma", "mb", x0, ROW1_Y, PAIR_A, PAIR_B, True, shift, right_dummy, between)
    c.in_route(gates, plates)
    if second is not None:
        c.pair_row("mc", "md", x0, ROW2_Y, PAIR_C, PAIR_D, False, second)
    if flank is not None:
        c.flank(flank, other)
    if outside:
        x, y = rx + 2.0, 6.5
        t = db.DCellInstArray(c.unit.cell_index(), db.DTrans(x, y))
        c.top.insert(t).set_property(61, "mo_1")
        c.label(LI, "IN", x, y + PAD_Y)
        c.label(LI, "x9", x - SD_X, y)
        c.label(LI, "VSS", x + SD_X, y)
    c.skip = set(skip)
    return c


CASES = {
    "good":             dict(),
    "least_left":       dict(x0=1.05, rx=10.6),
    "least_right":      dict(x0=2.05, rx=10.6),
    "ring_gap":         dict(gap=(4.0, 5.0)),
    "ring_none":        dict(select=NSDM),
    "ring_outside":     dict(outside=True),
    "shield_gap":       dict(plates=[(ROW1_Y + 1.2, ROW1_Y + 2.5), (ROW1_Y + 3.0, ROW1_Y + 4.9)]),
    "sliver_inside":    dict(plates=[(ROW1_Y + 1.2, ROW1_Y + 4.65 - 0.033)]),
    "sliver_past":      dict(plates=[(ROW1_Y + 1.2, ROW1_Y + 4.65 - 0.034)]),
    "flank_inside":     dict(flank=0.70),
    "flank_past":       dict(flank=0.71),
    "flank_other":      dict(flank=0.70, other=True),
    "centroid_inside":  dict(shift=(0.098, 0)),
    "centroid_past":    dict(shift=(0.102, 0)),
    "no_dummy":         dict(right_dummy=None),
    "dummy_inside":     dict(right_dummy=2.70),
    "dummy_past":       dict(right_dummy=2.71),
    "row_inside":       dict(shift=(0, 0.010)),
    "row_past":         dict(shift=(0, 0.011)),
    "between":          dict(between=True),
    "worst_ab":         dict(shift=(0.040, 0), second=(0.080, 0)),
    "worst_ba":         dict(shift=(0.080, 0), second=(0.040, 0)),
    "no_in_label":      dict(skip=("IN",)),
    "no_vss_label":     dict(skip=("VSS",)),
}

GENERATED = "# generated by tests/cases/layout_cases.py; do not edit\n"

SIZES_HEAD = GENERATED + """# ---------------------------------------------------------------------------
# sizes.tcl    small: cell of the layout check tests
# ---------------------------------------------------------------------------
cell %s
ports {IN VSS}
devices {
"""

DEVICES = [
    ("ma", "d x1 g IN s VSS", 2),
    ("mb", "d x2 g IN s VSS", 2),
    ("mc", "d y1 g VB s VSS", 2),
    ("md", "d y2 g VB s VSS", 2),
    ("mx", "d x3 g VB s VSS", 1),
]


def sizes_text(cell="small", m_of=None, broken=None):
    text = SIZES_HEAD % cell
    for name, nets, m in DEVICES:
        m = (m_of or {}).get(name, m)
        line = "    %-5s {model sky130_fd_pr__nfet_01v8 %s b VSS wf 1e-06 l 5e-07 m %d role pair}" \
            % (name, nets, m)
        if broken == name:
            line = "    %-5s {model sky130_fd_pr__nfet_01v8 %s b VSS wf 1e-06 l}" % (name, nets)
        text += line + "\n"
    return text + "}\n"


def layout_text(pairs):
    text = GENERATED + """# ---------------------------------------------------------------------------
# layout.tcl    small: pair rows named for the layout check
# ---------------------------------------------------------------------------

main {
    set S [read_sizes cells/small/sizes.tcl]
    begin [dict get $S cell]
"""
    for a, b in pairs:
        text += "    lassign [cc_rows %s %s [dict get $S devices %s m] 1 dummy:VSS] row_%s\n" \
            % (a, b, a, a)
    return text + "}\n"


def write_text(path, text):
    with open(path, "w") as f:
        f.write(text)


def main(out):
    os.makedirs(out, exist_ok=True)
    for name, options in CASES.items():
        small(**options).write(os.path.join(out, name + ".gds"))
    write_text(os.path.join(out, "empty.gds"), "")
    rng = random.Random(1)
    with open(os.path.join(out, "garbled.gds"), "wb") as f:
        f.write(bytes(rng.randrange(256) for _ in range(4096)))

    write_text(os.path.join(out, "small.sizes.tcl"), sizes_text())
    write_text(os.path.join(out, "count.sizes.tcl"), sizes_text(m_of={"ma": 3}))
    write_text(os.path.join(out, "othercell.sizes.tcl"), sizes_text(cell="nosuch"))
    write_text(os.path.join(out, "unparsed.sizes.tcl"), sizes_text(broken="mb"))
    write_text(os.path.join(out, "brace.sizes.tcl"),
               sizes_text().replace("m 2 role pair}\n    mb", "m 2 role pair\n    mb", 1))

    write_text(os.path.join(out, "pair.layout.tcl"), layout_text([("ma", "mb")]))
    write_text(os.path.join(out, "two.layout.tcl"), layout_text([("ma", "mb"), ("mc", "md")]))
    write_text(os.path.join(out, "absent.layout.tcl"), layout_text([("ma", "mz")]))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.stderr.write("usage: layout_cases.py OUTDIR\n")
        sys.exit(2)
    main(sys.argv[1])
