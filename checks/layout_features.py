# ---------------------------------------------------------------------------
# layout_features.py    guard ring, IN shield and matched pairs
# ---------------------------------------------------------------------------

import argparse
import math
import os
import re
import sys

try:
    import klayout.db as db
except ImportError as e:
    print("input: %s cannot import klayout.db: %s" % (sys.executable, e))
    print("layout check: FAIL")
    sys.exit(1)

# ---------------------------------------------------------------- rules (um)

FLANK_DISTANCE    = 0.9     # VSS on both sides, other nets kept this far
ZONE_GROW         = 0.5     # device zone beyond an instance's box
SLIVER_AREA       = 0.01    # um2; unshielded pieces below it are ignored
CENTROID_TOL      = 0.05    # pair centroids apart at most
ROW_TOL           = 0.01    # gate centres on one row
NEIGHBOUR_PITCHES = 2       # a row's end neighbour lies this many unit pitches away at most
DIFF_SPACING      = 0.27    # difftap.3; unit pitch = diffusion width + this

# ---------------------------------------------------------------- layers

DRAWN = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "psdm": (94, 20),
    "nsdm": (93, 44), "poly": (66, 20), "polyres": (66, 13), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "via4": (71, 44), "met5": (72, 20), "capm": (89, 44),
}
LABELS   = {"li": 67, "met1": 68, "met2": 69, "met3": 70, "met4": 71, "met5": 72}
METALS   = ["li", "met1", "met2", "met3", "met4", "met5"]

# Via3 over capm joins the MIM top plate to metal4, not the metal3 bottom plate under it.
CONNECT = [
    ("polyc", "licon"), ("sd", "licon"), ("tap", "licon"), ("licon", "li"),
    ("li", "mcon"), ("mcon", "met1"), ("met1", "via"), ("via", "met2"),
    ("met2", "via2"), ("via2", "met3"), ("met3", "via3m3"), ("via3m3", "met4"),
    ("capm", "via3cap"), ("via3cap", "met4"), ("met4", "via4"), ("via4", "met5"),
]


class InputError(Exception):
    pass


class ArgumentParser(argparse.ArgumentParser):
    def error(self, message):
        raise InputError(message)


# ---------------------------------------------------------------- sizes and layout script

# Split Tcl list text into words [(word, line)], braces and quotes grouping.
def tcl_words(text, line0, path):
    words = []
    i, n, line = 0, len(text), line0
    while True:
        while i < n and text[i] in " \t\r\n":
            if text[i] == "\n":
                line += 1
            i += 1
        if i >= n:
            return words
        start_line = line
        if text[i] == "{":
            depth, j = 1, i + 1
            while j < n and depth:
                if text[j] == "\\":
                    j += 1
                elif text[j] == "{":
                    depth += 1
                elif text[j] == "}":
                    depth -= 1
                j += 1
            if depth:
                raise InputError("%s: line %d: unmatched open brace" % (path, start_line))
            word = text[i + 1:j - 1]
        elif text[i] == '"':
            j = i + 1
            while j < n and text[j] != '"':
                j += 2 if text[j] == "\\" else 1
            if j >= n:
                raise InputError("%s: line %d: unmatched quote" % (path, start_line))
            j += 1
            word = text[i + 1:j - 1]
        else:
            j = i
            while j < n and text[j] not in " \t\r\n":
                if text[j] in "{}\"":
                    raise InputError("%s: line %d: '%s' inside a word"
                                     % (path, start_line, text[j]))
                j += 1
            word = text[i:j]
        if j < n and text[j] not in " \t\r\n":
            raise InputError("%s: line %d: no space after a braced or quoted word"
                             % (path, start_line))
        line += text[i:j].count("\n")
        words.append((word, start_line))
        i = j


# A Tcl dict as {key: (value, line)}; an odd count names the line of the last key.
def tcl_dict(text, line0, path, what):
    words = tcl_words(text, line0, path)
    if len(words) % 2:
        raise InputError("%s: line %d: %s does not parse as a dict (odd count)"
                         % (path, words[-1][1], what))
    d = {}
    for k in range(0, len(words), 2):
        d[words[k][0]] = (words[k + 1][0], words[k + 1][1])
    return d


# Read a sizes file: {cell, ports, devices {name: {key: value}}}.
def read_sizes(path):
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise InputError("cannot read sizes %s: %s" % (path, e.strerror))
    body = "\n".join("" if l.lstrip().startswith("#") else l for l in text.split("\n"))
    top = tcl_dict(body, 1, path, "the file")
    for key in ("cell", "ports", "devices"):
        if key not in top:
            raise InputError("%s: no key %s" % (path, key))
    devices = {}
    for name, (value, line) in tcl_dict(top["devices"][0], top["devices"][1], path,
                                        "devices").items():
        dev = tcl_dict(value, line, path, "device %s" % name)
        devices[name] = {k: v for k, (v, _) in dev.items()}
        devices[name]["_line"] = line
    ports = [w for w, _ in tcl_words(top["ports"][0], top["ports"][1], path)]
    return {"cell": top["cell"][0], "ports": ports, "devices": devices}


# Pairs named by the cc_rows calls of a layout script: [(a, b, line)].
def read_pairs(path):
    try:
        with open(path) as f:
            lines = f.read().split("\n")
    except OSError as e:
        raise InputError("cannot read layout script %s: %s" % (path, e.strerror))
    pairs = []
    for k, line in enumerate(lines, 1):
        if line.lstrip().startswith("#"):
            continue
        for m in re.finditer(r"\bcc_rows\s+(\S+)\s+(\S+)", line):
            a, b = m.group(1), m.group(2).rstrip("]")
            for name in (a, b):
                if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name):
                    raise InputError("%s: line %d: cc_rows names '%s', not a device"
                                     % (path, k, name))
            pairs.append((a, b, k))
    return pairs


# The d, g, s nets and m of a pair device.
def pair_device(sizes, name, sizes_path, where):
    if name not in sizes["devices"]:
        raise InputError("%s: pair device %s (%s) is not in the sizes" % (sizes_path, name, where))
    d = sizes["devices"][name]
    for key in ("d", "g", "s", "m"):
        if key not in d:
            raise InputError("%s: line %d: device %s has no %s"
                             % (sizes_path, d["_line"], name, key))
    if not re.fullmatch(r"[1-9][0-9]*", d["m"]):
        raise InputError("%s: line %d: device %s: m '%s' is not a whole number of at least 1"
                         % (sizes_path, d["_line"], name, d["m"]))
    return {"d": d["d"], "g": d["g"], "s": d["s"], "m": int(d["m"])}


# ---------------------------------------------------------------- geometry helpers

class Cell:
    # Read the GDS, extract nets from the drawn layers and labels of the top cell.
    def __init__(self, path, name):
        if not os.path.isfile(path):
            raise InputError("cannot read GDS %s: no such file" % path)
        if os.path.getsize(path) == 0:
            raise InputError("GDS %s is empty (0 bytes)" % path)
        self.layout = db.Layout()
        try:
            self.layout.read(path)
        except Exception as e:
            first = str(e).strip().split("\n")[0]
            raise InputError("cannot read GDS %s: %s" % (path, first))
        if self.layout.cells() == 0:
            raise InputError("GDS %s holds no cell" % path)
        tops = [c.name for c in self.layout.top_cells()]
        if not self.layout.has_cell(name) or name not in tops:
            raise InputError("GDS %s has no top cell %s (top cells: %s)"
                             % (path, name, " ".join(tops) or "none"))
        self.dbu = self.layout.dbu
        self.top = self.layout.cell(name)
        self.r = {k: self.region(*ld) for k, ld in DRAWN.items()}
        self.r["polyc"] = self.r["poly"] - self.r["polyres"]
        self.r["sd"] = self.r["diff"] - self.r["poly"]
        self.r["gate"] = (self.r["poly"] & self.r["diff"]).merged()
        self.r["via3cap"] = self.r["via3"] & self.r["capm"]
        self.r["via3m3"] = self.r["via3"] - self.r["capm"]
        self.texts = {k: self.label_texts(l) for k, l in LABELS.items()}
        self.extract(name)

    def region(self, layer, datatype):
        i = self.layout.find_layer(layer, datatype)
        if i is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(i))

    def label_texts(self, layer):
        t = db.Texts()
        for dt in (5, 16):
            i = self.layout.find_layer(layer, dt)
            if i is not None:
                t += db.Texts(self.top.begin_shapes_rec(i))
        return t

    def extract(self, name):
        self.l2n = db.LayoutToNetlist(name, self.dbu)
        used = set(a for a, b in CONNECT) | set(b for a, b in CONNECT)
        for k in sorted(used):
            self.l2n.register(self.r[k], k)
            self.l2n.connect(self.r[k])
        for a, b in CONNECT:
            self.l2n.connect(self.r[a], self.r[b])
        for k, t in self.texts.items():
            self.l2n.register(t, k + "_label")
            self.l2n.connect(self.r[k], t)
        self.l2n.extract_netlist()
        self.circuit = self.l2n.netlist().circuit_by_name(name)
        self.nets = list(self.circuit.each_net()) if self.circuit else []
        self.cache = {}

    # Names a net carries from its labels.
    @staticmethod
    def names(net):
        return set(net.name.split(",")) if net is not None and net.name else set()

    def labels_named(self, name):
        out = []
        for k, t in self.texts.items():
            for text in t.each():
                if text.string == name:
                    out.append((k, text))
        return out

    # Shapes on layer of every net labelled name.
    def of_net(self, name, layer):
        key = (name, layer)
        if key not in self.cache:
            r = db.Region()
            for net in self.nets:
                if name in self.names(net):
                    r += self.l2n.shapes_of_net(net, self.r[layer], True)
            self.cache[key] = r.merged()
        return self.cache[key]

    def probe(self, layer, polygon):
        return self.l2n.probe_net(self.r[layer], inner_point(polygon))

    def um(self, v):
        return v * self.dbu

    def dbu_of(self, u):
        return int(round(u / self.dbu))

    def box_text(self, b):
        return "(%.3f, %.3f; %.3f, %.3f) um" % (self.um(b.left), self.um(b.bottom),
                                               self.um(b.right), self.um(b.top))


# A point inside a polygon: the vertex mean of its first trapezoid.
def inner_point(polygon):
    piece = polygon.decompose_trapezoids()[0]
    pts = list(piece.each_point())
    return db.Point(int(round(sum(p.x for p in pts) / len(pts))),
                    int(round(sum(p.y for p in pts) / len(pts))))


def point_segment(p, a, b):
    dx, dy = b.x - a.x, b.y - a.y
    if dx == 0 and dy == 0:
        return math.hypot(p.x - a.x, p.y - a.y)
    t = max(0.0, min(1.0, ((p.x - a.x) * dx + (p.y - a.y) * dy) / float(dx * dx + dy * dy)))
    return math.hypot(p.x - a.x - t * dx, p.y - a.y - t * dy)


# Least distance (dbu) between two sets of edges that do not cross.
def edges_distance(ea, eb):
    best = None
    for e in ea:
        for f in eb:
            d = min(point_segment(e.p1, f.p1, f.p2), point_segment(e.p2, f.p1, f.p2),
                    point_segment(f.p1, e.p1, e.p2), point_segment(f.p2, e.p1, e.p2))
            if best is None or d < best:
                best = d
    return best


def half_outline(cell, region):
    return sum(cell.um(p.perimeter()) / 2.0 for p in region.each())


# ---------------------------------------------------------------- (a) guard ring

def check_ring(cell, out, fail):
    in_gates = (cell.of_net("IN", "polyc") & cell.r["gate"]).merged()
    contacts = []
    for layer in ["licon", "mcon", "via", "via2", "via3m3", "via3cap"]:
        name = "via3" if layer.startswith("via3") else layer
        for p in cell.of_net("IN", layer).each():
            contacts.append((name, p))
    targets = [("gate", p) for p in in_gates.each()] + contacts
    if not targets:
        fail("guard ring: no IN gate or contact found to enclose")
        return
    target_region = db.Region([p for _, p in targets])

    ptap = ((cell.of_net("VSS", "tap") & cell.r["psdm"]) - cell.r["nwell"]).merged()
    if ptap.is_empty():
        fail("guard ring: none (no p+ tap on VSS)")
        return
    polys = sorted(ptap.each(), key=lambda p: -p.bbox().area())
    closed = [p for p in polys if p.holes() > 0]

    for ring in closed:
        inside = db.Region(db.Polygon(list(ring.each_point_hull()))) - db.Region(ring)
        if target_region.not_inside(inside).is_empty():
            report_ring(cell, ring, inside, targets, len(contacts), in_gates.count(), out)
            return

    ring = polys[0]
    if ring.holes() > 0:
        inside = db.Region(db.Polygon(list(ring.each_point_hull()))) - db.Region(ring)
        out("ring_closed = yes")
        out("ring_size_um = %.3f x %.3f" % (cell.um(ring.bbox().width()),
                                            cell.um(ring.bbox().height())))
        missing = [(k, p) for k, p in targets if db.Region(p).not_inside(inside).count()]
        places = ", ".join("%s at %s" % (k, cell.box_text(p.bbox())) for k, p in missing[:10])
        more = "" if len(missing) <= 10 else " and %d more" % (len(missing) - 10)
        fail("guard ring: does not enclose %d of %d IN gates and contacts: %s%s"
             % (len(missing), len(targets), places, more))
        return

    # Not closed. The gap is what no p+ tap on VSS covers in the outer band of the
    # candidate's box, as wide as the candidate's widest strip; only pieces that reach
    # the box's outline count, so that a narrower side leaves no inner sliver.
    box = ring.bbox()
    lo, hi = 0, min(box.width(), box.height()) // 2 + 1
    while hi - lo > 1:
        k = (lo + hi) // 2
        if db.Region(ring).sized(-k).is_empty():
            hi = k
        else:
            lo = k
    core = db.Region(ring).sized(-lo)
    width = 2 * lo + max(1, int(round(2.0 * core.area() / core.perimeter()))) if lo else 2
    band = db.Region(box) - db.Region(box.enlarged(-width, -width))
    gaps = (band - ptap).merged().interacting(db.Region(box).edges())
    out("ring_closed = no")
    out("ring_size_um = %.3f x %.3f" % (cell.um(box.width()), cell.um(box.height())))
    if gaps.is_empty():
        fail("guard ring: not closed, the largest p+ tap on VSS at %s has no hole"
             % cell.box_text(box))
    else:
        fail("guard ring: not closed, gap at %s"
             % ", ".join(cell.box_text(g.bbox()) for g in gaps.each()))


def report_ring(cell, ring, inside, targets, n_contacts, n_gates, out):
    box = ring.bbox()
    hole_edges = list(inside.edges().each())
    least, where = None, None
    for kind, p in targets:
        d = edges_distance(list(db.Region(p).edges().each()), hole_edges)
        if least is None or d < least:
            least, where = d, (kind, p)
    out("ring_closed = yes")
    out("ring_size_um = %.3f x %.3f" % (cell.um(box.width()), cell.um(box.height())))
    out("ring_in_gates = %d" % n_gates)
    out("ring_in_contacts = %d" % n_contacts)
    out("ring_least_distance_um = %.3f (IN %s at %s)"
        % (cell.um(least), where[0], cell.box_text(where[1].bbox())))


# ---------------------------------------------------------------- (b) shield

# Zones of the instances in the top cell that hold a terminal on IN.
def device_zones(cell):
    terms = cell.of_net("IN", "polyc") & cell.r["gate"]
    terms += cell.of_net("IN", "sd")
    terms += cell.of_net("IN", "capm")
    terms += cell.of_net("IN", "met3") & cell.r["capm"]
    zones = db.Region()
    grow = cell.dbu_of(ZONE_GROW)
    names = []
    for inst in cell.top.each_inst():
        box = inst.bbox()
        if not (terms & db.Region(box)).is_empty():
            zones += db.Region(box.enlarged(grow, grow))
            names.append(str(inst.property(61) or inst.cell.name))
    return zones.merged(), names


def check_shield(cell, out, fail):
    zones, names = device_zones(cell)
    out("shield_device_zones = %d (%s), instance boxes grown by %.3f um"
        % (len(names), " ".join(sorted(names)) or "none", ZONE_GROW))
    out("shield_flank_distance_um = %.3f" % FLANK_DISTANCE)
    out("shield_sliver_limit_um2 = %.3f (unshielded pieces under it are ignored)" % SLIVER_AREA)
    d = cell.dbu_of(FLANK_DISTANCE)
    sliver = SLIVER_AREA / (cell.dbu * cell.dbu)
    own = {m: cell.of_net("IN", m) for m in METALS}
    vss = {m: cell.of_net("VSS", m) for m in METALS}
    other = {m: (cell.r[m] - own[m] - vss[m]).merged() for m in METALS}
    slivers = 0
    for k, layer in enumerate(METALS):
        routing = (own[layer] - zones).merged()
        covered = db.Region()
        for h in range(k + 1, len(METALS)):
            covered += routing & own[METALS[h]]
            between = db.Region()
            for j in range(k + 1, h):
                between += other[METALS[j]]
            covered += (routing & vss[METALS[h]]) - between
        covered.merge()
        rest = (routing - covered).merged()

        # flanking: VSS within d above and below, or left and right
        v = vss[layer]
        above = v.minkowski_sum(db.Edge(0, -d, 0, 0))
        below = v.minkowski_sum(db.Edge(0, 0, 0, d))
        left = v.minkowski_sum(db.Edge(0, 0, d, 0))
        right = v.minkowski_sum(db.Edge(-d, 0, 0, 0))
        flank = ((above & below) | (left & right)).merged()
        # Sizing mode 1 cuts corners on the tangent of the circle of radius d, so the
        # grown region holds every point within d of another net.
        near_other = other[layer].sized(d, 1)
        flanked = ((rest & flank) - near_other).merged()
        bare = (rest - flanked).merged()

        small = db.Region([p for p in bare.each() if p.area() < sliver])
        slivers += small.count()
        out("shield_%s_um = routing %.3f, covered %.3f, flanked %.3f, unshielded %.3f"
            " (slivers %.3f)" % (layer, half_outline(cell, routing), half_outline(cell, covered),
                                 half_outline(cell, flanked), half_outline(cell, bare),
                                 half_outline(cell, small)))
        for p in bare.each():
            if p.area() >= sliver:
                fail("shield: IN not shielded on %s, %.3f um at %s"
                     % (layer, cell.um(p.perimeter()) / 2.0, cell.box_text(p.bbox())))
    out("shield_slivers_ignored = %d" % slivers)


# ---------------------------------------------------------------- (c) pairs

# Every MOS unit: gate centre, gate net, S/D nets and diffusion width (dbu).
def mos_units(cell):
    units = []
    for gate in cell.r["gate"].each():
        g = cell.probe("polyc", gate)
        sd = [cell.probe("sd", p) for p in cell.r["sd"].interacting(db.Region(gate)).each()]
        diff = cell.r["diff"].interacting(db.Region(gate))
        width = max((p.bbox().width() for p in diff.each()), default=gate.bbox().width())
        c = gate.bbox().center()
        ids = set(n.cluster_id for n in [g] + sd if n is not None)
        units.append({
            "id": len(units), "x": c.x, "y": c.y, "g": g, "sd": sd,
            "pitch": width + cell.dbu_of(DIFF_SPACING),
            "dummy": g is not None and len(sd) == 2 and None not in sd and len(ids) == 1,
            "gname": sorted(cell.names(g)), "sdnames": [sorted(cell.names(n)) for n in sd],
        })
    return units


def is_device(unit, dev):
    if len(unit["sd"]) != 2 or dev["g"] not in unit["gname"]:
        return False
    a, b = unit["sdnames"]
    return (dev["d"] in a and dev["s"] in b) or (dev["s"] in a and dev["d"] in b)


def rows_of(cell, units):
    tol = cell.dbu_of(ROW_TOL)
    rows = []
    for u in sorted(units, key=lambda u: (u["y"], u["x"])):
        if rows and u["y"] - rows[-1][0]["y"] <= tol:
            rows[-1].append(u)
        else:
            rows.append([u])
    return [sorted(r, key=lambda u: u["x"]) for r in rows]


def check_pairs(cell, sizes, pairs, sizes_path, layout_path, out, fail):
    if not pairs:
        fail("pairs: none named (no cc_rows call in %s)" % layout_path)
        return
    devs = {}
    for a, b, line in pairs:
        for name in (a, b):
            devs[name] = pair_device(sizes, name, sizes_path,
                                     "cc_rows on line %d of %s" % (line, layout_path))
        if devs[a]["g"] == devs[b]["g"] and sorted([devs[a]["d"], devs[a]["s"]]) == \
                sorted([devs[b]["d"], devs[b]["s"]]):
            raise InputError("%s: pair %s/%s: both devices have the same nets" % (sizes_path, a, b))
    units = mos_units(cell)
    rows = rows_of(cell, units)
    out("pair_tolerance_um = %.3f" % CENTROID_TOL)
    out("mos_units = %d in %d rows" % (len(units), len(rows)))
    worst = None
    for a, b, line in pairs:
        tag = "pair %s/%s" % (a, b)
        key = "pair_%s_%s" % (a, b)
        found = {a: [u for u in units if is_device(u, devs[a])],
                 b: [u for u in units if is_device(u, devs[b])]}
        of = {u["id"]: name for name in (a, b) for u in found[name]}
        for name in (a, b):
            n, m = len(found[name]), devs[name]["m"]
            if n != m:
                fail("%s: found %d unit%s of %s, sizes say %d"
                     % (tag, n, "" if n == 1 else "s", name, m))
        dummies = 0
        for row in rows:
            mine = [i for i, u in enumerate(row) if u["id"] in of]
            if not mine:
                continue
            y = cell.um(row[mine[0]]["y"])
            count = {name: sum(1 for i in mine if of[row[i]["id"]] == name) for name in (a, b)}
            out("%s_row_y_%.3f = %s %d, %s %d" % (key, y, a, count[a], b, count[b]))
            first, last = mine[0], mine[-1]
            for i in range(first + 1, last):
                if i not in mine:
                    fail("%s: row at y=%.3f um has a unit of another device at x=%.3f um"
                         % (tag, y, cell.um(row[i]["x"])))
            for side, j, i in (("left", first - 1, first), ("right", last + 1, last)):
                reach = NEIGHBOUR_PITCHES * row[i]["pitch"]
                ok = 0 <= j < len(row) and abs(row[j]["x"] - row[i]["x"]) <= reach \
                    and row[j]["dummy"]
                if ok:
                    dummies += 1
                    out("%s_dummy_%s_y_%.3f = x %.3f" % (key, side, y, cell.um(row[j]["x"])))
                else:
                    fail("%s: row at y=%.3f um has no dummy at its %s end" % (tag, y, side))
        out("%s_dummies = %d" % (key, dummies))
        if not found[a] or not found[b]:
            continue
        ca = [sum(u[c] for u in found[a]) / float(len(found[a])) for c in ("x", "y")]
        cb = [sum(u[c] for u in found[b]) / float(len(found[b])) for c in ("x", "y")]
        offset = cell.um(math.hypot(ca[0] - cb[0], ca[1] - cb[1]))
        out("%s_centroid_%s_um = %.4f %.4f" % (key, a, cell.um(ca[0]), cell.um(ca[1])))
        out("%s_centroid_%s_um = %.4f %.4f" % (key, b, cell.um(cb[0]), cell.um(cb[1])))
        out("%s_offset_um = %.4f (tolerance %.3f)" % (key, offset, CENTROID_TOL))
        if offset > CENTROID_TOL + 1e-9:
            fail("%s: centroids %.3f um apart, tolerance %.3f um" % (tag, offset, CENTROID_TOL))
        if worst is None or offset > worst[0]:
            worst = (offset, "%s/%s" % (a, b))
    if worst is not None:
        out("pairs_largest_offset_um = %.4f (pair %s)" % worst)


# ---------------------------------------------------------------- main

def run(argv, out, fail):
    parser = ArgumentParser(prog="layout_features.py")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--layout", required=True)
    parser.add_argument("--sizes", required=True)
    args = parser.parse_args(argv)

    sizes = read_sizes(args.sizes)
    pairs = read_pairs(args.layout)
    cell = Cell(args.gds, sizes["cell"])
    for name in ("IN", "VSS"):
        labels = cell.labels_named(name)
        if not labels:
            raise InputError("GDS %s has no %s label (texts on 67..72/5 or /16)" % (args.gds, name))
        if not any(name in cell.names(n) for n in cell.nets):
            k, t = labels[0]
            raise InputError("the %s label at (%.3f, %.3f) um lies on no %s shape"
                             % (name, cell.um(t.x), cell.um(t.y), k))
    for net in cell.nets:
        if {"IN", "VSS"} <= cell.names(net):
            raise InputError("IN and VSS are one net in %s" % args.gds)
    box = cell.top.bbox()
    out("cell = %s (%s), %.3f x %.3f um" % (sizes["cell"], args.gds, cell.um(box.width()),
                                           cell.um(box.height())))
    check_ring(cell, out, fail)
    check_shield(cell, out, fail)
    check_pairs(cell, sizes, pairs, args.sizes, args.layout, out, fail)


def main(argv):
    failures = []

    def out(line):
        print(line)
        sys.stdout.flush()

    try:
        run(argv, out, failures.append)
    except InputError as e:
        failures.append("input: %s" % e)
    except Exception as e:
        failures.append("input: the check stopped: %s: %s" % (type(e).__name__, e))
    for line in failures:
        print(line)
    print("layout check: %s" % ("FAIL" if failures else "PASS"))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
