# generates the skin ladder table of models/inductor2.spice: python3 models/skin_ladder.py
import numpy as np
from scipy.optimize import least_squares

SECTIONS = 3
BAND = np.logspace(-2, np.log10(40), 300)


def slab(nu):
    # strip of thickness t fed from both faces, nu = (t / skin depth)^2
    x = (1 + 1j) * np.sqrt(nu) / 2
    return x / np.tanh(x)


def ladder(ratios, corners, nu):
    s = 1j * np.asarray(nu, float)[:, None] / np.asarray(corners)[None, :]
    return 1 + np.sum(np.asarray(ratios) * s / (1 + s), axis=1)


def fit():
    target = slab(BAND)

    def residual(p):
        z = ladder(np.exp(p[:SECTIONS]), np.exp(p[SECTIONS:]), BAND)
        return np.concatenate([
            (z.real - target.real) / target.real,
            0.3 * (z.imag - target.imag) / np.maximum(target.imag, 0.05 * target.real),
        ])

    start = np.log(np.concatenate([np.logspace(-1, 0.5, SECTIONS), np.logspace(0, 1.5, SECTIONS)]))
    result = least_squares(residual, start, method="lm", max_nfev=20000)
    values = [float(f"{v:.4g}") for v in np.exp(result.x)]
    return values[:SECTIONS], values[SECTIONS:]


def table():
    ratios, corners = fit()
    z = ladder(ratios, corners, BAND)
    target = slab(BAND)
    worst = np.max(np.abs(z.real / target.real - 1))
    lines = [f"* ladder fit of the slab, worst error in R {worst * 100:.3f} percent for nu 0.01 to 40"]
    for index, (ratio, corner) in enumerate(zip(ratios, corners), 1):
        lines.append(f".param skin_ratio{index}={ratio:g} skin_corner{index}={corner:g}")
    return "\n".join(lines)


if __name__ == "__main__":
    print(table())
