import random
import re
import subprocess
import sys
import tomllib

import klayout.db as db
import pytest

from conftest import ROOT, Drawing, layout_check, ring, run_check, transistor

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
    assert "psub ring at (-1.500, -1.500; 2.500, 2.100): 1 gate inside, 38 contacts in 1 row" in output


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


def corner(drawing, left=True):
    x0, x1 = (HOLE[0] - 500, HOLE[0]) if left else (HOLE[2], HOLE[2] + 500)
    return x0, HOLE[1] - 500, x1, HOLE[1]


def drop_corner(drawing):
    for layer in ("Activ", "pSD", "Cont", "Metal1"):
        drawing.cut(layer, corner(drawing))


def drop_two_corners(drawing):
    for layer in ("Activ", "pSD", "Cont", "Metal1"):
        drawing.cut(layer, corner(drawing))
        drawing.cut(layer, corner(drawing, left=False))


def drop_metal1_corner(drawing):
    drawing.cut("Metal1", corner(drawing))


def drop_corner_cut(drawing):
    drawing.drop_inside("Cont", corner(drawing))


def drop_bottom_row(drawing):
    drawing.drop_inside("Cont", (HOLE[0] - 500, HOLE[1] - 500, HOLE[2] + 500, HOLE[1]))


def neck_activ(drawing):
    # the bottom side narrowed to 0.15 um, the kit's minimum width, over 1 um
    drawing.cut("Activ", (0, HOLE[1] - 500, 1000, HOLE[1] - 150))


def outer_tab(drawing):
    for layer in ("Activ", "pSD"):
        drawing.add(layer, (HOLE[2] + 500, 0, HOLE[2] + 700, 300))


def second_ring(drawing):
    ring(drawing, "psub", (HOLE[0] - 1000, HOLE[1] - 1000, HOLE[2] + 1000, HOLE[3] + 1000))


def gate_outside(drawing):
    transistor(drawing, x=4000)


def empty_ring(drawing):
    ring(drawing, "psub", (4000, -1000, 6000, 1600))


@pytest.mark.parametrize("damage, message", [
    (slot_activ, "psub rings: 0 found, 1 expected"),
    (slot_metal1, "Metal1 on the ring is open (1 piece with 0 holes"),
    (drop_side_contacts, "contact row 0.250 um in from the outer edge is open, 3.140 um without a cut at (2.250, 0.300)"),
    (drop_one_contact, "contact row 0.250 um in from the outer edge is open, 0.520 um without a cut at (2.250, 0.450)"),
    (drop_segment, "psub rings: 0 found, 1 expected"),
    (drop_corner, "psub rings: 0 found, 1 expected"),
    (drop_two_corners, "psub rings: 0 found, 1 expected"),
    (drop_metal1_corner, "Metal1 on the ring is open (1 piece with 0 holes"),
    (drop_corner_cut, "0.520 um without a cut at (-1.250, -1.250)"),
    (drop_bottom_row, "contact row 0.250 um in from the outer edge is open, 4.020 um without a cut at (0.500, -1.250)"),
    (neck_activ, "psub rings: 0 found, 1 expected"),
    (outer_tab, "not a rectangular ring, so its contact rows can't be followed"),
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


# On the right side the cuts sit 0.18 um apart. One cut taken out leaves
# 0.52 um; its upper neighbour moved down by 0.16 um leaves exactly 0.36 um.
@pytest.mark.parametrize("move, status", [(160, 0), (159, 1)])
def test_contact_gap_at_the_limit(tmp_path, check, move, status):
    drawing, device = ring_cell()
    cuts = drawing.layers["Cont"]
    right = sorted((polygon.bbox() for polygon in cuts.each() if polygon.bbox().left > HOLE[2]),
                   key=lambda box: box.bottom)
    taken, moved = right[2], right[3]
    drawing.layers["Cont"] = cuts - db.Region(taken) - db.Region(moved) + db.Region(moved.moved(0, -move))
    drawing.write(tmp_path / "ring.gds", "ring", device)
    result, output = check(PSUB)
    assert result == status, output
    if status:
        assert "0.361 um without a cut" in output


# gaps of 0.3 and 0.5 um on the bottom of a 10 um ring, read from a line
# 0.5 um in (doubled units), with the cuts given in either order
@pytest.mark.parametrize("reverse", [False, True])
def test_widest_gap_is_the_longer(reverse):
    outer = db.Box(0, 0, 10000, 10000)
    boxes = [db.Box(-100, -100, 1000, 10100), db.Box(1300, -100, 2000, 10100), db.Box(2500, 0, 10100, 10100)]
    gap, x, y = layout_check.widest_gap(boxes[::-1] if reverse else boxes, outer, 1000)
    assert (gap, x, y) == (1000, 2250, 500)


def test_widest_gap_of_a_full_or_empty_line():
    outer = db.Box(0, 0, 10000, 10000)
    assert layout_check.widest_gap([db.Box(-100, -100, 10100, 10100)], outer, 1000)[0] == 0
    assert layout_check.widest_gap([], outer, 1000)[0] == 2 * (2 * 9000 + 2 * 9000)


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
    assert f"worst mismatch {big_layer} 0.250000 um2 at (0.450, 1.750)\n" in output
    assert f"{small_layer}: XOR area 0.080000 um2" in output


def test_one_dbu_squared_fails(tmp_path, check):
    drawing = pair_cell()
    drawing.add("Metal2", (500, 1500, 501, 1501))
    drawing.write(tmp_path / "pair.gds", "pair")
    status, output = check(PAIR)
    assert status == 1, output
    assert "FAIL symmetry Metal2: not symmetric, XOR area 0.000002 um2" in output
    assert "worst mismatch Metal2 0.000001 um2 at (0.500, 1.500)" in output


# both layers are named, in the order of the layer list, whichever is drawn first
@pytest.mark.parametrize("order", [("Metal2", "Via2"), ("Via2", "Metal2")])
def test_equal_mismatches_report_both(tmp_path, check, order):
    drawing = pair_cell()
    places = {order[0]: (200, 1500, 400, 1700), order[1]: (1000, 2000, 1200, 2200)}
    for layer in order:
        drawing.add(layer, places[layer])
    drawing.write(tmp_path / "pair.gds", "pair")
    status, output = check(PAIR)
    assert status == 1, output
    text = {(200, 1500, 400, 1700): "(0.300, 1.600)", (1000, 2000, 1200, 2200): "(1.100, 2.100)"}
    expected = (f"worst mismatch Metal2 0.040000 um2 at {text[places['Metal2']]} "
                f"and Via2 0.040000 um2 at {text[places['Via2']]}\n")
    assert expected in output


# a lone Via2 cut on the left, as the quad's crossover cuts are
UNMATCHED = PAIR + 'unmatched = { Via2 = [[0.5, 1.5, 0.69, 1.69]] }\nreason = "crossover cut"\n'


def crossover_cell():
    drawing = pair_cell()
    drawing.add("Via2", (500, 1500, 690, 1690))
    return drawing


def test_unmatched_box_is_left_out(tmp_path, check):
    crossover_cell().write(tmp_path / "pair.gds", "pair")
    status, output = check(UNMATCHED)
    assert status == 0, output
    assert "Via2: 1 unmatched box left out" in output
    assert "worst mismatch none" in output


@pytest.mark.parametrize("listed", ["[0.5, 1.5, 0.69, 1.689]", "[0.495, 1.5, 0.69, 1.69]", "[2.0, 1.5, 2.19, 1.69]"])
def test_unmatched_box_must_be_a_whole_shape(tmp_path, check, listed):
    crossover_cell().write(tmp_path / "pair.gds", "pair")
    status, output = check(UNMATCHED.replace("[0.5, 1.5, 0.69, 1.69]", listed))
    assert status == 1, output
    assert "is not one whole shape of the layer" in output


def test_unmatched_cut_moved_fails(tmp_path, check):
    drawing = pair_cell()
    drawing.add("Via2", (505, 1500, 695, 1690))
    drawing.write(tmp_path / "pair.gds", "pair")
    status, output = check(UNMATCHED)
    assert status == 1, output
    assert "unmatched box (0.500, 1.500; 0.690, 1.690) is not one whole shape" in output
    assert "worst mismatch Via2 0.036100 um2 at (0.600, 1.595)" in output


def test_worst_mismatch_only_from_failing_layers(tmp_path, check):
    drawing = crossover_cell()
    drawing.add("Metal1", (500, 2000, 501, 2001))
    drawing.write(tmp_path / "pair.gds", "pair")
    status, output = check(UNMATCHED)
    assert status == 1, output
    assert "worst mismatch Metal1 0.000001 um2 at (0.500, 2.000)\n" in output


# nets held to each other

NETS = PAIR + 'nets = [["P", "N"]]\n'


def net_cell():
    drawing = pair_cell()
    for x, name in ((200, "P"), (2500, "N")):
        drawing.add("Metal3", (x, 2000, x + 300, 2600))
        drawing.add("Via2", (x + 55, 2055, x + 245, 2245))
        drawing.add("Metal2", (x, 2000, x + 300, 2300))
        drawing.label("Metal3", x + 150, 2400, name)
    return drawing


def test_equal_nets_pass(tmp_path, check):
    net_cell().write(tmp_path / "pair.gds", "pair")
    status, output = check(NETS)
    assert status == 0, output
    assert "P and N: equal (Via2 1 on P)" in output


def test_unequal_nets_fail(tmp_path, check):
    drawing = net_cell()
    drawing.add("Via2", (2555, 2355, 2745, 2545))
    drawing.add("Metal2", (2500, 2355, 2800, 2600))
    drawing.write(tmp_path / "pair.gds", "pair")
    status, output = check(NETS)
    assert status == 1, output
    assert "FAIL nets P and N differ: Metal2 0.090000 against 0.163500 um2; Via2 1 against 2 cuts" in output


def test_net_without_label_cannot_be_checked(tmp_path, check):
    net_cell().write(tmp_path / "pair.gds", "pair")
    status, output = check(PAIR + 'nets = [["P", "Q"]]\n')
    assert status == 2, output
    assert "no net Q in cell pair" in output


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
    (PAIR + "symmetric = [\n", "not valid TOML"),
    (PAIR + "allow = { Via2 = inf }\n", "cell pair: unknown key allow"),
    (PAIR + "unmatched = { Via2 = [[0, 0, 1, 1]] }\n", "unmatched needs a reason"),
    (PAIR + "reason = 'cuts'\n", "reason is set but nothing is unmatched"),
    (PAIR + "unmatched = { Via2 = [[0, 0, inf, 1]] }\nreason = 'x'\n", "must hold finite numbers"),
    (PAIR + "unmatched = { Via2 = [[0, 0, nan, 1]] }\nreason = 'x'\n", "must hold finite numbers"),
    (PAIR + "unmatched = { Via2 = [[0, 0, true, 1]] }\nreason = 'x'\n", "must hold finite numbers"),
    (PAIR + "unmatched = { Via2 = [[0, 0, 1]] }\nreason = 'x'\n", "is not four numbers"),
    (PAIR + "unmatched = { Via2 = [[1, 0, 0, 1]] }\nreason = 'x'\n", "is empty"),
    (PAIR + "unmatched = { Via2 = [] }\nreason = 'x'\n", "must be a list of boxes"),
    (PAIR + "unmatched = { Via9 = [[0, 0, 1, 1]] }\nreason = 'x'\n", "unmatched names Via9"),
    (PAIR.replace("symmetric = true", "rings = { psub = 1 }") + "unmatched = { Via2 = [[0, 0, 1, 1]] }\nreason = 'x'\n",
     "unmatched is set but symmetric is not true"),
    (PAIR + "nets = [['P']]\n", "is not a pair of two net names"),
    (PAIR + "nets = [['P', 'P']]\n", "is not a pair of two net names"),
    (PAIR + "nets = 'P'\n", "nets must be a list of pairs"),
])
def test_bad_config(check, config, message):
    status, output = check(config)
    assert status == 2
    assert message in output


@pytest.mark.parametrize("text, message", [
    (PAIR.encode("utf-8") + b"# \xe9chelle\n", "not UTF-8 text (byte 0xe9 at offset 42)"),
    (PAIR.encode("utf-16"), "not UTF-8 text (byte 0xff at offset 0)"),
])
def test_config_not_utf8(tmp_path, text, message):
    config = tmp_path / "layout.toml"
    config.write_bytes(text)
    status, output = run_check(config, tmp_path)
    assert status == 2, output
    assert message in output


def test_unmatched_box_off_the_grid(tmp_path, check):
    crossover_cell().write(tmp_path / "pair.gds", "pair")
    status, output = check(UNMATCHED.replace("0.69, 1.69", "0.6905, 1.69"))
    assert status == 2, output
    assert "0.6905 um is off the 0.001 um database grid" in output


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


def built_copy(name):
    layout = db.Layout()
    layout.read(str(BUILT / f"{name}.gds"))
    top = layout.cell(name)
    top.flatten(True)
    return layout, top


def check_copy(tmp_path, layout, name):
    layout.write(str(tmp_path / f"{name}.gds"))
    return run_check(CONFIG, tmp_path, [name])


def ring_width(name):
    found = re.search(r"width ([0-9.]+)", (ROOT / "tests" / "cases" / f"{name}.tcl").read_text())
    return float(found.group(1))


def lower_corners(layout, top, name):
    outer = top.dbbox_per_layer(layout.find_layer(1, 0))
    width = ring_width(name)
    return [db.DBox(outer.left, outer.bottom, outer.left + width, outer.bottom + width),
            db.DBox(outer.right - width, outer.bottom, outer.right, outer.bottom + width)]


def bottom_row(layout, top):
    shapes = top.shapes(layout.find_layer(6, 0))
    lowest = min(shape.bbox().bottom for shape in shapes.each())
    return sorted((shape for shape in shapes.each() if shape.bbox().bottom == lowest), key=lambda shape: shape.bbox().left)


# one missing cut already opens the row
@pytest.mark.parametrize("missing", [1, 2])
def test_built_ring_missing_cuts(tmp_path, built, missing):
    layout, top = built_copy("ring_pair_min")
    row = bottom_row(layout, top)
    assert len(row) > 10
    shapes = top.shapes(layout.find_layer(6, 0))
    for shape in row[5:5 + missing]:
        shapes.erase(shape)
    result, output = check_copy(tmp_path, layout, "ring_pair_min")
    assert result == 1, output
    assert "contact row 0.250 um in from the outer edge is open" in output


# every ring layer cut at one or both lower corners, so the sides that are
# left touch at the inner corner point
@pytest.mark.parametrize("name", ["ring_pair_n77_l013", "ring_pmos_pair_n22_l020"])
@pytest.mark.parametrize("corners", [1, 2])
def test_built_ring_cut_at_corners(tmp_path, built, name, corners):
    layout, top = built_copy(name)
    for box in lower_corners(layout, top, name)[:corners]:
        for layer in [(1, 0), (7, 0), (14, 0), (6, 0), (8, 0)]:
            index = layout.find_layer(*layer)
            if index is None:
                continue
            region = db.Region(top.shapes(index)) - db.Region(box.to_itype(layout.dbu))
            top.shapes(index).clear()
            top.shapes(index).insert(region)
    result, output = check_copy(tmp_path, layout, name)
    assert result == 1, output
    kind = "nwell" if "pmos" in name else "psub"
    assert f"FAIL ring {kind} rings: 0 found, 1 expected" in output


# the outer bottom row of a two-row ring, corner cuts included
@pytest.mark.parametrize("name, cuts", [("ring_pair_n77_l013", 94), ("ring_pmos_pair_n22_l020", 120)])
def test_built_ring_outer_row_removed(tmp_path, built, name, cuts):
    layout, top = built_copy(name)
    row = bottom_row(layout, top)
    assert len(row) == cuts
    shapes = top.shapes(layout.find_layer(6, 0))
    for shape in row:
        shapes.erase(shape)
    result, output = check_copy(tmp_path, layout, name)
    assert result == 1, output
    assert "contact row 0.250 um in from the outer edge is open" in output
    assert "contact row 0.590 um in from the outer edge is open" not in output


@pytest.mark.parametrize("corners", [[0], [-1], [0, -1]])
def test_built_ring_corner_cuts_removed(tmp_path, built, corners):
    layout, top = built_copy("ring_pair_min")
    row = bottom_row(layout, top)
    shapes = top.shapes(layout.find_layer(6, 0))
    for index in corners:
        shapes.erase(row[index])
    result, output = check_copy(tmp_path, layout, "ring_pair_min")
    assert result == 1, output
    assert "contact row 0.250 um in from the outer edge is open" in output


def worst_place(output, layer):
    found = re.search(rf"worst mismatch {layer} [0-9.]+ um2 at \(([-0-9.]+), ([-0-9.]+)\)", output)
    assert found, output
    return float(found.group(1)), float(found.group(2))


# an LO cut moved by 5 nm is reported at its own place or its mirror image's
@pytest.mark.parametrize("layer, name", [((29, 0), "Via2"), ((19, 0), "Via1"), ((5, 0), "GatPoly")])
def test_built_quad_moved_shape_is_named(tmp_path, built, layer, name):
    layout, top = built_copy("quad_min")
    shapes = top.shapes(layout.find_layer(*layer))
    # the LO of row A lies on top, so its cuts are the highest
    highest = max(shape.bbox().top for shape in shapes.each())
    moved = min((shape for shape in shapes.each() if shape.bbox().top == highest),
                key=lambda shape: shape.bbox().left)
    centre = moved.dbbox().center()
    shapes.transform(moved, db.Trans(5, 0))
    result, output = check_copy(tmp_path, layout, "quad_min")
    assert result == 1, output
    assert f"FAIL symmetry {name}: not symmetric" in output
    x, y = worst_place(output, name)
    axis = float(re.search(r"axis at x = ([-0-9.]+) um", output).group(1))
    assert min(abs(x - centre.x), abs(x - (2 * axis - centre.x))) < 0.2 and abs(y - centre.y) < 0.2, (x, y, centre)


# the Via3 stack of one IF crossover joint taken out, which parts IFN from
# one of its drain buses
def test_built_quad_if_nets_differ(tmp_path, built):
    layout, top = built_copy("quad_min")
    shapes = top.shapes(layout.find_layer(49, 0))
    lowest = min(shapes.each(), key=lambda shape: (shape.bbox().bottom, shape.bbox().left)).bbox()
    joint = [shape for shape in shapes.each() if abs(shape.bbox().center().x - lowest.center().x) < 100]
    assert len(joint) == 2
    for shape in joint:
        shapes.erase(shape)
    result, output = check_copy(tmp_path, layout, "quad_min")
    assert result == 1, output
    # IFN keeps one of its two drain columns, each with a stub of two cuts
    assert "FAIL nets IFP and IFN differ: Metal1 1.029600 against 0.514800 um2; Via1 4 against 2 cuts" in output
    assert "Via3 4 against 2 cuts" in output


# The outer row taken out on all four sides leaves a closed one-row ring,
# which the check passes: it finds the rows from the cuts and does not know
# that the generator drew two.
@pytest.mark.xfail(strict=True, reason="miss:layout_check:ring_row_count in signoff/pending")
def test_built_ring_outer_row_removed_on_every_side(tmp_path, built):
    layout, top = built_copy("ring_pair_n77_l013")
    shapes = top.shapes(layout.find_layer(6, 0))
    outer = top.bbox_per_layer(layout.find_layer(1, 0))
    inset = round(0.25 / layout.dbu)
    for shape in list(shapes.each()):
        centre = shape.bbox().center()
        if inset in (centre.x - outer.left, outer.right - centre.x, centre.y - outer.bottom, outer.top - centre.y):
            shapes.erase(shape)
    result, output = check_copy(tmp_path, layout, "ring_pair_n77_l013")
    assert "1 row" in output
    assert result == 1, output
