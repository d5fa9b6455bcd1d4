import math
import os
import sys
import traceback
import xml.etree.ElementTree as ElementTree

import klayout.db as db

LATCHUP_LIMIT_UM = 20.0

# (rule, width over, run over, space), from the SG13G2 Open Source Layout Rules,
# sections 5.16 Metal1, 5.17 Metal(n=2-5) and 5.25 TopMetal2
WIDE_RULES = [
    ("Metal1", [("M1.e", 0.30, 1.0, 0.22), ("M1.f", 10.0, 10.0, 0.60)]),
    ("Metal2", [("M2.e", 0.39, 1.0, 0.24), ("M2.f", 10.0, 10.0, 0.60)]),
    ("Metal3", [("M3.e", 0.39, 1.0, 0.24), ("M3.f", 10.0, 10.0, 0.60)]),
    ("Metal4", [("M4.e", 0.39, 1.0, 0.24), ("M4.f", 10.0, 10.0, 0.60)]),
    ("Metal5", [("M5.e", 0.39, 1.0, 0.24), ("M5.f", 10.0, 10.0, 0.60)]),
    ("TopMetal2", [("TM2.bR", 5.0, 50.0, 5.0)]),
]

LATCHUP_LAYERS = ["Activ", "pSD", "nSD.block", "NWell", "PWell.block", "DigiSub"]
METAL_LAYERS = [name for name, rules in WIDE_RULES] + ["IND"]

# the disk is inscribed, so a distance of 20 um reads at most 0.4 nm long
DISK_SIDES = 512


class CannotRun(Exception):
    pass


def kit_layers(names):
    """GDS layer and datatype of each name in the kit's KLayout layer properties.

    The names are those of the SG13G2 Open Source Layout Rules, section 2 Layer Table,
    with the purpose drawing unless one is given.
    """
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CannotRun("PDK_ROOT is not set, so the kit's layer numbers cannot be read")
    path = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise CannotRun(f"cannot read the kit's layer properties {path}: {error}")

    found = {}
    for entry in tree.iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source")
        if name and source:
            layer, datatype = source.split("@")[0].split("/")
            found[name.strip()] = (int(layer), int(datatype))

    layers = {}
    for name in names:
        full = name if "." in name else name + ".drawing"
        if full not in found:
            raise CannotRun(f"the kit's layer properties have no layer {full}")
        layers[name] = found[full]
    return layers


def load(path, top_name):
    if not os.path.isfile(path):
        raise CannotRun(f"no GDS at {path}")

    # KLayout guesses the format from the content, so a stray text or DXF file must be refused here
    with open(path, "rb") as stream:
        if stream.read(4) != b"\x00\x06\x00\x02":
            raise CannotRun(f"{path} is not a GDSII stream")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CannotRun(f"cannot read {path}: {error}")

    if top_name:
        cell = layout.cell(top_name)
        if cell is None:
            raise CannotRun(f"{path} has no cell named {top_name}")
    else:
        tops = layout.top_cells()
        if not tops:
            raise CannotRun(f"{path} holds no cell")
        if len(tops) > 1:
            names = " ".join(sorted(top.name for top in tops))
            raise CannotRun(f"{path} has several top cells ({names}), so name one")
        cell = tops[0]

    if cell.bbox().empty():
        raise CannotRun(f"cell {cell.name} in {path} is empty")
    return layout, cell


def flat(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def holds_shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    return index is not None and not cell.begin_shapes_rec(index).at_end()


def um(value, dbu):
    text = f"{value * dbu:.3f}"
    return "0.000" if text == "-0.000" else text


def place(box, dbu):
    centre = box.center()
    return f"({um(centre.x, dbu)}, {um(centre.y, dbu)}) um"


def disk(radius):
    points = []
    for step in range(DISK_SIDES):
        angle = 2 * math.pi * step / DISK_SIDES
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(points)


class Ties:
    """Substrate ties, grown by a radius as exactly as a polygon allows."""

    def __init__(self, region):
        self.region = region
        self.corners = db.Region()
        self.corners.merged_semantics = False
        for polygon in region.each():
            points = list(polygon.each_point_hull())
            for hole in range(polygon.holes()):
                points.extend(polygon.each_point_hole(hole))
            for point in points:
                self.corners.insert(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))

    def uncovered(self, area, radius):
        if radius == 0:
            return area - self.region

        # Region.minkowski_sum with this disk took about a minute a radius on the kit's IO
        # cells, so the sum is built from cheaper parts. Sizing with corner mode 0 moves every
        # edge out exactly and cuts each corner with a chord, and a disk on each tie corner
        # near what is left fills in the rest.
        left = area - self.region.sized(radius, 0)
        if left.is_empty():
            return left
        near = self.corners.interacting(left.sized(radius + 2))
        shape = disk(radius)
        centres = [mark.bbox().center() for mark in near.each()]
        disks = db.Region([shape.moved(centre.x, centre.y) for centre in centres])
        return left - disks


def latchup(layout, cell, layers):
    dbu = layout.dbu
    shapes = {name: flat(layout, cell, layer) for name, layer in layers.items()}

    # derived layers as in the kit's KLayout DRC deck (common derivations, and table 7.2
    # Latch-up for LU.b), after the SG13G2 Open Source Layout Rules, section 7.2 Latch-up
    # Guidelines
    chip = db.Region(cell.bbox())
    digisub = shapes["DigiSub"]
    digisub_gap = digisub - digisub.sized(-max(1, round(0.001 / dbu)))
    pwell = chip - shapes["PWell.block"] - shapes["NWell"] - digisub_gap
    activ = shapes["Activ"]
    n_active = activ - (shapes["pSD"] + shapes["nSD.block"])
    ties = (activ & shapes["pSD"]) & pwell
    area = n_active & pwell

    if area.is_empty():
        print("lu_b_margin_um: nothing to measure, no N+ active in PWell")
        return None
    if ties.is_empty():
        print(f"lu_b_margin_um: no substrate tie anywhere, N+ active in PWell at {place(area.bbox(), dbu)}")
        return -math.inf

    # LU.b asks for every point of the N+ area, where the kit's deck only flags an N+ shape
    # with no tie at all. The reach is the least radius of a disk swept over the ties that
    # covers the N+ area. The search doubles a radius from 0.5 um, which clears most of the
    # area cheaply, and then bisects in whole database units.
    limit = round(LATCHUP_LIMIT_UM / dbu)
    ties = Ties(ties)
    far = area
    low = 0
    high = round(0.5 / dbu)
    while True:
        left = ties.uncovered(far, high)
        if left.is_empty():
            break
        low, high, far = high, 2 * high, left
    while high - low > 1:
        middle = (low + high) // 2
        left = ties.uncovered(far, middle)
        if left.is_empty():
            high = middle
        else:
            low = middle
            far = left
    reach = high

    margin = (limit - reach) * dbu
    farthest = min(far.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
    where = place(farthest.bbox(), dbu)
    print(f"lu_b_margin_um = {um(limit - reach, dbu)} at {where}, N+ active {um(reach, dbu)} um "
          f"from the nearest substrate tie (limit {LATCHUP_LIMIT_UM:g} um)")
    return margin


def run_length(pair):
    """Longer projection of either edge of a pair onto the other."""
    def projected(edge, onto):
        dx = onto.p2.x - onto.p1.x
        dy = onto.p2.y - onto.p1.y
        length = math.hypot(dx, dy)
        if length == 0:
            return 0.0
        start = ((edge.p1.x - onto.p1.x) * dx + (edge.p1.y - onto.p1.y) * dy) / length
        end = ((edge.p2.x - onto.p1.x) * dx + (edge.p2.y - onto.p1.y) * dy) / length
        return max(0.0, min(max(start, end), length) - max(min(start, end), 0.0))
    return max(projected(pair.first, pair.second), projected(pair.second, pair.first))


def wide_pairs(metal, wide_source, half_width, run, search):
    # The wide part of a line is what survives shrinking by half the width limit and growing
    # back (the kit's deck does the same), so a part exactly at the limit is not wide. The run
    # is the projection of one facing edge on the other and must exceed the limit, so a jogged
    # neighbour counts each straight piece on its own.
    wide = wide_source.sized(-half_width).sized(half_width) & metal
    if wide.is_empty():
        return None

    # Wide parts are checked against each other and, apart, against the rest of the metal.
    # A separation check of the metal against its own wide part finds no pair between two
    # wide lines while shielding is on, because each wide edge is shielded by itself.
    narrow = metal - wide
    euclidian = db.Metrics.Euclidian
    pairs = list(wide.space_check(search, True, euclidian, None, run + 1, None).each())
    pairs += list(narrow.separation_check(wide, search, True, euclidian, None, run + 1, None).each())
    return pairs


def wide_metal(layout, cell, layers):
    dbu = layout.dbu
    inductor = flat(layout, cell, layers["IND"])
    worst = None

    for name, rules in WIDE_RULES:
        metal = flat(layout, cell, layers[name])
        key = name.lower() + "_wide_margin_um"
        if metal.is_empty():
            print(f"{key}: nothing to measure, no {name}")
            continue

        # inductors are left out on TopMetal2 as the kit's TM2.bR leaves them out
        wide_source = metal - inductor if name == "TopMetal2" else metal

        layer_worst = None
        unmeasured = []
        for rule, width, run, space in rules:
            space_dbu = round(space / dbu)
            search = 2 * space_dbu
            pairs = wide_pairs(metal, wide_source, round(width / 2 / dbu), round(run / dbu), search)
            if pairs is None:
                unmeasured.append(f"no line wider than {width:g} um")
                continue
            if not pairs:
                unmeasured.append(f"no neighbour within {um(search, dbu)} um of a line wider than "
                                  f"{width:g} um over a run above {run:g} um")
                continue
            pair = min(pairs, key=lambda each: (each.distance(), each.bbox().left, each.bbox().bottom))
            found = {
                "margin": pair.distance() - space_dbu,
                "text": f"{um(pair.distance() - space_dbu, dbu)} at {place(pair.bbox(), dbu)}, {rule} space "
                        f"{um(pair.distance(), dbu)} um beside a line wider than {width:g} um over a run of "
                        f"{um(run_length(pair), dbu)} um (limit {space:g} um)",
                "summary": f"on {name} ({rule}) at {place(pair.bbox(), dbu)}",
            }
            if layer_worst is None or found["margin"] < layer_worst["margin"]:
                layer_worst = found

        if layer_worst is None:
            print(f"{key}: nothing to measure, {unmeasured[0]}")
            continue
        print(f"{key} = {layer_worst['text']}")
        if worst is None or layer_worst["margin"] < worst["margin"]:
            worst = layer_worst

    if worst is None:
        print("wide_metal_margin_um: nothing to measure, no wide line has a neighbour near enough")
        return None
    print(f"wide_metal_margin_um = {um(worst['margin'], dbu)} {worst['summary']}")
    return worst["margin"] * dbu


def main(arguments):
    if len(arguments) not in (1, 2):
        print("usage: layout_rules.py GDS [TOPCELL]", file=sys.stderr)
        return 2

    try:
        layers = kit_layers(LATCHUP_LAYERS + METAL_LAYERS)
        layout, cell = load(arguments[0], arguments[1] if len(arguments) > 1 else None)
        if not any(holds_shapes(layout, cell, layer) for layer in layers.values()):
            raise CannotRun(f"cell {cell.name} has no shape on Activ or on any measured metal")

        print(f"layout_rules: {arguments[0]}, cell {cell.name}")
        margins = {
            "LU.b": latchup(layout, cell, {name: layers[name] for name in LATCHUP_LAYERS}),
            "wide metal spacing": wide_metal(layout, cell, {name: layers[name] for name in METAL_LAYERS}),
        }
    except CannotRun as error:
        print(f"layout_rules: cannot run, {error}", file=sys.stderr)
        return 2

    failed = [rule for rule, margin in margins.items() if margin is not None and margin < 0]
    if failed:
        print("layout_rules: fail (" + ", ".join(failed) + ")")
        return 1
    print("layout_rules: pass")
    return 0


if __name__ == "__main__":
    try:
        status = main(sys.argv[1:])
    except Exception:
        traceback.print_exc()
        print("layout_rules: cannot run, the measurement crashed", file=sys.stderr)
        status = 2
    sys.exit(status)
