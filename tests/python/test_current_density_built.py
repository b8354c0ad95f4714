import contextlib
import io

import pytest

from conftest import ROOT

import current_density  # noqa: E402

GDS = ROOT / "build" / "gds"
CASES = ROOT / "build" / "cases"


def built_files(name):
    paths = [GDS / f"{name}.gds", CASES / f"{name}.currents"]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        pytest.fail(f"{', '.join(missing)} missing: run make layouts first")
    return paths


def run_check(currents_dir, name):
    output = io.StringIO()
    with contextlib.redirect_stdout(output):
        status = current_density.main(["--gds", str(GDS), "--currents", str(currents_dir), name])
    return status, output.getvalue()


# a carrier left out of the currents file stops the check, as the build
# leaves out a carrier whose case states no current
def test_built_pair_without_d1_current(tmp_path):
    _, currents = built_files("pair_min")
    lines = currents.read_text().splitlines(keepends=True)
    kept = [line for line in lines if line.split()[:1] != ["D1"]]
    assert len(kept) == len(lines) - 1
    (tmp_path / "pair_min.currents").write_text("".join(kept))
    status, output = run_check(tmp_path, "pair_min")
    assert status == 2, output
    assert f"pair_min: ERROR {tmp_path / 'pair_min.currents'}: states no current for D1\n" in output


def test_built_folded_pair_passes():
    built_files("pair_n77_l013")
    status, output = run_check(CASES, "pair_n77_l013")
    assert status == 0, output
    assert "pair_n77_l013: PASS, 3 nets with current checked\n" in output
