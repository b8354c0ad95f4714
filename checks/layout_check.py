"""Guard-ring closure and mirror symmetry of the built cells."""

import argparse
import sys
import tomllib
from pathlib import Path

import klayout.db as db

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
GDS_HEADER = bytes([0, 6, 0, 2])

SYMMETRY_LAYERS = [
    "Activ", "GatPoly", "Cont", "nSD", "pSD", "NWell",
    "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
]
SYMMETRY_NEEDS = ["Activ", "GatPoly", "Metal1"]
RING_KINDS = ("psub", "nwell")
RING_NEEDS = ["Activ", "Cont", "Metal1"]
RING_IMPLANT = {"psub": "pSD", "nwell": "NWell"}

# Each contact on a ring grows by this much before the cuts are merged, so
# any stretch of contact row without a cut longer than 0.36 um opens the
# ring. One missing cut leaves at least 0.52 um; the widest gap on the built
# rings is 0.20 um, because the generator draws its cuts one by one.
BRIDGE_UM = 0.18

# areas under one dbu squared are taken as zero
AREA_FLOOR_UM2 = 1e-6

ENTRY_KEYS = {"name", "rings", "symmetric", "allow", "reason"}


class CheckError(Exception):
    pass


# configuration

def load_config(path):
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except OSError as error:
        raise CheckError(f"config {path}: cannot be read ({error.strerror})")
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

    allow = entry.get("allow", {})
    if not isinstance(allow, dict):
        raise CheckError(f"{where}: allow must be a table such as {{ Via2 = 0.15 }}")
    for layer, area in allow.items():
        if layer not in SYMMETRY_LAYERS:
            raise CheckError(f"{where}: allow names {layer}, which is not a checked layer")
        if type(area) not in (int, float) or not area >= 0:
            raise CheckError(f"{where}: allow.{layer} must be an area in um2 of at least 0")
    reason = entry.get("reason")
    if reason is not None and (not isinstance(reason, str) or not reason.strip()):
        raise CheckError(f"{where}: reason must be a sentence")
    if allow and not symmetric:
        raise CheckError(f"{where}: allow is set but symmetric is not true")
    if allow and reason is None:
        raise CheckError(f"{where}: allow needs a reason")
    if reason is not None and not allow:
        raise CheckError(f"{where}: reason is set but nothing is allowed")

    if rings is None and not symmetric:
        raise CheckError(f"{where}: the entry asks for no check (set rings or symmetric = true)")
    return {"rings": rings, "symmetric": symmetric, "allow": dict(allow), "reason": reason}


# reading

class Cell:
    def __init__(self, path, name):
        if not path.is_file():
            raise CheckError(f"{path}: no such GDS file")
        with open(path, "rb") as handle:
            start = handle.read(4)
        if start != GDS_HEADER:
            raise CheckError(f"{path}: not a GDS file (it does not start with a HEADER record)")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise CheckError(f"{path}: cannot be read as GDS ({str(error).splitlines()[0]})")
        self.dbu = self.layout.dbu
        self.top = self.layout.cell(name)
        if self.top is None:
            found = ", ".join(sorted(cell.name for cell in self.layout.each_cell())) or "none"
            raise CheckError(f"{path}: no cell {name} (cells: {found})")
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


# ring closure

def counted(count, word):
    return f"{count} {word}" + ("" if count == 1 else "s")


def pieces(count, holes):
    return f"{counted(count, 'piece')} with {counted(holes, 'hole')}"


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
    bridge = int(round(BRIDGE_UM / cell.dbu))

    findings, notes = [], []
    holes = db.Region()
    for kind in RING_KINDS:
        tie = ties[kind] - ties[kind].interacting(poly)
        rings = [polygon for polygon in tie.each() if polygon.holes() == 1]
        if len(rings) != expected[kind]:
            findings.append(f"{kind} rings: {len(rings)} found, {expected[kind]} expected")

        for polygon in sorted(rings, key=lambda item: (item.bbox().left, item.bbox().bottom)):
            where = f"{kind} ring at {cell.box_text(polygon.bbox())}"
            ring = db.Region(polygon)
            hole = db.Polygon(list(polygon.each_point_hole(0)))
            holes.insert(hole)

            inside = gates.inside(db.Region(hole)).count()
            if inside == 0:
                findings.append(f"{where}: no gate inside the ring")

            metal = (metal1 & ring).merged()
            metal_holes = sum(item.holes() for item in metal.each())
            if metal.count() != 1 or metal_holes != 1:
                findings.append(f"{where}: Metal1 on the ring is open ({pieces(metal.count(), metal_holes)})")

            cuts = cont & ring
            row = cuts.sized(bridge).merged()
            row_holes = sum(item.holes() for item in row.each())
            if row.count() != 1 or row_holes != 1:
                findings.append(
                    f"{where}: contact row is open ({cuts.count()} cuts, "
                    f"{pieces(row.count(), row_holes)} when bridged by {BRIDGE_UM} um)")
            notes.append(f"{where}: {counted(inside, 'gate')} inside, {counted(cuts.count(), 'contact')}")

    stray = gates if holes.is_empty() else gates.not_inside(holes.merged())
    if not stray.is_empty():
        first = min(stray.each(), key=lambda gate: (gate.bbox().left, gate.bbox().bottom))
        findings.append(f"{counted(stray.count(), 'gate')} outside every ring, the leftmost at {cell.point_text(first.bbox())}")
    return findings, notes


# mirror symmetry

def check_symmetry(cell, allow):
    require(cell, SYMMETRY_NEEDS, "symmetry")
    regions = {name: cell.region(name) for name in SYMMETRY_LAYERS}

    extent = db.Box()
    for region in regions.values():
        extent += region.bbox()
    mirror = db.Trans(db.Trans.M90, extent.left + extent.right, 0)

    findings = []
    notes = [f"axis at x = {cell.um(extent.left + extent.right) / 2:.4f} um"]
    absent = [name for name in SYMMETRY_LAYERS if regions[name].is_empty()]
    if absent:
        notes.append(f"absent: {', '.join(absent)}")
    worst = None
    for name in SYMMETRY_LAYERS:
        region = regions[name]
        if region.is_empty():
            continue
        difference = (region ^ region.transformed(mirror)).merged()
        area = cell.um2(difference.area())
        limit = allow.get(name)
        text = f"{name}: XOR area {area:.6f} um2"
        if limit is not None:
            text += f", {limit} um2 allowed"
        notes.append(text)
        if limit is None and area >= AREA_FLOOR_UM2:
            findings.append(f"{name}: not symmetric, XOR area {area:.6f} um2")
        elif limit is not None and area > limit:
            findings.append(f"{name}: not symmetric, XOR area {area:.6f} um2 over the {limit} um2 allowed")
        # ties go to the leftmost, lowest polygon, so that the report does not
        # depend on the order of drawing
        for polygon in difference.each():
            box = polygon.bbox()
            key = (polygon.area(), -box.left, -box.bottom)
            if worst is None or key > worst[0]:
                worst = (key, name, box)

    if worst is None:
        worst_text = "worst mismatch none"
    else:
        (area, _, _), name, box = worst
        worst_text = f"worst mismatch {name} {cell.um2(area):.6f} um2 at {cell.point_text(box)}"
    notes.append(worst_text)
    return findings, notes, worst_text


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
        found, notes, worst = check_symmetry(cell, entry["allow"])
        for line in notes:
            print(f"{name}: symmetry {line}")
        findings += [f"symmetry {line}" for line in found]
        asked[-1] += f" ({worst})"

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
