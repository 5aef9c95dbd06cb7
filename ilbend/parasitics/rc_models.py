"""RC math for the resistor net: Elmore delays, admittance moments, the O'Brien-Savarino pi.

Units throughout: resistance kohm, capacitance pF, time ns (kohm x pF = ns). An admittance
moment y_k is the coefficient of s^k in the driving-point admittance Y(s) = y1 s + y2 s^2 + y3 s^3
+ ..., with s in 1/ns: y1 in pF, y2 in pF*ns, y3 in pF*ns^2.

Closed forms used by the tests: a uniform open RC line (total R, total C) has y1 = C,
y2 = -R C^2/3, y3 = 2 R^2 C^3/15, and far-end Elmore delay R C/2; with a far-end load CL the
Elmore delay is R (C/2 + CL).

Far-end figures for an ideal source at the near end: the distributed line's |H| (closed form) and f3dB
(its root at 1/sqrt 2), its 50 % step delay (modes of a fine ladder); a single pole's ln 2 tau and
1/(2 pi tau), for Elmore (tau = T_D) and for the pi's far end (tau = R_pi C2). Frequencies in GHz.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np
import scipy.optimize

from ..tables import RcNet

ORDER = 4   # series are kept to s^3 (index 0..3)


def _mul(a: list[float], b: list[float]) -> list[float]:
    out = [0.0] * ORDER
    for i, x in enumerate(a[:ORDER]):
        for j, y in enumerate(b[:ORDER - i]):
            out[i + j] += x * y
    return out


def _div(n: list[float], d: list[float]) -> list[float]:
    """Power series n/d truncated to ORDER terms; d[0] must be non-zero."""
    if d[0] == 0:
        raise ZeroDivisionError("series division by a series without a constant term")
    q = [0.0] * ORDER
    for k in range(ORDER):
        acc = n[k] if k < len(n) else 0.0
        for j in range(1, k + 1):
            acc -= d[j] * q[k - j]
        q[k] = acc / d[0]
    return q


def line_moments(r_kohm: float, c_pf: float, c_load_pf: float = 0.0) -> tuple[float, float, float]:
    """(y1, y2, y3) of a uniform distributed RC line (total R kohm, total C pF) with a lumped
    far-end load C_L pF: exact series of Y = (sinh(t)/Z0 + s C_L cosh(t)) / (cosh(t) + Z0 s C_L sinh(t)),
    t = sqrt(s R C), Z0 = R/t. Units pF, pF*ns, pF*ns^2."""
    R, C, CL = r_kohm, c_pf, c_load_pf
    # t*sinh(t) = u + u^2/6 + u^3/120, sinh(t)/t = 1 + u/6 + u^2/120, cosh(t) = 1 + u/2 + u^2/24, u = sRC
    num = [0.0, C + CL, R * C * C / 6 + CL * R * C / 2, R * R * C ** 3 / 120 + CL * R * R * C * C / 24]
    den = [1.0, R * C / 2 + R * CL, R * R * C * C / 24 + R * R * C * CL / 6,
           R ** 3 * C ** 3 / 720 + R ** 3 * C * C * CL / 120]
    y = _div(num, den)
    return y[1], y[2], y[3]


def ladder_moments(resistances_kohm: list[float], capacitances_pf: list[float]) -> tuple[float, float, float]:
    """(y1, y2, y3) of a chain: capacitances_pf[i] at node i, resistances_kohm[i] between node i and i+1;
    node 0 is the driving point. Exact for the lumped chain."""
    if len(capacitances_pf) != len(resistances_kohm) + 1:
        raise ValueError("a chain of n resistors has n+1 node capacitances")
    y = [0.0, capacitances_pf[-1], 0.0, 0.0]
    for i in range(len(resistances_kohm) - 1, -1, -1):
        # admittance seen through R_i: Y/(1 + R Y), then add node i's capacitance
        ry = [resistances_kohm[i] * v for v in y]
        ry[0] += 1.0
        y = _div(y, ry)
        y[1] += capacitances_pf[i]
    return y[1], y[2], y[3]


def net_moments(net: RcNet) -> tuple[float, float, float]:
    """Driving-point admittance moments (pF, pF*ns, pF*ns^2) of an RcNet seen from its driver (node 0)."""
    return ladder_moments(net.resistances_kohm, net.capacitances_pf)


@dataclass(frozen=True)
class Pi:
    """A pi model: C1 (pF) at the driver, R (kohm), C2 (pF) at the far side."""
    c1_pf: float
    r_kohm: float
    c2_pf: float


def pi_from_moments(y1: float, y2: float, y3: float) -> Pi:
    """O'Brien-Savarino pi that matches y1, y2, y3: C2 = y2^2/y3, C1 = y1 - C2, R = -y3^2/y2^3."""
    if y3 == 0 or y2 == 0:
        return Pi(c1_pf=y1, r_kohm=0.0, c2_pf=0.0)
    c2 = y2 * y2 / y3
    return Pi(c1_pf=y1 - c2, r_kohm=-(y3 * y3) / (y2 ** 3), c2_pf=c2)


def elmore_ns(resistances_kohm: list[float], capacitances_pf: list[float], node: int | None = None) -> float:
    """Elmore delay (ns) from node 0 to `node` (default: the far end) of a chain:
    sum over resistors i < node of R_i times all capacitance beyond resistor i (a chain has no side branches)."""
    n = len(resistances_kohm) if node is None else node
    total = 0.0
    for i in range(n):
        total += resistances_kohm[i] * sum(capacitances_pf[i + 1:])
    return total


def net_elmore_ns(net: RcNet) -> float:
    """Elmore delay (ns) from the driver pin to the load pin of an RcNet."""
    return elmore_ns(net.resistances_kohm, net.capacitances_pf)


def line_elmore_ns(r_kohm: float, c_pf: float, c_load_pf: float = 0.0) -> float:
    """Far-end Elmore delay (ns) of a uniform distributed line with a far-end load: R (C/2 + C_L)."""
    return r_kohm * (c_pf / 2 + c_load_pf)


def total_cap_pf(net: RcNet) -> float:
    """Sum of the node capacitances of a net, pF (the SPEF *D_NET total)."""
    return float(sum(net.capacitances_pf))


# ------------------------------------------------------------- far-end figures of the models (ns, GHz)
LN2 = math.log(2.0)


def single_pole_t50_ns(tau_ns: float) -> float:
    """50 % delay (ns) of a single pole 1/(1 + s tau) for an ideal step: ln 2 * tau."""
    return LN2 * tau_ns


def single_pole_f3db_ghz(tau_ns: float) -> float:
    """-3 dB frequency (GHz) of a single pole 1/(1 + s tau): 1 / (2 pi tau)."""
    return 1.0 / (2 * math.pi * tau_ns)


def pi_far_tau_ns(pi: Pi) -> float:
    """Time constant (ns) of a pi's far end driven by an ideal source at C1: R C2 (C1 is on the source)."""
    return pi.r_kohm * pi.c2_pf


def line_far_gain(r_kohm: float, c_pf: float, c_load_pf: float, f_ghz):
    """|V_far / V_near| of a uniform distributed RC line (total R kohm, C pF) with a lumped far-end
    load C_L pF, driven by an ideal source: 1 / |cosh(t) + s R C_L sinh(t)/t|, t = sqrt(s R C), s = 2 pi j f
    (f in GHz, scalar or array)."""
    s = 2j * np.pi * np.asarray(f_ghz, dtype=float)
    t = np.sqrt(s * r_kohm * c_pf)
    return np.abs(1.0 / (np.cosh(t) + s * r_kohm * c_load_pf * np.sinh(t) / t))


def line_f3db_ghz(r_kohm: float, c_pf: float, c_load_pf: float = 0.0) -> float:
    """-3 dB frequency (GHz) of the far end of the distributed line with a far-end load (closed form,
    root of |H| = 1/sqrt 2; between the Elmore pole and 2.5x the open line's 2.43/(2 pi R C))."""
    lo = single_pole_f3db_ghz(line_elmore_ns(r_kohm, c_pf, c_load_pf)) * 0.5
    hi = 2.5 / (2 * math.pi * r_kohm * c_pf) * 2
    return float(scipy.optimize.brentq(lambda f: line_far_gain(r_kohm, c_pf, c_load_pf, f) - 2 ** -0.5,
                                       lo, hi, xtol=1e-14, rtol=1e-12))


def line_step_t50_ns(r_kohm: float, c_pf: float, c_load_pf: float = 0.0, segments: int = 400) -> float:
    """50 % delay (ns) at the far end of a uniform RC line (total R kohm, C pF) with a far-end load C_L
    pF, for an ideal step at the near end: from the modes of a `segments`-section pi ladder (its error
    falls as 1/N^2: < 1e-6 relative at 400), solved in units of R C (relative tolerance 1e-12).
    The symmetric form C^-1/2 G C^-1/2 is tridiagonal (scipy.linalg.eigh_tridiagonal)."""
    import scipy.linalg
    n, x = segments, c_load_pf / c_pf
    cap = np.full(n, 1.0 / n)
    cap[-1] = 1.0 / (2 * n) + x
    g = float(n)                                   # R = 1: each section 1/n
    diag = np.full(n, 2 * g)
    diag[-1] = g
    root = np.sqrt(cap)
    lam, u = scipy.linalg.eigh_tridiagonal(diag / cap, -g / (root[:-1] * root[1:]))
    weight = (u[-1, :] / root[-1]) * (u.T @ root)  # far node: v(t) = 1 - sum weight exp(-lam t)
    far = lambda t: 1.0 - float(np.sum(weight * np.exp(-lam * t))) - 0.5
    elmore = 0.5 + x
    t = scipy.optimize.brentq(far, elmore * 1e-3, elmore * 2, xtol=1e-15, rtol=1e-12)
    return t * r_kohm * c_pf
