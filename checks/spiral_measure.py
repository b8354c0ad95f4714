"""The sizes of each spiral in a GDS, measured as the kit's LVS deck measures an inductor2."""

import argparse
import sys

import klayout.db as db

IND = (27, 0)
IND_PIN = (27, 2)
TOPMETAL1 = (126, 0)
TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)
MIM = (36, 0)


class MeasureError(Exception):
    pass


def flat_regions(path, cell_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise MeasureError(f"{path} can't be read: {error}") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise MeasureError(f"{path} holds no cell {cell_name}")
    regions = {}
    for key in (IND, IND_PIN, TOPMETAL1, TOPVIA2, TOPMETAL2, MIM):
        index = layout.find_layer(*key)
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        regions[key] = region.merged()
    return layout.dbu, regions


def measure(marker, regions):
    """w, s, d and nr_r of the spiral in one IND polygon, in dbu but for the count."""
    inside = db.Region(marker)
    core = (regions[TOPMETAL2] + regions[TOPMETAL1]).merged() & inside
    pins = (regions[IND_PIN] & core).interacting(inside.edges())
    turns = (regions[TOPMETAL2] & core).merged()
    count = turns.count()
    if count == 0:
        raise MeasureError("no TopMetal2 inside the IND marker")
    longest = max(edge.length() for edge in inside.edges().each())

    widths = [pair.distance() for pair in turns.width_check(longest, metrics=db.Metrics.Projection, min_projection=10).each()]
    widths = [value for value in widths if value > 0]
    spaces = [pair.distance() for pair in turns.space_check(longest, metrics=db.Metrics.Projection).each()]
    if not widths:
        raise MeasureError("no width found on the TopMetal2 inside the IND marker")
    width = min(widths)
    space = min(spaces) if spaces else 0

    # the outer extent along the side opposite the pins, as the deck takes it
    extents = core.extents().edges()
    kept = extents.not_interacting(extents.interacting(pins))
    outer = kept.length()
    diameter = outer - 2 * (count - 1) * space - 2 * count * width
    cuts = (regions[TOPVIA2] & inside).count()

    # nearest MIM plate, -1 where the cell has none
    mim = regions[MIM]
    near = -1
    if not mim.is_empty():
        reach = int(max(outer, 1) * 10)
        near = min(pair.distance() for pair in core.separation_check(mim, reach).each())
    box = core.bbox()
    return {"w": width, "s": space, "d": diameter, "nr_r": count, "pins": pins.count(), "cuts": cuts,
            "mim": near, "box": (box.left, box.bottom, box.right, box.top)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("cell")
    args = parser.parse_args(argv)
    try:
        dbu, regions = flat_regions(args.gds, args.cell)
        markers = list(regions[IND].each())
        if not markers:
            raise MeasureError(f"{args.cell} has no IND marker")
        for marker in sorted(markers, key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom)):
            found = measure(marker, regions)
            box = marker.bbox()
            print(f"spiral {box.left * dbu:.3f} {box.bottom * dbu:.3f}"
                  f" w {found['w'] * dbu:.4f} s {found['s'] * dbu:.4f} d {found['d'] * dbu:.4f}"
                  f" nr_r {found['nr_r']} pins {found['pins']} cuts {found['cuts']}"
                  f" mim {found['mim'] * dbu if found['mim'] >= 0 else -1:.3f}"
                  f" box {{{' '.join(f'{value * dbu:.3f}' for value in found['box'])}}}")
    except MeasureError as error:
        print(f"spiral_measure: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
