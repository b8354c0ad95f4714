"""Guard-ring closure and mirror symmetry of the built cells."""

import argparse
import math
import sys
import tomllib
from pathlib import Path

import klayout.db as db

from gds_file import read_cell

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
}
METALS = {8: "Metal1", 10: "Metal2", 30: "Metal3", 50: "Metal4", 67: "Metal5"}
IGNORED_DATATYPES = {2: "pin", 25: "label"}

SYMMETRY_LAYERS = [
    "Activ", "GatPoly", "Cont", "nSD", "pSD", "NWell",
    "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
]
SYMMETRY_NEEDS = ["Activ", "GatPoly", "Metal1"]
RING_KINDS = ("psub", "nwell")
RING_NEEDS = ["Activ", "Cont", "Metal1"]
RING_IMPLANT = {"psub": "pSD", "nwell": "NWell"}

# Half the kit's minimum width of each ring layer (Act.a 0.15 um, M1.a
# 0.16 um). A ring is eroded by it before its holes are counted, so sides
# that meet only at a corner point, or through a neck at or under the
# minimum width, leave the ring open.
ERODE_UM = {"Activ": 0.075, "Metal1": 0.08}

# Along each contact row's centre line, corners included, no stretch without
# a cut may be longer than this. One missing cut leaves at least 0.52 um; the
# widest stretch on the built rings is 0.18 um, at the corners of two-row
# rings.
MAX_GAP_UM = 0.36

# a cut more than this off a row's centre line starts a row of its own
ROW_SPREAD_UM = 0.04

# metals and cuts followed when two nets are compared
NET_LAYERS = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5"]
LABEL_DATATYPE = 25

ENTRY_KEYS = {"name", "rings", "symmetric", "unmatched", "nets", "reason"}


class CheckError(Exception):
    pass


# configuration

def load_config(path):
    try:
        with open(path, "rb") as handle:
            raw = handle.read()
    except OSError as error:
        raise CheckError(f"config {path}: cannot be read ({error.strerror})")
    try:
        source = raw.decode("utf-8")
    except UnicodeDecodeError as error:
        raise CheckError(f"config {path}: not UTF-8 text (byte 0x{raw[error.start]:02x} at offset {error.start})")
    try:
        data = tomllib.loads(source)
    except tomllib.TOMLDecodeError as error:
        raise CheckError(f"config {path}: not valid TOML ({error})")

    unknown = set(data) - {"cell"}
    if unknown:
        raise CheckError(f"config {path}: unknown key {', '.join(sorted(unknown))}")
    entries = data.get("cell")
    if not isinstance(entries, list) or not entries:
        raise CheckError(f"config {path}: no [[cell]] entries")

    config = {}
    for number, entry in enumerate(entries, 1):
        where = f"config {path}: cell entry {number}"
        if not isinstance(entry, dict):
            raise CheckError(f"{where} is not a table")
        name = entry.get("name")
        if not isinstance(name, str) or not name:
            raise CheckError(f"{where} has no name")
        where = f"config {path}: cell {name}"
        if name in config:
            raise CheckError(f"{where} is listed twice")
        config[name] = check_entry(where, entry)
    return config


def is_number(value):
    return type(value) in (int, float) and math.isfinite(value)


def check_boxes(where, layer, boxes):
    if not isinstance(boxes, list) or not boxes:
        raise CheckError(f"{where}: unmatched.{layer} must be a list of boxes [x0, y0, x1, y1] in um")
    for box in boxes:
        if not isinstance(box, list) or len(box) != 4:
            raise CheckError(f"{where}: unmatched.{layer} box {box!r} is not four numbers [x0, y0, x1, y1]")
        if not all(is_number(value) for value in box):
            raise CheckError(f"{where}: unmatched.{layer} box {box!r} must hold finite numbers")
        if not (box[0] < box[2] and box[1] < box[3]):
            raise CheckError(f"{where}: unmatched.{layer} box {box!r} is empty")
    return [tuple(float(value) for value in box) for box in boxes]


def check_entry(where, entry):
    unknown = set(entry) - ENTRY_KEYS
    if unknown:
        raise CheckError(f"{where}: unknown key {', '.join(sorted(unknown))}")

    rings = entry.get("rings")
    if rings is not None:
        if not isinstance(rings, dict):
            raise CheckError(f"{where}: rings must be a table such as {{ psub = 1 }}")
        unknown = set(rings) - set(RING_KINDS)
        if unknown:
            raise CheckError(f"{where}: unknown ring kind {', '.join(sorted(unknown))} (known: psub, nwell)")
        for kind, count in rings.items():
            if type(count) is not int or count < 0:
                raise CheckError(f"{where}: rings.{kind} must be a whole number of at least 0")
        if sum(rings.values()) == 0:
            raise CheckError(f"{where}: rings expects no ring at all; leave rings out instead")
        rings = {kind: rings.get(kind, 0) for kind in RING_KINDS}

    symmetric = entry.get("symmetric", False)
    if not isinstance(symmetric, bool):
        raise CheckError(f"{where}: symmetric must be true or false")

    unmatched = entry.get("unmatched", {})
    if not isinstance(unmatched, dict):
        raise CheckError(f"{where}: unmatched must be a table such as {{ Via2 = [[x0, y0, x1, y1]] }}")
    for layer in unmatched:
        if layer not in SYMMETRY_LAYERS:
            raise CheckError(f"{where}: unmatched names {layer}, which is not a checked layer")
    unmatched = {layer: check_boxes(where, layer, boxes) for layer, boxes in unmatched.items()}

    nets = entry.get("nets", [])
    if not isinstance(nets, list):
        raise CheckError(f"{where}: nets must be a list of pairs such as [[\"IFP\", \"IFN\"]]")
    for pair in nets:
        if (not isinstance(pair, list) or len(pair) != 2
                or not all(isinstance(net, str) and net for net in pair) or pair[0] == pair[1]):
            raise CheckError(f"{where}: nets entry {pair!r} is not a pair of two net names")

    reason = entry.get("reason")
    if reason is not None and (not isinstance(reason, str) or not reason.strip()):
        raise CheckError(f"{where}: reason must be a sentence")
    if (unmatched or nets) and not symmetric:
        raise CheckError(f"{where}: {'unmatched' if unmatched else 'nets'} is set but symmetric is not true")
    if unmatched and reason is None:
        raise CheckError(f"{where}: unmatched needs a reason")
    if reason is not None and not unmatched:
        raise CheckError(f"{where}: reason is set but nothing is unmatched")

    if rings is None and not symmetric:
        raise CheckError(f"{where}: the entry asks for no check (set rings or symmetric = true)")
    return {"rings": rings, "symmetric": symmetric, "unmatched": unmatched,
            "nets": [tuple(pair) for pair in nets], "reason": reason}


# reading

class Cell:
    def __init__(self, path, name):
        self.layout, self.top = read_cell(path, name, CheckError)
        self.dbu = self.layout.dbu
        self.path = path
        self.name = name

        self.counts = {}
        for index in self.layout.layer_indexes():
            info = self.layout.get_info(index)
            shapes = sum(1 for _ in self.top.begin_shapes_rec(index))
            if shapes:
                self.counts[(info.layer, info.datatype)] = (index, shapes)

    def describe(self):
        lines = [f"read {self.path}, cell {self.name} flattened, dbu {self.dbu:g} um"]
        names = {value: key for key, value in LAYERS.items()}
        for (layer, datatype), (_, shapes) in sorted(self.counts.items()):
            if (layer, datatype) in names:
                label = names[(layer, datatype)]
            elif layer in METALS and datatype in IGNORED_DATATYPES:
                label = f"{METALS[layer]} {IGNORED_DATATYPES[datatype]}, ignored"
            else:
                label = "not checked"
            lines.append(f"  {layer}/{datatype} {label}: {counted(shapes, 'shape')}")
        return lines

    def has(self, name):
        return LAYERS[name] in self.counts

    def region(self, name):
        if not self.has(name):
            return db.Region()
        index = self.counts[LAYERS[name]][0]
        return db.Region(self.top.begin_shapes_rec(index)).merged()

    def dbu_units(self, microns, what):
        units = microns / self.dbu
        if abs(units - round(units)) > 1e-6:
            raise CheckError(f"{self.path}: {what} {microns} um is off the {self.dbu:g} um database grid")
        return int(round(units))

    def um(self, value):
        return value * self.dbu

    def um2(self, area):
        return area * self.dbu * self.dbu

    def box_text(self, box):
        return f"({self.um(box.left):.3f}, {self.um(box.bottom):.3f}; {self.um(box.right):.3f}, {self.um(box.top):.3f})"

    def point_text(self, box):
        centre = box.center()
        return f"({self.um(centre.x):.3f}, {self.um(centre.y):.3f})"


def require(cell, layers, check):
    missing = [name for name in layers if not cell.has(name)]
    if missing:
        raise CheckError(f"{cell.path}: layer {', '.join(missing)} absent from cell {cell.name}, needed by the {check} check")


def counted(count, word):
    return f"{count} {word}" + ("" if count == 1 else "s")


def pieces(count, holes):
    return f"{counted(count, 'piece')} with {counted(holes, 'hole')}"


# contact rows

def row_insets(boxes, outer, hole, spread):
    """Distances, doubled, of the cut centres from the outer edge, read on
    each side away from the corners and grouped into rows."""
    insets = []
    for box in boxes:
        x2, y2 = box.left + box.right, box.bottom + box.top
        if 2 * hole.left <= x2 <= 2 * hole.right:
            if y2 < 2 * hole.bottom:
                insets.append(y2 - 2 * outer.bottom)
            elif y2 > 2 * hole.top:
                insets.append(2 * outer.top - y2)
        if 2 * hole.bottom <= y2 <= 2 * hole.top:
            if x2 < 2 * hole.left:
                insets.append(x2 - 2 * outer.left)
            elif x2 > 2 * hole.right:
                insets.append(2 * outer.right - x2)

    rows = []
    for inset in sorted(insets):
        if rows and inset - rows[-1][0] <= 2 * spread:
            rows[-1].append(inset)
        else:
            rows.append([inset])
    # each row on its most common centre line, the inner one on a tie
    return [max(set(row), key=lambda value: (row.count(value), value)) for row in rows]


def widest_gap(boxes, outer, inset):
    """The longest stretch without a cut along the closed centre line at
    inset (doubled units) from the outer edge, with its middle point."""
    x0, y0 = 2 * outer.left + inset, 2 * outer.bottom + inset
    x1, y1 = 2 * outer.right - inset, 2 * outer.top - inset
    across, up = x1 - x0, y1 - y0
    perimeter = 2 * (across + up)

    covered = []
    for box in boxes:
        left, bottom, right, top = 2 * box.left, 2 * box.bottom, 2 * box.right, 2 * box.top
        if bottom <= y0 <= top and right >= x0 and left <= x1:
            covered.append((max(left, x0) - x0, min(right, x1) - x0))
        if left <= x1 <= right and top >= y0 and bottom <= y1:
            covered.append((across + max(bottom, y0) - y0, across + min(top, y1) - y0))
        if bottom <= y1 <= top and right >= x0 and left <= x1:
            covered.append((across + up + x1 - min(right, x1), across + up + x1 - max(left, x0)))
        if left <= x0 <= right and top >= y0 and bottom <= y1:
            covered.append((2 * across + up + y1 - min(top, y1), 2 * across + up + y1 - max(bottom, y0)))

    if not covered:
        return perimeter, (x0 + x1) / 4, y0 / 2
    covered.sort()
    gap, start = 0, None
    reach = covered[0][1]
    for begin, end in covered[1:]:
        if begin - reach > gap:
            gap, start = begin - reach, reach
        reach = max(reach, end)
    wrap = perimeter - reach + covered[0][0]
    if wrap > gap:
        gap, start = wrap, reach
    if start is None:
        return 0, x0 / 2, y0 / 2

    middle = (start + gap / 2) % perimeter
    if middle <= across:
        point = (x0 + middle, y0)
    elif middle <= across + up:
        point = (x1, y0 + middle - across)
    elif middle <= 2 * across + up:
        point = (x1 - (middle - across - up), y1)
    else:
        point = (x0, y1 - (middle - 2 * across - up))
    return gap, point[0] / 2, point[1] / 2


# ring closure

def check_rings(cell, expected):
    needed = RING_NEEDS + [RING_IMPLANT[kind] for kind in RING_KINDS if expected[kind]]
    require(cell, needed, "ring")

    activ = cell.region("Activ")
    psd = cell.region("pSD")
    nwell = cell.region("NWell")
    poly = cell.region("GatPoly")
    cont = cell.region("Cont")
    metal1 = cell.region("Metal1")
    gates = (poly & activ).merged()

    ties = {
        "psub": ((activ & psd) - nwell).merged(),
        "nwell": ((activ - psd) & nwell).merged(),
    }
    erode = {layer: cell.dbu_units(value, f"{layer} erosion") for layer, value in ERODE_UM.items()}
    limit = cell.dbu_units(MAX_GAP_UM, "contact gap")
    spread = cell.dbu_units(ROW_SPREAD_UM, "row spread")

    findings, notes = [], []
    holes = db.Region()
    for kind in RING_KINDS:
        tie = ties[kind] - ties[kind].interacting(poly)
        core = tie.sized(-erode["Activ"])
        loops = [polygon for polygon in core.each() if polygon.holes() == 1]
        if len(loops) != expected[kind]:
            findings.append(f"{kind} rings: {len(loops)} found, {expected[kind]} expected")

        for loop in sorted(loops, key=lambda item: (item.bbox().left, item.bbox().bottom)):
            ring = (db.Region(loop).sized(erode["Activ"]) & tie).merged()
            hole = db.Region(db.Polygon(list(loop.each_point_hole(0)))).sized(-erode["Activ"])
            outer, inner = ring.bbox(), hole.bbox()
            where = f"{kind} ring at {cell.box_text(outer)}"
            holes += hole

            inside = gates.inside(hole).count()
            if inside == 0:
                findings.append(f"{where}: no gate inside the ring")

            metal = (metal1 & ring).merged().sized(-erode["Metal1"])
            metal_holes = sum(item.holes() for item in metal.each())
            if metal.count() != 1 or metal_holes != 1:
                findings.append(f"{where}: Metal1 on the ring is open ({pieces(metal.count(), metal_holes)} "
                                f"when eroded by {ERODE_UM['Metal1']} um)")

            cuts = [polygon.bbox() for polygon in (cont & ring).each()]
            annulus = db.Region(outer) - db.Region(inner)
            if not (ring ^ annulus).is_empty():
                findings.append(f"{where}: not a rectangular ring, so its contact rows can't be followed")
                continue
            insets = row_insets(cuts, outer, inner, spread)
            if not insets:
                findings.append(f"{where}: no contact row")
            for inset in insets:
                gap, x, y = widest_gap(cuts, outer, inset)
                if gap > 2 * limit:
                    findings.append(
                        f"{where}: contact row {cell.um(inset / 2):.3f} um in from the outer edge is open, "
                        f"{cell.um(gap / 2):.3f} um without a cut at ({cell.um(x):.3f}, {cell.um(y):.3f})")
            notes.append(f"{where}: {counted(inside, 'gate')} inside, {counted(len(cuts), 'contact')} "
                         f"in {counted(len(insets), 'row')}")

    stray = gates if holes.is_empty() else gates.not_inside(holes.merged())
    if not stray.is_empty():
        first = min(stray.each(), key=lambda gate: (gate.bbox().left, gate.bbox().bottom))
        findings.append(f"{counted(stray.count(), 'gate')} outside every ring, the leftmost at {cell.point_text(first.bbox())}")
    return findings, notes


# mirror symmetry

def take_unmatched(cell, regions, unmatched):
    """Each listed box must be one whole shape of its layer, which is then
    left out of the comparison."""
    findings = []
    for name, boxes in unmatched.items():
        for box_um in boxes:
            box = db.Box(*(cell.dbu_units(value, f"unmatched {name} coordinate") for value in box_um))
            shapes = list(regions[name].interacting(db.Region(box)).each())
            if len(shapes) != 1 or not shapes[0].is_box() or shapes[0].bbox() != box:
                findings.append(f"{name}: unmatched box {cell.box_text(box)} is not one whole shape of the layer")
                continue
            regions[name] -= db.Region(box)
    return findings


def check_symmetry(cell, unmatched):
    require(cell, SYMMETRY_NEEDS, "symmetry")
    regions = {name: cell.region(name) for name in SYMMETRY_LAYERS}

    extent = db.Box()
    for region in regions.values():
        extent += region.bbox()
    mirror = db.Trans(db.Trans.M90, extent.left + extent.right, 0)

    findings = take_unmatched(cell, regions, unmatched)
    notes = [f"axis at x = {cell.um(extent.left + extent.right) / 2:.4f} um"]
    absent = [name for name in SYMMETRY_LAYERS if regions[name].is_empty()]
    if absent:
        notes.append(f"absent: {', '.join(absent)}")
    for name, boxes in unmatched.items():
        notes.append(f"{name}: {counted(len(boxes), 'unmatched box')} left out")

    worst = {}
    for name in SYMMETRY_LAYERS:
        region = regions[name]
        if region.is_empty():
            continue
        difference = (region ^ region.transformed(mirror)).merged()
        area = difference.area()
        notes.append(f"{name}: XOR area {cell.um2(area):.6f} um2")
        if area == 0:
            continue
        findings.append(f"{name}: not symmetric, XOR area {cell.um2(area):.6f} um2")
        # the leftmost, lowest of equal polygons, so the report does not
        # depend on the order of drawing
        polygon = max(difference.each(), key=lambda item: (item.area(), -item.bbox().left, -item.bbox().bottom))
        worst[name] = (polygon.area(), polygon.bbox())

    if not worst:
        worst_text = "worst mismatch none"
    else:
        largest = max(area for area, _ in worst.values())
        places = [f"{name} {cell.um2(area):.6f} um2 at {cell.point_text(box)}"
                  for name, (area, box) in worst.items() if area == largest]
        worst_text = "worst mismatch " + " and ".join(places)
    notes.append(worst_text)
    return findings, notes, worst_text


# nets held to each other

def trace_nets(cell, names):
    """Area of every metal and count of every cut on each named net, read
    from the labels of the flattened cell."""
    layout = db.Layout()
    layout.read(str(cell.path))
    top = layout.cell(cell.name)
    top.flatten(True)

    netlist_of = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {}
    for name in NET_LAYERS:
        index = layout.find_layer(*LAYERS[name])
        layers[name] = netlist_of.make_layer(index, name) if index is not None else netlist_of.make_layer(name)
        netlist_of.connect(layers[name])
    for lower, cut, upper in zip(NET_LAYERS[0::2], NET_LAYERS[1::2], NET_LAYERS[2::2]):
        netlist_of.connect(layers[lower], layers[cut])
        netlist_of.connect(layers[cut], layers[upper])
    for layer, metal in METALS.items():
        index = layout.find_layer(layer, LABEL_DATATYPE)
        if index is not None:
            labels = netlist_of.make_text_layer(index, f"{metal} labels")
            netlist_of.connect(layers[metal], labels)
    netlist_of.extract_netlist()

    circuit = netlist_of.netlist().circuit_by_name(cell.name)
    figures = {}
    for name in names:
        net = circuit.net_by_name(name) if circuit is not None else None
        if net is None:
            raise CheckError(f"{cell.path}: no net {name} in cell {cell.name} (no label on a traced metal)")
        figures[name] = {}
        for layer in NET_LAYERS:
            shapes = netlist_of.shapes_of_net(net, layers[layer], True)
            if layer.startswith("Via"):
                figures[name][layer] = shapes.merged().count()
            else:
                figures[name][layer] = shapes.merged().area()
    return figures


def check_nets(cell, pairs):
    figures = trace_nets(cell, sorted({name for pair in pairs for name in pair}))
    findings, notes = [], []
    for first, second in pairs:
        differences = []
        for layer in NET_LAYERS:
            one, other = figures[first][layer], figures[second][layer]
            if layer.startswith("Via"):
                text = f"{layer} {one} against {other} cuts"
            else:
                text = f"{layer} {cell.um2(one):.6f} against {cell.um2(other):.6f} um2"
            if one != other:
                differences.append(text)
        summary = ", ".join(f"{layer} {figures[first][layer]}" for layer in NET_LAYERS
                            if layer.startswith("Via") and figures[first][layer])
        notes.append(f"{first} and {second}: {'differ' if differences else 'equal'} ({summary or 'no cuts'} on {first})")
        if differences:
            findings.append(f"{first} and {second} differ: {'; '.join(differences)}")
    return findings, notes


# per cell

def check_cell(name, entry, gds_dir):
    cell = Cell(Path(gds_dir) / f"{name}.gds", name)
    for line in cell.describe():
        print(f"{name}: {line}")

    findings, asked = [], []
    if entry["rings"] is not None:
        counts = ", ".join(f"{kind} {count}" for kind, count in entry["rings"].items() if count)
        asked.append(f"rings ({counts})")
        found, notes = check_rings(cell, entry["rings"])
        for line in notes:
            print(f"{name}: ring {line}")
        findings += [f"ring {line}" for line in found]
    if entry["symmetric"]:
        asked.append("symmetry")
        found, notes, worst = check_symmetry(cell, entry["unmatched"])
        for line in notes:
            print(f"{name}: symmetry {line}")
        findings += [f"symmetry {line}" for line in found]
        asked[-1] += f" ({worst})"
    if entry["nets"]:
        asked.append("nets")
        found, notes = check_nets(cell, entry["nets"])
        for line in notes:
            print(f"{name}: nets {line}")
        findings += [f"nets {line}" for line in found]

    for line in findings:
        print(f"{name}: FAIL {line}")
    verdict = "PASS" if not findings else f"FAIL ({len(findings)} findings)"
    print(f"{name}: {verdict}, checked {' and '.join(asked)}")
    return not findings


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check guard-ring closure and mirror symmetry of built cells.")
    parser.add_argument("--config", required=True, help="cell list in TOML")
    parser.add_argument("--gds", required=True, help="folder holding CELL.gds")
    parser.add_argument("cells", nargs="*", metavar="CELL", help="cells to check (default: every cell in the config)")
    arguments = parser.parse_args(argv)

    # exit 1 on a finding, 2 when a check could not run
    try:
        config = load_config(arguments.config)
    except CheckError as error:
        print(f"ERROR {error}")
        return 2
    unlisted = [name for name in arguments.cells if name not in config]
    if unlisted:
        print(f"ERROR cell {', '.join(unlisted)} not listed in {arguments.config}")
        return 2
    names = list(dict.fromkeys(arguments.cells)) or list(config)

    passed, failed, errors = 0, 0, 0
    for name in names:
        try:
            if check_cell(name, config[name], arguments.gds):
                passed += 1
            else:
                failed += 1
        except CheckError as error:
            print(f"{name}: ERROR {error}")
            errors += 1

    print(f"layout check: {len(names)} cells, {passed} passed, {failed} failed, {errors} not checked")
    if errors:
        return 2
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
