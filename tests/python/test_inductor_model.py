import math
import random
import re
import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "models"))

import greenhouse  # noqa: E402
import measure  # noqa: E402
import skin_ladder  # noqa: E402

MU0 = 4e-7 * math.pi
EPS0 = 8.854e-12
FREQUENCY = 4.79e9
BUILT = ["spiral_tank", "spiral_half", "spiral_small", "spiral_mixer"]
REFERENCE = ROOT / "tests" / "cases" / "spiral_ref.segments"
REFERENCE_PARAMS = {"w": 8, "s": 2.1, "d": 100, "nr_r": 3}
REFERENCE_LEAD = 10.0

# hand figures of the reference spiral, w 8, s 2.1, d 100, 3 turns
OUTER = 100 + 2 * 3 * 8 + 2 * 2 * 2.1
L_HAND = 2.34 * MU0 * 3 ** 2 * (156.4 + 100) / 2 * 1e-6 / (1 + 2.75 * (156.4 - 100) / (156.4 + 100))
# each crossing leaves a pitch out of both rows, and adds one on TopMetal2 and three on TopMetal1
LENGTH_HAND = 4 * (148.4 + 128.2 + 108.0) - 10.1 + 2 * (4 * 10.1 - 2 * 10.1)
LENGTH_TM1_HAND = 2 * 3 * 10.1
LENGTH_TM2_HAND = LENGTH_HAND - LENGTH_TM1_HAND
R_TM2_HAND = 0.011 * LENGTH_TM2_HAND / (8 - 0.14)
R_TM1_HAND = 0.018 * LENGTH_TM1_HAND / (8 - 0.10)
R_VIA_HAND = 4 * 1.1 / 16
# area under the metal, and Magic's 31 aF/um at the outer and inner rims (outer 156.4 um, d 100 um)
C_HAND = (EPS0 * 4.1 * (LENGTH_TM2_HAND * 8 / 11.23e-6 + LENGTH_TM1_HAND * 8 / 6.43e-6) * 1e-12
          + 31e-18 * 4 * (156.4 + 100))


def slab(thickness, resistivity):
    depth = math.sqrt(resistivity / (math.pi * FREQUENCY * MU0))
    u = thickness / depth
    return u / 2 * (math.sinh(u) + math.sin(u)) / (math.cosh(u) - math.cos(u))


R_HF_HAND = R_TM2_HAND * slab(3e-6, 0.011 * 3e-6) + R_TM1_HAND * slab(2e-6, 0.018 * 2e-6) + R_VIA_HAND


def relative(measured, expected):
    return abs(measured - expected) / abs(expected)


@pytest.fixture(scope="module")
def reference():
    return measure.measure("reference", REFERENCE_PARAMS, tuning=100e-15)


@pytest.fixture(scope="module")
def reference_path():
    pieces, vias = greenhouse.read_segments(REFERENCE)
    return greenhouse.current_path(pieces, vias)


# inductance

def test_hand_figures_of_the_reference():
    assert OUTER == pytest.approx(156.4)
    assert L_HAND == pytest.approx(2.114e-9, rel=1e-3)
    assert LENGTH_HAND == pytest.approx(1568.70, abs=0.01)


def test_inductance_against_hand_wheeler(reference):
    assert relative(reference["l_low"], L_HAND) < 0.01, reference["l_low"]


def test_inductance_against_greenhouse_of_reference(reference, reference_path):
    # the reference carries 10 um leads that the netlist leaves out
    with_leads = measure.measure("reference_leads", {**REFERENCE_PARAMS, "lead": REFERENCE_LEAD})
    summed = greenhouse.inductance(reference_path)
    assert relative(summed, with_leads["l_low"]) < 0.10, (summed, with_leads["l_low"])


def test_half_the_turns_keeps_about_two_fifths():
    # n^2 alone would give a quarter, but the turns that stay are the outer, wider ones
    full = {"w": 8, "s": 2.1, "d": 120.8, "nr_r": 6}
    half = {"w": 8, "s": 2.1, "d": 181.4, "nr_r": 3}
    assert 120.8 + 2 * 6 * 8 + 2 * 5 * 2.1 == pytest.approx(181.4 + 2 * 3 * 8 + 2 * 2 * 2.1)
    ratio = measure.measure("half_turns", half)["l_low"] / measure.measure("full_turns", full)["l_low"]
    sums = [greenhouse.inductance(greenhouse.current_path(*greenhouse.reference_centreline(**p)))
            for p in (half, full)]
    assert 0.25 < ratio < 0.5, ratio
    assert relative(ratio, sums[0] / sums[1]) < 0.10, (ratio, sums[0] / sums[1])


def test_resonance_with_known_capacitor(reference):
    expected = 1 / (2 * math.pi * math.sqrt(L_HAND * 100e-15))
    assert relative(reference["f_tuned"], expected) < 0.02, (reference["f_tuned"], expected)


# resistance

def test_dc_resistance_against_sheet_resistance(reference):
    expected = R_TM2_HAND + R_TM1_HAND + R_VIA_HAND
    assert relative(reference["r_dc"], expected) < 0.02, (reference["r_dc"], expected)
    assert relative(reference["r_via"], R_VIA_HAND) < 1e-6


def test_skin_effect_at_4g79(reference):
    assert slab(3e-6, 0.011 * 3e-6) == pytest.approx(1.139, abs=1e-3)
    assert relative(reference["r_hf"], R_HF_HAND) < 0.10, (reference["r_hf"], R_HF_HAND)
    rise, hand_rise = reference["r_hf"] / reference["r_dc"], R_HF_HAND / (R_TM2_HAND + R_TM1_HAND + R_VIA_HAND)
    assert relative(rise, hand_rise) < 0.10, (rise, hand_rise)


@pytest.mark.parametrize("temperature", [125.0, -40.0])
def test_resistance_follows_temperature(reference, temperature):
    hot = measure.measure(f"reference_{temperature:g}C", REFERENCE_PARAMS, temperature=temperature)
    step = temperature - 27
    expected = (R_TM2_HAND + R_VIA_HAND) * (1 + 3.8e-3 * step) + R_TM1_HAND * (1 + 3.7e-3 * step)
    assert relative(hot["r_dc"], expected) < 0.01, (hot["r_dc"], expected)
    # the skin corners move with the resistivity, so the rise at 4.79 GHz shrinks when hot
    if temperature > 27:
        assert hot["r_hf"] / hot["r_dc"] < reference["r_hf"] / reference["r_dc"]
    else:
        assert hot["r_hf"] / hot["r_dc"] > reference["r_hf"] / reference["r_dc"]
    assert relative(hot["l_low"], reference["l_low"]) < 1e-6


def test_q_at_4g79(reference):
    expected = 2 * math.pi * FREQUENCY * L_HAND / R_HF_HAND
    assert relative(reference["q_hf"], expected) < 0.05, (reference["q_hf"], expected)


def test_transient_loss_matches_ac(reference):
    period = 1 / FREQUENCY
    deck = (f"* inductor2 in transient\n.include {measure.MODEL}\n"
            + measure.instance("bare", "bare 0 0", REFERENCE_PARAMS, cplate=0)
            + f"Ibare 0 bare sin(0 1m {FREQUENCY:g})\n"
            + ".control\nset num_threads=1\n"
            + f"tran 0.2p {20 * period:.6g} 0 0.2p\n"
            + f"let power = v(bare) * 1e-3 * sin(2 * pi * {FREQUENCY:g} * time)\n"
            + f"meas tran mean_power avg power from={10 * period:.6g} to={20 * period:.6g}\n"
            + "let r_tran = 2 * mean_power / 1e-6\nprint r_tran\n.endc\n.end\n")
    r_tran = measure.run("reference_tran", deck, ["r_tran"])["r_tran"]
    assert relative(r_tran, reference["r_hf"]) < 0.02, (r_tran, reference["r_hf"])


def test_skin_table_matches_its_generator():
    text = measure.MODEL.read_text()
    ratios, corners = skin_ladder.fit()
    for index, (ratio, corner) in enumerate(zip(ratios, corners), 1):
        found = re.search(rf"skin_ratio{index}=(\S+) skin_corner{index}=(\S+)", text)
        assert found, f"skin_ratio{index} is missing from the model"
        assert float(found.group(1)) == pytest.approx(ratio, rel=1e-3)
        assert float(found.group(2)) == pytest.approx(corner, rel=1e-3)


# plate capacitance

def test_plate_capacitance_against_area(reference):
    assert relative(reference["c_plate"], C_HAND) < 0.10, (reference["c_plate"], C_HAND)
    assert reference["c_p"] == pytest.approx(reference["c_m"], rel=1e-9)
    assert relative(reference["c_p"] + reference["c_m"], reference["c_plate"]) < 0.01


def test_no_plate_capacitance_without_cplate():
    deck = (f"* inductor2 with cplate=0\n.include {measure.MODEL}\n"
            + measure.instance("tied", "tied tied 0", {**REFERENCE_PARAMS, "cplate": 0})
            + "Rtied tied 0 1e6\nItied 0 tied dc 0 ac 1\n.control\nset num_threads=1\nac lin 1 1g 1g\n"
            + "let c_plate = imag(1 / v(tied)) / (2 * pi * 1e9)\nprint c_plate\n.endc\n.end\n")
    assert abs(measure.run("reference_cplate0", deck, ["c_plate"])["c_plate"]) < 1e-18


# lengths and the segments files

def test_reference_length_against_closed_form(reference_path):
    model = measure.measure("reference_length", {**REFERENCE_PARAMS, "lead": REFERENCE_LEAD})
    summed = sum(piece.length for piece in reference_path)
    closed = model["length_tm2"] + model["length_tm1"]
    assert relative(closed, summed) < 0.02, (closed, summed)
    assert closed == pytest.approx(LENGTH_HAND + 2 * REFERENCE_LEAD, abs=0.01)


def test_reference_follows_the_contract():
    pieces, vias = greenhouse.read_segments(REFERENCE)
    drawn, drawn_vias = greenhouse.reference_centreline(**REFERENCE_PARAMS, lead=REFERENCE_LEAD)

    def key(piece):
        ends = sorted([tuple(np.round(piece.start, 3)), tuple(np.round(piece.end, 3))])
        return piece.layer, tuple(ends), piece.width

    assert sorted(map(key, pieces)) == sorted(map(key, drawn))
    assert sorted((via.x, via.y, via.cuts) for via in vias) == sorted((via.x, via.y, via.cuts) for via in drawn_vias)


def test_greenhouse_ignores_line_order_and_direction(reference_path, tmp_path):
    lines = REFERENCE.read_text().splitlines()
    random.Random(7).shuffle(lines)
    flipped = []
    for line in lines:
        fields = line.split()
        if fields[0] != "TopVia2" and random.Random(line).random() < 0.5:
            fields = [fields[0], fields[3], fields[4], fields[1], fields[2], fields[5]]
        flipped.append(" ".join(fields))
    shuffled = tmp_path / "shuffled.segments"
    shuffled.write_text("\n".join(flipped) + "\n")
    path = greenhouse.current_path(*greenhouse.read_segments(shuffled))
    assert greenhouse.inductance(path) == pytest.approx(greenhouse.inductance(reference_path), rel=1e-9)


def test_greenhouse_of_one_square_loop():
    # Grover's square of round wire, with the bar's mean distance 0.2235 (w + t) as radius
    side, pieces = 148.4, []
    corners = [(-1, -1), (-1, 1), (1, 1), (1, -1), (-1, -1)]
    for (x0, y0), (x1, y1) in zip(corners, corners[1:]):
        start, end = np.array([x0, y0]) * side / 2, np.array([x1, y1]) * side / 2
        pieces.append(greenhouse.Piece("TopMetal2", start, end, 8.0))
    expected = 2 * MU0 * side * 1e-6 / math.pi * (math.log(side / (0.2235 * 11)) - 0.774)
    assert relative(greenhouse.inductance(pieces), expected) < 0.02


@pytest.mark.parametrize("cell", BUILT)
def test_built_spiral_length_against_closed_form(cell):
    params = measure.netlist_params(ROOT / "build" / "spice" / f"{cell}.spice")
    pieces, _ = greenhouse.read_segments(ROOT / "build" / "cases" / f"{cell}.segments")

    # the netlist carries no lead, so the drawn leads, the two lowest pieces, are given
    bottom = min(min(piece.start[1], piece.end[1]) for piece in pieces)
    leads = [piece.length for piece in pieces if min(piece.start[1], piece.end[1]) == bottom]
    assert len(leads) == 2, leads
    model = measure.measure(f"{cell}_length", {**params, "lead": sum(leads) / 2})
    summed = sum(piece.length for piece in pieces)
    closed = model["length_tm2"] + model["length_tm1"]
    assert relative(closed, summed) < 0.02, (closed, summed)


@pytest.mark.parametrize("cell", BUILT)
def test_built_spiral_greenhouse_against_model(cell):
    params = measure.netlist_params(ROOT / "build" / "spice" / f"{cell}.spice")
    pieces, vias = greenhouse.read_segments(ROOT / "build" / "cases" / f"{cell}.segments")
    summed = greenhouse.inductance(greenhouse.current_path(pieces, vias))
    model = measure.measure(f"{cell}_inductance", params)
    assert relative(summed, model["l_low"]) < 0.10, (summed, model["l_low"])


@pytest.mark.parametrize("cell", BUILT)
def test_built_spiral_vias_against_model(cell):
    params = measure.netlist_params(ROOT / "build" / "spice" / f"{cell}.spice")
    _, vias = greenhouse.read_segments(ROOT / "build" / "cases" / f"{cell}.segments")
    drawn = sum(1.1 / via.cuts for via in vias)
    model = measure.measure(f"{cell}_vias", params)["r_via"]
    if drawn == 0:
        assert model < 1e-5
    else:
        assert relative(model, drawn) < 0.10, (model, drawn)


# refusals of the measuring code

@pytest.mark.parametrize("line, message", [
    ("X1 A X VSS inductor2 w=8 s=2.1 d=100", "lacks nr_r"),
    ("X1 A X VSS inductor2 w=8x s=2.1 d=100 nr_r=3", "'w=8x' is not name=number"),
    ("X1 A X VSS inductor2 w=8 s=2.1 d=100 nr_r=3 ww=8", "has no parameter ww"),
    ("X1 A X VSS inductor2 w=8 s=2.1 d=100 nr_r=3 w=6", "given twice"),
    ("X1 A X VSS inductor2 w=8 s=2.1 d= 100 nr_r=3", "'d=' is not name=number"),
])
def test_bad_instance_line_fails(line, message):
    with pytest.raises(measure.MeasureError, match=re.escape(message)):
        measure.instance_params(line)


def test_instance_line_is_read():
    assert measure.instance_params("X1 A X VSS inductor2 w=8 s=2.1 d=100 nr_r=3") == \
        {"w": 8, "s": 2.1, "d": 100, "nr_r": 3}


def test_netlist_without_spiral_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="is missing"):
        measure.netlist_params(tmp_path / "none.spice")
    netlist = tmp_path / "empty.spice"
    netlist.write_text(".subckt empty A B\nR1 A B 1k\n.ends\n")
    with pytest.raises(measure.MeasureError, match="0 inductor2 instances"):
        measure.netlist_params(netlist)


@pytest.mark.parametrize("params", [
    {"w": 8, "s": 2.1, "d": 100, "nr_r": 2.5},
    {"w": 1.5, "s": 2.1, "d": 100, "nr_r": 3},
    {"w": 8, "s": 2.1, "d": 0, "nr_r": 3},
    {"w": 8, "s": 2.1, "d": 100, "nr_r": 3, "cplate": 0.5},
])
def test_model_refuses_geometry(params):
    deck = (f"* refused geometry\n.include {measure.MODEL}\n" + measure.instance("bare", "a 0 0", params)
            + "Ia 0 a dc 1\n.control\nset num_threads=1\nop\nlet r_dc = v(a)\nprint r_dc\n.endc\n.end\n")
    with pytest.raises(measure.MeasureError, match="ngspice"):
        measure.run("refused_" + "_".join(f"{k}{v:g}" for k, v in params.items()), deck, ["r_dc"])


def test_ngspice_error_fails():
    deck = "* broken\nXbad a 0 0 no_such_inductor w=8\nIa 0 a dc 1\n.control\nop\nprint v(a)\n.endc\n.end\n"
    with pytest.raises(measure.MeasureError, match="ngspice"):
        measure.run("broken", deck, ["v(a)"])


def test_figure_not_printed_fails():
    deck = f"* quiet\n.include {measure.MODEL}\n" + measure.instance("bare", "a 0 0", REFERENCE_PARAMS) \
        + "Ia 0 a dc 1\n.control\nset num_threads=1\nop\n.endc\n.end\n"
    with pytest.raises(measure.MeasureError, match="printed 0 lines of r_dc"):
        measure.run("quiet", deck, ["r_dc"])


def test_figure_that_is_no_number_fails():
    deck = "* nan\nR1 a 0 1\nIa 0 a dc 1\n.control\nset num_threads=1\nop\n" \
        "let ratio = v(a) / 0\nprint ratio\n.endc\n.end\n"
    with pytest.raises(measure.MeasureError):
        measure.run("no_number", deck, ["ratio"])


@pytest.mark.parametrize("text, message", [
    ("TopMetal2 0 0 10 0\n", "not a segment or via line"),
    ("TopMetal2 0 0 10 zero 8\n", "not a number"),
    ("TopMetal3 0 0 10 0 8\n", "not a segment or via line"),
    ("TopVia2 0 0 0\nTopMetal2 0 0 10 0 8\n", "without cuts"),
    ("TopMetal2 0 0 0 0 8\n", "empty piece"),
    ("\n", "holds no segments"),
])
def test_garbled_segments_fail(tmp_path, text, message):
    path = tmp_path / "bad.segments"
    path.write_text(text)
    with pytest.raises(greenhouse.SegmentsError, match=message):
        greenhouse.read_segments(path)


def test_missing_segments_fail(tmp_path):
    with pytest.raises(greenhouse.SegmentsError, match="is missing"):
        greenhouse.read_segments(tmp_path / "spiral_none.segments")


@pytest.mark.parametrize("drop, message", [
    ("TopVia2 -10.1 64.1 16", "open ends"),
    ("TopMetal2 -54 54 54 54 8", "open ends"),
])
def test_broken_path_fails(tmp_path, drop, message):
    path = tmp_path / "broken.segments"
    path.write_text("".join(line + "\n" for line in REFERENCE.read_text().splitlines() if line != drop))
    with pytest.raises(greenhouse.SegmentsError, match=message):
        greenhouse.current_path(*greenhouse.read_segments(path))


def test_branching_path_fails(tmp_path):
    path = tmp_path / "branch.segments"
    path.write_text(REFERENCE.read_text() + "TopMetal2 -74.2 0 -90 0 8\nTopMetal2 -90 0 -90 -20 8\n")
    with pytest.raises(greenhouse.SegmentsError, match="open ends|branches"):
        greenhouse.current_path(*greenhouse.read_segments(path))
