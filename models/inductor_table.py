# generates the geometry table of doc/inductor_model.rst from ngspice runs: python3 models/inductor_table.py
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


def row(w, s, d, turns):
    params = {"w": w, "s": s, "d": d, "nr_r": turns}
    figures = measure.measure(f"table_w{w:g}_d{d:g}_n{turns}", params, self_resonance=True)
    pieces, vias = greenhouse.reference_centreline(w, s, d, turns)
    sum_l = greenhouse.inductance(greenhouse.current_path(pieces, vias))
    outer = d + 2 * turns * w + 2 * (turns - 1) * s
    return [f"{w:g}, {s:g}, {d:g}, {turns}", f"{outer:.1f}", f"{figures['l_low'] * 1e9:.2f}",
            f"{sum_l * 1e9:.2f}", f"{figures['r_dc']:.2f}", f"{figures['r_hf']:.2f}",
            f"{figures['q_hf']:.1f}", f"{figures['q_port']:.1f}", f"{figures['c_plate'] * 1e15:.1f}",
            f"{figures['f_self'] / 1e9:.2f}"]


def main():
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [COLUMNS] + [row(*geometry) for geometry in GEOMETRIES]:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    print("\n".join(lines))
    print(f"\nmade by python3 models/inductor_table.py at commit {commit()}")


if __name__ == "__main__":
    main()
