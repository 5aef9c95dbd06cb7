"""Bad input is rejected early and clearly: every case of tests/cases/macros/bad and
tests/cases/spec/bad fails `python -m ilbend check` (exit 2, one line naming the field, no
traceback, no tool on PATH) and the Python API with the same field.

Each case names its field on its first line, `# expect: FIELD`; `(layout only)` marks a
restriction of Ilbend's layout that `check --no-layout` accepts. Every other case, the geometry
rules included, fails with and without a layout. Schema limits are tested on both sides.
"""
from __future__ import annotations

import copy
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from ilbend.describe import EXAMPLE, check_macro, load_macro, parse_macro
from ilbend.errors import DescriptionError, KitError, SpecError
from ilbend.schema import Description, Spec, validate
from ilbend.spec import load_spec, spec_path
from ilbend.yamlio import dotted

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases"
SPINE = CASES / "macros" / "spine.yaml"
MACRO_CASES = sorted((CASES / "macros" / "bad").glob("*.yaml"))
SPEC_CASES = sorted((CASES / "spec" / "bad").glob("*.yaml"))


def expected(case: Path) -> tuple[str, bool]:
    """(field, layout only) from the case's first line."""
    first = case.read_bytes().split(b"\n", 1)[0].decode("ascii")
    m = re.fullmatch(r"# expect: (\S+)( \(layout only\))?", first)
    assert m, f"{case} lacks its first line '# expect: FIELD'"
    return m.group(1), bool(m.group(2))


def check_cli(description, *args, spec: Path | None = None, tmp_path: Path):
    """`python -m ilbend check` with an empty PATH: it must need no tool."""
    env = {**os.environ, "PATH": str(tmp_path)}
    if spec:
        env["ILBEND_SPEC"] = str(spec)
    return subprocess.run([sys.executable, "-m", "ilbend", "check", str(description), *args],
                          cwd=REPO, env=env, capture_output=True, text=True)


def assert_one_line_error(p, field: str):
    err = p.stderr.strip()
    assert p.returncode == 2, (p.returncode, p.stdout, p.stderr)
    assert p.stdout == "" and "Traceback" not in err and len(err.splitlines()) == 1, p.stderr
    assert err.startswith("ilbend: error: ") and field in err, err


def test_at_least_60_cases():
    assert len(MACRO_CASES) + len(SPEC_CASES) >= 60


@pytest.mark.parametrize("case", MACRO_CASES + SPEC_CASES, ids=lambda p: f"{p.parent.parent.name}/{p.stem}")
def test_bad_case_is_rejected(case, tmp_path, monkeypatch):
    field, layout_only = expected(case)
    if case in SPEC_CASES:
        p = check_cli(SPINE, spec=case, tmp_path=tmp_path)
        assert_one_line_error(p, f"timing spec: {field}: ")
        assert "Fix:" in p.stderr
        monkeypatch.setenv("ILBEND_SPEC", str(case))     # check_macro validates the spec
        with pytest.raises(SpecError) as e:
            check_macro(SPINE)
        assert e.value.field == field
        try:                                             # the schema alone: the same field, unless
            load_spec(case)                              # the kit is needed to see the problem
        except SpecError as alone:
            assert alone.field == field
        return
    assert_one_line_error(check_cli(case, tmp_path=tmp_path), field)
    for with_layout in (True, False):
        if layout_only and not with_layout:                     # `run --no-layout` accepts it
            assert check_macro(case, with_layout=False).name
            assert check_cli(case, "--no-layout", tmp_path=tmp_path).returncode == 0
            continue
        with pytest.raises((DescriptionError, KitError)) as e:
            check_macro(case, with_layout=with_layout)
        if isinstance(e.value, KitError):                          # an unknown kit: 'nokit ...'
            assert field == "kit" and str(e.value).startswith("nokit")
        else:
            assert e.value.field == field and "Fix:" in str(e.value)


@pytest.mark.parametrize("args", [(), ("--no-layout",)])
def test_spine_passes_check_without_any_tool(args, tmp_path):
    p = check_cli(SPINE, *args, tmp_path=tmp_path)
    assert p.returncode == 0 and p.stdout.startswith("ilbend_spine: ok"), p.stderr


@pytest.mark.parametrize("make", ["missing", "folder"])
def test_missing_file_or_folder_is_one_line(make, tmp_path):
    path = tmp_path / "nothing.yaml"
    if make == "folder":
        path.mkdir()
    assert_one_line_error(check_cli(path, tmp_path=tmp_path), "file: ")
    with pytest.raises(DescriptionError) as e:
        load_macro(path)
    assert e.value.field == "file"


def test_missing_spec_is_one_line(tmp_path):
    p = check_cli(SPINE, spec=tmp_path / "timing.yaml", tmp_path=tmp_path)
    assert_one_line_error(p, "ILBEND_SPEC")


def test_spec_path_change_takes_effect(monkeypatch, tmp_path):
    good = tmp_path / "good.yaml"
    good.write_text(spec_path().read_text())
    monkeypatch.setenv("ILBEND_SPEC", str(good))
    assert load_spec()["derates"]["late"] == 1.05
    monkeypatch.setenv("ILBEND_SPEC", str(CASES / "spec" / "bad" / "derate_nan.yaml"))
    with pytest.raises(SpecError, match="derates.late"):
        load_spec()


def test_load_spec_returns_the_plain_dict():
    spec = load_spec()
    assert spec == yaml.safe_load(spec_path().read_text()) and type(spec) is dict


def _spine() -> dict:
    return yaml.safe_load(SPINE.read_text())


def test_defaults_are_recorded():
    assert load_macro(SPINE).defaults_used == {}
    data = _spine()
    for key in ("corner", "model_library", "cell_netlist"):
        del data[key]
    del data["ports"]["power"], data["ports"]["ground"], data["resistor"]["head"]
    m = parse_macro(data)
    assert m.defaults_used == {"corner": "tt", "model_library": "legacy", "cell_netlist": "extracted",
                               "ports.power": "VPWR", "ports.ground": "VGND", "resistor.head": "kit"}
    assert (m.corner, m.model_library, m.cell_netlist, m.power, m.ground, m.resistor.head) == (
        "tt", "legacy", "extracted", "VPWR", "VGND", "kit")


def _set(data: dict, path: tuple, value):
    node = data
    for k in path[:-1]:
        node = node[k]
    node[path[-1]] = value


# (path, a value at the limit, a value just past it): the schema takes the first and names the field
# for the second; the geometry rules are not involved (tests/cases/macros/bad has those).
DESCRIPTION_LIMITS = [
    (("resistor", "legs", 0), 200, 200.005),
    (("resistor", "legs", 0), 0.005, 0),
    (("resistor", "legs"), [4.91] * 50, [4.91] * 51),
    (("resistor", "legs"), [4.91], []),
    (("resistor", "gap"), 10, 10.005),
    (("resistor", "gap"), 0.005, -0.005),
    (("load", "w"), 0.36, 0.355),
    (("load", "w"), 100, 100.005),
    (("load", "l"), 0.15, 0.145),
    (("load", "l"), 100, 100.005),
    (("ports", "inputs"), [f"I{i}" for i in range(8)], [f"I{i}" for i in range(9)]),
    (("ports", "inputs"), ["A"], []),
    (("name",), "n" * 64, "n" * 65),
]


@pytest.mark.parametrize("path, inside, outside", DESCRIPTION_LIMITS)
def test_description_limit_both_sides(path, inside, outside):
    for value, ok in ((inside, True), (outside, False)):
        data = _spine()
        _set(data, path, value)
        if path[:2] == ("resistor", "legs") and len(path) == 2:
            data["resistor"]["uturns"] = max(0, len(value) - 1)
        if ok:
            validate(Description, data, {}, DescriptionError, "", "description", EXAMPLE)
        else:
            with pytest.raises(DescriptionError) as e:
                validate(Description, data, {}, DescriptionError, "", "description", EXAMPLE)
            assert e.value.field == dotted(path)


SPEC_LIMITS = [
    (("limits", "table_points", 0), 7, 6),
    (("limits", "table_points", 1), 15, 16),
    (("limits", "max_transition"), 10, 10.01),
    (("derates", "late"), 2, 2.01),
    (("derates", "late"), 1, 0.99),
    (("derates", "early"), 1, 1.01),
    (("thresholds", "slew_upper"), 100, 100.01),
    (("corners", "ff", "vdd"), 2.0, 2.01),
    (("tolerances", "widened_bound_max_factor"), 10, 10.01),
    (("tolerances", "transistor_point_worst", "relative"), 1, 1.01),
]


@pytest.mark.parametrize("path, inside, outside", SPEC_LIMITS)
def test_spec_limit_both_sides(path, inside, outside):
    for value, ok in ((inside, True), (outside, False)):
        data = copy.deepcopy(load_spec())
        _set(data, path, value)
        if ok:
            validate(Spec, data, {}, SpecError, "", "timing spec", "timing.yaml")
        else:
            with pytest.raises(SpecError) as e:
                validate(Spec, data, {}, SpecError, "", "timing spec", "timing.yaml")
            assert e.value.field == dotted(path)
