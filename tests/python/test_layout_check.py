import random
import subprocess
import sys
import tomllib

import klayout.db as db
import pytest

from conftest import ROOT, Drawing, ring, run_check, transistor

HOLE = (-1000, -1000, 2000, 1600)
PSUB = '[[cell]]\nname = "ring"\nrings = { psub = 1 }\n'
NWELL = '[[cell]]\nname = "ring"\nrings = { nwell = 1 }\n'
PAIR = '[[cell]]\nname = "pair"\nsymmetric = true\n'


def ring_cell(kind="psub"):
    drawing, device = Drawing(), Drawing()
    transistor(device, p_plus=kind == "nwell")
    outer = ring(drawing, kind, HOLE)
    if kind == "nwell":
        drawing.add("NWell", (outer[0] - 300, outer[1] - 300, outer[2] + 300, outer[3] + 300))
    return drawing, device


# ring closure

def test_closed_psub_ring_passes(tmp_path, check):
    drawing, device = ring_cell()
    drawing.write(tmp_path / "ring.gds", "ring", device)
    status, output = check(PSUB)
    assert status == 0, output
    assert "1/0 Activ: 5 shapes" in output and "5/0 GatPoly: 1 shape\n" in output
    assert "psub ring at (-1.500, -1.500; 2.500, 2.100): 1 gate inside, 38 contacts" in output


def slot_activ(drawing):
    drawing.cut("Activ", (HOLE[2] - 1, 300, HOLE[2] + 501, 305))


def slot_metal1(drawing):
    drawing.cut("Metal1", (HOLE[2] - 1, 300, HOLE[2] + 501, 305))


def drop_side_contacts(drawing):
    drawing.drop_inside("Cont", (HOLE[2], HOLE[1], HOLE[2] + 500, HOLE[3]))


def drop_one_contact(drawing):
    drawing.drop_inside("Cont", (HOLE[2], 300, HOLE[2] + 500, 600))


def drop_segment(drawing):
    for layer in ("Activ", "pSD", "Cont", "Metal1"):
        drawing.cut(layer, (HOLE[2] - 30, HOLE[1], HOLE[2] + 530, HOLE[3]))


def second_ring(drawing):
    ring(drawing, "psub", (HOLE[0] - 1000, HOLE[1] - 1000, HOLE[2] + 1000, HOLE[3] + 1000))


def gate_outside(drawing):
    transistor(drawing, x=4000)


def empty_ring(drawing):
    ring(drawing, "psub", (4000, -1000, 6000, 1600))


@pytest.mark.parametrize("damage, message", [
    (slot_activ, "psub rings: 0 found, 1 expected"),
    (slot_metal1, "Metal1 on the ring is open (1 piece with 0 holes)"),
    (drop_side_contacts, "contact row is open"),
    (drop_one_contact, "contact row is open (37 cuts"),
    (drop_segment, "psub rings: 0 found, 1 expected"),
    (second_ring, "psub rings: 2 found, 1 expected"),
    (gate_outside, "1 gate outside every ring, the leftmost at (4.500, 0.300)"),
    (empty_ring, "psub ring at (3.500, -1.500; 6.500, 2.100): no gate inside the ring"),
])
def test_damaged_psub_ring_fails(tmp_path, check, damage, message):
    drawing, device = ring_cell()
    damage(drawing)
    drawing.write(tmp_path / "ring.gds", "ring", device)
    status, output = check(PSUB)
    assert status == 1, output
    assert message in output


def test_nwell_ring_passes_and_its_gap_fails(tmp_path, check):
    drawing, device = ring_cell("nwell")
    drawing.write(tmp_path / "ring.gds", "ring", device)
    status, output = check(NWELL)
    assert status == 0, output

    slot_activ(drawing)
    drawing.write(tmp_path / "ring.gds", "ring", device)
    status, output = check(NWELL)
    assert status == 1, output
    assert "nwell rings: 0 found, 1 expected" in output


def test_ring_of_other_kind_fails(tmp_path, check):
    drawing, device = ring_cell("nwell")
    drawing.write(tmp_path / "ring.gds", "ring", device)
    status, output = check(PSUB)
    assert status == 1, output
    assert "psub rings: 0 found, 1 expected" in output
    assert "nwell rings: 1 found, 0 expected" in output


# mirror symmetry

def pair_cell(moved=0):
    drawing = Drawing()
    drawing.add("Activ", (0, 0, 3000, 600))
    drawing.add("Metal2", (0, 1000, 3000, 1300))
    for number, x in enumerate((300, 900)):
        finger = [
            ("GatPoly", (x, -180, x + 130, 780)),
            ("Cont", (x + 220, 220, x + 380, 380)),
            ("Metal1", (x + 180, 150, x + 420, 1300)),
        ]
        for layer, (left, bottom, right, top) in finger:
            shift = moved if number == 0 else 0
            drawing.add(layer, (left + shift, bottom, right + shift, top))
            drawing.add(layer, (3000 - right, bottom, 3000 - left, top))
    return drawing


def test_symmetric_pair_passes(tmp_path, check):
    pair_cell().write(tmp_path / "pair.gds", "pair")
    status, output = check(PAIR)
    assert status == 0, output
    assert "axis at x = 1.5000 um" in output
    assert "worst mismatch none" in output


def test_moved_finger_fails(tmp_path, check):
    pair_cell(moved=5).write(tmp_path / "pair.gds", "pair")
    status, output = check(PAIR)
    assert status == 1, output
    for layer in ("GatPoly", "Cont", "Metal1"):
        assert f"FAIL symmetry {layer}: not symmetric" in output
    assert "FAIL symmetry Activ" not in output


@pytest.mark.parametrize("big_layer, small_layer", [("Metal2", "Metal3"), ("Metal3", "Metal2")])
@pytest.mark.parametrize("big_first", [True, False])
def test_worst_mismatch_is_the_larger(tmp_path, check, big_layer, small_layer, big_first):
    drawing = pair_cell()
    shapes = [(big_layer, (200, 1500, 700, 2000)), (small_layer, (1000, 1500, 1200, 1700))]
    for layer, box in shapes if big_first else reversed(shapes):
        drawing.add(layer, box)
    drawing.write(tmp_path / "pair.gds", "pair")
    status, output = check(PAIR)
    assert status == 1, output
    assert f"worst mismatch {big_layer} 0.250000 um2 at (0.450, 1.750)" in output
    assert f"{small_layer}: XOR area 0.080000 um2" in output


@pytest.mark.parametrize("allowed, status", [(0.0727, 0), (0.0717, 1)])
def test_allowance_around_a_known_mismatch(tmp_path, check, allowed, status):
    drawing = pair_cell()
    drawing.add("Via2", (500, 1500, 690, 1690))
    drawing.write(tmp_path / "pair.gds", "pair")
    config = PAIR + f'allow = {{ Via2 = {allowed} }}\nreason = "crossover cuts"\n'
    result, output = check(config)
    assert result == status, output
    assert "Via2: XOR area 0.072200 um2" in output


# checks that cannot run

def test_missing_file(check):
    status, output = check(PAIR)
    assert status == 2
    assert "pair: ERROR" in output and "no such GDS file" in output


@pytest.mark.parametrize("start, message", [
    (b"", "not a GDS file"),
    (bytes([0, 6, 0, 2]), "cannot be read as GDS"),
])
def test_garbled_file(tmp_path, check, start, message):
    (tmp_path / "pair.gds").write_bytes(start + random.Random(7).randbytes(4096))
    status, output = check(PAIR)
    assert status == 2
    assert message in output


def test_missing_cell(tmp_path, check):
    pair_cell().write(tmp_path / "pair.gds", "other")
    status, output = check(PAIR)
    assert status == 2
    assert "no cell pair (cells: other)" in output


@pytest.mark.parametrize("config, layer", [(PAIR, "GatPoly"), (PSUB, "pSD")])
def test_missing_layer(tmp_path, check, config, layer):
    drawing = pair_cell() if config == PAIR else ring_cell()[0]
    del drawing.layers[layer]
    name = "pair" if config == PAIR else "ring"
    drawing.write(tmp_path / f"{name}.gds", name)
    status, output = check(config)
    assert status == 2
    assert f"layer {layer} absent from cell {name}" in output


@pytest.mark.parametrize("config, message", [
    (PAIR + "mirror = true\n", "cell pair: unknown key mirror"),
    ("title = 'x'\n" + PAIR, "unknown key title"),
    (PAIR.replace("symmetric = true", "rings = { pwell = 1 }"), "unknown ring kind pwell"),
    (PAIR.replace("symmetric = true", ""), "the entry asks for no check"),
    (PAIR + "allow = { Via2 = 0.1 }\n", "allow needs a reason"),
    (PAIR + "symmetric = [\n", "not valid TOML"),
])
def test_bad_config(check, config, message):
    status, output = check(config)
    assert status == 2
    assert message in output


def test_missing_config(tmp_path):
    status, output = run_check(tmp_path / "absent.toml", tmp_path)
    assert status == 2
    assert "cannot be read" in output


def test_cell_not_in_config(tmp_path, check):
    pair_cell().write(tmp_path / "pair.gds", "pair")
    status, output = check(PAIR, ["pair", "quad"])
    assert status == 2
    assert "cell quad not listed" in output


# built cells

CONFIG = ROOT / "checks" / "layout.toml"
BUILT = ROOT / "build" / "gds"


@pytest.fixture
def built():
    names = [entry["name"] for entry in tomllib.loads(CONFIG.read_text())["cell"]]
    missing = [name for name in names if not (BUILT / f"{name}.gds").is_file()]
    if missing:
        pytest.fail(f"{BUILT} lacks {', '.join(missing)}: run make layouts first")
    return names


def test_built_cells_pass(built):
    result = subprocess.run(
        [sys.executable, str(ROOT / "checks" / "layout_check.py"), "--config", str(CONFIG), "--gds", str(BUILT)],
        capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stdout + result.stderr
    for name in built:
        assert f"\n{name}: PASS" in result.stdout
    assert f"{len(built)} cells, {len(built)} passed" in result.stdout


# one missing cut already opens the row
@pytest.mark.parametrize("missing", [1, 2])
def test_built_ring_missing_cuts(tmp_path, built, missing):
    layout = db.Layout()
    layout.read(str(BUILT / "ring_pair_min.gds"))
    top = layout.cell("ring_pair_min")
    top.flatten(True)
    shapes = top.shapes(layout.find_layer(6, 0))
    bottom = min(shape.bbox().bottom for shape in shapes.each())
    row = sorted((shape for shape in shapes.each() if shape.bbox().bottom == bottom), key=lambda shape: shape.bbox().left)
    assert len(row) > 10
    for shape in row[5:5 + missing]:
        shapes.erase(shape)
    layout.write(str(tmp_path / "ring_pair_min.gds"))

    result, output = run_check(CONFIG, tmp_path, ["ring_pair_min"])
    assert result == 1, output
    assert "contact row is open" in output


# the Via2 allowance of the quad covers its crossover and nothing more
@pytest.mark.parametrize("layer", [(29, 0), (5, 0)])
def test_built_quad_moved_shape_fails(tmp_path, built, layer):
    layout = db.Layout()
    layout.read(str(BUILT / "quad_min.gds"))
    top = layout.cell("quad_min")
    top.flatten(True)
    shapes = top.shapes(layout.find_layer(*layer))
    leftmost = min(shapes.each(), key=lambda shape: (shape.bbox().left, shape.bbox().bottom))
    shapes.transform(leftmost, db.Trans(5, 0))
    layout.write(str(tmp_path / "quad_min.gds"))

    result, output = run_check(CONFIG, tmp_path, ["quad_min"])
    assert result == 1, output
    assert "not symmetric" in output
