#!/usr/bin/env python3
# ============================================================================
# guard_rings.py  Guard ring and MiM shield check of one layout
# ============================================================================

import argparse
import collections
import pathlib
import re
import sys
import traceback

import klayout.db as db

# ----------------------------------------------------------------- layers ---
# GDS numbers as in the kit's layers_definitions.lvs
DRAWING = {
    "Activ":     (1, 0),
    "GatPoly":   (5, 0),
    "Cont":      (6, 0),
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "pSD":       (14, 0),
    "Via1":      (19, 0),
    "Via2":      (29, 0),
    "Metal3":    (30, 0),
    "NWell":     (31, 0),
    "nBuLay":    (32, 0),
    "MIM":       (36, 0),
    "Via3":      (49, 0),
    "Metal4":    (50, 0),
    "Via4":      (66, 0),
    "Metal5":    (67, 0),
    "TopVia1":   (125, 0),
    "TopMetal1": (126, 0),
}

# Metals from the bottom up, with their label layer and the via above
STACK = [
    ("Metal1",    (8, 25),   "Via1"),
    ("Metal2",    (10, 25),  "Via2"),
    ("Metal3",    (30, 25),  "Via3"),
    ("Metal4",    (50, 25),  "Via4"),
    ("Metal5",    (67, 25),  "TopVia1"),
    ("TopMetal1", (126, 25), None),
]

# Shield candidates, nearest the MiM first
SHIELD_METALS = ["Metal4", "Metal3", "Metal2", "Metal1"]

KINDS = ("ntap_ring", "ptap_ring", "ptap_ring_isolated", "shield")

NEEDS = {
    "ntap_ring":          ["Activ", "NWell", "Cont", "Metal1"],
    "ptap_ring":          ["Activ", "pSD", "Cont", "Metal1"],
    "ptap_ring_isolated": ["Activ", "pSD", "NWell", "nBuLay", "Cont", "Metal1"],
    "shield":             ["MIM"],
}

GROUND = re.compile(r"\w*(vss|gnd|ground)\w*!?|sub!", re.IGNORECASE)
GDS_HEADER = b"\x00\x06\x00\x02"

Expectation = collections.namedtuple("Expectation", "cell kind net count")
Item = collections.namedtuple("Item", "kind net tied isolation layer box note")


class CheckError(Exception):
    pass


# ------------------------------------------------------------------ inputs ---
def read_list(path):
    try:
        text = pathlib.Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"cannot read list {path}: {error}")

    expectations = []
    seen = set()
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        where = f"{path}:{number}"
        if len(fields) != 4:
            raise CheckError(f"{where}: not 'cell kind net count': {line.strip()}")
        cell, kind, net, count = fields
        if kind not in KINDS:
            raise CheckError(f"{where}: unknown kind {kind}, not one of {', '.join(KINDS)}")
        if not re.fullmatch(r"[0-9]+", count) or int(count) < 1:
            raise CheckError(f"{where}: count {count} is not a whole number from 1 up")
        if (cell, kind, net) in seen:
            raise CheckError(f"{where}: {cell} {kind} {net} is listed twice")
        seen.add((cell, kind, net))
        expectations.append(Expectation(cell, kind, net, int(count)))
    return expectations


def read_layout(path, name):
    path = pathlib.Path(path)
    try:
        with path.open("rb") as stream:
            head = stream.read(len(GDS_HEADER))
    except OSError as error:
        raise CheckError(f"cannot read layout {path}: {error.strerror}")
    if head != GDS_HEADER:
        raise CheckError(f"{path} is not a GDS stream")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).splitlines()[0] if str(error) else "read failed"
        raise CheckError(f"cannot read layout {path}: {reason}")

    tops = layout.top_cells()
    if not tops:
        raise CheckError(f"{path} holds no top cell")
    names = ", ".join(sorted(cell.name for cell in tops))
    if name is None:
        if len(tops) > 1:
            raise CheckError(f"{path} holds several top cells ({names}), name one with --cell")
        top = tops[0]
    else:
        matches = [cell for cell in tops if cell.name == name]
        if not matches:
            raise CheckError(f"{name} is not a top cell of {path} (top cells: {names})")
        top = matches[0]

    top.flatten(True)
    return layout, top


# -------------------------------------------------------------- geometry ---
class Geometry:
    def __init__(self, layout, top):
        self.layout = layout
        self.top = top

    def index(self, name):
        return self.layout.find_layer(*DRAWING[name])

    def present(self, name):
        index = self.index(name)
        return index is not None and not self.top.shapes(index).is_empty()

    def region(self, name):
        index = self.index(name)
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index)).merged()

    def texts(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return []
        return list(db.Texts(self.top.begin_shapes_rec(index)).each())

    def microns(self, box):
        return box.to_dtype(self.layout.dbu)


def taps(activ, nwell, psd, gatpoly):
    ntap = (activ & nwell) - psd - gatpoly
    ptap = (activ & psd) - nwell - gatpoly
    return ntap, ptap


def inside(polygon):
    """A point inside the polygon, for probing its net."""
    for piece in polygon.decompose_trapezoids():
        if piece.area() > 0:
            points = list(piece.each_point())
            x = sum(point.x for point in points) // len(points)
            y = sum(point.y for point in points) // len(points)
            return db.Point(x, y)
    return polygon.bbox().center()


def filled(points):
    return db.Region(db.Polygon(list(points)))


# A p-tap ring is isolated when an n-well hole holds it, the hole lies wholly
# on one nBuLay polygon and the n-well ring overlaps that same nBuLay.
def is_isolated(ring, nwell, nbulay):
    hull = filled(ring.each_point_hull())
    for well in nwell.each():
        well_region = db.Region(well)
        for number in range(well.holes()):
            hole = filled(well.each_point_hole(number))
            if not (hull - hole).is_empty():
                continue
            for buried in nbulay.each():
                floor = db.Region(buried)
                if (hole - floor).is_empty() and not (well_region & floor).is_empty():
                    return True
    return False


# ----------------------------------------------------------- connectivity ---
class Nets:
    def __init__(self, geometry):
        layout = geometry.layout
        top = geometry.top
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.layers = {}
        for name in DRAWING:
            index = geometry.index(name)
            if index is None:
                self.layers[name] = self.l2n.make_layer(name)
            else:
                self.layers[name] = self.l2n.make_layer(index, name)

        get = self.layers.get
        self.ntap, self.ptap = taps(get("Activ"), get("NWell"), get("pSD"), get("GatPoly"))
        self.l2n.register(self.ntap, "ntap")
        self.l2n.register(self.ptap, "ptap")

        # taps through contacts up the metal stack
        connect = self.l2n.connect
        for layer in (self.ntap, self.ptap, get("Cont")):
            connect(layer)
        connect(self.ntap, get("Cont"))
        connect(self.ptap, get("Cont"))
        connect(get("Cont"), get("Metal1"))
        for (metal, _, via), (above, _, _) in zip(STACK, STACK[1:]):
            connect(get(metal))
            connect(get(via))
            connect(get(metal), get(via))
            connect(get(via), get(above))
        connect(get(STACK[-1][0]))
        self.l2n.extract_netlist()

        # Labels are probed on the metal under their origin, so that a label
        # counts only for the piece of metal it sits on.
        self.labels = collections.defaultdict(set)
        for metal, text_layer, _ in STACK:
            for text in geometry.texts(text_layer):
                net = self.l2n.probe_net(get(metal), text.position())
                if net is not None:
                    self.labels[net.cluster_id].add(text.string)

    def names(self, layer, point):
        net = self.l2n.probe_net(layer, point)
        if net is None:
            return set()
        return self.labels.get(net.cluster_id, set())


# ------------------------------------------------------------------ search ---
def find_rings(geometry, nets):
    nwell = geometry.region("NWell")
    ntap, ptap = taps(geometry.region("Activ"), nwell, geometry.region("pSD"),
                      geometry.region("GatPoly"))
    nbulay = geometry.region("nBuLay")

    items = []
    for base, region, layer in (("ntap", ntap, nets.ntap), ("ptap", ptap, nets.ptap)):
        for polygon in region.merged().each():
            if polygon.holes() == 0:
                continue
            names = nets.names(layer, inside(polygon))
            net = ",".join(sorted(names)) if names else "-"
            if base == "ntap":
                kind, isolation = "ntap_ring", "-"
            elif is_isolated(polygon, nwell, nbulay):
                kind, isolation = "ptap_ring_isolated", "isolated"
            else:
                kind, isolation = "ptap_ring", "not_isolated"
            items.append(Item(kind, net, bool(names), isolation, "Activ",
                              geometry.microns(polygon.bbox()), ""))
    return items


def find_shields(geometry, nets):
    metals = {name: geometry.region(name) for name in SHIELD_METALS}
    shields = []
    bare = []
    for mim in geometry.region("MIM").each():
        footprint = db.Region(mim)
        point = inside(mim)
        box = geometry.microns(mim.bbox())
        covers = []
        for name in SHIELD_METALS:
            for cover in metals[name].covering(footprint).each():
                names = nets.names(nets.layers[name], point)
                covers.append((name, cover, names))

        # The grounded cover nearest the MiM is its shield.
        grounded = [cover for cover in covers
                    if any(GROUND.fullmatch(label) for label in cover[2])]
        if grounded:
            name, cover, names = grounded[0]
            shields.append(Item("shield", ",".join(sorted(names)), True, "-", name,
                                geometry.microns(cover.bbox()),
                                f"over MIM {place(box)}"))
            continue
        if covers:
            note = ", ".join(f"{name} {','.join(sorted(names)) or 'open'}"
                             for name, _, names in covers)
        else:
            note = "no cover"
        bare.append(Item("unshielded", "-", False, "-", "MIM", box, note))
    return shields, bare


# ----------------------------------------------------------------- verdict ---
def judge(expectations, items):
    misses = []
    kinds = collections.OrderedDict()
    for expectation in expectations:
        kinds.setdefault(expectation.kind, {})[expectation.net] = expectation.count

    for kind, counts in kinds.items():
        found = [item for item in items if item.kind == kind]
        for item in found:
            if item.net in counts:
                continue
            where = f"{kind} at {place(item.box)}"
            if not item.tied:
                misses.append(f"{where} is open")
            else:
                misses.append(f"{where} is tied to {item.net}, not {', '.join(counts)}")
        for net, count in counts.items():
            number = sum(1 for item in found if item.net == net)
            if number != count:
                misses.append(f"{kind} {net}: {number} found, {count} expected")
    return misses


def place(box):
    return "{:.3f} {:.3f} {:.3f} {:.3f}".format(box.left, box.bottom, box.right, box.top)


def table(items):
    rows = [("kind", "net", "tie", "isolation", "layer", "x1 um", "y1 um", "x2 um", "y2 um", "")]
    for item in items:
        tie = "-" if item.kind == "unshielded" else "tied" if item.tied else "open"
        corners = ["{:.3f}".format(value)
                   for value in (item.box.left, item.box.bottom, item.box.right, item.box.top)]
        rows.append((item.kind, item.net, tie, item.isolation, item.layer, *corners, item.note))
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    lines = []
    for row in rows:
        text = "  ".join(value.ljust(width) if column < 5 else value.rjust(width)
                         for column, (value, width) in enumerate(zip(row[:-1], widths)))
        lines.append(f"{text}  {row[-1]}".rstrip())
    return lines


def check(arguments):
    expectations = read_list(arguments.list)
    layout, top = read_layout(arguments.layout, arguments.cell)
    cell = top.name
    wanted = [expectation for expectation in expectations if expectation.cell == cell]
    geometry = Geometry(layout, top)

    # A deleted ring can take a whole layer with it, which is a miss of
    # the ring and not an unreadable layout.
    absent = []
    for expectation in wanted:
        for name in NEEDS[expectation.kind]:
            if not geometry.present(name) and name not in absent:
                absent.append(name)
        if expectation.kind == "shield" and not any(map(geometry.present, SHIELD_METALS)):
            absent += [name for name in SHIELD_METALS if name not in absent]

    nets = Nets(geometry)
    rings = find_rings(geometry, nets)
    shields, bare = find_shields(geometry, nets)
    items = sorted(rings, key=lambda item: (item.kind, item.box.left, item.box.bottom))
    items += sorted(shields, key=lambda item: (item.box.left, item.box.bottom))

    print(f"cell {cell} in {arguments.layout}")
    bare.sort(key=lambda item: (item.box.left, item.box.bottom))
    for text in table(items + bare):
        print(text)

    if not wanted:
        print(f"GUARD RINGS PASS {cell}: not listed, nothing expected")
        return 0
    misses = judge(wanted, items)
    for name in absent:
        number, datatype = DRAWING[name]
        print(f"note: layer {name} ({number}/{datatype}) is absent from {cell}")
    for miss in misses:
        print(f"miss {miss}")
    if misses:
        print(f"GUARD RINGS FAIL {cell}: misses {len(misses)}")
        return 1
    print(f"GUARD RINGS PASS {cell}: expectations held {len(wanted)} of {len(wanted)}")
    return 0


def main():
    parser = argparse.ArgumentParser(description="Guard ring and MiM shield check")
    parser.add_argument("--list", default=str(pathlib.Path(__file__).with_name("guard_rings.list")),
                        help="expected rings and shields per cell")
    parser.add_argument("--cell", help="top cell, needed when the layout holds several")
    parser.add_argument("layout", help="GDS file")
    arguments = parser.parse_args()
    try:
        return check(arguments)
    except CheckError as error:
        print(f"GUARD RINGS ERROR: {error}")
        return 2
    except Exception as error:
        traceback.print_exc()
        print(f"GUARD RINGS ERROR: {type(error).__name__}: {error}")
        return 2


if __name__ == "__main__":
    sys.exit(main())
