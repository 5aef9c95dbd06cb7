"""Pictures for the report (matplotlib, Agg backend, small PNG files). A plain module of functions,
one a picture; each takes what it draws and the path to write, and returns the path.
"""
from __future__ import annotations

from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402  (after the backend is chosen)
import numpy as np  # noqa: E402

from .squares import LEVELS, solve_field  # noqa: E402

EQUIPOTENTIAL_STEP_V = 0.05      # one line every 50 mV between the 1 V and the 0 V terminal


def potential_map(polygon, terminals, path: str | Path, title: str, unit: str = "um",
                  level: int = LEVELS - 2, step_v: float = EQUIPOTENTIAL_STEP_V, dpi: int = 110) -> Path:
    """The potential in the film `polygon` (1 V on terminals[0], 0 V on terminals[1]) as colour, with
    equipotential lines every `step_v` volts, the outline and the terminals; solved on mesh `level`
    of the squares solver's ladder. Writes a PNG at `path`; `unit` labels the axes."""
    field = solve_field(polygon, terminals, level=level)
    xc, yc = (field.xn[1:] + field.xn[:-1]) / 2, (field.yn[1:] + field.yn[:-1]) / 2
    v = np.ma.masked_invalid(field.v.T)
    width = float(field.xn[-1] - field.xn[0])
    height = float(field.yn[-1] - field.yn[0])
    scale = 5.0 / max(width, height)
    fig, ax = plt.subplots(figsize=(max(2.5, width * scale) + 1.6, max(2.5, height * scale) + 0.9))
    mesh = ax.pcolormesh(field.xn, field.yn, v, cmap="viridis", vmin=0.0, vmax=1.0, shading="flat",
                         rasterized=True)
    levels = np.arange(step_v, 1.0 - step_v / 2, step_v)
    ax.contour(xc, yc, v, levels=levels, colors="white", linewidths=0.6)
    ring = np.array(list(polygon) + [polygon[0]], float)
    ax.plot(ring[:, 0], ring[:, 1], color="black", linewidth=1.0)
    pad = 0.06 * max(width, height)
    for (p, q), colour, label in zip(terminals, ("tab:red", "tab:blue"), ("1 V", "0 V")):
        ax.plot([p[0], q[0]], [p[1], q[1]], color=colour, linewidth=4, solid_capstyle="butt")
        mid = ((p[0] + q[0]) / 2, (p[1] + q[1]) / 2)
        horizontal = p[1] == q[1]
        out = -1 if (mid[1] if horizontal else mid[0]) <= ((field.yn[0] + field.yn[-1]) / 2 if horizontal
                                                            else (field.xn[0] + field.xn[-1]) / 2) else 1
        at = (mid[0], mid[1] + out * pad / 2) if horizontal else (mid[0] + out * pad / 2, mid[1])
        ax.text(*at, label, color=colour, fontsize=8, ha="center", va="center", fontweight="bold")
    ax.set_xlim(field.xn[0] - pad, field.xn[-1] + pad)
    ax.set_ylim(field.yn[0] - pad, field.yn[-1] + pad)
    ax.set_aspect("equal")
    ax.set_xlabel(f"x ({unit})")
    ax.set_ylabel(f"y ({unit})")
    ax.set_title(title, fontsize=9)
    fig.colorbar(mesh, ax=ax, label="potential (V)", shrink=0.8)
    fig.tight_layout()
    out = Path(path)
    fig.savefig(out, dpi=dpi)
    plt.close(fig)
    return out


def potential_samples(outdir: str | Path, spine_gds: str | Path, top: str | None = None) -> list[Path]:
    """docs/samples' two potential maps: the U-turn with gap = W (uturn_potential.png) and the drawn
    body of the serpentine in `spine_gds` (spine_potential.png), titled with their solved squares."""
    from .layout.gds_measure import body_squares, resistor_body
    from .squares import solve_shape, uturn_shape
    out = Path(outdir)
    u = uturn_shape(1.0)
    n_u = solve_shape(u).squares
    body, solved = resistor_body(spine_gds, top), body_squares(spine_gds, top)
    return [potential_map(u.polygon, u.terminals, out / "uturn_potential.png",
                          f"U-turn, gap = W, legs 4 W\n{n_u:.5f} squares of its own (N - 8)", unit="W"),
            potential_map(body.polygon, body.terminals, out / "spine_potential.png",
                          f"spine body: poly under poly.res\n{solved.squares:.5f} squares "
                          f"(by parts {solved.by_parts:.5f})", step_v=0.025)]


def bode_figure(freqs_hz, curves: dict, path: str | Path, title: str, f3db_hz: dict | None = None,
                floor_db: float = -60.0, dpi: int = 110) -> Path:
    """Far-end magnitude (dB) against frequency (Hz, log axis): one line per entry of `curves`
    ({label: [dB at each of freqs_hz]}), the -3 dB level dotted, and each curve's f3dB (`f3db_hz`,
    {label: Hz}) marked; the axis stops at `floor_db`. Writes a PNG at `path`."""
    fig, ax = plt.subplots(figsize=(6.0, 3.8))
    styles = ("-", "--", ":", "-.")
    for k, (label, db) in enumerate(curves.items()):
        line, = ax.semilogx(freqs_hz, db, styles[k % len(styles)], linewidth=1.4, label=label)
        if f3db_hz and label in f3db_hz:
            ax.plot([f3db_hz[label]], [-3.0], "o", color=line.get_color(), markersize=4)
    ax.axhline(-3.0, color="grey", linewidth=0.6, linestyle=":")
    ax.set_ylim(floor_db, 3.0)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("|V(far) / V(near)| (dB)")
    ax.set_title(title, fontsize=9)
    ax.grid(True, which="both", linewidth=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    out = Path(path)
    fig.savefig(out, dpi=dpi)
    plt.close(fig)
    return out
