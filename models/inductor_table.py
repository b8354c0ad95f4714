# generates the geometry table of doc/inductor_model.rst from ngspice runs: python3 models/inductor_table.py
# and the table of the built spiral cases in doc/generators.rst: python3 models/inductor_table.py --cases
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import greenhouse  # noqa: E402
import measure  # noqa: E402

GEOMETRIES = [
    (6, 2.1, 167.4, 5),
    (6, 2.1, 120.4, 6),
    (7, 2.1, 120.7, 6),
    (8, 2.1, 120.8, 6),
    (9, 2.1, 120.5, 6),
    (10, 2.1, 82.4, 7),
    (8, 2.1, 100, 3),
    (10, 2.1, 200, 2),
    (6, 2.1, 55, 4),
]

COLUMNS = ["w, s, d, nr_r (um)", "across (um)", "L (nH)", "Greenhouse (nH)", "R DC (ohm)",
           "R 4.79 GHz (ohm)", "Q", "Q with plate", "plate C (fF)", "self-resonance (GHz)"]


def commit():
    def git(*words):
        return subprocess.run(["git", *words], cwd=measure.ROOT, capture_output=True, text=True).stdout.strip()
    state = git("rev-parse", "--short", "HEAD")
    if git("status", "--porcelain", "--", "models"):
        state += " with uncommitted changes under models/"
    return state


CASES = ["spiral_tank", "spiral_half", "spiral_small"]


def row(w, s, d, turns, segments=None):
    params = {"w": w, "s": s, "d": d, "nr_r": turns}
    figures = measure.measure(f"table_w{w:g}_d{d:g}_n{turns}", params, self_resonance=True)
    if segments is None:
        pieces, vias = greenhouse.reference_centreline(w, s, d, turns)
    else:
        pieces, vias = greenhouse.read_segments(segments)
    sum_l = greenhouse.inductance(greenhouse.current_path(pieces, vias))
    outer = d + 2 * turns * w + 2 * (turns - 1) * s
    return [f"{w:g}, {s:g}, {d:g}, {turns}", f"{outer:.1f}", f"{figures['l_low'] * 1e9:.2f}",
            f"{sum_l * 1e9:.2f}", f"{figures['r_dc']:.2f}", f"{figures['r_hf']:.2f}",
            f"{figures['q_hf']:.1f}", f"{figures['q_port']:.1f}", f"{figures['c_plate'] * 1e15:.1f}",
            f"{figures['f_self'] / 1e9:.2f}"]


def case_row(cell):
    params = measure.netlist_params(measure.ROOT / "build" / "spice" / f"{cell}.spice")
    cells = row(params["w"], params["s"], params["d"], int(params["nr_r"]),
                measure.ROOT / "build" / "cases" / f"{cell}.segments")
    return [cell] + cells


def main():
    cases = sys.argv[1:] == ["--cases"]
    if sys.argv[1:] and not cases:
        sys.exit("usage: python3 models/inductor_table.py [--cases]")
    header = ["cell"] + COLUMNS if cases else COLUMNS
    rows = [case_row(cell) for cell in CASES] if cases else [row(*geometry) for geometry in GEOMETRIES]
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + rows:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    print("\n".join(lines))
    print(f"\nmade by python3 models/inductor_table.py{' --cases' if cases else ''} at commit {commit()}")


if __name__ == "__main__":
    main()
