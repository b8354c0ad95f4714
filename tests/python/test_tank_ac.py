import cmath
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "models"))

import measure  # noqa: E402

NETLIST = ROOT / "build" / "spice" / "tank.spice"


def cmim(w, units):
    # the kit's cap_cmim at the typical corner: 1.5 fF/um2 and 0.04 fF/um of perimeter
    return units * (1.5e-15 * w * w + 0.04e-15 * 4 * w)


def last_zero(admittance, low, high, steps=20000):
    # where the admittance's imaginary part turns from negative to positive,
    # the impedance from inductive to capacitive; the last such point
    found = None
    previous = admittance(low).imag
    for index in range(1, steps + 1):
        frequency = low + (high - low) * index / steps
        imaginary = admittance(frequency).imag
        if previous < 0 <= imaginary:
            found = frequency
        previous = imaginary
    assert found is not None, "the hand admittance has no zero"
    return found


@pytest.fixture(scope="module")
def elements():
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing: run make layouts first")
    # both spirals of the tank are drawn alike
    lines = {line.split(None, 4)[4] for line in NETLIST.read_text().splitlines()
             if line[:1] == "X" and "inductor2" in line.split()}
    assert len(lines) == 1, lines
    spiral = measure.measure("tank_spiral", measure.instance_params(lines.pop()))
    return {
        "inductance": spiral["l_low"],
        "resistance": spiral["r_hf"],
        "plate_p": spiral["c_p"],
        "plate_m": spiral["c_m"],
        "dc_block": cmim(25.8, 5),
        "c_ab": cmim(10.6, 1),
    }


def tank_deck(mode):
    drive = "Ia 0 a dc 0 ac 1\nIb 0 b dc 0 ac 1" + (" 180" if mode == "dm" else "")
    return (f"tank in {mode}\n.lib cornerCAP.lib cap_typ\n.include {measure.MODEL}\n.include {NETLIST}\n"
            f"Xtank a b 0 tank\n{drive}\n"
            ".control\nset num_threads=1\nac lin 20001 0.5e9 12e9\n"
            "meas ac zero when vp(a)=0 cross=last\n.endc\n.end\n")


# common mode: each node sees its spiral in series with the DC block, whose
# capacitance, with the far plates of both spirals, each node shares with the other
def test_common_mode_zero_against_hand(elements):
    e = elements

    def admittance(frequency):
        omega = 2 * math.pi * frequency
        branch = e["resistance"] + 1j * omega * e["inductance"] + 1 / (1j * omega * (e["dc_block"] / 2 + e["plate_m"]))
        return 1j * omega * e["plate_p"] + 1 / branch

    hand = last_zero(admittance, 0.5e9, 12e9)
    simulated = measure.run("tank_cm", tank_deck("cm"), ["zero"])["zero"]
    assert abs(simulated / hand - 1) < 0.02, (simulated, hand)


# differential mode: X is a virtual ground and C_AB counts twice per node
def test_differential_zero_against_hand(elements):
    e = elements

    def admittance(frequency):
        omega = 2 * math.pi * frequency
        return 1j * omega * (e["plate_p"] + 2 * e["c_ab"]) + 1 / (e["resistance"] + 1j * omega * e["inductance"])

    hand = last_zero(admittance, 0.5e9, 12e9)
    simulated = measure.run("tank_dm", tank_deck("dm"), ["zero"])["zero"]
    assert abs(simulated / hand - 1) < 0.02, (simulated, hand)
    assert cmath.isclose(hand, 1 / (2 * math.pi * math.sqrt(e["inductance"] * (e["plate_p"] + 2 * e["c_ab"]))), rel_tol=0.02)
