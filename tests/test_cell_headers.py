"""Cell headers from the kit's Verilog and LEF: arcs and senses from the function (non_unate split with
`when`), pg_pin data, cell roles and footprints; no ngspice."""
from __future__ import annotations

import pytest

from ilbend.cells import arc_senses, derive_arcs, isolation_pins, read_header, timing_arcs
from ilbend.errors import KitError
from ilbend.kit import open_kit
from ilbend.spec import load_spec

SPEC_CELLS = load_spec()["cells"]
P = "sky130_fd_sc_hd__lpflow_"


@pytest.fixture(scope="module")
def kit():
    return open_kit("sky130A")


@pytest.fixture(scope="module")
def headers(kit):
    return {c: read_header(kit, c) for c in SPEC_CELLS}


def test_functions_and_arcs_of_the_six_cells(headers):
    want = {
        "inputiso0p_1": ("(A&!SLEEP)", {("A", "X"): "positive_unate", ("SLEEP", "X"): "negative_unate"}),
        "inputiso1n_1": ("(A|!SLEEP_B)", {("A", "X"): "positive_unate", ("SLEEP_B", "X"): "negative_unate"}),
        "isobufsrc_1": ("(!SLEEP&A)", {("A", "X"): "positive_unate", ("SLEEP", "X"): "negative_unate"}),
        "isobufsrc_8": ("(!SLEEP&A)", {("A", "X"): "positive_unate", ("SLEEP", "X"): "negative_unate"}),
        "clkbufkapwr_4": ("(A)", {("A", "X"): "positive_unate"}),
        "clkinvkapwr_2": ("(!A)", {("A", "Y"): "negative_unate"}),
    }
    for short, (fn, arcs) in want.items():
        h = headers[P + short]
        assert list(h.functions.values()) == [fn]
        assert {(r, p): s for r, p, s in h.arcs} == arcs
        # the kit's specify block signs them the same way (a comparison, never a source)
        assert {(r, p): s for r, p, s in h.specify_arcs} == arcs


def test_sensitising_states_from_the_function(headers):
    arcs = {a.key: a for a in timing_arcs(headers[P + "inputiso1n_1"])}
    assert arcs["A->X"].static == {"SLEEP_B": 1} and arcs["SLEEP_B->X"].static == {"A": 0}
    arcs = {a.key: a for a in timing_arcs(headers[P + "isobufsrc_8"])}
    assert arcs["A->X"].static == {"SLEEP": 0} and arcs["SLEEP->X"].static == {"A": 1}
    assert all(a.when is None for h in headers.values() for a in timing_arcs(h))


def test_non_unate_arc_gets_both_senses_with_when(kit):
    """xor2: the sense of A -> X depends on B; never called negative_unate alone."""
    h = read_header(kit, "sky130_fd_sc_hd__xor2_1")
    assert {(r, p): s for r, p, s in h.arcs} == {("A", "X"): "non_unate", ("B", "X"): "non_unate"}
    got = {(a.related_pin, a.when): (a.timing_sense, a.static) for a in timing_arcs(h)}
    assert got == {("A", "!B"): ("positive_unate", {"B": 0}), ("A", "B"): ("negative_unate", {"B": 1}),
                   ("B", "!A"): ("positive_unate", {"A": 0}), ("B", "A"): ("negative_unate", {"A": 1})}


def test_when_split_arcs_meet_the_kit_group_of_their_sense(kit):
    """The kit's xor2_1 has one timing group per related pin and sense (no `when`); each of our
    when-split arcs is compared with the group of its own sense (reference.kit_arc), and the two arcs
    of one pin keep their own keys ("A->X when !B", "A->X when B"): neither overwrites the other."""
    from ilbend.reference import kit_arc, kit_tables
    spec = load_spec()
    cell = "sky130_fd_sc_hd__xor2_1"
    kt = kit_tables(kit.kit_liberty(spec["corners"]["tt"]["kit_liberty"]), cell)
    assert set(kt) == {(p, "X", s, None) for p in ("A", "B") for s in ("positive_unate", "negative_unate")}
    arcs = timing_arcs(read_header(kit, cell))
    got = {a.key: kit_arc(kt, a) for a in arcs}
    assert set(got) == {"A->X when !B", "A->X when B", "B->X when !A", "B->X when A"}
    for a in arcs:
        assert got[a.key] is kt[(a.related_pin, a.pin, a.timing_sense, None)]
    assert got["A->X when !B"]["cell_rise"] != got["A->X when B"]["cell_rise"]
    # an arc of a sense the kit does not hold has no kit table (the median gate then misses: judge_cell)
    assert kit_arc(kt, type("Arc", (), {"related_pin": "A", "pin": "X", "timing_sense": "non_unate",
                                        "when": None})()) == {}


@pytest.mark.parametrize("fn,want", [
    ("(A&B)", {"A": "positive_unate", "B": "positive_unate"}),
    ("!(A&B)", {"A": "negative_unate", "B": "negative_unate"}),
    ("(A^B)", {"A": "non_unate", "B": "non_unate"}),
    ("((A&!S)|(B&S))", {"A": "positive_unate", "B": "positive_unate", "S": "non_unate"}),
    ("(A)", {"A": "positive_unate"}),           # B never toggles it: no arc
])
def test_derive_arcs(fn, want):
    arcs = derive_arcs(("A", "B", "S") if "S" in fn else ("A", "B"), ("X",), {"X": fn})
    assert {r: s for r, _, s in arcs} == want


def test_mux_select_states():
    states = arc_senses(("A", "B", "S"), "((A&!S)|(B&S))", "S")
    assert [(s, sense) for s, sense in states] == [({"A": 1, "B": 0}, "negative_unate"),
                                                   ({"A": 0, "B": 1}, "positive_unate")]


def test_pg_pins_from_the_headers(headers):
    for cell, h in headers.items():
        pg = {p.name: p for p in h.pg_pins}
        assert pg["VPWR"].pg_type == "primary_power" and pg["VPWR"].related_bias_pin == "VPB"
        assert pg["VGND"].pg_type == "primary_ground" and pg["VGND"].related_bias_pin == "VNB"
        assert pg["VPB"].pg_type == "nwell" and pg["VPB"].physical_connection == "device_layer"
        assert pg["VNB"].pg_type == "pwell" and pg["VNB"].physical_connection == "device_layer"
        kapwr = "kapwr" in cell
        assert ("KAPWR" in pg) == kapwr
        if kapwr:
            assert pg["KAPWR"].pg_type == "backup_power" and pg["KAPWR"].related_bias_pin is None
        assert h.related_power_pin == ("KAPWR" if kapwr else "VPWR")
        assert h.power_down_function == f"(!{h.related_power_pin}+VGND)"


def test_roles_from_the_function_and_header(headers):
    iso = {P + "inputiso0p_1": ("SLEEP",), P + "inputiso1n_1": ("SLEEP_B",), P + "isobufsrc_1": ("SLEEP",),
           P + "isobufsrc_8": ("SLEEP",)}
    for cell, h in headers.items():
        assert h.is_isolation_cell == (cell in iso)
        assert h.isolation_enable_pins == iso.get(cell, ())
        assert h.isolation_data_pins == (("A",) if cell in iso else ())
        assert h.always_on == ("kapwr" in cell)
    assert headers[P + "isobufsrc_8"].cell_footprint == headers[P + "isobufsrc_1"].cell_footprint \
        == P + "isobufsrc"
    assert headers[P + "clkinvkapwr_2"].cell_footprint == P + "clkinvkapwr"


def test_ordinary_gates_are_no_isolation_cells(kit):
    """and2 has inputs that force a constant but is not described as an isolator; tap cells are
    'isolated' but have no function."""
    h = read_header(kit, "sky130_fd_sc_hd__and2_1")
    assert not h.is_isolation_cell and not h.always_on


def test_isolation_enable_that_cannot_be_told_is_an_error():
    with pytest.raises(KitError, match="cannot tell the isolation enable"):
        isolation_pins("x", "Input isolation cell.", ("A", "B"), {"X": "(A&B)"})
    assert isolation_pins("x", "Input isolation cell.", ("A", "SLEEP"), {"X": "(A&!SLEEP)"}) == (("SLEEP",), ("A",))
    assert isolation_pins("x", "2-input AND.", ("A", "SLEEP"), {"X": "(A&!SLEEP)"}) == ((), ())
