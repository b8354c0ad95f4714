import re
import sys

import klayout.db as db
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "models"))

import measure  # noqa: E402
import spiral_measure  # noqa: E402

PARAM = ROOT / "sizing" / "mixer.param"
BUILD = ROOT / "build"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
GRID = 0.005
# half the last digit of the netlists' sizes
PRINTED = 0.0005
SPIRAL_COUNT = {"tank_mixer": 2, "spiral_mixer": 1}


class ParamError(ValueError):
    pass


def read_param(path):
    if not path.is_file():
        raise ParamError(f"parameter file {path} is missing")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        found = re.fullmatch(rf"\.param\s+([A-Za-z_]\w*)\s*=\s*({NUMBER})", line)
        if not found:
            raise ParamError(f"{path.name} line {number} is not a comment, a blank line or .param name=number: {line}")
        name, value = found.groups()
        if name in values:
            raise ParamError(f"{path.name} line {number} sets {name} a second time")
        values[name] = float(value)
    if not values:
        raise ParamError(f"{path.name} holds no .param line")
    return values


def expected_sizes(sized):
    try:
        spiral = {name: sized[f"spiral_{name}"] for name in ("w", "s", "d", "nr_r")}
        c_ab = [(sized["ab_w"], sized["ab_w"])] * int(sized["ab_units"])
        dc_block = [(sized["dc_w"], sized["dc_w"])] * int(sized["dc_units"])
    except KeyError as error:
        raise ParamError(f"the parameter file lacks {error.args[0]}") from None
    return {"spiral": spiral, "c_ab": c_ab, "dc_block": dc_block}


def netlist_spirals(path):
    if not path.is_file():
        raise measure.MeasureError(f"netlist {path} is missing: run make layouts extracted")
    spirals = []
    for line in path.read_text().splitlines():
        if line[:1].upper() == "X" and "inductor2" in line.split():
            params = measure.instance_params(line)
            params.pop("cplate", None)
            spirals.append(params)
    return spirals


def netlist_caps(path):
    # the two arrays by their nets, A to B for C_AB and X to VSS for the DC block
    if not path.is_file():
        raise measure.MeasureError(f"netlist {path} is missing: run make layouts extracted")
    lines = path.read_text().splitlines()
    cells, current = {}, None
    for line in lines:
        words = line.split()
        if words[:1] == [".subckt"]:
            current = words[1]
            cells[current] = []
        elif words[:1] and words[0].lower().startswith(".ends"):
            current = None
        elif current is not None and words:
            cells[current].append(words)

    arrays = {"c_ab": [], "dc_block": []}
    nets = {("A", "B"): "c_ab", ("X", "VSS"): "dc_block"}

    def size(words):
        found = {}
        for word in words[4:]:
            pair = re.fullmatch(rf"(\w+)=({NUMBER})u", word)
            if not pair:
                raise measure.MeasureError(f"{path.name}: cap_cmim parameter {word!r} is not name=number u")
            found[pair.group(1)] = float(pair.group(2))
        if "w" not in found or "l" not in found:
            raise measure.MeasureError(f"{path.name}: cap_cmim line lacks w or l: {' '.join(words)}")
        return found["w"], found["l"]

    top = cells.get(path.stem)
    if top is None:
        raise measure.MeasureError(f"{path} holds no subcircuit {path.stem}")
    for words in top:
        if words[0][:1].upper() != "X" or tuple(words[1:3]) not in nets:
            continue
        array = arrays[nets[tuple(words[1:3])]]
        if words[3] == "cap_cmim":
            array.append(size(words))
        elif words[3] in cells:
            array.extend(size(inner) for inner in cells[words[3]] if inner[3:4] == ["cap_cmim"])
    return arrays


def drawn_spirals(path):
    dbu, regions = spiral_measure.flat_regions(str(path), path.stem)
    spirals = []
    for marker in sorted(regions[spiral_measure.IND].each(), key=lambda polygon: polygon.bbox().left):
        found = spiral_measure.measure(marker, regions)
        spirals.append({"w": found["w"] * dbu, "s": found["s"] * dbu, "d": found["d"] * dbu, "nr_r": found["nr_r"]})
    return spirals


def mim_boxes(path):
    if not path.is_file():
        raise spiral_measure.MeasureError(f"{path} is missing: run make layouts")
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(path.stem)
    if cell is None:
        raise spiral_measure.MeasureError(f"{path} holds no cell {path.stem}")
    index = layout.find_layer(*spiral_measure.MIM)
    if index is None:
        raise spiral_measure.MeasureError(f"{path} has no MIM layer")
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    boxes = []
    for polygon in region.each():
        if not polygon.is_box():
            raise spiral_measure.MeasureError(f"{path} has a MIM plate that is no box: {polygon}")
        box = polygon.bbox()
        boxes.append((box.width() * layout.dbu, box.height() * layout.dbu))
    return boxes


def spiral_mismatches(where, expected, found, tolerance):
    mismatches = []
    for index, spiral in enumerate(found):
        for name, value in expected.items():
            if name not in spiral:
                mismatches.append(f"{where} spiral {index} has no {name}")
            elif abs(spiral[name] - value) > tolerance + 1e-9:
                mismatches.append(f"{where} spiral {index} {name} {spiral[name]:g}, sized {value:g}")
    return mismatches


def cap_mismatches(where, expected, found, tolerance):
    mismatches = []
    for name in ("c_ab", "dc_block"):
        want, have = sorted(expected[name]), sorted(found[name])
        if len(want) != len(have):
            mismatches.append(f"{where} {name} has {len(have)} units, sized {len(want)}")
            continue
        for (want_w, want_l), (have_w, have_l) in zip(want, have):
            if abs(want_w - have_w) > tolerance + 1e-9 or abs(want_l - have_l) > tolerance + 1e-9:
                mismatches.append(f"{where} {name} unit {have_w:g} x {have_l:g}, sized {want_w:g} x {want_l:g}")
    return mismatches


@pytest.fixture(scope="module")
def built():
    facts = {}
    for cell, count in SPIRAL_COUNT.items():
        for kind in ("spice", "extracted"):
            spirals = netlist_spirals(BUILD / kind / f"{cell}.spice")
            assert len(spirals) == count, (kind, cell, spirals)
            facts[(kind, cell)] = spirals
        spirals = drawn_spirals(BUILD / "gds" / f"{cell}.gds")
        assert len(spirals) == count, (cell, spirals)
        facts[("gds", cell)] = spirals
    for kind in ("spice", "extracted"):
        facts[(kind, "caps")] = netlist_caps(BUILD / kind / "tank_mixer.spice")
    facts[("gds", "caps")] = mim_boxes(BUILD / "gds" / "tank_mixer.gds")
    return facts


def all_mismatches(expected, facts):
    mismatches = []
    for cell in SPIRAL_COUNT:
        for kind in ("spice", "extracted"):
            mismatches += spiral_mismatches(f"{kind} {cell}", expected["spiral"], facts[(kind, cell)], PRINTED)
        mismatches += spiral_mismatches(f"gds {cell}", expected["spiral"], facts[("gds", cell)], GRID)
    for kind in ("spice", "extracted"):
        mismatches += cap_mismatches(f"{kind} tank_mixer", expected, facts[(kind, "caps")], PRINTED)
    drawn = sorted(facts[("gds", "caps")])
    sized = sorted(expected["c_ab"] + expected["dc_block"])
    if len(drawn) != len(sized) or any(abs(a - b) > GRID + 1e-9 for pair in zip(drawn, sized) for a, b in zip(*pair)):
        mismatches.append(f"gds tank_mixer MIM plates {drawn}, sized {sized}")
    return mismatches


def test_built_mixer_tank_matches_sizing(built):
    assert all_mismatches(expected_sizes(read_param(PARAM)), built) == []


def test_sized_values_are_read():
    sized = read_param(PARAM)
    expected = expected_sizes(sized)
    assert expected["spiral"]["nr_r"] == int(expected["spiral"]["nr_r"]) >= 1
    assert len(expected["c_ab"]) >= 1 and len(expected["dc_block"]) >= 1


@pytest.mark.parametrize("name, step, found", [
    ("spiral_d", 1.0, ["spice tank_mixer spiral 0 d", "extracted spiral_mixer spiral 0 d", "gds tank_mixer spiral 1 d"]),
    ("spiral_w", -0.01, ["gds spiral_mixer spiral 0 w", "spice spiral_mixer spiral 0 w"]),
    ("spiral_nr_r", 1, ["gds tank_mixer spiral 0 nr_r"]),
    ("ab_w", 0.01, ["spice tank_mixer c_ab unit", "extracted tank_mixer c_ab unit", "gds tank_mixer MIM plates"]),
    ("dc_units", 1, ["spice tank_mixer dc_block has 5 units, sized 6", "gds tank_mixer MIM plates"]),
])
def test_wrong_value_fails(built, tmp_path, name, step, found):
    text = PARAM.read_text()
    value = read_param(PARAM)[name]
    changed = re.sub(rf"^\.param {name}=\S+$", f".param {name}={value + step:g}", text, flags=re.MULTILINE)
    assert changed != text
    path = tmp_path / "mixer.param"
    path.write_text(changed)
    mismatches = all_mismatches(expected_sizes(read_param(path)), built)
    for start in found:
        assert any(line.startswith(start) for line in mismatches), (start, mismatches)


@pytest.mark.parametrize("line, message", [
    (".param spiral_d=104.87um", "line 1 is not a comment"),
    ("spiral_d 104.87", "line 1 is not a comment"),
    (".param spiral_d=", "line 1 is not a comment"),
    (".param spiral d=104.87", "line 1 is not a comment"),
])
def test_garbled_param_line_fails(tmp_path, line, message):
    path = tmp_path / "mixer.param"
    path.write_text(line + "\n" + PARAM.read_text())
    with pytest.raises(ParamError, match=message):
        read_param(path)


def test_param_given_twice_fails(tmp_path):
    path = tmp_path / "mixer.param"
    path.write_text(PARAM.read_text() + ".param spiral_d=105.87\n")
    with pytest.raises(ParamError, match="sets spiral_d a second time"):
        read_param(path)


def test_missing_param_fails(tmp_path):
    path = tmp_path / "mixer.param"
    path.write_text(re.sub(r"^\.param ab_units=.*\n", "", PARAM.read_text(), flags=re.MULTILINE))
    with pytest.raises(ParamError, match="lacks ab_units"):
        expected_sizes(read_param(path))


@pytest.mark.parametrize("text, message", [(None, "is missing"), ("* comments only\n\n", "holds no .param line")])
def test_empty_or_missing_param_file_fails(tmp_path, text, message):
    path = tmp_path / "mixer.param"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ParamError, match=message):
        read_param(path)


def test_missing_netlist_or_layout_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="is missing"):
        netlist_spirals(tmp_path / "tank_mixer.spice")
    with pytest.raises(measure.MeasureError, match="is missing"):
        netlist_caps(tmp_path / "tank_mixer.spice")
    with pytest.raises(spiral_measure.MeasureError, match="is missing"):
        mim_boxes(tmp_path / "tank_mixer.gds")
    with pytest.raises(spiral_measure.MeasureError):
        drawn_spirals(tmp_path / "tank_mixer.gds")


@pytest.mark.parametrize("old, new, message", [
    ("w={ab_w}u", "w={ab_w}", "is not name=number u"),
    (" l={ab_w}u", "", "lacks w or l"),
])
def test_garbled_cap_line_fails(tmp_path, old, new, message):
    # the C_AB line of the netlist, its width as the sizing wrote it
    ab_w = f"{read_param(PARAM)['ab_w']:.3f}"
    old = old.format(ab_w=ab_w)
    new = new.format(ab_w=ab_w)
    text = (BUILD / "spice" / "tank_mixer.spice").read_text()
    assert old in text
    path = tmp_path / "tank_mixer.spice"
    path.write_text(text.replace(old, new))
    with pytest.raises(measure.MeasureError, match=message):
        netlist_caps(path)
