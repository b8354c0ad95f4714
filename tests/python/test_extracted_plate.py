import functools
import re
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "models"))

import greenhouse  # noqa: E402
import measure  # noqa: E402

EPS0 = 8.854e-12
CASES = ROOT / "tests" / "cases"
EXTRACTED = ROOT / "build" / "extracted"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
COMMENT = re.compile(rf"\* spiral (\d+): model plate ({NUMBER}) fF per side \(area ({NUMBER}), rim ({NUMBER})\);"
                     rf" Magic inside the IND marker ({NUMBER}) fF per side, area only")
PLATE = re.compile(rf"Cplate(\d+)([ab]) (\S+) (\S+) ({NUMBER})f")

SPIRAL_CELLS = sorted(path.stem for path in CASES.glob("*.tcl")
                      if re.search(r"^set generator (spiral|tank)$", path.read_text(), re.MULTILINE))

# hand figures of spiral_tank, w 8, s 2.1, d 123, 6 turns
TANK_PITCH = 8 + 2.1
TANK_OUTER = 123 + 2 * 6 * 8 + 2 * 5 * 2.1
TANK_SIDES = [TANK_OUTER - 8 - 2 * turn * TANK_PITCH for turn in range(6)]
# each of the five crossings leaves a pitch out of both rows, and adds one on TopMetal2 and three on TopMetal1
TANK_LENGTH = 4 * sum(TANK_SIDES) - TANK_PITCH + 5 * (4 * TANK_PITCH - 2 * TANK_PITCH)
TANK_LENGTH_TM1 = 5 * 3 * TANK_PITCH
TANK_LENGTH_TM2 = TANK_LENGTH - TANK_LENGTH_TM1
TANK_LEADS = 2 * (1.5 * 8 + 30)
# per side, the area over 11.23 um and 6.43 um of oxide, and 31 aF/um along the outer and inner rims
TANK_AREA = EPS0 * 4.1 * 8e-6 * (TANK_LENGTH_TM2 / 11.23 + TANK_LENGTH_TM1 / 6.43) / 2
TANK_RIM = 31e-18 * 4 * (TANK_OUTER + 123) / 2


class ExtractedError(ValueError):
    pass


def read_extracted(path):
    if not path.is_file():
        raise ExtractedError(f"{path} is missing: run make extracted")
    spirals, plates, comments = {}, {}, {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if re.match(r"XL\d+ ", line):
            if len(words) < 5 or words[4] != "inductor2":
                raise ExtractedError(f"{path.name} line {number} is not an inductor2 line: {line}")
            params = measure.instance_params(line)
            if params.get("cplate") != 0:
                raise ExtractedError(f"{path.name} line {number} lacks cplate=0: {line}")
            del params["cplate"]
            spirals[int(words[0][2:])] = {"nets": words[1:4], "params": params}
        elif line.startswith("Cplate"):
            found = PLATE.fullmatch(line.strip())
            if not found:
                raise ExtractedError(f"{path.name} line {number} is not Cplate<i><a|b> net net value f: {line}")
            index, side, first, second, value = found.groups()
            plates[(int(index), side)] = (first, second, float(value) * 1e-15)
        elif line.startswith("* spiral "):
            found = COMMENT.fullmatch(line.strip())
            if not found:
                raise ExtractedError(f"{path.name} line {number} is a garbled spiral comment: {line}")
            index, model, area, rim, magic = found.groups()
            comments[int(index)] = {name: float(value) * 1e-15 for name, value in
                                    zip(("model", "area", "rim", "magic"), (model, area, rim, magic))}

    if not spirals:
        raise ExtractedError(f"{path.name} holds no spiral line XL<i>")
    extra = sorted({index for index, _ in plates} - set(spirals)) + sorted(set(comments) - set(spirals))
    if extra:
        raise ExtractedError(f"{path.name} has Cplate lines or comments of spirals {extra} without a spiral line")
    for index, spiral in spirals.items():
        first, second, substrate = spiral["nets"]
        for side, net in (("a", first), ("b", second)):
            if (index, side) not in plates:
                raise ExtractedError(f"{path.name} lacks Cplate{index}{side}")
            if plates[(index, side)][:2] != (net, substrate):
                raise ExtractedError(f"{path.name}: Cplate{index}{side} lies on {plates[(index, side)][:2]},"
                                     f" not on {(net, substrate)}")
            spiral[f"plate_{side}"] = plates[(index, side)][2]
        if index not in comments:
            raise ExtractedError(f"{path.name} lacks the comment line of spiral {index}")
        spiral.update(comments[index])
    return [spirals[index] for index in sorted(spirals)]


@functools.lru_cache(maxsize=None)
def model_plate(items):
    params = dict(items)
    name = "plate_" + "_".join(f"{key}{value:g}" for key, value in items)
    full = measure.measure(name, params)
    area = measure.measure(name + "_area", {**params, "fringe": 0})
    return {"p": full["c_p"], "m": full["c_m"], "area": area["c_p"]}


def relative(measured, expected):
    return abs(measured - expected) / abs(expected)


def test_spiral_cells_are_found():
    expected = {"spiral_tank", "spiral_half", "spiral_small", "spiral_mixer", "tank", "tank_mixer"}
    assert expected <= set(SPIRAL_CELLS), SPIRAL_CELLS


@pytest.mark.parametrize("cell", SPIRAL_CELLS)
def test_extracted_plate_against_model(cell):
    spirals = read_extracted(EXTRACTED / f"{cell}.spice")
    for index, spiral in enumerate(spirals):
        model = model_plate(tuple(sorted(spiral["params"].items())))
        assert relative(spiral["plate_a"], model["p"]) < 0.10, (cell, index, spiral["plate_a"], model["p"])
        assert relative(spiral["plate_b"], model["m"]) < 0.10, (cell, index, spiral["plate_b"], model["m"])
        assert relative(spiral["model"], spiral["plate_a"]) < 1e-4, (cell, index, spiral["model"], spiral["plate_a"])


@pytest.mark.parametrize("cell", SPIRAL_CELLS)
def test_model_area_against_magic(cell):
    spirals = read_extracted(EXTRACTED / f"{cell}.spice")
    for index, spiral in enumerate(spirals):
        model = model_plate(tuple(sorted(spiral["params"].items())))
        assert relative(model["area"], spiral["magic"]) < 0.10, (cell, index, model["area"], spiral["magic"])
        assert relative(spiral["area"], model["area"]) < 1e-4, (cell, index, spiral["area"], model["area"])
        assert relative(spiral["rim"], model["p"] - model["area"]) < 1e-3, (cell, index, spiral["rim"])


def test_hand_lengths_of_spiral_tank():
    assert TANK_OUTER == pytest.approx(240.0)
    assert TANK_SIDES[-1] == pytest.approx(131.0)
    assert TANK_LENGTH == pytest.approx(4446.9, abs=0.01)
    pieces, _ = greenhouse.read_segments(ROOT / "build" / "cases" / "spiral_tank.segments")
    drawn_tm1 = sum(piece.length for piece in pieces if piece.layer == "TopMetal1")
    drawn_tm2 = sum(piece.length for piece in pieces if piece.layer == "TopMetal2")
    assert drawn_tm1 == pytest.approx(TANK_LENGTH_TM1, abs=0.01)
    assert drawn_tm2 - TANK_LEADS == pytest.approx(TANK_LENGTH_TM2, abs=0.01)


def test_extracted_plate_of_spiral_tank_against_hand():
    (spiral,) = read_extracted(EXTRACTED / "spiral_tank.spice")
    assert spiral["params"] == {"w": 8, "s": 2.1, "d": 123, "nr_r": 6}
    hand = TANK_AREA + TANK_RIM
    assert hand == pytest.approx(81.47e-15, rel=1e-3)
    for side in ("plate_a", "plate_b"):
        assert relative(spiral[side], hand) < 0.02, (side, spiral[side], hand)
    assert relative(spiral["area"], TANK_AREA) < 0.02, (spiral["area"], TANK_AREA)
    assert relative(spiral["rim"], TANK_RIM) < 0.02, (spiral["rim"], TANK_RIM)


# refusals of the reader

GOOD = """* spiral 0: model plate 81.4674 fF per side (area 58.9614, rim 22.506); Magic inside the IND marker 59.315 fF per side, area only
.subckt spiral_x LA LB VSS
C0 LA LB 0.45578f
XL0 LA LB VSS inductor2 w=8.000 s=2.100 d=123.000 nr_r=6 cplate=0
Cplate0a LA VSS 81.4674f
Cplate0b LB VSS 81.4674f
.ends spiral_x
"""


def test_good_netlist_is_read(tmp_path):
    path = tmp_path / "spiral_x.spice"
    path.write_text(GOOD)
    (spiral,) = read_extracted(path)
    assert spiral["plate_a"] == pytest.approx(81.4674e-15)
    assert spiral["magic"] == pytest.approx(59.315e-15)
    assert spiral["nets"] == ["LA", "LB", "VSS"]


@pytest.mark.parametrize("old, new, message", [
    ("Cplate0b LB VSS 81.4674f\n", "", "lacks Cplate0b"),
    ("Cplate0a LA VSS 81.4674f\n", "", "lacks Cplate0a"),
    ("* spiral 0: model", "* spiral 0 model", "garbled spiral comment"),
    ("* spiral 0: model plate 81.4674 fF per side (area 58.9614, rim 22.506); Magic inside the IND marker"
     " 59.315 fF per side, area only\n", "", "lacks the comment line of spiral 0"),
    ("Cplate0a LA VSS 81.4674f", "Cplate0a LA VSS 81.4674", "not Cplate"),
    ("Cplate0a LA VSS 81.4674f", "Cplate0a LA VSS zero", "not Cplate"),
    ("Cplate0b LB VSS", "Cplate0b LA VSS", "lies on"),
    ("XL0 LA LB VSS inductor2 w=8.000 s=2.100 d=123.000 nr_r=6 cplate=0\n", "", "holds no spiral line"),
    (" cplate=0", "", "lacks cplate=0"),
    ("Cplate0b LB VSS 81.4674f\n", "Cplate0b LB VSS 81.4674f\nCplate1a LA VSS 81.4674f\n", "without a spiral line"),
])
def test_garbled_netlist_fails(tmp_path, old, new, message):
    assert old in GOOD
    path = tmp_path / "spiral_x.spice"
    path.write_text(GOOD.replace(old, new))
    with pytest.raises(ExtractedError, match=re.escape(message)):
        read_extracted(path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ExtractedError, match="is missing"):
        read_extracted(tmp_path / "spiral_none.spice")
