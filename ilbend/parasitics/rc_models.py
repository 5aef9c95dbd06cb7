"""RC math for the resistor net: Elmore delays, admittance moments, the O'Brien-Savarino pi.

Units throughout: resistance kohm, capacitance pF, time ns (kohm x pF = ns). An admittance
moment y_k is the coefficient of s^k in the driving-point admittance Y(s) = y1 s + y2 s^2 + y3 s^3
+ ..., with s in 1/ns: y1 in pF, y2 in pF*ns, y3 in pF*ns^2.

Closed forms used by the tests: a uniform open RC line (total R, total C) has y1 = C,
y2 = -R C^2/3, y3 = 2 R^2 C^3/15, and far-end Elmore delay R C/2; with a far-end load CL the
Elmore delay is R (C/2 + CL).
"""
from __future__ import annotations

from dataclasses import dataclass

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
