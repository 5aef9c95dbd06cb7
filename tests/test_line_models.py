"""Elmore and the moment-matched pi of the resistor line against the ladder.

Closed forms first (no ngspice): the pi of an open line, the bands of every model over C_L/C, and every
gate with its cases just past its limits on each side. Then ngspice on two flavours (a short high_po
with a heavy far-end load, a wide xhigh_po with a light one): the 10- and 20-segment ladders agree, each
model sits in its band, and the closed-form pi figures equal an ngspice run of the pi itself."""
from __future__ import annotations

import math
from dataclasses import replace

import numpy as np
import pytest

from ilbend import gates
from ilbend.decks import line_ac_job, line_step_job, resistor_cap_job, resistor_dc_job
from ilbend.describe import load_macro
from ilbend.errors import GateError
from ilbend.flow import far_end_load_f, models_for
from ilbend.jobs import JobPool
from ilbend.line import (LineModelErrors, bode_frequencies, check_band, line_model_gates,
                         line_models, measure_bode, measure_line_models, model_bands, model_table)
from ilbend.pictures import bode_figure
from ilbend.parasitics.rc_models import (line_elmore_ns, line_f3db_ghz, line_moments, line_step_t50_ns,
                                         pi_far_tau_ns, pi_from_moments)
from ilbend.parasitics.spice_writer import subckt_text
from ilbend.spec import corner as spec_corner
from ilbend.spec import load_spec
from ilbend.tables import RcNet

from conftest import SPINE

EPS = 1e-4
CONVERGENCE_TOL = gates.tolerance("ladder_convergence")       # the spec's, 0.5 %
LOAD_RATIOS = (0.0, 0.03, 0.1, 0.3, 1.0, 3.0, 10.0, 100.0)


# ------------------------------------------------------------------------------------- closed forms
def test_pi_of_open_line():
    """y1 = C, y2 = -R C^2/3, y3 = 2 R^2 C^3/15 give C2 = 5/6 C, R_pi = 12/25 R, C1 = C/6."""
    pi = pi_from_moments(*line_moments(2.0, 3.0, 0.0))
    assert pi.c2_pf == pytest.approx(2.5, rel=1e-12)
    assert pi.r_kohm == pytest.approx(0.96, rel=1e-12)
    assert pi.c1_pf == pytest.approx(0.5, rel=1e-12)
    assert pi_far_tau_ns(pi) == pytest.approx(0.4 * 6.0, rel=1e-12)


def test_line_step_delay_closed_form():
    """Open line: t50 = 0.3788 R C; the 20-segment ladder within 1e-4 of it; a heavy load: ln 2 R C_L."""
    assert line_step_t50_ns(1.0, 1.0) == pytest.approx(0.37875, abs=1e-5)
    assert line_step_t50_ns(1.0, 1.0, segments=20) == pytest.approx(0.37875, rel=1e-4)
    assert line_step_t50_ns(2.0, 1e-3, 1.0) == pytest.approx(math.log(2) * 2.0 * (1.0 + 0.5e-3), rel=1e-4)


def test_line_bandwidth_closed_form():
    """Open line: omega R C = 2.43 at -3 dB (Chapter 25 Resistors, 25.4, Eq. 25.6); a heavy load: the Elmore pole."""
    assert 2 * math.pi * line_f3db_ghz(1.0, 1.0) == pytest.approx(2.4324, abs=2e-4)
    assert 2 * math.pi * line_f3db_ghz(1.0, 1.0, 1000.0) * line_elmore_ns(1.0, 1.0, 1000.0) == pytest.approx(1, abs=2e-4)


def model_errors(x: float) -> dict:
    """Each model's error against the distributed line (R = C = 1, C_L = x) from the closed forms."""
    t50, f3 = line_step_t50_ns(1.0, 1.0, x), line_f3db_ghz(1.0, 1.0, x)
    el = line_elmore_ns(1.0, 1.0, x)
    tau_pi = pi_far_tau_ns(pi_from_moments(*line_moments(1.0, 1.0, x)))
    return {"elmore_delay_ratio": el / t50, "elmore_f3db_error": 1 / (2 * math.pi * el) / f3 - 1,
            "pi_t50_error": math.log(2) * tau_pi / t50 - 1, "pi_f3db_error": 1 / (2 * math.pi * tau_pi) / f3 - 1}


def test_bands_hold_for_any_load_and_are_monotonic():
    """The claim of model_bands: each model's error is monotonic in C_L/C, from the open line's figure
    (one edge of its band) to exact, so it lies in its band for every load."""
    bands = model_bands()
    rows = [model_errors(x) for x in LOAD_RATIOS]
    for key in rows[0]:
        vals = np.array([r[key] for r in rows])
        lo, hi = bands[key]
        assert np.all(vals >= lo - 1e-6) and np.all(vals <= hi + 1e-6), key
        steps = np.diff(vals)
        assert np.all(steps >= -1e-6) or np.all(steps <= 1e-6), key
    assert bands["elmore_delay_ratio"] == pytest.approx((1.3201, 1 / math.log(2)), abs=2e-4)
    assert bands["pi_t50_error"][0] == pytest.approx(-0.268, abs=1e-3)
    assert bands["pi_f3db_error"][1] == pytest.approx(2.5 / 2.4324 - 1, abs=1e-4)
    assert bands["kit_open_f3db_error"][0] == pytest.approx(2 / 2.4324 - 1, abs=1e-4)


def ideal(x: float = 1.0, r_ohm: float = 20e3, c_f: float = 8e-15) -> LineModelErrors:
    """A line whose 'measured' figures are the closed forms: the continuous line for both ladders and
    a symmetric lumped pi (C/2 at each end, as the kit's netlist) for the kit instance."""
    cl = x * c_f
    t50, f3 = line_step_t50_ns(r_ohm, c_f, cl), line_f3db_ghz(r_ohm, c_f, cl)
    tau_kit, tau_open = r_ohm * (c_f / 2 + cl), r_ohm * c_f / 2
    return LineModelErrors(device="sky130_fd_pr__test", length_um=10.0, r_ohm=r_ohm, c_f=c_f, cload_f=cl,
                           ladder10_t50_s=t50, ladder20_t50_s=t50, ladder10_f3db_hz=f3, ladder20_f3db_hz=f3,
                           kit_t50_s=math.log(2) * tau_kit, kit_f3db_hz=1 / (2 * math.pi * tau_kit),
                           open_ladder20_f3db_hz=line_f3db_ghz(r_ohm, c_f, 0.0),
                           open_kit_f3db_hz=1 / (2 * math.pi * tau_open), **line_models(r_ohm, c_f, cl))


@pytest.mark.parametrize("x", [0.0, 0.1, 1.0, 10.0])
def test_ideal_line_passes_every_gate(x):
    e = line_model_gates(ideal(x))
    assert e["kit_open_f3db_error"] == pytest.approx(2 / 2.4324 - 1, abs=1e-4)
    assert "| test |" in model_table([ideal(x)])
    assert LineModelErrors.from_dict(ideal(x).as_dict()) == ideal(x)


@pytest.mark.parametrize("key", sorted(model_bands()))
@pytest.mark.parametrize("edge", [0, 1])
def test_band_gate_just_past_each_edge(key, edge):
    """Just inside passes, just past fails, at both edges of every band (widened by the ladder's tolerance)."""
    band = model_bands()[key]
    limit = band[edge] + (CONVERGENCE_TOL if edge else -CONVERGENCE_TOL)
    inward = -EPS if edge else EPS
    check_band(key, limit + inward, band, CONVERGENCE_TOL)
    with pytest.raises(GateError, match=key):
        check_band(key, limit - inward, band, CONVERGENCE_TOL)


@pytest.mark.parametrize("field, key", [("ladder10_t50_s", "ladder_t50_convergence"),
                                        ("ladder10_f3db_hz", "ladder_f3db_convergence")])
@pytest.mark.parametrize("sign", [1, -1])
def test_convergence_gate_just_past_limit(field, key, sign):
    m = ideal(0.5)
    ref = getattr(m, field)
    line_model_gates(replace(m, **{field: ref * (1 + sign * (CONVERGENCE_TOL - EPS))}))
    with pytest.raises(GateError, match=key):
        line_model_gates(replace(m, **{field: ref * (1 + sign * (CONVERGENCE_TOL + EPS))}))


@pytest.mark.parametrize("x", [0.1, 2.4])
@pytest.mark.parametrize("fault", ["elmore x2", "elmore /2", "pi C2 x2", "pi R /2", "kit t50 x2", "kit f3dB /2",
                                   "open ladder f3dB for the loaded", "loaded kit f3dB for the open",
                                   "ladder t50 x2", "10-segment figure /2"])
def test_planted_faults_fail(x, fault):
    """A factor of 2, the open line's figure for the loaded one (or the other way round) falls outside."""
    m = ideal(x)
    bad = {"elmore x2": dict(elmore_s=2 * m.elmore_s), "elmore /2": dict(elmore_s=m.elmore_s / 2),
           "pi C2 x2": dict(pi_c2_f=2 * m.pi_c2_f), "pi R /2": dict(pi_r_ohm=m.pi_r_ohm / 2),
           "kit t50 x2": dict(kit_t50_s=2 * m.kit_t50_s), "kit f3dB /2": dict(kit_f3db_hz=m.kit_f3db_hz / 2),
           "open ladder f3dB for the loaded": dict(ladder20_f3db_hz=m.open_ladder20_f3db_hz,
                                                   ladder10_f3db_hz=m.open_ladder20_f3db_hz),
           "loaded kit f3dB for the open": dict(open_kit_f3db_hz=m.kit_f3db_hz),
           "ladder t50 x2": dict(ladder20_t50_s=2 * m.ladder20_t50_s, ladder10_t50_s=2 * m.ladder20_t50_s),
           "10-segment figure /2": dict(ladder10_t50_s=m.ladder10_t50_s / 2)}[fault]
    with pytest.raises(GateError):
        line_model_gates(replace(m, **bad))


# ------------------------------------------------------------------------------------------ ngspice
FLAVOURS = [("sky130_fd_pr__res_high_po_0p69", 15.78), ("sky130_fd_pr__res_xhigh_po_2p85", 40.0)]


@pytest.fixture(scope="module")
def measured(cache_dir, tmp_path_factory):
    """(models, temperature, far-end load, {device: LineModelErrors}) with the kit's plain receiver."""
    macro = load_macro(SPINE)
    spec = load_spec()
    corner = spec_corner(macro.corner, spec)
    models = models_for(macro, corner)
    t = corner.temperature_c
    out = {}
    with JobPool(cache_dir, tmp_path_factory.mktemp("line-models")) as pool:
        cl = far_end_load_f(pool, models, corner, macro)
        for device, length in FLAVOURS:
            r, c = pool.map([resistor_dc_job(models, device, [length], None, t),
                             resistor_cap_job(models, device, [length], None, t)])
            out[device] = measure_line_models(pool, models, device, length, r.values["r_0"], c.values["c_0"], cl, t)
        # the pi's closed-form far-end figures against ngspice of the pi itself (its C2 holds the load)
        m = out[FLAVOURS[1][0]]
        pi = subckt_text(RcNet("line", ("d", "o"), ("r", "i"), [m.pi_r_ohm / 1e3], [m.pi_c1_f * 1e12, m.pi_c2_f * 1e12]))
        tau = m.r_ohm * (m.c_f + m.cload_f)
        step, ac = pool.map([line_step_job(models, pi, "pi", t, 0.0, 10 * tau), line_ac_job(models, pi, "pi", t)])
        sim = {"t50": step.values["t50_s"], "f3db": ac.values["f3db_hz"]}
        freqs = [m.ladder20_f3db_hz / 100, m.ladder20_f3db_hz, m.pi_f3db_hz, m.kit_f3db_hz]
        bode = measure_bode(pool, models, m, t, freqs)
    return cl, out, sim, bode


def test_far_end_load_is_the_spines(measured):
    assert 7e-15 < measured[0] < 10e-15


@pytest.mark.parametrize("device", [d for d, _ in FLAVOURS])
def test_models_within_their_bands(measured, device):
    m = measured[1][device]
    e = line_model_gates(m)
    assert abs(e["ladder_t50_convergence"]) < 0.002 and abs(e["ladder_f3db_convergence"]) < 0.003
    # the kit's single instance, far end open: 2 / 2.432 - 1 = -17.8 % on bandwidth (Chapter 25 Resistors,
    # Worked example 25.2, gives 20 % and 13 % low for its two resistors)
    assert e["kit_open_f3db_error"] == pytest.approx(2 / 2.4324 - 1, abs=CONVERGENCE_TOL)


def test_models_span_the_load_range(measured):
    """The two flavours sit at the two ends of C_L/C: the pi's step-delay error differs by > 10 points."""
    hp, xh = (measured[1][d] for d, _ in FLAVOURS)
    assert hp.load_ratio > 1.5 and xh.load_ratio < 0.5
    assert hp.errors()["pi_t50_error"] - xh.errors()["pi_t50_error"] > 0.10


def test_pi_figures_equal_ngspice_of_the_pi(measured):
    """The derived single-pole figures of the pi (ln2 R C2, 1/(2 pi R C2)) against ngspice of the pi."""
    m, sim = measured[1][FLAVOURS[1][0]], measured[2]
    assert sim["t50"] == pytest.approx(m.pi_t50_s, rel=2e-3)
    assert sim["f3db"] == pytest.approx(m.pi_f3db_hz, rel=2e-3)


def test_bode_magnitudes_agree_with_the_f3db_runs(measured):
    """The Bode deck's far-end magnitude: 0 dB two decades below, -3.01 dB at each curve's own f3dB."""
    ladder, pi, kit = measured[3].values()
    for curve in (ladder, pi, kit):
        assert abs(curve[0]) < 0.01
    for curve, k in ((ladder, 1), (pi, 2), (kit, 3)):
        assert curve[k] == pytest.approx(-3.0103, abs=0.02)


def test_bode_figure_is_a_small_png(tmp_path):
    freqs = bode_frequencies(1e9)
    curves = {"one pole": [-10 * math.log10(1 + (f / 1e9) ** 2) for f in freqs],
              "two poles": [-20 * math.log10(1 + (f / 1e9) ** 2) for f in freqs]}
    path = bode_figure(freqs, curves, tmp_path / "bode.png", "test", f3db_hz={"one pole": 1e9})
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n" and len(data) < 150 * 1024
    assert len(freqs) == 5 * 10 + 1 and freqs[0] == pytest.approx(1e7) and freqs[-1] == pytest.approx(1e12)
