import contextlib
import io
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "checks"))

import layout_check  # noqa: E402


class Drawing:
    def __init__(self):
        self.layers = {}
        self.labels = []

    def add(self, layer, *boxes):
        region = self.layers.setdefault(layer, db.Region())
        for box in boxes:
            region.insert(db.Box(*box))

    def label(self, layer, x, y, text):
        self.labels.append((layer, x, y, text))

    def cut(self, layer, box):
        self.layers[layer] -= db.Region(db.Box(*box))

    def drop_inside(self, layer, box):
        region = self.layers[layer]
        self.layers[layer] = region - region.inside(db.Region(db.Box(*box)))

    def write(self, path, name, inner=None):
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell(name)
        cells = [(top, self)]
        if inner is not None:
            device = layout.create_cell("device")
            top.insert(db.CellInstArray(device.cell_index(), db.Trans()))
            cells.append((device, inner))
        for cell, drawing in cells:
            for layer, region in drawing.layers.items():
                index = layout.layer(*layout_check.LAYERS[layer])
                cell.shapes(index).insert(region)
            for layer, x, y, text in drawing.labels:
                number = layout_check.LAYERS[layer][0]
                index = layout.layer(number, layout_check.LABEL_DATATYPE)
                cell.shapes(index).insert(db.Text(text, db.Trans(x, y)))
        layout.write(str(path))
        return path


def transistor(drawing, x=0, y=0, p_plus=False):
    drawing.add("Activ", (x, y, x + 1000, y + 600))
    drawing.add("GatPoly", (x + 435, y - 180, x + 565, y + 780))
    if p_plus:
        drawing.add("pSD", (x - 30, y - 30, x + 1030, y + 630))


def ring(drawing, kind, hole, width=500):
    x0, y0, x1, y1 = hole
    outer_x0, outer_y0, outer_x1, outer_y1 = x0 - width, y0 - width, x1 + width, y1 + width
    sides = [
        (outer_x0, outer_y0, outer_x1, y0),
        (outer_x0, y1, outer_x1, outer_y1),
        (outer_x0, y0, x0, y1),
        (x1, y0, outer_x1, y1),
    ]
    for left, bottom, right, top in sides:
        drawing.add("Activ", (left, bottom, right, top))
        drawing.add("Metal1", (left, bottom, right, top))
        if kind == "psub":
            drawing.add("pSD", (left - 30, bottom - 30, right + 30, top + 30))

    # side rows stop a contact space short of the full-length rows, as on the built rings
    edge = (width - 160) // 2
    for x in range(outer_x0 + edge, outer_x1 - edge - 160 + 1, 340):
        drawing.add("Cont", (x, outer_y0 + edge, x + 160, outer_y0 + edge + 160))
        drawing.add("Cont", (x, outer_y1 - edge - 160, x + 160, outer_y1 - edge))
    first = outer_y0 + edge + 160 + 180
    last = outer_y1 - edge - 160 - 180 - 160
    for y in range(first, last + 1, 340):
        drawing.add("Cont", (outer_x0 + edge, y, outer_x0 + edge + 160, y + 160))
        drawing.add("Cont", (outer_x1 - edge - 160, y, outer_x1 - edge, y + 160))
    return outer_x0, outer_y0, outer_x1, outer_y1


def run_check(config, gds, cells=()):
    output = io.StringIO()
    with contextlib.redirect_stdout(output):
        status = layout_check.main(["--config", str(config), "--gds", str(gds), *cells])
    return status, output.getvalue()


@pytest.fixture
def check(tmp_path):
    def run(config_text, cells=()):
        config = tmp_path / "layout.toml"
        config.write_text(config_text)
        return run_check(config, tmp_path, cells)
    return run
