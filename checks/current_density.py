"""DC current density of the buses and via stacks of the built cells."""

import argparse
import math
import re
import sys
import warnings
from pathlib import Path

import klayout.db as db
import numpy as np
import scipy.sparse as sparse
import scipy.sparse.linalg as linalg
from scipy import ndimage
from scipy.sparse.csgraph import connected_components

from gds_file import read_cell

ROOT = Path(__file__).resolve().parents[1]
DEFAULT_LIMITS = ROOT / "lib" / "current_limits.txt"

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = {
    "Via1": ("Metal1", "Metal2"),
    "Via2": ("Metal2", "Metal3"),
    "Via3": ("Metal3", "Metal4"),
    "Via4": ("Metal4", "Metal5"),
    "TopVia1": ("Metal5", "TopMetal1"),
    "TopVia2": ("TopMetal1", "TopMetal2"),
}
CUTS = ["Cont", *VIAS]
LABEL_DATATYPE = 25

# Sheet resistances in ohm per square and resistances of one cut in ohms,
# from RESISTANCE of each layer in the kit's technology LEF
# (libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef). They only set how the current
# divides between parallel paths. Cont carries no resistance here because
# the current is forced into Metal1 at the contacts.
SHEET_OHMS = {
    "Metal1": 0.135,
    "Metal2": 0.103,
    "Metal3": 0.103,
    "Metal4": 0.103,
    "Metal5": 0.103,
    "TopMetal1": 0.021,
    "TopMetal2": 0.0145,
}
CUT_OHMS = {
    "Via1": 20.0,
    "Via2": 20.0,
    "Via3": 20.0,
    "Via4": 20.0,
    "TopVia1": 4.0,
    "TopVia2": 2.2,
}

# contact cuts whose boxes, grown by this much, touch form one column
GROUP_UM = 0.1

# A figure may pass its limit by a part in a million, so that a line or
# stack sized exactly to its limit does not fail on the rounding of the solve.
TOLERANCE = 1e-6

# a single cut that carries more than this share of the net's current is a
# branch hanging on one cut
ONE_CUT_SHARE = 1e-6

NUMBER = re.compile(r"[+-]?(\d+(\.\d*)?|\.\d+)([eE][+-]?\d+)?")


class CheckError(Exception):
    pass


def counted(count, word):
    return f"{count} {word}" + ("" if count == 1 else "s")


# limits

def text_lines(path, name, comment):
    """The lines of a UTF-8 text file that are neither blank nor comments,
    each as (number, where, line) with where naming the file and line."""
    try:
        text = Path(path).read_text(encoding="utf-8")
    except OSError as error:
        raise CheckError(f"{name}: cannot be read ({error.strerror})")
    except UnicodeDecodeError:
        raise CheckError(f"{name}: not UTF-8 text")
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line and not line.startswith(comment):
            yield number, f"{name} line {number}", line


def load_limits(path):
    limits = {}
    for _, where, line in text_lines(path, f"limits {path}", "#"):
        fields = line.split()
        if len(fields) != 5:
            raise CheckError(f"{where}: expected layer, kind, value, unit and narrow width, not \"{line}\"")
        layer, kind, value, unit, narrow = fields
        if layer in METALS:
            expected = ("line", "mA/um")
        elif layer in CUTS:
            expected = ("cut", "mA")
        else:
            raise CheckError(f"{where}: unknown layer {layer}")
        if (kind, unit) != expected:
            raise CheckError(f"{where}: {layer} must be a {expected[0]} in {expected[1]}")
        if layer in limits:
            raise CheckError(f"{where}: {layer} is given twice")
        if not NUMBER.fullmatch(value) or not float(value) > 0:
            raise CheckError(f"{where}: value \"{value}\" is not a number above 0")
        if kind == "line":
            if not NUMBER.fullmatch(narrow) or float(narrow) < 0:
                raise CheckError(f"{where}: narrow width \"{narrow}\" is not a number of at least 0")
            limits[layer] = (float(value), float(narrow))
        else:
            if narrow != "-":
                raise CheckError(f"{where}: a cut takes - as its narrow width")
            limits[layer] = (float(value), None)

    missing = [layer for layer in METALS + CUTS if layer not in limits]
    if missing:
        raise CheckError(f"limits {path}: no limit for {', '.join(missing)}")
    return limits


# stated currents

def load_currents(path):
    if not path.is_file():
        raise CheckError(f"{path}: no such currents file")

    currents = {}
    for number, where, line in text_lines(path, f"{path}", "*"):
        fields = line.split()
        if len(fields) != 2:
            raise CheckError(f"{where}: expected NET VALUE, not \"{line}\"")
        net, value = fields
        if not NUMBER.fullmatch(value) or not math.isfinite(float(value)) or float(value) < 0:
            raise CheckError(f"{where}: current of {net} \"{value}\" is not a finite number of amperes of at least 0")
        if net in currents:
            raise CheckError(f"{where}: {net} is named twice (first on line {currents[net][1]})")
        currents[net] = (float(value), number)
    return currents


# reading

class Cell:
    def __init__(self, path, name):
        self.layout, self.top = read_cell(path, name, CheckError)
        self.dbu = self.layout.dbu
        self.path = path
        self.name = name

        # labels of the top cell only, read before the subcells are flattened in
        self.labels = []
        for metal in METALS:
            index = self.layout.find_layer(LAYERS[metal][0], LABEL_DATATYPE)
            if index is None:
                continue
            for shape in self.top.shapes(index).each():
                if shape.is_text():
                    point = shape.text.trans.disp
                    self.labels.append((shape.text.string, metal, point.x, point.y))
        self.labels.sort()
        self.top.flatten(True)

    def index(self, name):
        return self.layout.find_layer(*LAYERS[name])

    def region(self, name):
        index = self.index(name)
        if index is None:
            return db.Region()
        return db.Region(self.top.shapes(index)).merged()

    def um(self, value):
        return value * self.dbu

    def point_text(self, x, y):
        return f"({self.um(x):.3f}, {self.um(y):.3f})"

    def box_text(self, box):
        left, bottom, right, top = box
        return f"({self.um(left):.3f}, {self.um(bottom):.3f}; {self.um(right):.3f}, {self.um(top):.3f})"


def trace(cell):
    """Nets of the flattened cell through Cont, the metals and their vias."""
    netlist_of = db.LayoutToNetlist(db.RecursiveShapeIterator(cell.layout, cell.top, []))
    layers = {}
    for name in ["Cont", *METALS, *VIAS]:
        index = cell.index(name)
        layers[name] = netlist_of.make_layer(index, name) if index is not None else netlist_of.make_layer(name)
        netlist_of.connect(layers[name])
    netlist_of.connect(layers["Cont"], layers["Metal1"])
    for via, (lower, upper) in VIAS.items():
        netlist_of.connect(layers[lower], layers[via])
        netlist_of.connect(layers[via], layers[upper])
    netlist_of.extract_netlist()
    return netlist_of, layers


def labelled_nets(cell, netlist_of, layers):
    """Each label name with the traced nets that its labels sit on, and the
    names found on each traced net."""
    nets, names = {}, {}
    for name, metal, x, y in cell.labels:
        net = netlist_of.probe_net(layers[metal], db.Point(x, y))
        if net is None:
            raise CheckError(f"{cell.path}: label {name} at {cell.point_text(x, y)} lies on no {metal} shape")
        nets.setdefault(name, {})[net.cluster_id] = net
        names.setdefault(net.cluster_id, set()).add(name)
    return {name: [found[key] for key in sorted(found)] for name, found in nets.items()}, names


# the conductor as a grid of nodes

def boxes_of(region):
    """Boxes of a Manhattan region as an array of left, bottom, right, top."""
    pieces = region.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids)
    boxes = [polygon.bbox() for polygon in pieces.each()]
    return np.array([(box.left, box.bottom, box.right, box.top) for box in boxes], dtype=np.int64).reshape(-1, 4)


def cover(boxes, xs, ys):
    """Grid cells inside the union of boxes."""
    count = np.zeros((len(xs), len(ys)), dtype=np.int32)
    if len(boxes):
        left, right = np.searchsorted(xs, boxes[:, 0]), np.searchsorted(xs, boxes[:, 2])
        bottom, top = np.searchsorted(ys, boxes[:, 1]), np.searchsorted(ys, boxes[:, 3])
        np.add.at(count, (left, bottom), 1)
        np.add.at(count, (right, bottom), -1)
        np.add.at(count, (left, top), -1)
        np.add.at(count, (right, top), 1)
    return count.cumsum(axis=0).cumsum(axis=1)[:-1, :-1] > 0


def cut_map(cuts, xs, ys):
    """Index of the cut that holds each grid cell, -1 outside the cuts."""
    owner = np.full((len(xs) - 1, len(ys) - 1), -1, dtype=np.int64)
    left, right = np.searchsorted(xs, cuts[:, 0]), np.searchsorted(xs, cuts[:, 2])
    bottom, top = np.searchsorted(ys, cuts[:, 1]), np.searchsorted(ys, cuts[:, 3])
    for number in range(len(cuts)):
        owner[left[number]:right[number], bottom[number]:top[number]] = number
    return owner


def cut_boxes(region):
    boxes = [polygon.bbox() for polygon in region.each()]
    boxes.sort(key=lambda box: (box.left, box.bottom))
    return np.array([(box.left, box.bottom, box.right, box.top) for box in boxes], dtype=np.int64).reshape(-1, 4)


def column_groups(cuts, grow):
    """Group number of every cut, cuts grown by grow that touch in one group."""
    count = len(cuts)
    order = np.argsort(cuts[:, 0], kind="stable")
    lefts = cuts[order, 0]

    # pairs of a cut and the cuts to its right that its grown box reaches in x
    reach = np.searchsorted(lefts, cuts[order, 2] + 2 * grow, "right") - np.arange(count) - 1
    first = np.repeat(np.arange(count), reach)
    second = first + 1 + np.arange(reach.sum()) - np.repeat(np.cumsum(reach) - reach, reach)
    one, other = order[first], order[second]
    touch = (cuts[one, 1] <= cuts[other, 3] + 2 * grow) & (cuts[other, 1] <= cuts[one, 3] + 2 * grow)
    pairs = sparse.coo_matrix((np.ones(int(touch.sum())), (one[touch], other[touch])), shape=(count, count))
    _, group = connected_components(pairs, directed=False)

    # renumber by the first cut of each group, so that groups follow position
    _, first_cut = np.unique(group, return_index=True)
    rank = np.argsort(np.argsort(first_cut))
    return rank[group], len(first_cut)


def runs_across(present, current, spans):
    """Contiguous runs of links along axis 1 of each grid line (axis 0):
    line index, first and end cell, summed absolute current and length."""
    lines, cells = present.shape
    padded = np.zeros((lines, cells + 2), dtype=np.int8)
    padded[:, 1:-1] = present
    step = np.diff(padded, axis=1)
    line, start = np.nonzero(step == 1)
    _, end = np.nonzero(step == -1)
    summed = np.zeros((lines, cells + 1))
    summed[:, 1:] = np.cumsum(np.abs(current), axis=1)
    edges = np.concatenate([[0], np.cumsum(spans)])
    return line, start, end, summed[line, end] - summed[line, start], edges[end] - edges[start]


class Figure:
    def __init__(self, kind, layer, box, current, limit, size):
        self.kind = kind
        self.layer = layer
        self.box = box
        self.current = current
        self.limit = limit
        self.size = size
        self.ratio = current / limit
        self.lines = 1

    def key(self):
        # rounded so that equal figures from mirror-image places tie on position
        return (-round(self.ratio, 9), self.box[0], self.box[1])

    def text(self, cell):
        amps = f"{self.current * 1e3:.4f} mA, limit {self.limit * 1e3:.4f} mA"
        if self.kind == "line":
            left, bottom, right, top = self.box
            if left == right:
                place = f"at x = {cell.um(left):.3f} um from y = {cell.um(bottom):.3f} to {cell.um(top):.3f} um"
            else:
                place = f"at y = {cell.um(bottom):.3f} um from x = {cell.um(left):.3f} to {cell.um(right):.3f} um"
            text = f"{self.layer} line {place}: {amps}, {cell.um(self.size):.3f} um wide"
            if self.lines > 1:
                text += f" (worst of {self.lines} cross-sections over the limit)"
            return text
        name = "column" if self.kind == "contacts" else "stack"
        return f"{self.layer} {name} at {cell.box_text(self.box)}: {amps}, {counted(self.size, 'cut')}"


class Net:
    """One labelled net with current: its grid, the solve and its figures."""

    def __init__(self, cell, netlist_of, layers, name, nets, amperes, limits):
        self.cell = cell
        self.name = name
        self.amperes = amperes
        self.limits = limits

        regions = {}
        for layer in ["Cont", *METALS, *VIAS]:
            region = db.Region()
            for net in nets:
                region += netlist_of.shapes_of_net(net, layers[layer], True)
            regions[layer] = region.merged()
            slanted = regions[layer].non_rectilinear()
            if not slanted.is_empty():
                box = min((polygon.bbox() for polygon in slanted.each()), key=lambda item: (item.left, item.bottom))
                raise CheckError(f"{cell.path}: {name} has a {layer} shape that is not Manhattan at "
                                 f"{cell.point_text(box.left, box.bottom)}")

        self.find_device_cuts(regions["Cont"])
        self.build_grid(regions)
        self.solve()
        self.figures = self.line_figures() + self.stack_figures() + self.contact_figures()

    def find_device_cuts(self, cont):
        cell = self.cell
        self.entry = "source and drain contacts"
        device = cont.overlapping(cell.region("Activ"))
        if device.is_empty():
            self.entry = "contacts on GatPoly"
            device = cont.overlapping(cell.region("GatPoly"))
        if device.is_empty():
            raise CheckError(f"{cell.path}: {self.name} carries {self.amperes * 1e3:.4g} mA but has no contact on "
                             f"Activ or GatPoly, so the current has no place to enter")
        self.contacts = cut_boxes(device)
        grow = int(round(GROUP_UM / cell.dbu))
        self.contact_group, self.groups = column_groups(self.contacts, grow)

    def build_grid(self, regions):
        boxes = {layer: boxes_of(regions[layer]) for layer in METALS}
        self.cuts = {via: cut_boxes(regions[via]) for via in VIAS}
        every = [boxes[layer] for layer in METALS] + list(self.cuts.values()) + [self.contacts]
        every = np.concatenate(every)
        self.xs = np.unique(np.concatenate([every[:, 0], every[:, 2]]))
        self.ys = np.unique(np.concatenate([every[:, 1], every[:, 3]]))
        self.dx = np.diff(self.xs).astype(float)
        self.dy = np.diff(self.ys).astype(float)
        shape = (len(self.dx), len(self.dy))

        self.node = {}
        count = 0
        for layer in METALS:
            inside = cover(boxes[layer], self.xs, self.ys)
            node = np.full(shape, -1, dtype=np.int64)
            total = int(inside.sum())
            node[inside] = np.arange(count, count + total)
            count += total
            self.node[layer] = node
        self.nodes = count

        # links on one layer, between the centres of neighbouring cells
        starts, ends, conductances = [], [], []
        self.links, self.cut_links = {}, {}
        offset = 0
        for layer in METALS:
            node = self.node[layer]
            if not (node >= 0).any():
                continue
            sheet = 1.0 / SHEET_OHMS[layer]
            across = (node[:-1, :] >= 0) & (node[1:, :] >= 0)
            i, j = np.nonzero(across)
            self.links[(layer, "x")] = (offset, across, i, j)
            starts.append(node[i, j])
            ends.append(node[i + 1, j])
            conductances.append(sheet * self.dy[j] / ((self.dx[i] + self.dx[i + 1]) / 2))
            offset += len(i)

            along = (node[:, :-1] >= 0) & (node[:, 1:] >= 0)
            i, j = np.nonzero(along)
            self.links[(layer, "y")] = (offset, along, i, j)
            starts.append(node[i, j])
            ends.append(node[i, j + 1])
            conductances.append(sheet * self.dx[i] / ((self.dy[j] + self.dy[j + 1]) / 2))
            offset += len(i)

        # cuts, each over its own area
        for via, (lower, upper) in VIAS.items():
            cuts = self.cuts[via]
            if not len(cuts):
                continue
            owner = cut_map(cuts, self.xs, self.ys)
            joined = (owner >= 0) & (self.node[lower] >= 0) & (self.node[upper] >= 0)
            i, j = np.nonzero(joined)
            area = ((cuts[:, 2] - cuts[:, 0]) * (cuts[:, 3] - cuts[:, 1])).astype(float)
            self.cut_links[via] = (offset, owner[i, j])
            starts.append(self.node[lower][i, j])
            ends.append(self.node[upper][i, j])
            conductances.append(self.dx[i] * self.dy[j] / area[owner[i, j]] / CUT_OHMS[via])
            offset += len(i)

        self.start = np.concatenate(starts) if starts else np.zeros(0, dtype=np.int64)
        self.end = np.concatenate(ends) if ends else np.zeros(0, dtype=np.int64)
        self.conductance = np.concatenate(conductances) if conductances else np.zeros(0)

        # current into Metal1 under the device contacts, by area
        self.injected = np.zeros(self.nodes)
        owner = cut_map(self.contacts, self.xs, self.ys)
        i, j = np.nonzero(owner >= 0)
        cut = owner[i, j]
        node = self.node["Metal1"][i, j]
        share = self.amperes / self.groups / np.bincount(self.contact_group)[self.contact_group]
        area = ((self.contacts[:, 2] - self.contacts[:, 0]) * (self.contacts[:, 3] - self.contacts[:, 1])).astype(float)
        covered = np.bincount(cut[node >= 0], weights=(self.dx[i] * self.dy[j])[node >= 0], minlength=len(area))
        bare = np.nonzero(covered < area)[0]
        if len(bare):
            box = self.contacts[bare[0]]
            raise CheckError(f"{self.cell.path}: {self.name} contact at {self.cell.box_text(box)} is not covered by Metal1")
        np.add.at(self.injected, node, share[cut] * self.dx[i] * self.dy[j] / area[cut])

        # labels held at 0 V, a node on a label's edge going to the first label
        self.ground = {}
        taken = set()
        for label, metal, x, y in self.cell.labels:
            if label != self.name:
                continue
            columns = np.arange(np.searchsorted(self.xs, x, "left") - 1, np.searchsorted(self.xs, x, "right"))
            rows = np.arange(np.searchsorted(self.ys, y, "left") - 1, np.searchsorted(self.ys, y, "right"))
            columns = columns[(columns >= 0) & (columns < len(self.dx))]
            rows = rows[(rows >= 0) & (rows < len(self.dy))]
            held = self.node[metal][np.ix_(columns, rows)].ravel()
            held = held[held >= 0]
            if not len(held):
                raise CheckError(f"{self.cell.path}: label {label} at {self.cell.point_text(x, y)} is on no {metal} of the net")
            self.ground[(metal, x, y)] = np.array(sorted(set(held.tolist()) - taken), dtype=np.int64)
            taken.update(held.tolist())

    def node_place(self, node):
        for layer in METALS:
            found = np.nonzero(self.node[layer] == node)
            if len(found[0]):
                i, j = found[0][0], found[1][0]
                return layer, self.cell.box_text((self.xs[i], self.ys[j], self.xs[i + 1], self.ys[j + 1]))
        return "?", "?"

    def solve(self):
        cell = self.cell
        size = self.nodes
        matrix = sparse.coo_matrix(
            (np.concatenate([self.conductance, self.conductance, -self.conductance, -self.conductance]),
             (np.concatenate([self.start, self.end, self.start, self.end]),
              np.concatenate([self.start, self.end, self.end, self.start]))),
            shape=(size, size)).tocsr()

        grounded = np.zeros(size, dtype=bool)
        for held in self.ground.values():
            grounded[held] = True
        adjacency = sparse.coo_matrix((np.ones(len(self.start)), (self.start, self.end)), shape=(size, size))
        parts, part = connected_components(adjacency, directed=False)
        tied = np.zeros(parts, dtype=bool)
        tied[part[grounded]] = True
        loose = np.nonzero(~tied[part])[0]
        if len(loose):
            layer, place = self.node_place(loose[0])
            raise CheckError(f"{cell.path}: {self.name} {layer} at {place} is joined to no label in the grid "
                             f"(it touches the rest of the net at an edge or a corner only)")

        free = np.nonzero(~grounded)[0]
        voltage = np.zeros(size)
        with warnings.catch_warnings():
            warnings.simplefilter("error")
            try:
                voltage[free] = linalg.spsolve(matrix[free][:, free].tocsc(), self.injected[free])
            except (RuntimeError, linalg.MatrixRankWarning) as error:
                raise CheckError(f"{cell.path}: {self.name}: the grid can't be solved ({error})")
        if not np.isfinite(voltage).all():
            raise CheckError(f"{cell.path}: {self.name}: the solve gave a voltage that is not finite")

        self.voltage = voltage
        self.current = self.conductance * (voltage[self.start] - voltage[self.end])
        leaving = self.injected - matrix @ voltage
        self.label_currents = {key: float(leaving[held].sum()) for key, held in self.ground.items()}
        total = sum(self.label_currents.values())
        if not abs(total - self.amperes) <= TOLERANCE * self.amperes:
            raise CheckError(f"{cell.path}: {self.name}: {total * 1e3:.6g} mA leaves at the labels, "
                             f"not the {self.amperes * 1e3:.6g} mA stated")

    def line_figures(self):
        figures = []
        for (layer, direction), (offset, present, i, j) in self.links.items():
            value, narrow = self.limits[layer]
            current = np.zeros(present.shape)
            current[i, j] = self.current[offset:offset + len(i)]
            if direction == "x":
                line, start, end, amps, width = runs_across(present, current, self.dy)
                for number in range(len(line)):
                    x = self.xs[line[number] + 1]
                    box = (x, self.ys[start[number]], x, self.ys[end[number]])
                    figures.append(self.line_figure(layer, box, amps[number], width[number], value, narrow,
                                                    (direction, line[number], start[number], end[number])))
            else:
                line, start, end, amps, width = runs_across(present.T, current.T, self.dx)
                for number in range(len(line)):
                    y = self.ys[line[number] + 1]
                    box = (self.xs[start[number]], y, self.xs[end[number]], y)
                    figures.append(self.line_figure(layer, box, amps[number], width[number], value, narrow,
                                                    (direction, line[number], start[number], end[number])))
        return figures

    def line_figure(self, layer, box, amps, width, value, narrow, run):
        limit = value * 1e-3 * max(self.cell.um(width), narrow)
        figure = Figure("line", layer, tuple(int(item) for item in box), float(amps), limit, int(width))
        figure.run = run
        return figure

    def stack_figures(self):
        figures = []
        for via, (offset, owner) in self.cut_links.items():
            lower, upper = VIAS[via]
            cuts = self.cuts[via]
            through = np.bincount(owner, weights=self.current[offset:offset + len(owner)], minlength=len(cuts))
            overlap = (self.node[lower] >= 0) & (self.node[upper] >= 0)
            pieces, _ = ndimage.label(overlap)
            cells = cut_map(cuts, self.xs, self.ys)
            stack = np.full(len(cuts), -1, dtype=np.int64)
            i, j = np.nonzero((cells >= 0) & (pieces > 0))
            np.maximum.at(stack, cells[i, j], pieces[i, j])
            value = self.limits[via][0] * 1e-3
            for piece in np.unique(stack[stack >= 0]):
                members = np.nonzero(stack == piece)[0]
                box = (int(cuts[members, 0].min()), int(cuts[members, 1].min()),
                       int(cuts[members, 2].max()), int(cuts[members, 3].max()))
                amps = float(np.abs(through[members]).sum())
                figure = Figure("stack", via, box, amps, value * len(members), len(members))
                figure.one_cut = len(members) == 1 and amps > ONE_CUT_SHARE * self.amperes
                figures.append(figure)
        return figures

    def contact_figures(self):
        figures = []
        value = self.limits["Cont"][0] * 1e-3
        counts = np.bincount(self.contact_group)
        for group in range(self.groups):
            members = np.nonzero(self.contact_group == group)[0]
            cuts = self.contacts[members]
            box = (int(cuts[:, 0].min()), int(cuts[:, 1].min()), int(cuts[:, 2].max()), int(cuts[:, 3].max()))
            figures.append(Figure("contacts", "Cont", box, self.amperes / self.groups, value * counts[group], int(counts[group])))
        return figures

    def findings(self):
        """Figures over their limit, each stretch of cross-sections of one
        line as one finding, and single cuts that carry current."""
        over = [figure for figure in self.figures if figure.ratio > 1 + TOLERANCE]
        lines = [figure for figure in over if figure.kind == "line"]
        found = [figure for figure in over if figure.kind != "line"]

        # cross-sections on neighbouring grid lines that overlap are one stretch
        by_line = {}
        for number, figure in enumerate(lines):
            direction, line, start, end = figure.run
            by_line.setdefault((figure.layer, direction, line), []).append(number)
        parent = list(range(len(lines)))

        def root(number):
            while parent[number] != number:
                parent[number] = parent[parent[number]]
                number = parent[number]
            return number

        for number, figure in enumerate(lines):
            direction, line, start, end = figure.run
            for other in by_line.get((figure.layer, direction, line + 1), []):
                _, _, other_start, other_end = lines[other].run
                if start < other_end and other_start < end:
                    parent[root(other)] = root(number)
        stretches = {}
        for number in range(len(lines)):
            stretches.setdefault(root(number), []).append(lines[number])
        for members in stretches.values():
            worst = min(members, key=Figure.key)
            worst.lines = len(members)
            found.append(worst)

        singles = [figure for figure in self.figures if figure.kind == "stack" and figure.one_cut]
        found += [figure for figure in singles if figure not in found]
        texts = []
        for figure in found:
            text = f"{self.name} {figure.text(self.cell)}"
            if figure.kind == "stack" and figure.one_cut:
                text += ", a branch on one cut"
            texts.append((figure.key(), text))
        return texts


# per cell

def check_cell(name, gds_dir, currents_dir, limits):
    cell = Cell(Path(gds_dir) / f"{name}.gds", name)
    currents_path = Path(currents_dir) / f"{name}.currents"
    currents = load_currents(currents_path)
    print(f"{name}: read {cell.path}, cell {name} flattened, dbu {cell.dbu:g} um, "
          f"{counted(len(cell.labels), 'label')} in the top cell")
    carrying = sum(1 for amperes, _ in currents.values() if amperes > 0)
    print(f"{name}: read {currents_path}: {counted(len(currents), 'net')}, {carrying} with current")

    netlist_of, layers = trace(cell)
    nets, names = labelled_nets(cell, netlist_of, layers)
    for net, (_, number) in sorted(currents.items(), key=lambda item: item[1][1]):
        if net not in nets:
            raise CheckError(f"{currents_path} line {number}: {net} has no label in cell {name}")
    unstated = sorted(net for net in nets if net not in currents)
    if unstated:
        raise CheckError(f"{currents_path}: states no current for {', '.join(unstated)}")

    findings = []
    for net in sorted(currents):
        amperes = currents[net][0]
        if amperes == 0:
            print(f"{name}: {net} 0 A, not traced")
            continue
        # a spiral joins its two ends, which is fine while neither carries current
        shared = sorted(set().union(*(names[item.cluster_id] for item in nets[net])) - {net})
        if shared:
            raise CheckError(f"{cell.path}: labels {net} and {', '.join(shared)} are on one net, "
                             f"so the current of {net} has no path of its own")
        model = Net(cell, netlist_of, layers, net, nets[net], amperes, limits)
        worst = min(model.figures, key=Figure.key)
        print(f"{name}: {net} {amperes * 1e3:.4f} mA into {counted(model.groups, 'column')} of "
              f"{model.entry} ({counted(len(model.contacts), 'cut')}), {model.nodes} nodes")
        for (metal, x, y), amps in sorted(model.label_currents.items(), key=lambda item: (item[0][1], item[0][2])):
            print(f"{name}: {net} label on {metal} at {cell.point_text(x, y)} takes {amps * 1e3:.4f} mA")
        print(f"{name}: {net} worst {worst.text(cell)} ({worst.ratio * 100:.1f} % of the limit)")
        findings += model.findings()

    # worst first over every net of the cell
    findings = [text for _, text in sorted(findings)]
    for line in findings:
        print(f"{name}: FAIL {line}")
    verdict = "PASS" if not findings else f"FAIL ({counted(len(findings), 'finding')})"
    print(f"{name}: {verdict}, {counted(carrying, 'net')} with current checked")
    return not findings


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check the DC current density of the buses and vias of built cells.")
    parser.add_argument("--gds", required=True, help="folder holding CELL.gds")
    parser.add_argument("--currents", required=True, help="folder holding CELL.currents")
    parser.add_argument("--limits", default=str(DEFAULT_LIMITS), help="limit table (default: lib/current_limits.txt)")
    parser.add_argument("cells", nargs="*", metavar="CELL", help="cells to check (default: every CELL.gds of --gds)")
    arguments = parser.parse_args(argv)

    # exit 1 on a finding, 2 when a check could not run
    try:
        limits = load_limits(arguments.limits)
    except CheckError as error:
        print(f"ERROR {error}")
        return 2
    print(f"read limits {arguments.limits}: {counted(len(METALS), 'line')}, {counted(len(CUTS), 'cut')}")
    names = list(dict.fromkeys(arguments.cells)) or sorted(path.stem for path in Path(arguments.gds).glob("*.gds"))
    if not names:
        print(f"ERROR no GDS files in {arguments.gds}")
        return 2

    passed, failed, errors = 0, 0, 0
    for name in names:
        try:
            if check_cell(name, arguments.gds, arguments.currents, limits):
                passed += 1
            else:
                failed += 1
        except CheckError as error:
            print(f"{name}: ERROR {error}")
            errors += 1

    print(f"current density: {len(names)} cells, {passed} passed, {failed} failed, {errors} not checked")
    if errors:
        return 2
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
