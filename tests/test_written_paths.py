"""No machine path in what Ilbend writes for people: headers, notes and reports name the kit as
`$PDK_ROOT/sky130A/...` and outputs relative to the output folder. Decks and tool scripts keep the
real path (ngspice and the tools need it); `Models.note` is the deck's, `Models.shown` the reader's."""
from __future__ import annotations

import dataclasses
import json
import re
from pathlib import Path

import pytest

from ilbend.decks import Models
from ilbend.kit import open_kit, pdk_root, shown_path, shown_text
from ilbend.liberty.writer import write_liberty
from ilbend.parasitics.spef_writer import write_spef
from ilbend.parasitics.spice_writer import write_subckt
from ilbend.sdf.writer import Interconnect, SdfCell, triple, write_sdf
from ilbend.signoff import sample

LIBRARY = "$PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice"
# an absolute path: a '/' that no path character precedes, then a folder of this machine's kind
_ABSOLUTE = re.compile(r"(?<![\w.$~/-])/(?:opt|home|tmp|work|root|srv|mnt|usr|var)(?:/|\b)")


def machine_paths(text: str) -> list[str]:
    """Absolute paths in `text` (/opt, /home, /tmp, /work, ...) and every form of this machine's
    $PDK_ROOT, each with its line."""
    roots = {str(pdk_root().absolute()), str(pdk_root().resolve())}
    hits = []
    for line in text.splitlines():
        if _ABSOLUTE.search(line) or any(r in line for r in roots):
            hits.append(line.strip()[:160])
    return hits


def test_machine_paths_finds_each_kind():
    """The scanner itself: each kind of absolute path is found; relative and $PDK_ROOT forms are not."""
    for bad in ("/opt/kits/sky130A/x", "at /home/u/out", "(/tmp/p)", '"/work/main"', f"{pdk_root()}/sky130A"):
        assert machine_paths(bad), bad
    for good in ("$PDK_ROOT/sky130A/libs.tech/x", "liberty/a.lib", "../.ilbend-cache", "../../work/cache",
                 "R / C", "2 / 2.43 - 1", "ohm/sq", "a/tmp/b"):
        assert not machine_paths(good), good


def test_shown_path_kit_output_and_other():
    kit = open_kit("sky130A")
    assert shown_path(kit.library_file("legacy")) == LIBRARY
    assert shown_path(pdk_root() / "sky130A") == "$PDK_ROOT/sky130A"
    out = Path("/some/where/out")
    assert shown_path(out / "liberty" / "x.lib", out) == "liberty/x.lib"
    assert shown_path("/some/where/outer/x.lib", out) == "/some/where/outer/x.lib"     # not under OUT
    assert shown_path("relative/x.lib") == "relative/x.lib"


def test_shown_text_only_whole_kit_root(monkeypatch, tmp_path):
    """$PDK_ROOT is read when called; a sibling folder whose name starts like the root is left alone."""
    root = tmp_path / "pdk"
    monkeypatch.setenv("PDK_ROOT", str(root))
    text = f"models {root}/sky130A/a.spice and {root}2/sky130A/b.spice"
    assert shown_text(text) == f"models $PDK_ROOT/sky130A/a.spice and {root}2/sky130A/b.spice"
    assert shown_path(root / "sky130A" / "a.spice") == "$PDK_ROOT/sky130A/a.spice"
    assert shown_path(f"{root}2/sky130A/b.spice") == f"{root}2/sky130A/b.spice"


def test_models_note_keeps_the_real_path_shown_does_not():
    models = Models(open_kit("sky130A"), "legacy", "tt")
    assert models.note.startswith(str(pdk_root()))                 # the decks' comment (cache key)
    assert models.shown == f"{LIBRARY} section tt (legacy)" and not machine_paths(models.shown)


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    """Liberty, SPEF, SDF and the SPICE subckt written with the kit's real path in their provenance,
    as a caller holding Kit.library_file passes it."""
    d = tmp_path_factory.mktemp("written")
    real = f"{open_kit('sky130A').library_file('legacy')} section tt"
    program = f"ilbend: ngspice, {real}; settings"
    cells, _ = sample._libraries("tt")
    lib = dataclasses.replace(cells, provenance={"model_library": real, "generator": "ilbend"})
    net = sample.spine_net()
    wire = Interconnect("u_drv/X", "u_rcv/A", triple(0.1), triple(0.2))
    return {"liberty": write_liberty(lib, d / "cells.lib"),
            "spef": write_spef("ilbend_spine", [net], d / "rfar.spef", program=program,
                               cell_of={"u_drv": sample.DRIVER, "u_rcv": sample.RECEIVER}),
            "sdf": write_sdf("ilbend_spine", [SdfCell("ilbend_spine", "", interconnects=[wire])], d / "a.sdf",
                             program=program),
            "spice": write_subckt(net, d / "pi.spice", header=program)}


@pytest.mark.parametrize("kind", ["liberty", "spef", "sdf", "spice"])
def test_written_header_names_the_kit_by_variable(written, kind):
    text = written[kind].read_text()
    assert not machine_paths(text), machine_paths(text)
    assert f"{LIBRARY} section tt" in text


def written_for_people(out: Path, tools: tuple[str, ...]) -> dict:
    """{file: its first machine paths} over the text files of `out`, less the tools' folders `tools`
    (their scripts and logs need real paths) and run.json (it names the cache used)."""
    found = {}
    for f in sorted(out.rglob("*")):
        rel = f.relative_to(out)
        if not f.is_file() or rel.parts[0] in tools or f.name in ("run.json", ".ilbend-output"):
            continue
        try:
            text = f.read_text()
        except UnicodeDecodeError:
            continue                                              # a picture
        if machine_paths(text):
            found[rel.as_posix()] = machine_paths(text)[:3]
    return found


def test_cells_run_writes_no_machine_path(cells_run):
    """`ilbend cells`: report.md, report.json, the Liberty, models/ and netlists/ name the kit as
    $PDK_ROOT/... and the Liberty relative to OUT; signoff/ and extract/ are the tools' folders."""
    report, out = cells_run
    assert report["files"]["liberty"] == "liberty/ilbend_cells_tt.lib"
    found = written_for_people(out, ("signoff", "extract"))
    assert not found, json.dumps(found, indent=1)


def test_spine_run_writes_no_machine_path(spine_run):
    """Every text file the spine's run writes for people (report.md, report.json, Liberty, SPEF, SPICE,
    SDF, Verilog, SDC, models/) is free of machine paths. The tools' folders (layout/, drc/, extract/,
    lvs/, yosys/) hold their scripts and logs, which need real paths; run.json names the cache used."""
    _, out = spine_run
    found = written_for_people(out, ("layout", "drc", "extract", "lvs", "yosys"))
    assert not found, json.dumps(found, indent=1)
