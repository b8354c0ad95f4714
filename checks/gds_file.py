"""One cell of a built GDS file, as the own checks open it."""

from pathlib import Path

import klayout.db as db

GDS_HEADER = bytes([0, 6, 0, 2])


def read_cell(path, name, error):
    """Layout and named cell of a GDS file. A missing or garbled file or a
    missing cell raises error with the reason."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: no such GDS file")
    with open(path, "rb") as handle:
        start = handle.read(4)
    if start != GDS_HEADER:
        raise error(f"{path}: not a GDS file (it does not start with a HEADER record)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as reason:
        raise error(f"{path}: cannot be read as GDS ({str(reason).splitlines()[0]})")
    top = layout.cell(name)
    if top is None:
        found = ", ".join(sorted(cell.name for cell in layout.each_cell())) or "none"
        raise error(f"{path}: no cell {name} (cells: {found})")
    return layout, top
