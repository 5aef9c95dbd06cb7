"""ilbend.verdict: the worst point an arc's table misses by is the one reported, whatever the order of
the points; points within their limit are never reported; the exit status of a run that left an item
out is 3, and 0 only when nothing was left out."""
import pytest

from ilbend.__main__ import left_out_status
from ilbend.verdict import EXIT_LEFT_OUT, Miss, point_misses, report_section


def entry(arc, table, value_ns, reference_ns, limit_ns, point=(0.1, 0.01)):
    return {"arc": arc, "table": table, "point": point, "value_ns": value_ns,
            "reference_ns": reference_ns, "limit_ns": limit_ns,
            "within": abs(value_ns - reference_ns) <= limit_ns, "message": ""}


# Two points of one arc's table outside their limits, at different points and by different amounts:
# small is 1.5 limits off (+3 ps of 2 ps), large is 4 limits off (-8 ps of 2 ps).
SMALL = entry("A->X", "cell_rise", 0.103, 0.100, 0.002, point=(0.05, 0.002))
LARGE = entry("A->X", "cell_rise", 0.192, 0.200, 0.002, point=(0.70, 0.013))
INSIDE = entry("A->X", "cell_rise", 0.3005, 0.300, 0.002, point=(0.30, 0.005))


@pytest.mark.parametrize("order", [[SMALL, LARGE, INSIDE], [INSIDE, LARGE, SMALL]])
def test_worst_point_reported_in_either_order(order):
    misses = point_misses("cellx", order, lambda arc, table: f"held-out:cellx:{arc}:{table}", "held-out points")
    assert len(misses) == 1
    m = misses[0]
    assert "(0.7 ns, 0.013 pF)" in m.what, m.what
    assert m.measured.startswith("-8.00 ps"), m.measured
    assert "4.00 of the limit" in m.measured
    assert m.limit == "+-2.00 ps (tolerances.transistor_point_worst)"
    assert m.row == "held-out:cellx:A->X:cell_rise"


def test_points_within_limit_never_reported():
    assert point_misses("cellx", [INSIDE], lambda a, t: "row", "held-out points") == []


def test_one_miss_per_arc_and_table():
    other_table = dict(SMALL, table="fall_transition")
    other_arc = dict(SMALL, arc="SLEEP->X")
    misses = point_misses("cellx", [SMALL, LARGE, other_table, other_arc], lambda a, t: f"{a}:{t}", "g")
    assert sorted(m.row for m in misses) == ["A->X:cell_rise", "A->X:fall_transition", "SLEEP->X:cell_rise"]


def test_exit_status_left_out_and_stderr(capsys):
    miss = Miss("cellx", "held-out points", "A->X cell_rise", "-8.00 ps", "+-2.00 ps", "held-out:cellx:A->X:cell_rise")
    assert left_out_status({"left_out": [miss.as_dict()]}) == EXIT_LEFT_OUT == 3
    err = capsys.readouterr().err
    assert "cellx left out: held-out points" in err and "held-out:cellx:A->X:cell_rise" in err
    assert left_out_status({"left_out": []}) == 0
    assert capsys.readouterr().err == ""


def test_report_section_names_every_miss():
    miss = Miss("cellx", "playback", "net r", "+50 ps", "+-41 ps", "playback:cellx").as_dict()
    text = "\n".join(report_section([miss]))
    assert "| cellx | playback | net r | +50 ps | +-41 ps | `playback:cellx` |" in text
    assert "Nothing" in "\n".join(report_section([]))


@pytest.mark.parametrize("order", [[SMALL, LARGE, INSIDE], [INSIDE, LARGE, SMALL], [LARGE, SMALL, INSIDE]])
def test_worst_per_table_is_the_greatest_in_either_order(order):
    """verdict.worst_per_table, the one place a worst point per arc table is chosen: the greatest by
    the size given, by the error in ns (LARGE, 8 ps) and in limits (LARGE, 4), and the least size never."""
    from ilbend.verdict import error_ns, of_limit, worst_per_table
    other = entry("A->X", "cell_fall", 0.5, 0.5, 0.025)
    for size in (error_ns, of_limit):
        got = worst_per_table(order + [other], size)
        assert got == {("A->X", "cell_rise"): LARGE, ("A->X", "cell_fall"): other}
    assert worst_per_table(order, lambda e: -error_ns(e))[("A->X", "cell_rise")] is INSIDE    # the size rules


def test_worst_per_table_first_on_a_tie():
    a, b = entry("A->X", "cell_rise", 0.625, 0.5, 0.025), entry("A->X", "cell_rise", 0.375, 0.5, 0.025)
    from ilbend.verdict import error_ns, worst_per_table
    assert worst_per_table([a, b], error_ns)[("A->X", "cell_rise")] is a
    assert worst_per_table([b, a], error_ns)[("A->X", "cell_rise")] is b
