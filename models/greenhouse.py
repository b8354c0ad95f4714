import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

MU0 = 4e-7 * np.pi
THICKNESS = {"TopMetal2": 3.0, "TopMetal1": 2.0}
# centre of each layer above the substrate, from the kit's stack
HEIGHT = {"TopMetal2": 12.73, "TopMetal1": 7.43}
SNAP = 1e-3
NODES, WEIGHTS = np.polynomial.legendre.leggauss(64)


class SegmentsError(ValueError):
    pass


@dataclass
class Piece:
    layer: str
    start: np.ndarray
    end: np.ndarray
    width: float

    @property
    def length(self):
        return float(np.hypot(*(self.end - self.start)))

    def reversed(self):
        return Piece(self.layer, self.end, self.start, self.width)


@dataclass
class Via:
    x: float
    y: float
    cuts: int


def read_segments(path):
    path = Path(path)
    if not path.is_file():
        raise SegmentsError(f"segments file {path} is missing")
    pieces, vias = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        where = f"{path}:{number}"
        try:
            if fields[0] in THICKNESS and len(fields) == 6:
                x0, y0, x1, y1, width = (float(field) for field in fields[1:])
                piece = Piece(fields[0], np.array([x0, y0]), np.array([x1, y1]), width)
                if width <= 0 or piece.length == 0:
                    raise SegmentsError(f"{where}: empty piece or width: {line.strip()}")
                pieces.append(piece)
            elif fields[0] == "TopVia2" and len(fields) == 4:
                cuts = int(fields[3])
                if cuts < 1:
                    raise SegmentsError(f"{where}: via group without cuts: {line.strip()}")
                vias.append(Via(float(fields[1]), float(fields[2]), cuts))
            else:
                raise SegmentsError(f"{where}: not a segment or via line: {line.strip()}")
        except ValueError as error:
            if isinstance(error, SegmentsError):
                raise
            raise SegmentsError(f"{where}: not a number in {line.strip()}") from None
    if not pieces:
        raise SegmentsError(f"{path} holds no segments")
    return pieces, vias


def _joined(first, point_first, second, point_second, vias):
    if np.hypot(*(point_first - point_second)) > SNAP:
        return False
    if first.layer == second.layer:
        return True
    return any(np.hypot(via.x - point_first[0], via.y - point_first[1]) <= SNAP for via in vias)


def current_path(pieces, vias):
    # pieces in the order and direction of the current, from the left terminal to the right one
    ends = [(index, side) for index in range(len(pieces)) for side in (0, 1)]

    def point(index, side):
        return pieces[index].start if side == 0 else pieces[index].end

    def partners(index, side):
        return [(other, other_side) for other, other_side in ends
                if other != index and _joined(pieces[index], point(index, side),
                                              pieces[other], point(other, other_side), vias)]

    free = [(index, side) for index, side in ends if not partners(index, side)]
    if len(free) != 2:
        places = ", ".join(f"({point(i, s)[0]:g}, {point(i, s)[1]:g})" for i, s in free)
        raise SegmentsError(f"the path has {len(free)} open ends, not the two terminals: {places}")

    index, side = min(free, key=lambda end: point(*end)[0])
    path, used = [], set()
    while True:
        used.add(index)
        piece = pieces[index]
        path.append(piece if side == 0 else piece.reversed())
        following = [end for end in partners(index, 1 - side) if end[0] not in used]
        if not following:
            break
        if len(following) > 1:
            x, y = point(index, 1 - side)
            raise SegmentsError(f"the path branches at ({x:g}, {y:g})")
        index, side = following[0]
    if len(used) != len(pieces):
        raise SegmentsError(f"{len(pieces) - len(used)} pieces are not on the path between the terminals")
    return path


def self_inductance(piece):
    # Grover's rectangular bar, lengths in um
    length, girth = piece.length, piece.width + THICKNESS[piece.layer]
    return MU0 * length * 1e-6 / (2 * np.pi) * (np.log(2 * length / girth) + 0.50049 + girth / (3 * length))


def _primitive(x, distance):
    if distance < 1e-6:
        return np.where(x == 0, 0.0, np.abs(x) * np.log(np.abs(x) + (x == 0)))
    return x * np.arcsinh(x / distance) - np.sqrt(x * x + distance * distance)


def _inclined(first, second, cosine):
    # Neumann's integral by Gauss-Legendre, for pieces that are neither parallel nor perpendicular
    s = (NODES + 1) / 2
    points_first = first.start + np.outer(s, first.end - first.start)
    points_second = second.start + np.outer(s, second.end - second.start)
    rise = HEIGHT[first.layer] - HEIGHT[second.layer]
    offset = (points_first[:, None, :] - points_second[None, :, :]).transpose(2, 0, 1)
    distance = np.sqrt(offset[0] ** 2 + offset[1] ** 2 + rise ** 2)
    weights = np.outer(WEIGHTS, WEIGHTS) / 4 * first.length * second.length
    return MU0 / (4 * np.pi) * 1e-6 * cosine * float(np.sum(weights / distance))


def mutual_inductance(first, second):
    # filaments on the centrelines, signed by the direction of the current
    along = (first.end - first.start) / first.length
    other = (second.end - second.start) / second.length
    cosine = float(np.dot(along, other))
    if abs(cosine) < 1e-9:
        return 0.0
    if abs(along[0] * other[1] - along[1] * other[0]) > 1e-9:
        return _inclined(first, second, cosine)
    normal = np.array([-along[1], along[0]])
    distance = float(np.hypot(np.dot(second.start - first.start, normal), HEIGHT[first.layer] - HEIGHT[second.layer]))
    a1, b1 = 0.0, first.length
    a2, b2 = sorted(float(np.dot(point - first.start, along)) for point in (second.start, second.end))
    if distance < 1e-6 and min(b1, b2) - max(a1, a2) > SNAP:
        raise SegmentsError("two pieces overlap on one line")
    f = lambda x: _primitive(np.float64(x), distance)  # noqa: E731
    value = MU0 / (4 * np.pi) * 1e-6 * (f(b1 - a2) - f(a1 - a2) - f(b1 - b2) + f(a1 - b2))
    return float(np.sign(np.dot(along, other)) * value)


def inductance(path):
    total = sum(self_inductance(piece) for piece in path)
    for i, first in enumerate(path):
        for second in path[i + 1:]:
            total += 2 * mutual_inductance(first, second)
    return float(total)


def summary(path_name):
    pieces, vias = read_segments(path_name)
    path = current_path(pieces, vias)
    lengths = {layer: sum(piece.length for piece in pieces if piece.layer == layer) for layer in THICKNESS}
    return {
        "inductance": inductance(path),
        "length_tm2": lengths["TopMetal2"],
        "length_tm1": lengths["TopMetal1"],
        "via_groups": len(vias),
        "cuts": [via.cuts for via in vias],
    }


def reference_centreline(w, s, d, nr_r, lead=0.0):
    # the centreline that inductor2.spice assumes
    pitch = w + s
    outer = d + 2 * nr_r * w + 2 * (nr_r - 1) * s
    half = [(outer - w) / 2 - k * pitch for k in range(nr_r)]
    cuts = int((w - 1.0 + 1.06) // 1.96) ** 2
    pieces, vias = [], []

    def snap(value):
        return round(round(value / 0.005) * 0.005, 3)

    def add(layer, x0, y0, x1, y1):
        pieces.append(Piece(layer, np.array([snap(x0), snap(y0)]), np.array([snap(x1), snap(y1)]), w))

    # crossing k to k + 1 at the top for even k, at the bottom for odd k, as ermine::spiral
    # draws it: the TopMetal2 branch jogs along the axis, the TopMetal1 branch goes in, along
    # and out by one pitch, with a via group at each end
    outer_of = {(k, 1 if k % 2 == 0 else -1) for k in range(nr_r - 1)}
    inner_of = {(k + 1, side) for k, side in outer_of}
    for k, h in enumerate(half):
        add("TopMetal2", -h, -h, -h, h)
        add("TopMetal2", h, h, h, -h)
        for side in (1, -1):
            y = side * h
            if k == 0 and side == -1:
                add("TopMetal2", -pitch / 2, -h, -h, -h)
                add("TopMetal2", h, -h, pitch / 2, -h)
                add("TopMetal2", -pitch / 2, -h - lead, -pitch / 2, -h)
                add("TopMetal2", pitch / 2, -h, pitch / 2, -h - lead)
            elif (k, side) in outer_of:
                add("TopMetal2", -h, y, 0, y)
                add("TopMetal2", pitch, y, h, y)
            elif (k, side) in inner_of:
                add("TopMetal2", 0, y, h, y)
                add("TopMetal2", -h, y, -pitch, y)
            else:
                add("TopMetal2", -h, y, h, y)
    for k in range(nr_r - 1):
        side = 1 if k % 2 == 0 else -1
        outside, inside = side * half[k], side * half[k + 1]
        add("TopMetal2", 0, outside, 0, inside)
        add("TopMetal1", pitch, outside, 0, outside)
        add("TopMetal1", 0, outside, 0, inside)
        add("TopMetal1", 0, inside, -pitch, inside)
        vias += [Via(snap(pitch), snap(outside), cuts), Via(snap(-pitch), snap(inside), cuts)]
    if lead == 0:
        pieces = [piece for piece in pieces if piece.length > 0]
    return pieces, vias


def main(argv=None):
    parser = argparse.ArgumentParser(description="Greenhouse sum over a spiral's segments file")
    parser.add_argument("segments", nargs="+")
    arguments = parser.parse_args(argv)
    status = 0
    for name in arguments.segments:
        try:
            figures = summary(name)
        except SegmentsError as error:
            print(f"{name}: {error}", file=sys.stderr)
            status = 1
            continue
        print(f"{name}: L {figures['inductance'] * 1e9:.4f} nH, TopMetal2 {figures['length_tm2']:.2f} um, "
              f"TopMetal1 {figures['length_tm1']:.2f} um, {figures['via_groups']} TopVia2 groups "
              f"of {' '.join(str(cuts) for cuts in figures['cuts']) or 'no'} cuts")
    return status


if __name__ == "__main__":
    sys.exit(main())
