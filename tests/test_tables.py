"""NLDM table interpolation as OpenSTA reads it (ilbend.tables.lookup), and the kit comparison at the
kit's own index points (ilbend.reference): expected values written out as arithmetic in each test, on tables
whose four corners all differ, off the grid in both axes, in the first, an inner and the last interval."""
from __future__ import annotations

from pathlib import Path

import pytest

from ilbend.reference import errors_against_kit, errors_at_kit_points
from ilbend.tables import CellModel, TimingArc, arc_value, lookup

CASES = Path(__file__).resolve().parent / "cases" / "reference"

I1 = [0.1, 0.2, 0.5]                      # slews, ns
I2 = [0.001, 0.002, 0.004, 0.01]          # loads, pF
T = [[0.011, 0.017, 0.029, 0.061],        # every value differs; corners 0.011, 0.061, 0.035, 0.121
     [0.013, 0.020, 0.033, 0.070],
     [0.035, 0.041, 0.056, 0.121]]


@pytest.mark.parametrize("x, y, want", [
    # last interval of both axes: fx = (0.44 - 0.2) / 0.3 = 0.8, fy = (0.0055 - 0.004) / 0.006 = 0.25
    (0.44, 0.0055, 0.2 * 0.75 * 0.033 + 0.8 * 0.75 * 0.056 + 0.2 * 0.25 * 0.070 + 0.8 * 0.25 * 0.121),
    # first interval of both: fx = 0.3, fy = 0.6
    (0.13, 0.0016, 0.7 * 0.4 * 0.011 + 0.3 * 0.4 * 0.013 + 0.7 * 0.6 * 0.017 + 0.3 * 0.6 * 0.020),
    # last slew interval, an inner load interval: fx = 0.5, fy = 0.75
    (0.35, 0.0035, 0.5 * 0.25 * 0.020 + 0.5 * 0.25 * 0.041 + 0.5 * 0.75 * 0.033 + 0.5 * 0.75 * 0.056),
    # on a grid point
    (0.2, 0.004, 0.033),
    # beyond both last points: linear from the last cell, fx = (0.65 - 0.2) / 0.3 = 1.5, fy = (0.013 - 0.004) / 0.006 = 1.5
    (0.65, 0.013, -0.5 * -0.5 * 0.033 + 1.5 * -0.5 * 0.056 + -0.5 * 1.5 * 0.070 + 1.5 * 1.5 * 0.121),
])
def test_lookup_against_arithmetic(x, y, want):
    assert lookup(I1, I2, T, x, y) == pytest.approx(want, rel=1e-12)


def test_axes_not_swapped():
    """index_1 is the row (slew) and index_2 the column (load): the transposed table on swapped axes
    gives the same value, and the table read with its axes swapped does not."""
    Tt = [list(r) for r in zip(*T)]
    assert lookup(I2, I1, Tt, 0.0055, 0.44) == pytest.approx(lookup(I1, I2, T, 0.44, 0.0055), rel=1e-12)
    assert lookup(I1, I2, T, 0.44, 0.0055) != pytest.approx(lookup(I1, I2, [r[::-1] for r in T], 0.44, 0.0055))


def _model(table):
    arc = TimingArc("A", "X", "positive_unate", [0.1, 0.4, 0.8], [0.001, 0.004, 0.01], table, table, table, table)
    return CellModel("ilb_ref_buf", 1.0, [], [], [arc])


OURS = [[0.09, 0.21, 0.41], [0.13, 0.23, 0.47], [0.18, 0.27, 0.55]]


def test_errors_at_the_kits_points_against_arithmetic():
    """Our table interpolated at the reference's index points inside our range (slews 0.15, 0.3, 0.6
    within 0.1..0.8; loads 0.0015, 0.003 within 0.001..0.01, and 0.012 beyond it, not compared)."""
    errs = errors_at_kit_points(_model(OURS), CASES / "two_tables.lib")
    assert list(errs) == ["A->X cell_rise"]          # the reference has cell_rise alone

    def ours(s, c):
        i = 0 if s <= 0.4 else 1
        fs = (s - [0.1, 0.4][i]) / [0.3, 0.4][i]
        fc = (c - 0.001) / 0.003                     # both loads lie in our first load interval
        t = OURS
        return ((1 - fs) * (1 - fc) * t[i][0] + fs * (1 - fc) * t[i + 1][0]
                + (1 - fs) * fc * t[i][1] + fs * fc * t[i + 1][1])
    ref = {(0.15, 0.0015): 0.10, (0.15, 0.003): 0.20, (0.3, 0.0015): 0.12, (0.3, 0.003): 0.22,
           (0.6, 0.0015): 0.16, (0.6, 0.003): 0.25}
    want = [ours(s, c) / v - 1 for (s, c), v in ref.items()]
    assert errs["A->X cell_rise"] == pytest.approx(want, rel=1e-9)


def test_errors_at_our_points_against_arithmetic():
    """The other way: the reference's table interpolated at our index points inside its range (slew 0.4
    within 0.15..0.6; loads 0.004 and 0.01 within 0.0015..0.012)."""
    errs = errors_against_kit(_model(OURS), CASES / "two_tables.lib")
    fs = (0.4 - 0.3) / 0.3

    def ref(c):
        fc, j = ((c - 0.003) / 0.009, 1)
        t = [[0.10, 0.20, 0.40], [0.12, 0.22, 0.44], [0.16, 0.25, 0.50]]
        return ((1 - fs) * (1 - fc) * t[1][j] + fs * (1 - fc) * t[2][j] + (1 - fs) * fc * t[1][j + 1]
                + fs * fc * t[2][j + 1])
    assert errs["A->X cell_rise"] == pytest.approx([0.23 / ref(0.004) - 1, 0.47 / ref(0.01) - 1], rel=1e-9)


def test_a_reference_without_the_cell_fails():
    with pytest.raises(KeyError):
        errors_at_kit_points(CellModel("nokit_cell", 1.0, [], [], _model(OURS).arcs), CASES / "two_tables.lib")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_held_out_report_keeps_the_worst_in_either_order(order):
    """Two unseen points with unequal errors (+1 ps on 0.5 ns: 0.04 of the limit; -3 ps on 0.03 ns: 1.5
    of the 2 ps limit), in both orders: the report keeps the larger in point limits and its verdict."""
    from ilbend.cell_library import held_out_report
    from ilbend.spec import load_spec
    flat = [[0.03] * 3 for _ in range(3)]
    arc = TimingArc("A", "X", "positive_unate", [0.1, 0.4, 0.8], [0.001, 0.004, 0.01], flat,
                    [[0.5] * 3 for _ in range(3)], flat, flat)
    model = CellModel("ilb_ref_buf", 1.0, [], [], [arc])
    pts = [(0.2, 0.002), (0.6, 0.006)]
    refs = {"cell_rise": [0.03, 0.033], "cell_fall": [0.501, 0.5], "rise_transition": [0.03, 0.03],
            "fall_transition": [0.03, 0.03]}
    held = {"A->X": {"points": [pts[i] for i in order], **{k: [v[i] for i in order] for k, v in refs.items()}}}
    rep = held_out_report(model, held, load_spec())
    assert rep["A->X cell_rise"]["worst_ns"] == pytest.approx(0.003)
    assert rep["A->X cell_rise"]["worst_of_limit"] == pytest.approx(1.5) and not rep["A->X cell_rise"]["within"]
    assert rep["A->X cell_fall"]["worst_ns"] == pytest.approx(0.001)
    assert rep["A->X cell_fall"]["worst_of_limit"] == pytest.approx(0.001 / 0.02505) and rep["A->X cell_fall"]["within"]
