import contextlib
import io
import re

import klayout.db as db
import pytest

from conftest import ROOT

import current_density  # noqa: E402

LIMITS = ROOT / "lib" / "current_limits.txt"


class Sketch:
    """Shapes written in the order they are added, so that a test can draw
    the same cell in two orders."""

    def __init__(self):
        self.shapes = []
        self.polygons = []
        self.labels = []

    def add(self, layer, *boxes):
        for box in boxes:
            self.shapes.append((layer, box))

    def polygon(self, layer, points):
        self.polygons.append((layer, points))

    def label(self, layer, x, y, text):
        self.labels.append((layer, x, y, text))

    def write(self, path, name):
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell(name)
        for layer, box in self.shapes:
            top.shapes(layout.layer(*current_density.LAYERS[layer])).insert(db.Box(*box))
        for layer, points in self.polygons:
            polygon = db.Polygon([db.Point(x, y) for x, y in points])
            top.shapes(layout.layer(*current_density.LAYERS[layer])).insert(polygon)
        for layer, x, y, text in self.labels:
            index = layout.layer(current_density.LAYERS[layer][0], current_density.LABEL_DATATYPE)
            top.shapes(index).insert(db.Text(text, db.Trans(x, y)))
        layout.write(str(path))
        return path


def pad(sketch, left, bottom, size=3000):
    """Activ under contacts, Metal1, Via1 and Metal2, all size square, the
    cuts centred on it."""
    right, top = left + size, bottom + size
    for layer in ("Activ", "Metal1", "Metal2"):
        sketch.add(layer, (left, bottom, right, top))
    # contacts 0.2 um apart, so that they form one column
    for layer, cut, space in (("Cont", 160, 200), ("Via1", 190, 220)):
        count = (size - 200 + space) // (cut + space)
        margin = (size - count * (cut + space) + space) // 2
        for x in range(left + margin, right - margin - cut + 1, cut + space):
            for y in range(bottom + margin, top - margin - cut + 1, cut + space):
                sketch.add(layer, (x, y, x + cut, y + cut))


def bus(sketch, net="S", left=0, width=1000, length=20000, bottom=0):
    """A pad at the left end of a Metal2 bus, labelled at the right end."""
    pad(sketch, left, bottom)
    sketch.add("Metal2", (left + 3000, bottom + 1000, left + 3000 + length, bottom + 1000 + width))
    sketch.label("Metal2", left + 2500 + length, bottom + 1000 + width // 2, net)


def run_check(tmp_path, cells=("bus",), limits=LIMITS):
    output = io.StringIO()
    with contextlib.redirect_stdout(output):
        status = current_density.main(["--gds", str(tmp_path), "--currents", str(tmp_path),
                                       "--limits", str(limits), *cells])
    return status, output.getvalue()


@pytest.fixture
def check(tmp_path):
    def run(sketch, currents, name="bus"):
        if sketch is not None:
            sketch.write(tmp_path / f"{name}.gds", name)
        if currents is not None:
            (tmp_path / f"{name}.currents").write_text(currents)
        return run_check(tmp_path, [name])
    return run


def milliamps(output, net):
    """Current taken by each label of a net, in the order printed."""
    return [float(value) for value in re.findall(rf": {net} label on \w+ at \S+ \S+ takes ([0-9.]+) mA", output)]


# lines

# 1 um of Metal2 carries 2 mA; 0.999 um carries 1.998 mA
@pytest.mark.parametrize("width, status", [(1000, 0), (999, 1)])
def test_bus_at_its_limit(check, width, status):
    sketch = Sketch()
    bus(sketch, width=width)
    result, output = check(sketch, "S 2e-3\n")
    assert result == status, output
    assert "bus: S 2.0000 mA into 1 column of source and drain contacts (64 cuts)" in output
    if status:
        assert ("FAIL S Metal2 line at x = 3.000 um from y = 1.000 to 1.999 um: 2.0000 mA, "
                "limit 1.9980 mA, 0.999 um wide") in output
    else:
        assert "bus: PASS, 1 net with current checked" in output
        assert "S worst Metal2 line at x = 3.000 um from y = 1.000 to 2.000 um: 2.0000 mA, limit 2.0000 mA" in output


# lines at or under 0.3 um of Metal2 carry 0.6 mA
@pytest.mark.parametrize("width", [300, 200])
@pytest.mark.parametrize("amperes, status", [("6e-4", 0), ("6.00006e-4", 1)])
def test_narrow_metal2(check, width, amperes, status):
    sketch = Sketch()
    bus(sketch, width=width)
    result, output = check(sketch, f"S {amperes}\n")
    assert result == status, output
    if status:
        assert f"0.6000 mA, limit 0.6000 mA, {width / 1000:.3f} um wide" in output
        assert "FAIL S Metal2 line" in output


def test_stretch_of_cross_sections_is_one_finding(check):
    # two Metal2 tabs on top of the bus put four more grid lines across it,
    # so five neighbouring cross-sections, all 0.5 um wide and over the limit
    sketch = Sketch()
    bus(sketch, width=500)
    for x in (8000, 13000):
        sketch.add("Metal2", (x, 1500, x + 1000, 1600))
    result, output = check(sketch, "S 1.1e-3\n")
    assert result == 1, output
    assert output.count("FAIL S Metal2 line") == 1
    assert "limit 1.0000 mA, 0.500 um wide (worst of 5 cross-sections over the limit)" in output


# via stacks

def stack(sketch, cuts):
    """Pad on the left, Metal2 overlapping a Metal3 bus between x = 4 and
    6 um, cuts Via2 cuts in one column there, a label at the right end."""
    pad(sketch, 0, 0)
    sketch.add("Metal2", (0, 0, 6000, 3000))
    sketch.add("Metal3", (4000, 0, 14000, 3000))
    for number in range(cuts):
        y = 300 + number * 410
        sketch.add("Via2", (4900, y, 5090, y + 190))
    sketch.label("Metal3", 13500, 1500, "S")


# four cuts carry 1.6 mA, three cuts 1.2 mA
@pytest.mark.parametrize("cuts, status", [(4, 0), (3, 1)])
def test_via_stack_at_its_limit(check, cuts, status):
    sketch = Sketch()
    stack(sketch, cuts)
    result, output = check(sketch, "S 1.6e-3\n")
    assert result == status, output
    if status:
        assert "FAIL S Via2 stack at (4.900, 0.300; 5.090, 1.310): 1.6000 mA, limit 1.2000 mA, 3 cuts\n" in output
    else:
        assert "S worst Via2 stack at (4.900, 0.300; 5.090, 1.720): 1.6000 mA, limit 1.6000 mA, 4 cuts" in output


def test_single_cut_fails_under_its_limit(check):
    sketch = Sketch()
    stack(sketch, 1)
    result, output = check(sketch, "S 2e-4\n")
    assert result == 1, output
    assert "FAIL S Via2 stack at (4.900, 0.300; 5.090, 0.490): 0.2000 mA, limit 0.4000 mA, 1 cut, a branch on one cut" in output


def test_branch_on_one_cut_fails(check):
    # a Metal2 tab reaches up to a Metal3 loop that rejoins the bus
    sketch = Sketch()
    stack(sketch, 4)
    sketch.add("Metal2", (1000, 3000, 2000, 6000))
    sketch.add("Metal3", (1000, 5000, 14000, 6000), (13000, 3000, 14000, 5000))
    sketch.add("Via2", (1405, 5405, 1595, 5595))
    result, output = check(sketch, "S 1.2e-3\n")
    assert result == 1, output
    assert output.count("FAIL") == 2, output
    assert re.search(r"FAIL S Via2 stack at \(1\.405, 5\.405; 1\.595, 5\.595\): 0\.[0-9]{4} mA, limit 0\.4000 mA, "
                     r"1 cut, a branch on one cut\n", output)


# contact columns

# two cuts 0.2 um apart are one column with a limit of 0.6 mA; 0.205 um
# apart they are two columns of 0.3 mA each
@pytest.mark.parametrize("gap, columns", [(200, 1), (205, 2)])
@pytest.mark.parametrize("amperes, status", [("6e-4", 0), ("6.00006e-4", 1)])
def test_contact_column(check, gap, columns, amperes, status):
    sketch = Sketch()
    sketch.add("Activ", (0, 0, 600, 1000))
    sketch.add("Cont", (220, 200, 380, 360), (220, 360 + gap, 380, 520 + gap))
    sketch.add("Metal1", (0, 0, 10000, 1000))
    sketch.label("Metal1", 9500, 500, "S")
    result, output = check(sketch, f"S {amperes}\n")
    assert result == status, output
    assert f"into {columns} column" in output
    if status and columns == 1:
        assert f"FAIL S Cont column at (0.220, 0.200; 0.380, {(520 + gap) / 1000:.3f}): 0.6000 mA, limit 0.6000 mA, 2 cuts" in output
    if status and columns == 2:
        assert "FAIL S Cont column at (0.220, 0.200; 0.380, 0.360): 0.3000 mA, limit 0.3000 mA, 1 cut" in output


def test_resistor_heads_take_the_current(check):
    # contacts on GatPoly only, as on the head of an rppd unit
    sketch = Sketch()
    sketch.add("GatPoly", (0, 0, 1000, 600))
    sketch.add("Cont", (200, 220, 360, 380), (560, 220, 720, 380))
    sketch.add("Metal1", (0, 0, 10000, 600))
    sketch.label("Metal1", 9500, 300, "A")
    result, output = check(sketch, "A 1e-4\n")
    assert result == 0, output
    assert "A 0.1000 mA into 1 column of contacts on GatPoly (2 cuts)" in output


# order of the findings

@pytest.mark.parametrize("worse", ["P", "Q"])
@pytest.mark.parametrize("first", ["P", "Q"])
def test_worse_bus_reported_first(check, worse, first):
    # P on the left, Q on the right, 1 um each, one at 2.4 mA and one at 2.2 mA
    sketch = Sketch()
    places = {"P": 0, "Q": 30000}
    for net in (first, "Q" if first == "P" else "P"):
        bus(sketch, net=net, left=places[net])
    currents = {net: "2.4e-3" if net == worse else "2.2e-3" for net in "PQ"}
    result, output = check(sketch, "".join(f"{net} {currents[net]}\n" for net in "PQ"))
    assert result == 1, output
    findings = re.findall(r"FAIL (\w) Metal2 line", output)
    better = "Q" if worse == "P" else "P"
    assert findings == [worse, better], output
    assert f"{worse} Metal2 line at x = {places[worse] / 1000 + 3:.3f} um from y = 1.000 to 2.000 um: 2.4000 mA" in output


# hand calculations

def test_parallel_paths_split_by_width(tmp_path):
    # 1 and 2 um strips of Metal2, 40 um long, between two 10 um bars, so
    # the hand value is a third and two thirds of 3 mA
    sketch = Sketch()
    pad(sketch, 0, 0, 4000)
    sketch.add("Metal2", (4000, 0, 14000, 12000), (54000, 0, 64000, 12000))
    sketch.add("Metal2", (14000, 8000, 54000, 9000), (14000, 2000, 54000, 4000))
    sketch.label("Metal2", 59000, 5500, "S")
    path = sketch.write(tmp_path / "paths.gds", "paths")

    cell = current_density.Cell(path, "paths")
    netlist_of, layers = current_density.trace(cell)
    nets, _ = current_density.labelled_nets(cell, netlist_of, layers)
    limits = current_density.load_limits(LIMITS)
    model = current_density.Net(cell, netlist_of, layers, "S", nets["S"], 3e-3, limits)
    strips = {figure.size: figure.current for figure in model.figures
              if figure.kind == "line" and figure.box[0] == figure.box[2] == 14000}
    print(f"\n1 um strip {strips[1000] * 1e3:.4f} mA against 1.0000 mA by hand, "
          f"2 um strip {strips[2000] * 1e3:.4f} mA against 2.0000 mA by hand")
    assert sorted(strips) == [1000, 2000]
    assert strips[1000] == pytest.approx(1e-3, rel=0.01)
    assert strips[2000] == pytest.approx(2e-3, rel=0.01)


def test_symmetric_bus_halves(check):
    # a pad in the middle of a bus labelled S at both ends
    sketch = Sketch()
    pad(sketch, 10000, 0)
    sketch.add("Metal2", (0, 1000, 23000, 2000))
    sketch.label("Metal2", 500, 1500, "S")
    sketch.label("Metal2", 22500, 1500, "S")
    result, output = check(sketch, "S 2e-3\n")
    assert result == 0, output
    left, right = milliamps(output, "S")
    print(f"\nleft end {left:.4f} mA, right end {right:.4f} mA of 2 mA")
    assert left == pytest.approx(1.0, rel=1e-4)
    assert right == pytest.approx(1.0, rel=1e-4)


# the currents file

def test_comments_blank_lines_and_idle_nets(check):
    sketch = Sketch()
    bus(sketch)
    sketch.add("Metal2", (0, 5000, 2000, 5500))
    sketch.label("Metal2", 1000, 5250, "G")
    result, output = check(sketch, "* DC current of each port in A\n\nS 0.0016\n   \nG 0\n")
    assert result == 0, output
    assert "read " in output and "2 nets, 1 with current" in output
    assert "bus: G 0 A, not traced" in output


@pytest.mark.parametrize("currents, message", [
    ("S 2e-3\nQ 0\n", "bus.currents line 2: Q has no label in cell bus"),
    ("S 1.6mA\n", "line 1: current of S \"1.6mA\" is not a finite number of amperes of at least 0"),
    ("S\n", "line 1: expected NET VALUE, not \"S\""),
    ("S 1e-3 1e-3\n", "line 1: expected NET VALUE"),
    ("S nan\n", "current of S \"nan\" is not a finite number"),
    ("S inf\n", "current of S \"inf\" is not a finite number"),
    ("S 1e999\n", "current of S \"1e999\" is not a finite number"),
    ("S -1e-3\n", "current of S \"-1e-3\" is not a finite number"),
    ("S 1e-3\n* again\nS 1e-3\n", "line 3: S is named twice (first on line 1)"),
])
def test_bad_currents_file(check, currents, message):
    sketch = Sketch()
    bus(sketch)
    result, output = check(sketch, currents)
    assert result == 2, output
    assert message in output
    assert "current density: 1 cells, 0 passed, 0 failed, 1 not checked" in output


def test_labelled_net_without_a_line(check):
    sketch = Sketch()
    bus(sketch)
    sketch.add("Metal2", (0, 5000, 2000, 5500))
    sketch.label("Metal2", 1000, 5250, "G")
    result, output = check(sketch, "S 1e-3\n")
    assert result == 2, output
    assert "bus.currents: states no current for G" in output


def test_missing_currents_file(check):
    sketch = Sketch()
    bus(sketch)
    result, output = check(sketch, None)
    assert result == 2, output
    assert "bus.currents: no such currents file" in output


def test_currents_file_not_utf8(tmp_path, check):
    sketch = Sketch()
    bus(sketch)
    (tmp_path / "bus.currents").write_bytes(b"S 1e-3\n\xff\xfe\n")
    result, output = check(sketch, None)
    assert result == 2, output
    assert "bus.currents: not UTF-8 text" in output


# cells that can't be modelled

def test_net_with_current_and_no_contact(check):
    sketch = Sketch()
    sketch.add("Metal2", (0, 0, 10000, 1000))
    sketch.label("Metal2", 500, 500, "S")
    result, output = check(sketch, "S 1e-3\n")
    assert result == 2, output
    assert "S carries 1 mA but has no contact on Activ or GatPoly" in output


def test_net_without_current_needs_no_contact(check):
    sketch = Sketch()
    sketch.add("Metal2", (0, 0, 10000, 1000))
    sketch.label("Metal2", 500, 500, "S")
    result, output = check(sketch, "S 0\n")
    assert result == 0, output


def test_slanted_shape(check):
    sketch = Sketch()
    bus(sketch)
    sketch.polygon("Metal2", [(23000, 1000), (25000, 1000), (23000, 2000)])
    result, output = check(sketch, "S 1e-3\n")
    assert result == 2, output
    assert "S has a Metal2 shape that is not Manhattan" in output


def test_corner_contact_only(check):
    # the label's piece meets the bus at one corner point
    sketch = Sketch()
    bus(sketch)
    sketch.add("Metal2", (23000, 2000, 25000, 3000))
    sketch.labels = [("Metal2", 24500, 2500, "S")]
    result, output = check(sketch, "S 1e-3\n")
    assert result == 2, output
    assert "ERROR" in output


def test_two_names_on_one_conductor(check):
    sketch = Sketch()
    bus(sketch)
    sketch.label("Metal2", 3500, 1500, "T")
    result, output = check(sketch, "S 1e-3\nT 0\n")
    assert result == 2, output
    assert "labels S and T are on one net, so the current of S has no path of its own" in output


def test_two_names_on_one_conductor_without_current(check):
    # the two ends of a spiral
    sketch = Sketch()
    sketch.add("TopMetal2", (0, 0, 20000, 2000))
    sketch.label("TopMetal2", 500, 1000, "LA")
    sketch.label("TopMetal2", 19500, 1000, "LB")
    result, output = check(sketch, "LA 0\nLB 0\n")
    assert result == 0, output


def test_label_off_metal(check):
    sketch = Sketch()
    bus(sketch)
    sketch.label("Metal2", 30000, 1500, "T")
    result, output = check(sketch, "S 1e-3\nT 0\n")
    assert result == 2, output
    assert "label T at (30.000, 1.500) lies on no Metal2 shape" in output


# files that can't be read

def test_missing_gds(check):
    result, output = check(None, "S 1e-3\n")
    assert result == 2, output
    assert "bus.gds: no such GDS file" in output


def test_garbled_gds(tmp_path, check):
    (tmp_path / "bus.gds").write_bytes(bytes([0, 6, 0, 2]) + b"\xff" * 64)
    result, output = check(None, "S 1e-3\n")
    assert result == 2, output
    assert "cannot be read as GDS" in output


def test_missing_top_cell(tmp_path, check):
    sketch = Sketch()
    bus(sketch)
    sketch.write(tmp_path / "bus.gds", "other")
    result, output = check(None, "S 1e-3\n")
    assert result == 2, output
    assert "no cell bus (cells: other)" in output


def test_no_gds_in_folder(tmp_path):
    result, output = run_check(tmp_path, cells=())
    assert result == 2, output
    assert "no GDS files in" in output


def test_every_gds_of_the_folder_is_checked(tmp_path):
    for name, width in (("one", 1000), ("two", 999)):
        sketch = Sketch()
        bus(sketch, width=width)
        sketch.write(tmp_path / f"{name}.gds", name)
        (tmp_path / f"{name}.currents").write_text("S 2e-3\n")
    result, output = run_check(tmp_path, cells=())
    assert result == 1, output
    assert "one: PASS" in output and "two: FAIL (1 finding)" in output
    assert "current density: 2 cells, 1 passed, 1 failed, 0 not checked" in output


def test_error_wins_over_finding(tmp_path):
    sketch = Sketch()
    bus(sketch, width=999)
    sketch.write(tmp_path / "one.gds", "one")
    (tmp_path / "one.currents").write_text("S 2e-3\n")
    result, output = run_check(tmp_path, cells=("one", "two"))
    assert result == 2, output
    assert "current density: 2 cells, 0 passed, 1 failed, 1 not checked" in output


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("Via2         cut   0.4", "Via2         cut   nan"), "value \"nan\" is not a number above 0"),
    (lambda text: text.replace("TopVia2      cut   10.0   mA      -\n", ""), "no limit for TopVia2"),
    (lambda text: text + "Metal2 line 2.0 mA/um 0.30\n", "Metal2 is given twice"),
    (lambda text: text + "Metal6 line 2.0 mA/um 0.30\n", "unknown layer Metal6"),
    (lambda text: text + "Via1 cut 0.4\n", "expected layer, kind, value, unit and narrow width"),
    (lambda text: text.replace("Metal1       line", "Metal1       cut"), "Metal1 must be a line in mA/um"),
])
def test_bad_limits(tmp_path, edit, message):
    sketch = Sketch()
    bus(sketch)
    sketch.write(tmp_path / "bus.gds", "bus")
    (tmp_path / "bus.currents").write_text("S 1e-3\n")
    limits = tmp_path / "limits.txt"
    limits.write_text(edit(LIMITS.read_text()))
    result, output = run_check(tmp_path, limits=limits)
    assert result == 2, output
    assert message in output


def test_missing_limits(tmp_path):
    result, output = run_check(tmp_path, limits=tmp_path / "none.txt")
    assert result == 2, output
    assert "cannot be read" in output
