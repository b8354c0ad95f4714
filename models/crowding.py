# estimates the current crowding that inductor2.spice leaves out, for its comment: python3 models/crowding.py
import argparse

import numpy as np

MU0 = 4e-7 * np.pi


def slab(thickness, sheet, frequency):
    depth = np.sqrt(sheet * thickness * 1e-6 / (np.pi * frequency * MU0)) * 1e6
    x = (1 + 1j) * thickness / (2 * depth)
    return float((x / np.tanh(x)).real)


def crowding(w, s, d, turns, thickness=3.0, sheet=0.011, frequency=4.79e9, cells=4):
    # both sides of the winding, all turns in series
    resistivity = sheet * thickness * 1e-6
    outer = d + 2 * turns * w + 2 * (turns - 1) * s
    sides = [(outer - w) / 2 - k * (w + s) for k in range(turns)]
    traces = [(-side, 1.0) for side in sides] + [(side, -1.0) for side in sides]

    columns, rows = max(8, int(w * cells)), max(6, int(thickness * cells))
    dx, dy = w / columns, thickness / rows
    grid_x, grid_y = np.meshgrid((np.arange(columns) + 0.5) * dx - w / 2, (np.arange(rows) + 0.5) * dy)
    x = np.concatenate([grid_x.ravel() + centre for centre, _ in traces])
    y = np.tile(grid_y.ravel(), len(traces))
    owner = np.repeat(np.arange(len(traces)), grid_x.size)

    # filaments of one cell each, long against their spacing, with the cell's own mean distance
    area = dx * dy * 1e-12
    distance = np.hypot(x[:, None] - x[None, :], y[:, None] - y[None, :]) * 1e-6
    distance[distance == 0] = 0.2235 * (dx + dy) * 1e-6
    impedance = 2j * np.pi * frequency * (-MU0 / (2 * np.pi)) * np.log(distance)
    impedance[np.diag_indices_from(impedance)] += resistivity / area

    # every filament of a trace sees the trace's voltage, and every trace carries the same current
    count, size = len(traces), x.size
    system = np.zeros((size + count, size + count), complex)
    system[:size, :size] = impedance
    for trace in range(count):
        system[:size, size + trace] = -1.0 * (owner == trace)
        system[size + trace, :size] = 1.0 * (owner == trace)
    drive = np.zeros(size + count, complex)
    drive[size:] = [sign for _, sign in traces]
    current = np.linalg.solve(system, drive)[:size]
    loss = np.sum(np.abs(current) ** 2) * resistivity / area
    return float(loss / (count * resistivity / (w * thickness * 1e-12)))


def main(argv=None):
    parser = argparse.ArgumentParser(description="current crowding of a spiral's winding at one frequency")
    parser.add_argument("geometry", nargs="*", default=["6,2.1,167.4,5", "8,2.1,120.75,6", "10,2.1,82.4,7"],
                        help="w,s,d,nr_r in um")
    parser.add_argument("--frequency", type=float, default=4.79e9)
    arguments = parser.parse_args(argv)
    skin = slab(3.0, 0.011, arguments.frequency)
    print(f"slab of TopMetal2 at {arguments.frequency / 1e9:g} GHz: R / R_dc = {skin:.3f}")
    for geometry in arguments.geometry:
        w, s, d, turns = (float(value) for value in geometry.split(","))
        ratio = crowding(w, s, d, int(turns), frequency=arguments.frequency)
        print(f"w {w:g} s {s:g} d {d:g} nr_r {int(turns)}: R / R_dc = {ratio:.3f}, {ratio / skin:.2f} times the slab")


if __name__ == "__main__":
    main()
