"""Every SDF the run writes, read back through OpenSTA against the transistor-level stage times it was
written from (ilbend.signoff.sdf_check, ilbend.sdf.reader), and every arc of the macro timed in the
sign-off (ilbend.pipeline.time_run, signoff).

On the spine run's own files (the session's spine run): the good SDFs pass, every IOPATH and
INTERCONNECT of both files compared on both output edges. Deliberate test bugs, each an edit of a copy
of one written file, in which a single entry or arc is wrong while the rest are right:

* the flat SDF's SLEEP->X IOPATH with its rise and fall exchanged (A->X untouched), and the same for
  A->X alone: the read-back fails naming that arc only; so does one edge of one IOPATH doubled;
* the hierarchical SDF's INTERCONNECT with its edges exchanged, the driver's IOPATH exchanged, the
  receiver's IOPATH doubled on one edge: each fails naming its pin (rnear, rfar, out);
* an entry that no timed path reaches (a SLEEP IOPATH added to the hierarchical SDF, whose runs time
  the data path only), a garbled file and a missing file: errors, never a pass;
* the macro Liberty's SLEEP->X arc with its rise and fall exchanged: the whole sign-off leaves the
  macro out with one miss, the flat run's SLEEP->X path (both output edges), every other run and arc
  passing; with the SLEEP->X SDF entry exchanged, the whole sign-off stops (GateError).

The stage times of SLEEP->X carry the line's nodes with their own edges (SLEEP rising takes the
driver's output down): each node's arrival lies between the input and the output.
"""
from __future__ import annotations

import re
from dataclasses import replace
from pathlib import Path

import pytest

import cell_faults as faults
from ilbend.describe import load_macro
from ilbend.errors import GateError, RunError
from ilbend.pipeline import signoff, time_run
from ilbend.sdf.reader import read_sdf, read_sdf_text
from ilbend.sdf.writer import Interconnect, IoPath, SdfCell, sdf_text, triple
from ilbend.signoff.sdf_check import READBACK_NS
from ilbend.spec import load_spec
from ilbend.tables import Library

SPINE = Path(__file__).parent / "cases" / "macros" / "spine.yaml"


@pytest.fixture(scope="module")
def spine(spine_run):
    report, out = spine_run
    return report, out, load_macro(SPINE), load_spec()


def _files_with(report, tmp_path, key, text):
    """The run's files with `key` replaced by a copy holding `text`."""
    files = {k: Path(v) for k, v in report["files"].items()}
    p = tmp_path / f"planted_{files[key].name}"
    p.write_text(text)
    return {**files, key: p}


def exchange_edges(text: str, entry: str) -> str:
    """Deliberate test bug: the rise and fall triples of the one SDF line that starts with `entry`
    (e.g. "IOPATH SLEEP X") written the other way round."""
    pat = re.compile(rf"^(\s*\({re.escape(entry)} )(\([^)]*\)) (\([^)]*\))\)$", flags=re.M)
    new, n = pat.subn(lambda m: f"{m.group(1)}{m.group(3)} {m.group(2)})", text)
    assert n == 1, (entry, n)
    return new


def double_edge(text: str, entry: str, edge: str) -> str:
    """Deliberate test bug: one edge's triple of the SDF line `entry` written twice its value."""
    pat = re.compile(rf"^(\s*\({re.escape(entry)} )(\([^)]*\)) (\([^)]*\))\)$", flags=re.M)

    def twice(t):
        return "(" + ":".join(f"{2 * float(v):.6f}" for v in t.strip("()").split(":")) + ")"
    new, n = pat.subn(lambda m: f"{m.group(1)}{twice(m.group(2)) if edge == 'rise' else m.group(2)} "
                                f"{twice(m.group(3)) if edge == 'fall' else m.group(3)})", text)
    assert n == 1, (entry, n)
    return new


# ------------------------------------------------------------------------------ the good files
@pytest.mark.parametrize("run, entries", [("flat_sdf", 2), ("hier_sdf", 3)])
def test_good_sdf_reads_back(spine, tmp_path, run, entries):
    report, out, macro, spec = spine
    files = {k: Path(v) for k, v in report["files"].items()}
    figures, read_back, misses = time_run(tmp_path, macro, spec, files, report["path_stages_ns"], run)
    assert misses == []
    key = "sdf_flat" if run == "flat_sdf" else "sdf_hier"
    assert len(read_sdf(files[key])) == entries
    assert read_back["pins_compared"] >= 2 * entries and read_back["bound_ns"] <= (entries + 2) * READBACK_NS
    assert set(figures) == ({"A->X", "SLEEP->X"} if run == "flat_sdf" else {"A->X"})


def test_the_run_compares_both_sdfs(spine):
    report = spine[0]
    assert set(report["signoff"]["sdf_read_back"]) == {"flat_sdf", "hier_sdf"}
    assert set(report["signoff"]["paths"]["SLEEP->X"]) == {"flat", "flat_sdf"}


def test_sleep_stage_nodes_have_their_own_edges(spine):
    """SLEEP rising takes the driver's output (rnear, rfar) down and X down; SLEEP falling takes them up.
    Each node's arrival lies after the input's and before the output's of the same direction."""
    st = spine[0]["path_stages_ns"]["SLEEP->X"]
    for edge in ("rise", "fall"):
        assert 0 < st[f"rnear_{edge}"][0] < st[f"rfar_{edge}"][0], (edge, st)
    assert st["rfar_rise"][0] < st["out_rise"][0]


# ------------------------------------------------------------------------------ deliberate test bugs
@pytest.mark.parametrize("entry, arc", [("IOPATH SLEEP X", "SLEEP->X"), ("IOPATH A X", "A->X")])
def test_flat_sdf_one_iopath_edges_exchanged(spine, tmp_path, entry, arc):
    report, out, macro, spec = spine
    text = Path(report["files"]["sdf_flat"]).read_text()
    files = _files_with(report, tmp_path, "sdf_flat", exchange_edges(text, entry))
    with pytest.raises(GateError) as e:
        time_run(tmp_path, macro, spec, files, report["path_stages_ns"], "flat_sdf")
    msg = str(e.value)
    other = "A->X" if arc == "SLEEP->X" else "SLEEP->X"
    assert f"{arc} input" in msg and f"{other} input" not in msg, msg


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_flat_sdf_one_edge_doubled(spine, tmp_path, edge):
    report, out, macro, spec = spine
    text = Path(report["files"]["sdf_flat"]).read_text()
    files = _files_with(report, tmp_path, "sdf_flat", double_edge(text, "IOPATH SLEEP X", edge))
    with pytest.raises(GateError, match=rf"SLEEP->X input \w+, u_macro/X \(out\) {edge}"):
        time_run(tmp_path, macro, spec, files, report["path_stages_ns"], "flat_sdf")


HIER_BUGS = {
    "interconnect_exchanged": (lambda t: exchange_edges(t, "INTERCONNECT u_drv/X u_rcv/A"), "u_rcv/A (rfar)"),
    "driver_iopath_exchanged": (lambda t: _in_cell(t, "u_drv", lambda c: exchange_edges(c, "IOPATH A X")),
                                "u_drv/X (rnear)"),
    "receiver_iopath_fall_doubled": (lambda t: _in_cell(t, "u_rcv", lambda c: double_edge(c, "IOPATH A X", "fall")),
                                     "u_rcv/X (out)"),
}


def _in_cell(text: str, instance: str, edit) -> str:
    """Apply `edit` to the (CELL ...) block of `instance` only."""
    blocks = text.split("  (CELL\n")
    hit = [k for k, b in enumerate(blocks) if f"(INSTANCE {instance})" in b]
    assert len(hit) == 1, instance
    blocks[hit[0]] = edit(blocks[hit[0]])
    return "  (CELL\n".join(blocks)


@pytest.mark.parametrize("name", sorted(HIER_BUGS))
def test_hier_sdf_one_entry_wrong(spine, tmp_path, name):
    report, out, macro, spec = spine
    bug, where = HIER_BUGS[name]
    text = Path(report["files"]["sdf_hier"]).read_text()
    planted = bug(text)
    assert planted != text
    files = _files_with(report, tmp_path, "sdf_hier", planted)
    with pytest.raises(GateError) as e:
        time_run(tmp_path, macro, spec, files, report["path_stages_ns"], "hier_sdf")
    msg = str(e.value)
    assert where in msg, msg
    # the pins before the wrong entry still read back: the first failing pin is the entry's own
    first = re.search(r"A->X input \w+, (\S+ \(\w+\))", msg).group(1)
    assert first == where, msg


def test_entry_no_path_reaches_is_an_error(spine, tmp_path):
    """A SLEEP IOPATH in the hierarchical SDF, whose runs time the data path only: compared by no path."""
    report, out, macro, spec = spine
    text = Path(report["files"]["sdf_hier"]).read_text()
    planted = _in_cell(text, "u_rcv", lambda c: c.replace(
        "        (IOPATH A X", "        (IOPATH SLEEP X (0.100000:0.100000:0.100000) (0.050000:0.050000:0.050000))\n"
                               "        (IOPATH A X", 1))
    files = _files_with(report, tmp_path, "sdf_hier", planted)
    with pytest.raises(RunError, match=r"compared by no timed path: IOPATH u_rcv/SLEEP -> u_rcv/X \(rise\)"):
        time_run(tmp_path, macro, spec, files, report["path_stages_ns"], "hier_sdf")


@pytest.mark.parametrize("bug", ["garbled", "missing", "empty"])
def test_sdf_that_cannot_be_read_fails(spine, tmp_path, bug):
    report, out, macro, spec = spine
    text = Path(report["files"]["sdf_flat"]).read_text()
    if bug == "garbled":
        files = _files_with(report, tmp_path, "sdf_flat", text.replace("(IOPATH A X (", "(IOPATH A X ((", 1))
    elif bug == "empty":
        files = _files_with(report, tmp_path, "sdf_flat", re.sub(r"^\s*\(IOPATH.*\n", "", text, flags=re.M))
    else:
        files = {**{k: Path(v) for k, v in report["files"].items()}, "sdf_flat": tmp_path / "none.sdf"}
    with pytest.raises((RunError, GateError)):
        time_run(tmp_path, macro, spec, files, report["path_stages_ns"], "flat_sdf")


def test_the_run_stops_on_a_swapped_sleep_sdf(spine, tmp_path):
    """The whole sign-off, as `ilbend run` calls it, on the files with the flat SDF's SLEEP->X edges
    exchanged: it raises (the run exits 1 and keeps its work folder), naming flat_sdf and SLEEP->X."""
    report, out, macro, spec = spine
    text = Path(report["files"]["sdf_flat"]).read_text()
    files = _files_with(report, tmp_path, "sdf_flat", exchange_edges(text, "IOPATH SLEEP X"))
    with pytest.raises(GateError, match=r"OpenSTA flat_sdf: .*SLEEP->X input"):
        signoff(tmp_path, macro, spec, files, report["path_stages_ns"], report["stage_check"]["independent_ns"])


def test_macro_liberty_sleep_swapped_misses_one_path(spine, tmp_path):
    """Deliberate test bug: the macro Liberty's SLEEP->X arc with rise and fall exchanged
    (cell_faults.swapped_arc), every other arc as written. The sign-off's misses are the flat run's
    SLEEP->X path alone, on both output edges (0.53 ns and 0.22 ns exchanged), each past the limit."""
    from ilbend.liberty.writer import write_liberty
    report, out, macro, spec = spine
    lib = Library.from_json(out / "models" / "ilbend_spine.json")
    cell = lib.cells[0]
    key = next(a.key for a in cell.arcs if a.related_pin == "SLEEP")
    planted = replace(cell, arcs=[faults.swapped_arc(a) if a.key == key else a for a in cell.arcs])
    path = write_liberty(replace(lib, cells=[planted]), tmp_path / "planted.lib")
    files = {**{k: Path(v) for k, v in report["files"].items()}, "macro_liberty": path}
    _, misses = signoff(tmp_path, macro, spec, files, report["path_stages_ns"], report["stage_check"]["independent_ns"])
    assert {m.row for m in misses} == {"path:ilbend_spine:flat:SLEEP->X"}, [m.line() for m in misses]
    assert sorted(re.search(r"output (\w+)", m.what).group(1) for m in misses) == ["fall", "rise"]


# ------------------------------------------------------------------------------ the reader alone
def test_reader_reads_what_the_writer_writes():
    cells = [SdfCell("m", "", interconnects=[Interconnect("u_drv/X", "u_rcv/A", triple(0.1), triple(0.09))]),
             SdfCell("drv", "u_drv", [IoPath("A", "X", triple(0.2, 0.19, 0.21), triple(0.16))])]
    got = read_sdf_text(sdf_text("m", cells, date="d"))
    assert [(e.kind, e.instance, e.pins(), e.rise, e.fall) for e in got] == [
        ("INTERCONNECT", "", ("u_drv/X", "u_rcv/A"), (0.1, 0.1, 0.1), (0.09, 0.09, 0.09)),
        ("IOPATH", "u_drv", ("u_drv/A", "u_drv/X"), (0.19, 0.2, 0.21), (0.16, 0.16, 0.16))]


@pytest.mark.parametrize("text, words", [
    ("(DELAYFILE (CELL (CELLTYPE \"m\") (INSTANCE u) (DELAY (ABSOLUTE (IOPATH A X (0.1) )))))", "not \\(from to"),
    ("(DELAYFILE (CELL (CELLTYPE \"m\") (INSTANCE u) (DELAY (ABSOLUTE (IOPATH A X (0.1:x:0.1) (0.2))))))",
     "not a number"),
    ("(DELAYFILE (CELL (CELLTYPE \"m\") (INSTANCE u) (DELAY (ABSOLUTE (IOPATH A X (0.1) (0.2))))", "left open"),
    ("(DELAYFILE (CELL (INSTANCE u)))", "without CELLTYPE"),
    ("(SOMETHING)", "not an SDF"),
    ("(DELAYFILE))", "closes nothing")])
def test_reader_rejects_garbled_text(text, words):
    with pytest.raises(RunError, match=words):
        read_sdf_text(text)
