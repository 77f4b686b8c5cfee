"""Structure rules of a capacitor array, read from its GDS.

usage: $PYTHON_EXE tiler/structure.py ARRAY.gds [ARRAY.gds ...]

Exit 0 when every array keeps all three rules, 1 when any rule is broken, 2 when an array
cannot be judged at all.
"""

import os
import sys

import klayout.db as db

LAYERS = {
    "tap": (65, 44),
    "psdm": (94, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "via4": (71, 44),
    "met5": (72, 20),
    "capm": (89, 44),
}

# metal5 and via4 carry only top tracks, so an array may be drawn without them
OPTIONAL = {"via4", "met5"}

# labels lie on datatype 5 of their metal
LABELS = {name: (LAYERS[name][0], 5) for name in ("li", "met1", "met2", "met3", "met4", "met5")}

# site centres closer than this are one column or row; a trimmed unit is centred on its
# site to the 5 nm grid
SITE_TOLERANCE = 0.05

# gaps in the guard ring up to twice this many um wide are found and placed
RING_CLOSING = 10.0


class Unjudged(Exception):
    pass


class Violation:
    def __init__(self, rule, text):
        self.rule = rule
        self.text = text

    def __str__(self):
        return f"{self.rule}: {self.text}"


def um(value):
    return f"{value:.3f}"


def place(x, y):
    return f"x {um(x)} y {um(y)} um"


def box_place(box, dbu):
    return (f"x {um(box.left * dbu)} to {um(box.right * dbu)}, "
            f"y {um(box.bottom * dbu)} to {um(box.top * dbu)} um")


def read_layout(path):
    if not os.path.isfile(path):
        raise Unjudged(f"no file {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Unjudged(f"{path} cannot be read as GDS: {str(error).splitlines()[0]}")
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise Unjudged(f"{path} must hold one top cell, not {len(tops)} ({names})")
    return layout, tops[0]


def layer_index(layout, pair):
    return layout.find_layer(pair[0], pair[1])


class Array:
    """the array's shapes, flattened, with the nets that join them"""

    def __init__(self, path):
        self.path = path
        self.layout, self.top = read_layout(path)
        self.dbu = self.layout.dbu
        self.name = self.top.name

        missing = []
        self.index = {}
        self.region = {}
        for name, pair in LAYERS.items():
            index = layer_index(self.layout, pair)
            self.index[name] = index
            self.region[name] = db.Region() if index is None else db.Region(self.top.begin_shapes_rec(index))
            if self.region[name].is_empty() and name not in OPTIONAL:
                missing.append(f"{name} ({pair[0]}/{pair[1]})")
        if "capm (89/44)" in missing:
            raise Unjudged(f"{path}: the array has no MIM shapes on capm (89/44)")
        if len(missing) == 1:
            raise Unjudged(f"{path}: layer {missing[0]} is missing or empty")
        if missing:
            raise Unjudged(f"{path}: layers {', '.join(missing)} are missing or empty")

        self.connect()
        self.name_nets()

    def connect(self):
        self.netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.top, []))
        self.netlist.threads = 1
        layers = {}
        for name in LAYERS:
            if self.index[name] is None:
                layers[name] = self.netlist.make_layer(name)
            else:
                layers[name] = self.netlist.make_layer(self.index[name], name)

        # a via3 cut inside a cap joins the top plate to metal4; outside, metal3 to metal4
        mimcc = layers["via3"] & layers["capm"]
        via3 = layers["via3"] - layers["capm"]
        self.netlist.register(mimcc, "mimcc")
        self.netlist.register(via3, "via3_plain")
        layers["mimcc"] = mimcc
        layers["via3"] = via3
        self.conductors = layers

        for below, cut, above in (("tap", "licon", "li"), ("li", "mcon", "met1"), ("met1", "via1", "met2"),
                                  ("met2", "via2", "met3"), ("met3", "via3", "met4"), ("met4", "via4", "met5"),
                                  ("capm", "mimcc", "met4")):
            for layer in (below, cut, above):
                self.netlist.connect(layers[layer])
            self.netlist.connect(layers[below], layers[cut])
            self.netlist.connect(layers[cut], layers[above])
        self.netlist.extract_netlist()

    def net(self, layer, x, y):
        found = self.netlist.probe_net(self.conductors[layer], db.DPoint(x, y))
        return None if found is None else found.cluster_id

    def name_nets(self):
        """labels that fall on one net only name it; the leaf cells' own labels fall on many"""
        seen = {}
        for layer, pair in LABELS.items():
            index = layer_index(self.layout, pair)
            if index is None:
                continue
            shapes = self.top.begin_shapes_rec(index)
            while not shapes.at_end():
                shape = shapes.shape()
                if shape.is_text():
                    text = shape.text.transformed(shapes.trans())
                    net = self.net(layer, text.x * self.dbu, text.y * self.dbu)
                    if net is not None:
                        seen.setdefault(text.string, set()).add(net)
                shapes.next()
        self.labels = {}
        for label, nets in seen.items():
            if len(nets) == 1:
                self.labels.setdefault(next(iter(nets)), []).append(label)

        # vss is the net of the p+ tap, the substrate
        self.vss = set()
        tap = self.region["tap"] & self.region["psdm"]
        for piece in tap.merged().each():
            for trapezoid in db.Region(piece).decompose_trapezoids():
                centre = trapezoid.bbox().center()
                net = self.net("tap", centre.x * self.dbu, centre.y * self.dbu)
                if net is not None:
                    self.vss.add(net)
                break

    def label(self, net):
        return sorted(self.labels.get(net, []))


class Unit:
    def __init__(self, polygon, dbu):
        self.box = polygon.bbox()
        self.area = polygon.area() * dbu * dbu
        sx = sy = total = 0.0
        points = [(point.x * dbu, point.y * dbu) for point in polygon.each_point_hull()]
        for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]):
            cross = x0 * y1 - x1 * y0
            total += cross
            sx += (x0 + x1) * cross
            sy += (y0 + y1) * cross
        self.x = sx / (3.0 * total)
        self.y = sy / (3.0 * total)
        centre = self.box.center()
        self.site_x = centre.x * dbu
        self.site_y = centre.y * dbu
        self.top = None
        self.bottom = None
        self.site = None
        self.kind = None
        self.capacitor = None


def clusters(values):
    """distinct positions, each the mean of the values within SITE_TOLERANCE of their neighbour"""
    groups = []
    for value in sorted(values):
        if groups and value - groups[-1][-1] <= SITE_TOLERANCE:
            groups[-1].append(value)
        else:
            groups.append([value])
    return [sum(group) / len(group) for group in groups]


def nearest(positions, value):
    return min(range(len(positions)), key=lambda index: abs(positions[index] - value))


def capacitor_name(array, top, bottom):
    top_labels = array.label(top)
    bottom_labels = array.label(bottom)
    for top_label in top_labels:
        if top_label.lower().endswith("_top"):
            stem = top_label[:-4]
            if any(label.lower() == f"{stem.lower()}_bottom" for label in bottom_labels):
                return stem.upper()
    if top_labels or bottom_labels:
        return f"{'/'.join(top_labels) or 'unlabelled'} over {'/'.join(bottom_labels) or 'unlabelled'}"
    return None


def judge(path):
    array = Array(path)
    dbu = array.dbu
    violations = []
    lines = []

    # units, their plates and their sites
    units = [Unit(polygon, dbu) for polygon in array.region["capm"].merged().each()]
    for unit in units:
        unit.top = array.net("capm", unit.site_x, unit.site_y)
        unit.bottom = array.net("met3", unit.site_x, unit.site_y)
    columns = clusters([unit.site_x for unit in units])
    rows = clusters([unit.site_y for unit in units])
    occupied = {}
    for unit in units:
        unit.site = (nearest(columns, unit.site_x), nearest(rows, unit.site_y))
        occupied[unit.site] = unit

    def site_text(site):
        return f"site ({site[0]}, {site[1]}) at {place(columns[site[0]], rows[site[1]])}"

    if len(columns) < 3 or len(rows) < 3:
        violations.append(Violation("dummy ring", f"the MIM shapes stand on {len(columns)} columns and {len(rows)} rows "
                                    "of sites, too few for a ring of dummies around active units"))

    # columns evenly spaced, rows in pairs whose two gaps repeat
    column_gaps = [b - a for a, b in zip(columns, columns[1:])]
    row_gaps = [b - a for a, b in zip(rows, rows[1:])]
    pitch_x = min(column_gaps) if column_gaps else 0.0
    for index, gap in enumerate(column_gaps):
        if abs(gap - pitch_x) > SITE_TOLERANCE:
            violations.append(Violation("dummy ring", f"the columns of sites at x {um(columns[index])} and "
                                        f"{um(columns[index + 1])} um are {um(gap)} um apart, not the "
                                        f"{um(pitch_x)} um column pitch; a column of sites is missing or moved"))
    for index, gap in enumerate(row_gaps[2:], start=2):
        if abs(gap - row_gaps[index - 2]) > SITE_TOLERANCE:
            violations.append(Violation("dummy ring", f"the rows of sites at y {um(rows[index])} and "
                                        f"{um(rows[index + 1])} um are {um(gap)} um apart, not the "
                                        f"{um(row_gaps[index - 2])} um of the gap two rows below; a row of "
                                        "sites is missing or moved"))
    if len(row_gaps) >= 2:
        pitch_y = (row_gaps[0] + row_gaps[1]) / 2.0
    else:
        pitch_y = row_gaps[0] if row_gaps else 0.0

    # every unit is a dummy or an active unit, by its plates
    capacitors = {}
    last_column = len(columns) - 1
    last_row = len(rows) - 1
    for unit in sorted(units, key=lambda unit: (unit.site[1], unit.site[0])):
        on_vss = [unit.top in array.vss, unit.bottom in array.vss]
        if unit.top == unit.bottom or any(on_vss):
            unit.kind = "dummy"
            if not all(on_vss):
                plates = " and ".join(plate for plate, joined in zip(("top", "bottom"), on_vss) if not joined)
                violations.append(Violation("dummy ring", f"the dummy on {site_text(unit.site)} has its {plates} "
                                            "plate off the vss net"))
            continue
        unit.kind = "active"
        key = (unit.top, unit.bottom)
        if key not in capacitors:
            name = capacitor_name(array, unit.top, unit.bottom)
            if name is None:
                name = f"the unlabelled capacitor first seen at {place(unit.site_x, unit.site_y)}"
            capacitors[key] = {"name": name, "units": []}
        capacitors[key]["units"].append(unit)
        unit.capacitor = capacitors[key]["name"]
        i, j = unit.site
        if i in (0, last_column) or j in (0, last_row):
            violations.append(Violation("dummy ring", f"a unit of {unit.capacitor} is on the outermost ring of "
                                        f"sites, {site_text(unit.site)}"))

    # empty sites beside active units or on the outermost ring
    for j in range(len(rows)):
        for i in range(len(columns)):
            if (i, j) in occupied:
                continue
            beside = sorted({occupied[(i + di, j + dj)].capacitor
                             for di in (-1, 0, 1) for dj in (-1, 0, 1)
                             if (i + di, j + dj) in occupied and occupied[(i + di, j + dj)].kind == "active"})
            if beside:
                violations.append(Violation("dummy ring", f"no unit or dummy on {site_text((i, j))}, beside "
                                            f"units of {', '.join(beside)}"))
            elif i in (0, last_column) or j in (0, last_row):
                violations.append(Violation("dummy ring", f"no dummy on {site_text((i, j))} of the outermost ring"))

    # guard ring: p+ tap under metal1, one loop around every MIM shape
    ring = (array.region["tap"] & array.region["psdm"] & array.region["met1"]).merged()
    capm = array.region["capm"]
    loops = [polygon for polygon in ring.each() if polygon.holes() > 0]
    enclosing = None
    for polygon in loops:
        for hole in range(polygon.holes()):
            inside = db.Region(db.Polygon(list(polygon.each_point_hole(hole))))
            if (capm - inside).is_empty():
                enclosing = polygon
    ring_text = "closed"
    if ring.is_empty():
        violations.append(Violation("guard ring", "the array has no p+ tap under metal1"))
        ring_text = "missing"
    elif loops and enclosing is None:
        ring_text = "closed, with MIM shapes outside"
        holes = db.Region(loops).holes()
        for polygon in (capm - holes).merged().each():
            centre = polygon.bbox().center()
            violations.append(Violation("guard ring", "MIM lies outside the tap ring, centred at "
                                        f"{place(centre.x * dbu, centre.y * dbu)}"))
    elif enclosing is None:
        grow = int(round(RING_CLOSING / dbu))
        closed = ring.sized(grow).sized(-grow)
        gaps = (closed - ring).merged()
        if gaps.is_empty() or not any(polygon.holes() > 0 for polygon in closed.each()):
            violations.append(Violation("guard ring", "no closed loop of p+ tap with metal1 goes around the MIM "
                                        f"shapes; the tap lies at {box_place(ring.bbox(), dbu)}"))
        else:
            for gap in gaps.each():
                violations.append(Violation("guard ring", f"the tap ring is open at {box_place(gap.bbox(), dbu)}"))
        ring_text = "open"

    # centroid of every capacitor of two or more units against the centre of the sites
    centre_x = (columns[0] + columns[-1]) / 2.0
    centre_y = (rows[0] + rows[-1]) / 2.0
    for entry in sorted(capacitors.values(), key=lambda entry: entry["name"]):
        members = entry["units"]
        area = sum(unit.area for unit in members)
        dx = sum(unit.area * unit.x for unit in members) / area - centre_x
        dy = sum(unit.area * unit.y for unit in members) / area - centre_y
        dx, dy = (round(value, 9) + 0.0 for value in (dx, dy))
        figures = (f"dx {dx:+.3f} um ({dx / pitch_x:+.3f} pitch), dy {dy:+.3f} um ({dy / pitch_y:+.3f} pitch)"
                   if pitch_x > 0 and pitch_y > 0 else f"dx {dx:+.3f} um, dy {dy:+.3f} um")
        lines.append(f"{entry['name']}: {len(members)} units, centroid {figures}")
        if len(members) < 2:
            continue
        if abs(dx) > pitch_x / 2.0 + 1e-9 or abs(dy) > pitch_y / 2.0 + 1e-9:
            violations.append(Violation("centroid", f"{entry['name']} has its centroid at "
                                        f"{place(centre_x + dx, centre_y + dy)}, {figures} from the array "
                                        f"centre; half a pitch is {um(pitch_x / 2.0)} um in x and "
                                        f"{um(pitch_y / 2.0)} um in y"))

    dummies = sum(1 for unit in units if unit.kind == "dummy")
    summary = (f"{len(units)} MIM shapes on {len(columns)} x {len(rows)} sites, {len(capacitors)} capacitors, "
               f"{dummies} dummies, pitch {um(pitch_x)} x {um(pitch_y)} um, centre {place(centre_x, centre_y)}, "
               f"guard ring {ring_text}")
    return array.name, summary, lines, violations


def main(arguments):
    if not arguments or arguments[0] in ("-h", "--help"):
        print(__doc__.strip(), file=sys.stderr)
        return 2
    status = 0
    for path in arguments:
        try:
            name, summary, lines, violations = judge(path)
        except Unjudged as problem:
            print(f"structure: {problem}")
            status = 2
            continue
        print(f"{name}: {summary}")
        for line in lines:
            print(f"{name}: {line}")
        for violation in violations:
            print(f"{name}: {violation}")
        if violations:
            print(f"{name}: FAIL, {len(violations)} violation{'s' if len(violations) > 1 else ''}")
            status = max(status, 1)
        else:
            print(f"{name}: PASS")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
