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


# ------------------------------------------------------ combinational user-defined primitives ----------
MUXES = ["sky130_fd_sc_hd__mux2_1", "sky130_fd_sc_hd__mux2i_1", "sky130_fd_sc_hd__mux4_1"]


def _truth(fn, inputs):
    import itertools
    from ilbend.cells import evaluate
    return [evaluate(fn, dict(zip(inputs, v))) for v in itertools.product((0, 1), repeat=len(inputs))]


@pytest.mark.parametrize("cell", MUXES)
def test_mux_function_and_senses_against_the_kits_liberty(kit, cell):
    """The function composed from the kit's Verilog (a udp_mux table) has the kit Liberty's truth table,
    and every arc's senses are the kit Liberty's timing groups' (a reference to compare with)."""
    import re
    from ilbend.reference import _cell_block, _text, kit_tables
    lib = kit.kit_liberty(load_spec()["corners"]["tt"]["kit_liberty"])
    h = read_header(kit, cell)
    out = h.outputs[0]
    block = _cell_block(_text(str(lib)), cell)
    kit_fn = re.search(r'function\s*:\s*"([^"]+)"', block).group(1).replace(" ", "")
    kit_fn = kit_fn.replace("*", "&").replace("+", "|")
    assert _truth(h.functions[out], h.inputs) == _truth(kit_fn, h.inputs)
    kt = kit_tables(lib, cell)
    want = {}
    for rel, pin, sense, _ in kt:
        want.setdefault(rel, set()).add(sense)
    got = {}
    for a in timing_arcs(h):
        got.setdefault(a.related_pin, set()).add(a.timing_sense)
    assert got == want


def test_mux2_select_is_split_by_when(kit):
    arcs = timing_arcs(read_header(kit, "sky130_fd_sc_hd__mux2_1"))
    s = {(a.when, a.timing_sense) for a in arcs if a.related_pin == "S"}
    assert s == {("A0&!A1", "negative_unate"), ("!A0&A1", "positive_unate")}


def test_every_function_of_three_inputs_round_trips():
    """sum_of_products of each of the 256 truth tables of three inputs evaluates to that table."""
    import itertools
    from ilbend.cells import sum_of_products
    combos = list(itertools.product((0, 1), repeat=3))
    for code in range(256):
        table = {v: (code >> k) & 1 for k, v in enumerate(combos)}
        fn = sum_of_products(table, ["A", "B", "C"])
        assert _truth(fn if fn not in ("0", "1") else f"({fn})", ("A", "B", "C")) == [table[v] for v in combos], (code, fn)


@pytest.mark.parametrize("fn, values, want", [("A^B^C", (1, 1, 1), 1), ("A^B^C", (1, 1, 0), 0), ("A^B^!C", (0, 0, 0), 1),
                                              ("!(A&B)|C", (1, 1, 0), 0), ("A|B&C", (0, 1, 0), 0), ("(A|B)&C", (1, 0, 1), 1)])
def test_evaluate_precedence_and_chains(fn, values, want):
    """! before &, & before ^, ^ before |; a three-input ^ is parity (not a chained comparison)."""
    from ilbend.cells import evaluate
    assert evaluate(fn, dict(zip("ABC", values))) == want


@pytest.mark.parametrize("fn", ["A&", "(A|B", "A B", "A+B", "A&&B", ""])
def test_evaluate_garbled_function_fails(fn):
    from ilbend.cells import evaluate
    with pytest.raises(ValueError):
        evaluate(fn, {"A": 1, "B": 0})


def test_udp_table_that_leaves_the_output_unknown_fails():
    from ilbend.cells import PrimitiveError, udp_truth
    rows = ((("0", "0"), "0"), (("1", "?"), "1"), (("0", "1"), "x"))
    with pytest.raises(PrimitiveError, match="gives x"):
        udp_truth("u", ("A", "B"), rows)
    with pytest.raises(PrimitiveError, match="gives no row"):
        udp_truth("u", ("A", "B"), rows[:2])


def test_udp_tables_tell_sequential_from_combinational(kit):
    from pathlib import Path
    from ilbend.cells import udp_tables
    t = udp_tables(str(Path(kit.cell_verilog).parent / "primitives.v"))
    assert t["sky130_fd_sc_hd__udp_mux_2to1"][2] is False
    assert t["sky130_fd_sc_hd__udp_mux_2to1"][0] == ("A0", "A1", "S")
    assert t["sky130_fd_sc_hd__udp_dff$P"][2] is True and t["sky130_fd_sc_hd__udp_dlatch$P"][2] is True


@pytest.mark.parametrize("cell, reason", [("sky130_fd_sc_hd__dfxtp_1", "sequential primitive"),
                                          ("sky130_fd_sc_hd__dlxtp_1", "sequential primitive"),
                                          ("sky130_fd_sc_hd__ebufn_1", "tri-state, switch or pull primitive")])
def test_cells_refused_name_the_real_reason(kit, cell, reason):
    from ilbend.cell_library import check_cells
    from ilbend.errors import DescriptionError
    with pytest.raises(DescriptionError, match=reason):
        check_cells(kit, [cell])


def test_mux_cells_are_accepted(kit):
    from ilbend.cell_library import check_cells
    check_cells(kit, MUXES)
