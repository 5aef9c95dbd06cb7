"""Stage 2, prediction: R, C, bandwidth and step delay of the serpentine from the layout equation.

    R = R_sq * (L / (W + dW) + n_U * N_U) + 2 * R_h
        (Chapter 25 Resistors, 25.1 Sheet resistance and the square count, Eq. 25.2)
    f3dB = 2.43 / (2 pi R C), the open distributed RC line
        (Chapter 25 Resistors, 25.4 Parasitics: capacitance to substrate and distributed RC, Eq. 25.6)

R_sq (ohm/sq), dW (um), R_h (ohm) and the capacitance per length are measured by our own ngspice
runs of the kit device (`measure_device`), never typed in. N_U, the squares of one U-turn at the
macro's own gap/W, comes from our Laplace solver's table (ilbend/squares.py, ilbend/data/
uturn_squares.json, PCHIP in gap/W).
"""
from __future__ import annotations

import math
from dataclasses import asdict, dataclass

import numpy as np

from .decks import Models, resistor_cap_job, resistor_dc_job
from .describe import Resistor
from .errors import RunError
from .jobs import JobPool
from .parasitics.rc_models import line_elmore_ns, line_step_t50_ns
from .squares import TABLE_PATH, uturn_squares_at

DISTRIBUTED_BW = 2.43           # omega*R*C at -3 dB of an open RC line
LUMPED_PI_BW = 2.0              # the same for a pi model (C/2 at the far end)

FIT_LENGTHS_UM = (5.0, 10.0, 20.0, 40.0)          # lengths of the kit-device runs used for the fits
GENERIC_WIDTH_FACTORS = (1.0, 2.0)                # widths of the generic device, times W, for R_sq and dW


@dataclass(frozen=True)
class DeviceFigures:
    """Figures of one resistor flavour, measured by ngspice of the kit device.

    sheet_ohm_sq: R_sq of the film (from the width-parametrised device at two widths);
    slope_ohm_um: dR/dL of the flavour; width_bias_um: dW such that R_sq/(W+dW) = slope;
    head_ohm: R_h of one head; cap_f_per_um, cap_heads_f: C = cap_f_per_um * L + cap_heads_f;
    fit_residual: worst relative residual of the straight-line fits (R and C against L)."""
    device: str
    width_um: float
    sheet_ohm_sq: float
    slope_ohm_um: float
    width_bias_um: float
    head_ohm: float
    cap_f_per_um: float
    cap_heads_f: float
    fit_residual: float
    library: str

    def as_dict(self) -> dict:
        return asdict(self)


def _line_fit(x, y) -> tuple[float, float, float]:
    """Least-squares y = a*x + b; returns a, b and the worst relative residual. The normal equations in
    centred form with numpy's pairwise sums (no LAPACK: its kernel, chosen by the processor, changes
    the last digits, and report.json carries these figures whole)."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    dx, dy = x - np.sum(x) / len(x), y - np.sum(y) / len(y)
    a = float(np.sum(dx * dy) / np.sum(dx * dx))
    b = float(np.sum(y) / len(y) - a * np.sum(x) / len(x))
    resid = float(np.max(np.abs(a * x + b - y) / np.abs(y)))
    return a, b, resid


def measure_device(pool: JobPool, models: Models, resistor: Resistor, temp_c: float) -> DeviceFigures:
    """Measure R_sq, dW, R_h and C per length of `resistor`'s flavour with ngspice (ohm, um, F)."""
    flavour = resistor.flavour
    generic = f"sky130_fd_pr__{resistor.material}"
    widths = [resistor.width_um * f for f in GENERIC_WIDTH_FACTORS]
    jobs = [resistor_dc_job(models, flavour, list(FIT_LENGTHS_UM), None, temp_c),
            resistor_cap_job(models, flavour, list(FIT_LENGTHS_UM), None, temp_c)]
    jobs += [resistor_dc_job(models, generic, list(FIT_LENGTHS_UM), w, temp_c) for w in widths]
    res = pool.map(jobs)
    r = [res[0].values[f"r_{k}"] for k in range(len(FIT_LENGTHS_UM))]
    c = [res[1].values[f"c_{k}"] for k in range(len(FIT_LENGTHS_UM))]
    for v in r + c:
        if not (v > 0 and math.isfinite(v)):
            raise RunError(f"{flavour}: a measured R or C is not positive ({v})")
    slope, intercept, r_resid = _line_fit(FIT_LENGTHS_UM, r)
    c_per_um, c_heads, c_resid = _line_fit(FIT_LENGTHS_UM, c)
    inv_slopes = []
    for k in range(len(widths)):
        rr = [res[2 + k].values[f"r_{j}"] for j in range(len(FIT_LENGTHS_UM))]
        s_k, _, _ = _line_fit(FIT_LENGTHS_UM, rr)
        inv_slopes.append(1.0 / s_k)       # (w + dW) / R_sq, um/ohm
    # 1/s = (w + dW)/R_sq is a straight line in w: its slope is 1/R_sq
    sheet = (widths[1] - widths[0]) / (inv_slopes[1] - inv_slopes[0])
    return DeviceFigures(device=flavour, width_um=resistor.width_um, sheet_ohm_sq=sheet, slope_ohm_um=slope,
                         width_bias_um=sheet / slope - resistor.width_um, head_ohm=intercept / 2,
                         cap_f_per_um=c_per_um, cap_heads_f=c_heads, fit_residual=max(r_resid, c_resid),
                         library=models.shown)


def uturn_squares(width_um: float, gap_um: float) -> float:
    """N_U, squares of one U-turn of legs `width_um` wide, `gap_um` apart (um): the solver's table at gap/W."""
    return uturn_squares_at(gap_um / width_um)


def uturn_source(width_um: float, gap_um: float) -> str:
    """Where N_U comes from, in words, for the report."""
    return (f"Laplace solver table {TABLE_PATH.parent.name}/{TABLE_PATH.name}, PCHIP at gap/W = "
            f"{gap_um / width_um:.5f}")


@dataclass(frozen=True)
class Prediction:
    """Predicted figures of the resistor (ohm, F, Hz) and the equation's terms (squares, ohm, um)."""
    r_ohm: float
    c_f: float
    f3db_hz: float
    squares_legs: float
    squares_turns: float
    uturn_squares: float
    uturn_squares_source: str        # where N_U came from (the solver's table, at the macro's gap/W)
    head_ohm_total: float            # both heads, 2 R_h
    equivalent_length_um: float      # straight length of the kit device with the same R (for C and SPICE)

    def as_dict(self) -> dict:
        return asdict(self)


def predict(fig: DeviceFigures, resistor: Resistor) -> Prediction:
    """R (ohm) by Eq. 25.2 with both heads, C (F) over the equivalent straight length, f3dB (Hz) =
    2.43/(2 pi R C) by Eq. 25.6 (Chapter 25 Resistors, 25.1 Sheet resistance and the square count; 25.4
    Parasitics: capacitance to substrate and distributed RC)."""
    w_eff = resistor.width_um + fig.width_bias_um
    squares_legs = resistor.straight_length_um / w_eff
    if resistor.uturns:
        n_u = uturn_squares(resistor.width_um, resistor.gap_um)
        source = uturn_source(resistor.width_um, resistor.gap_um)
    else:
        n_u, source = 0.0, "no U-turns"
    squares_turns = resistor.uturns * n_u
    head_total = 2 * fig.head_ohm
    r = fig.sheet_ohm_sq * (squares_legs + squares_turns) + head_total
    eq_len = (r - 2 * fig.head_ohm) / fig.slope_ohm_um
    c = fig.cap_f_per_um * eq_len + fig.cap_heads_f
    return Prediction(r_ohm=r, c_f=c, f3db_hz=DISTRIBUTED_BW / (2 * math.pi * r * c),
                      squares_legs=squares_legs, squares_turns=squares_turns, uturn_squares=n_u,
                      uturn_squares_source=source, head_ohm_total=head_total, equivalent_length_um=eq_len)


def lumped_f3db_hz(r_ohm: float, c_f: float) -> float:
    """-3 dB frequency of a pi model (the kit's single instance), Hz: 2/(2 pi R C)."""
    return LUMPED_PI_BW / (2 * math.pi * r_ohm * c_f)


def line_step_delay_s(r_ohm: float, c_f: float, cload_f: float = 0.0, segments: int = 400) -> float:
    """50 % delay (s) of a uniform RC line (total R ohm, C F) with far-end load `cload_f` (F), for an ideal
    step at the near end: from the line's modes (ilbend.parasitics.rc_models.line_step_t50_ns), not SPICE."""
    return line_step_t50_ns(r_ohm / 1e3, c_f * 1e12, cload_f * 1e12, segments) * 1e-9


def elmore_delay_s(r_ohm: float, c_f: float, cload_f: float = 0.0) -> float:
    """Elmore delay (s) of a uniform line with far-end load: R (C/2 + C_load) (rc_models.line_elmore_ns)."""
    return line_elmore_ns(r_ohm / 1e3, c_f * 1e12, cload_f * 1e12) * 1e-9
