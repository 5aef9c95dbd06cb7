"""RC math of ilbend.parasitics.rc_models against closed forms; the ladder and pi RcNet builders."""
from __future__ import annotations


import pytest

from ilbend.parasitics.rc_models import (elmore_ns, ladder_moments, line_elmore_ns, line_moments, net_elmore_ns,
                                         net_moments, pi_from_moments, total_cap_pf)
from ilbend.parasitics.spef_writer import ladder_net, pi_net

R, C, CL = 8.0, 0.0025, 0.0085   # kohm, pF, pF


def test_open_line_moments_closed_form():
    y1, y2, y3 = line_moments(R, C)
    assert y1 == pytest.approx(C, rel=1e-12)
    assert y2 == pytest.approx(-R * C ** 2 / 3, rel=1e-12)
    assert y3 == pytest.approx(2 * R ** 2 * C ** 3 / 15, rel=1e-12)


def test_loaded_line_moments_known_terms():
    y1, y2, _ = line_moments(R, C, CL)
    assert y1 == pytest.approx(C + CL)
    assert y2 == pytest.approx(-R * (C ** 2 / 3 + C * CL + CL ** 2), rel=1e-12)


@pytest.mark.parametrize("cl", [0.0, CL])
def test_ladder_converges_to_line(cl):
    exact = line_moments(R, C, cl)
    errs = []
    for n in (10, 40, 160):
        got = net_moments(ladder_net("n", ("d", "X"), ("r", "A"), R, C, cl, n))
        assert got[0] == pytest.approx(exact[0], rel=1e-12)
        errs.append(max(abs(g / e - 1) for g, e in zip(got[1:], exact[1:])))
    assert errs[0] < 0.01 and errs[2] < errs[1] < errs[0]          # second order in 1/N
    assert errs[1] / errs[2] == pytest.approx(16, rel=0.1)


def test_single_lumped_rc_moments():
    # C0 at the driver, R, C1 at the far end: Y = s C0 + s C1 / (1 + s R C1)
    y1, y2, y3 = ladder_moments([2.0], [0.1, 0.3])
    assert (y1, y2, y3) == pytest.approx((0.4, -2.0 * 0.3 ** 2, 4.0 * 0.3 ** 3))


def test_elmore():
    assert elmore_ns([1.0, 2.0], [0.1, 0.2, 0.3]) == pytest.approx(1.0 * 0.5 + 2.0 * 0.3)
    net = ladder_net("n", ("d", "X"), ("r", "A"), R, C, CL, 10)
    # a pi-per-segment ladder has the distributed line's Elmore delay exactly: R (C/2 + CL)
    assert net_elmore_ns(net) == pytest.approx(line_elmore_ns(R, C, CL), rel=1e-12)
    assert line_elmore_ns(R, C) == pytest.approx(R * C / 2)


def test_pi_matches_three_moments():
    y = line_moments(R, C, CL)
    pi = pi_from_moments(*y)
    assert pi.c1_pf > 0 and pi.c2_pf > 0 and pi.r_kohm > 0
    net = pi_net("n", ("d", "X"), ("r", "A"), R, C, CL)
    assert net_moments(net) == pytest.approx(y, rel=1e-9)
    assert total_cap_pf(net) == pytest.approx(C + CL)
    # open line: the classic O'Brien-Savarino values C2 = 5C/6, C1 = C/6, R = 12R/25
    pi0 = pi_from_moments(*line_moments(R, C))
    assert (pi0.c1_pf, pi0.r_kohm, pi0.c2_pf) == pytest.approx((C / 6, 12 * R / 25, 5 * C / 6), rel=1e-12)


def test_ladder_shape_and_minimum_segments():
    net = ladder_net("rfar", ("u_drv", "X"), ("u_rcv", "A"), R, C, CL, 10)
    assert len(net.resistances_kohm) == 10 and len(net.capacitances_pf) == 11
    assert sum(net.resistances_kohm) == pytest.approx(R)
    assert net.capacitances_pf[0] == pytest.approx(C / 20)
    assert net.capacitances_pf[5] == pytest.approx(C / 10)
    assert net.capacitances_pf[-1] == pytest.approx(C / 20 + CL)
    with pytest.raises(ValueError):
        ladder_net("rfar", ("u_drv", "X"), ("u_rcv", "A"), R, C, CL, 9)
