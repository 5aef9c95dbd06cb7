"""`ilbend cells`: the spec's six cells characterised, every gate judged before anything is written,
the cells that pass in one Liberty (every arc, pg_pin and role in it, the spec's limits), the ones that
miss left out of it and named on NOT_YET_MET.md; held-out points and the kit's tables (a reference,
never a source), for the extracted and the plain netlists."""
from __future__ import annotations

import json

import pytest
from conftest import TEST_CELLS, assert_left_out_listed, not_yet_met_row, not_yet_met_rows

from ilbend import gates
from ilbend.cells import read_header, timing_arcs
from ilbend.errors import GateError
from ilbend.kit import open_kit
from ilbend.liberty.reader import read_liberty
from ilbend.reference import errors_against_kit, errors_at_kit_points
from ilbend.signoff import spec_check
from ilbend.spec import load_spec
from ilbend.tables import TABLE_NAMES, Library, arc_value

SPEC = load_spec()
CELLS = list(TEST_CELLS)


@pytest.fixture(scope="module")
def lib(cells_run):
    report, out = cells_run
    return Library.from_json(out / "models" / "cells.json")


@pytest.fixture(scope="module")
def held(cells_run):
    return json.loads((cells_run[1] / "models" / "held_out.json").read_text())


@pytest.fixture(scope="module")
def liberty(cells_run):
    path = cells_run[1] / "liberty" / "ilbend_cells_tt.lib"
    return path, read_liberty(path)


def written(report) -> list[str]:
    """The cells a run wrote into its Liberty (every gate passed), in the spec's order."""
    return [c for c in CELLS if report["cells"][c]["written"]]


def test_one_library_of_the_cells_that_pass(cells_run, liberty):
    report, out = cells_run
    path, lib = liberty
    assert list(lib["cells"]) == written(report)
    assert set(report["cells"]) == set(CELLS)
    assert lib["name"] == "ilbend_cells_tt"
    for f in ("report.md", "report.json", "run.json", "models/cells.json", "models/held_out.json"):
        assert (out / f).is_file()
    for c in CELLS:
        assert f"{c}.spice" in [p.name for p in (out / "netlists").iterdir()]
    assert "Magic-extracted" in path.read_text().split("*/")[0]


def test_every_arc_from_the_function(liberty):
    kit = open_kit("sky130A")
    for cell, c in liberty[1]["cells"].items():
        h = read_header(kit, cell)
        want = {(a.related_pin, a.pin, a.when or ""): a.timing_sense for a in timing_arcs(h)}
        got = {(t["related_pin"], pin, t.get("when", "")): t["timing_sense"]
               for pin, p in c["pins"].items() for t in p["timing"]}
        assert got == want, cell
        for pin, p in c["pins"].items():
            if p["direction"] == "output":
                assert p["function"] == h.functions[pin]


def test_pg_pins_roles_and_footprints(liberty):
    cells = liberty[1]["cells"]
    iso = {"lpflow_inputiso0p_1": "SLEEP", "lpflow_inputiso1n_1": "SLEEP_B", "lpflow_isobufsrc_1": "SLEEP",
           "lpflow_isobufsrc_8": "SLEEP"}
    for cell, c in cells.items():
        short = cell.split("__")[1]
        a = c["attributes"]
        assert a["cell_footprint"] == cell.rsplit("_", 1)[0]
        pg = c["pg_pins"]
        assert pg["VPWR"] == {"pg_type": "primary_power", "voltage_name": "VPWR", "related_bias_pin": "VPB"}
        assert pg["VGND"] == {"pg_type": "primary_ground", "voltage_name": "VGND", "related_bias_pin": "VNB"}
        assert pg["VPB"] == {"pg_type": "nwell", "voltage_name": "VPB", "physical_connection": "device_layer"}
        assert pg["VNB"] == {"pg_type": "pwell", "voltage_name": "VNB", "physical_connection": "device_layer"}
        kapwr = "kapwr" in cell
        power = "KAPWR" if kapwr else "VPWR"
        if kapwr:
            assert pg["KAPWR"] == {"pg_type": "backup_power", "voltage_name": "KAPWR"}
            assert a.get("always_on") == "true" and "is_isolation_cell" not in a
        else:
            assert "KAPWR" not in pg and "always_on" not in a
            assert a.get("is_isolation_cell") == "true"
        for pin, p in c["pins"].items():
            assert p["related_power_pin"] == power and p["related_ground_pin"] == "VGND"
            if p["direction"] == "output":
                assert p["power_down_function"] == f"(!{power}+VGND)"
            elif short in iso:
                enable = pin == iso[short]
                assert p.get("isolation_cell_enable_pin") == ("true" if enable else None)
                assert p.get("isolation_cell_data_pin") == (None if enable else "true")


def test_liberty_against_the_spec(liberty):
    """Units, thresholds, no default_* stand-in, 7 x 7 tables from 0.01 ns / 0.0005 pF to 1.5 ns /
    max_capacitance, every pin's max_transition."""
    spec_check.check_liberty(liberty[0], "tt", SPEC)
    text = liberty[0].read_text()
    assert "default_" not in text.replace("default_operating_conditions", "")


def test_every_timing_entry_type_is_written(liberty):
    for cell, c in liberty[1]["cells"].items():
        for pin, p in c["pins"].items():
            if p["direction"] == "input":
                for k in ("capacitance", "rise_capacitance", "fall_capacitance", "max_transition"):
                    assert float(p[k]) > 0, (cell, pin, k)
            else:
                assert float(p["max_capacitance"]) > 0 and float(p["max_transition"]) == 1.5
                for t in p["timing"]:
                    for name in TABLE_NAMES:
                        v = t[name]["values"]
                        assert len(v) == 7 and all(len(r) == 7 for r in v)
                        # a delay may be negative (isobufsrc_8's output crosses 50 % before a slow input
                        # does); a transition may not, and no delay is as long as a slow edge's ramp
                        if name.endswith("transition"):
                            assert all(x > 0 for r in v for x in r), (cell, name)
                        else:
                            assert all(-1.5 < x < 10 for r in v for x in r), (cell, name)
                            assert v[0][0] > 0, (cell, name)


def test_max_capacitance_rule_on_the_tables(liberty):
    spec_check.check_max_capacitance_rule(liberty[0], spec=SPEC)


def test_what_is_left_out_is_listed(cells_run, liberty):
    """Every cell that missed a gate is absent from the Liberty and each of its misses is a row of
    NOT_YET_MET.md; every extracted-netlist row of the list is a miss of this run."""
    assert_left_out_listed(cells_run[0], set(liberty[1]["cells"]),
                           ("held-out:extracted:", "kit-median:extracted:", "check:extracted:"))


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("table", TABLE_NAMES)
def test_held_out_points(cells_run, lib, held, cell, table):
    """Tables interpolated at points the fit never saw against direct runs: worst <= max(5 %, 2 ps)
    on every written cell; a point outside is a listed row of a cell left out."""
    model, rows = lib.cell(cell), not_yet_met_rows()
    for arc in model.arcs:
        h = held[cell][arc.key]
        assert len(h["points"]) >= 6
        s_iv = {_interval(arc.index_1_ns, s) for s, _ in h["points"]}
        c_iv = {_interval(arc.index_2_pf, c) for _, c in h["points"]}
        assert s_iv == set(range(len(arc.index_1_ns) - 1)) and c_iv == set(range(len(arc.index_2_pf) - 1))
        for (s, c), ref in zip(h["points"], h[table]):
            try:
                gates.check_point(f"{cell} {arc.key} {table} at ({s}, {c})", arc_value(arc, table, s, c), ref, SPEC)
            except GateError:
                assert not cells_run[0]["cells"][cell]["written"], f"{cell} misses and was written"
                assert f"held-out:extracted:{cell}:{arc.key}:{table}" in rows


def _interval(index: list[float], v: float) -> int:
    """The index interval strictly holding v (a point on an index point or outside holds none: fails)."""
    inside = [i for i in range(len(index) - 1) if index[i] < v < index[i + 1]]
    assert len(inside) == 1, f"{v} is on or outside the index {index}"
    return inside[0]


# Every grid value watched: one value of a table planted x2 or x1/2 must fail a gate by value. The fixed
# positions (slew row, load column) of a 7 x 7 table: the four corners, an edge (the fastest slew at the
# middle load) and the middle.
PLANT_POSITIONS = {"(0,0)": (0, 0), "(0,6)": (0, -1), "(6,0)": (-1, 0), "(6,6)": (-1, -1), "(0,3)": (0, 3),
                   "(3,3)": (3, 3)}
PLANT_FACTORS = {"x2": 2.0, "x1/2": 0.5}


def _planted(arc, table: str, at: tuple[int, int], factor: float):
    """DELIBERATE TEST BUG, applied to a copy of one arc: the value of `table` at grid position `at`
    multiplied by `factor`; every other value as characterised."""
    from dataclasses import replace
    rows = [list(r) for r in getattr(arc, table)]
    rows[at[0]][at[1]] *= factor
    return replace(arc, **{table: rows})


def uncaught_plants(model, held_cell: dict) -> dict:
    """{(arc, table): [(position, factor name, planted value ns)]} of the plants that no unseen point of
    the characterisation's held-out deck catches: a plant is caught when the planted table misses the
    point limit at a point where the characterised table meets it (held_out_report's gate)."""
    from dataclasses import replace
    from ilbend.signoff.cell_checks import arc_entries

    def outside(m):
        return {(e["arc"], e["table"], tuple(e["point"])) for e in arc_entries(m, held_cell, SPEC) if not e["within"]}
    good = outside(model)
    out = {}
    for k, arc in enumerate(model.arcs):
        for table in TABLE_NAMES:
            for pos, at in PLANT_POSITIONS.items():
                for fname, f in PLANT_FACTORS.items():
                    arcs = list(model.arcs)
                    arcs[k] = _planted(arc, table, at, f)
                    if not outside(replace(model, arcs=arcs)) - good:
                        out.setdefault((arc.key, table), []).append((pos, fname, getattr(arc, table)[at[0]][at[1]]))
    return out


def listed_plants(row_id: str) -> set[tuple[str, str]]:
    """The (position, factor) pairs a watch: row of NOT_YET_MET.md names as not caught, from its
    measured column: "(i,j) x2" or "(i,j) x1/2"."""
    import re
    return set(re.findall(r"(\(\d,\d\)) (x2|x1/2)\b", not_yet_met_row(row_id)[2]))


@pytest.mark.parametrize("cell", CELLS)
def test_every_grid_value_is_watched(lib, held, cell):
    """A copy of the written models with one value of a table x2 or x1/2, at each corner, the edge and
    the middle of every table of every arc: the held-out gate fails each plant by value at the arc's
    unseen points; a plant it cannot catch is named on the table's NOT_YET_MET.md row
    (watch:extracted:<cell>:<arc>:<table>) with the reason, and a row naming a plant that is caught
    fails."""
    model = lib.cell(cell)
    missed = uncaught_plants(model, held[cell])
    rows = {r for r in not_yet_met_rows() if r.startswith(f"watch:extracted:{cell}:")}
    want = {f"watch:extracted:{cell}:{arc}:{table}" for arc, table in missed}
    assert rows == want, f"uncaught plants {missed}; rows {sorted(rows)}"
    for (arc, table), plants in missed.items():
        assert listed_plants(f"watch:extracted:{cell}:{arc}:{table}") == {(p, f) for p, f, _ in plants}, plants


def test_the_watch_without_its_points_catches_nothing(lib, held):
    """The watch on garbled input: with the held-out points removed every plant goes uncaught (so the
    test above fails: each table would need a row), and with an arc's measurements missing it raises."""
    from ilbend.errors import IlbendError
    model = lib.cell(CELLS[0])
    empty = {k: {**v, "points": []} for k, v in held[CELLS[0]].items()}
    missed = uncaught_plants(model, empty)
    assert len(missed) == len(TABLE_NAMES) * len(model.arcs)
    assert all(len(p) == len(PLANT_POSITIONS) * len(PLANT_FACTORS) for p in missed.values())
    with pytest.raises(IlbendError):
        uncaught_plants(model, {})


@pytest.mark.parametrize("cell", CELLS)
def test_kit_median_extracted(cells_run, lib, cell):
    """Median error per table per arc against the kit's shipped tt tables <= 10 % (extracted netlists)
    on every written cell; a table outside is a listed row of a cell left out."""
    kit = open_kit("sky130A")
    errs = errors_against_kit(lib.cell(cell), kit.kit_liberty(SPEC["corners"]["tt"]["kit_liberty"]))
    assert len(errs) == 4 * len(lib.cell(cell).arcs)
    for key, e in errs.items():
        assert len(e) >= 25, key           # most of the 7 x 7 points lie inside the kit's index range
        try:
            gates.check_kit_median(f"{cell} {key}", e, "extracted", SPEC)
        except GateError:
            assert not cells_run[0]["cells"][cell]["written"] and f"kit-median:extracted:{cell}" in not_yet_met_rows()


@pytest.mark.parametrize("cell", CELLS)
def test_kit_median_at_the_kits_points_extracted(cells_run, lib, cell):
    """The same median at the kit's own index points (our table interpolated there, as STA reads it),
    <= 10 % on every written cell; a table outside is the listed row of a cell left out."""
    kit = open_kit("sky130A")
    model = lib.cell(cell)
    errs = errors_at_kit_points(model, kit.kit_liberty(SPEC["corners"]["tt"]["kit_liberty"]))
    assert len(errs) == 4 * len(model.arcs)
    for key, e in errs.items():
        assert len(e) >= 25, key           # most of the kit's 7 x 7 points lie inside our index range
        try:
            gates.check_kit_median(f"{cell} {key} at the kit's points", e, "extracted", SPEC)
        except GateError:
            assert not cells_run[0]["cells"][cell]["written"] and f"kit-median:extracted:{cell}" in not_yet_met_rows()
    at = cells_run[0]["cells"][cell]["kit_median_at_kit_points"]
    for key, e in errs.items():
        assert at[key] == pytest.approx(sorted(abs(x) for x in e)[len(e) // 2] if len(e) % 2 else
                                        sum(sorted(abs(x) for x in e)[len(e) // 2 - 1:len(e) // 2 + 1]) / 2, rel=1e-9)


@pytest.mark.parametrize("kind, errors, fails", [
    ("plain", [0.2501] * 3, True), ("plain", [-0.2501] * 3, True), ("plain", [0.2499] * 3, False),
    ("extracted", [0.1001] * 3, True), ("extracted", [-0.1001] * 3, True), ("extracted", [0.0999] * 3, False)])
def test_kit_median_gate_just_past_limit(kind, errors, fails):
    if fails:
        with pytest.raises(GateError):
            gates.check_kit_median("t", errors, kind, SPEC)
    else:
        gates.check_kit_median("t", errors, kind, SPEC)


def test_macro_flow_reuses_the_cell_results(spine_run, cells_run, tmp_path, cache_dir):
    """The spine's driver and receiver are the same ngspice runs as the library's: the same numbers,
    and a `cells` run of the two after both starts no ngspice run (one cache)."""
    from ilbend.cell_library import run_cells
    spine_cells = Library.from_json(spine_run[1] / "models" / "cells.json")
    ours = Library.from_json(cells_run[1] / "models" / "cells.json")
    for c in spine_cells.cells:
        assert c.arcs == ours.cell(c.name).arcs and c.pins == ours.cell(c.name).pins
    run_cells([c.name for c in spine_cells.cells], tmp_path / "again", cache=cache_dir)
    assert json.loads((tmp_path / "again" / "run.json").read_text())["ngspice_runs_started"] == 0


@pytest.fixture(scope="module")
def plain_run(cache_dir, tmp_path_factory):
    """(report, out) of `ilbend cells --netlist plain`: the six cells from the kit's transistor netlist,
    every gate of the extracted run judged with the plain netlist's kit-median limit."""
    from ilbend.cell_library import run_cells
    out = tmp_path_factory.mktemp("plain") / "out"
    return run_cells(CELLS, out, cache=cache_dir, netlist="plain"), out


def test_plain_left_out_is_listed(plain_run):
    """The plain library holds the cells that pass (medians within 25 %); every miss is a listed row
    and every plain row of the list is a miss."""
    report, out = plain_run
    lib = read_liberty(out / "liberty" / "ilbend_cells_tt.lib")
    assert list(lib["cells"]) == written(report)
    assert_left_out_listed(report, set(lib["cells"]), ("held-out:plain:", "kit-median:plain:", "check:plain:"))


@pytest.mark.parametrize("cell", CELLS)
def test_kit_median_plain(plain_run, cell):
    """Median error per table per arc against the kit's shipped tt tables <= 25 % (plain netlist) on
    every written cell; a table outside is a listed row of a cell left out."""
    report, out = plain_run
    model = Library.from_json(out / "models" / "cells.json").cell(cell)
    kit = open_kit("sky130A")
    errs = errors_against_kit(model, kit.kit_liberty(SPEC["corners"]["tt"]["kit_liberty"]))
    assert len(errs) == 4 * len(model.arcs)
    for key, e in errs.items():
        try:
            gates.check_kit_median(f"{cell} {key}", e, "plain", SPEC)
        except GateError:
            assert not report["cells"][cell]["written"] and f"kit-median:plain:{cell}" in not_yet_met_rows()


def test_signoff_of_the_real_library(cells_run):
    """The `cells` run signed its library off: OpenSTA and OpenROAD read it silently and report our
    values, and Yosys mapped a design with our cells alone (ilbend.cell_library.signoff_cells)."""
    so = cells_run[0]["signoff"]
    assert "0 warnings" in so["sta"] and "0 warnings" in so["openroad"]
    assert "alone" in so["yosys"] and "sum of our areas" in so["yosys"]


@pytest.mark.parametrize("upf, cell", [("iso_clamp0.upf", "sky130_fd_sc_hd__lpflow_inputiso0p_1"),
                                       ("iso_clamp1.upf", "sky130_fd_sc_hd__lpflow_inputiso1n_1")])
def test_openroad_upf_flow_inserts_our_isolation_cell(cells_run, lib, liberty, tmp_path, upf, cell):
    """OpenROAD's UPF flow (read_upf, set_isolation, use_interface_cell) inserts our characterised cell
    on each of the three crossing outputs of tests/cases/upf/blk.v."""
    from pathlib import Path
    from ilbend.signoff.upf import signoff_isolation
    cases = Path(__file__).resolve().parent / "cases" / "upf"
    cells = signoff_isolation(liberty[0], lib.cell(cell), cases / "blk.v", "ilb_upf_top", cases / upf, 3,
                              workdir=tmp_path)
    assert len(cells) == 3 and {c.master for c in cells} == {cell}


# ------------------------------------------------------------------ a cell that misses is left out
def _characterise_with_a_doubled_table(real, victim):
    """DELIBERATE TEST BUG, applied by the test below to a copy of the characterisation's result: the
    victim cell's cell_rise tables are written twice their fitted values. Nothing else changes."""
    from dataclasses import replace

    def characterise(*args, **kw):
        model, held = real(*args, **kw)
        if model.name == victim:
            model = replace(model, arcs=[replace(a, cell_rise=[[2 * v for v in row] for row in a.cell_rise])
                                         for a in model.arcs])
        return model, held
    return characterise


def test_a_cell_that_misses_is_left_out_and_the_command_exits_3(cells_run, cache_dir, tmp_path, monkeypatch, capsys):
    """With one cell's cell_rise doubled (a deliberate test bug in a copy of its fitted tables), `ilbend
    cells` on that cell and one that passes writes the other alone, names every miss of the victim on
    stderr with its row, and exits 3; on the passing cell alone it exits 0. The ngspice runs are the
    session's (one cache)."""
    import ilbend.cell_library as cl
    from ilbend.__main__ import main
    victim, other = CELLS[0], CELLS[1]
    assert cells_run[0]["cells"][victim]["written"] and cells_run[0]["cells"][other]["written"]
    monkeypatch.setattr(cl, "characterise", _characterise_with_a_doubled_table(cl.characterise, victim))
    rc = main(["cells", "--cell", victim, "--cell", other, "--out", str(tmp_path / "two"), "--cache", str(cache_dir)])
    err = capsys.readouterr().err
    assert rc == 3, err
    lib = read_liberty(tmp_path / "two" / "liberty" / "ilbend_cells_tt.lib")
    assert list(lib["cells"]) == [other]
    report = json.loads((tmp_path / "two" / "report.json").read_text())
    assert {m["item"] for m in report["left_out"]} == {victim}
    rows = {m["row"] for m in report["left_out"]}
    model = Library.from_json(cells_run[1] / "models" / "cells.json").cell(victim)
    assert {f"held-out:extracted:{victim}:{a.key}:cell_rise" for a in model.arcs} <= rows
    assert f"kit-median:extracted:{victim}" in rows
    assert not any(":cell_fall" in r or "transition" in r for r in rows)
    for r in rows:
        assert f"NOT_YET_MET.md {r})" in err
    assert "left out" in (tmp_path / "two" / "report.md").read_text()
    monkeypatch.undo()
    assert main(["cells", "--cell", other, "--out", str(tmp_path / "one"), "--cache", str(cache_dir)]) == 0
