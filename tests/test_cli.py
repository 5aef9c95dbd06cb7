"""The command line's early errors: --workers and $ILBEND_WORKERS outside 1 to 4 x the cores this
process may use (its CPU affinity, ilbend.cores), --spec naming a missing or bad file, and a missing
tool named with the command that installs it; each exits 2 with one line and no traceback, before any
tool runs (so no output folder appears). --version on every command."""
from __future__ import annotations

import argparse
import os
import subprocess
import sys
from pathlib import Path

import pytest

from ilbend import __version__
from ilbend.__main__ import max_workers, workers_arg
from ilbend.cores import usable_cores
from ilbend.tools import TOOLS

REPO = Path(__file__).resolve().parent.parent
SPINE = REPO / "tests" / "cases" / "macros" / "spine.yaml"


def ilbend(*args, env=None):
    e = dict(os.environ, **(env or {}))
    return subprocess.run([sys.executable, "-m", "ilbend", *args], cwd=REPO, env=e, capture_output=True, text=True)


def test_workers_limits_are_accepted():
    assert workers_arg("1") == 1 and workers_arg(str(max_workers())) == max_workers()
    assert max_workers() == 4 * usable_cores()


def test_usable_cores_are_the_affinity():
    assert usable_cores() == len(os.sched_getaffinity(0))


@pytest.mark.parametrize("text", ["0", "-1", str(4 * usable_cores() + 1), "two", "1.5"])
def test_workers_outside_the_range_fail(text):
    with pytest.raises(argparse.ArgumentTypeError):
        workers_arg(text)


ONE_CORE = """
from ilbend.__main__ import max_workers
from ilbend.cores import default_workers, usable_cores
from ilbend.jobs import JobPool
import sys
with JobPool(sys.argv[1]) as pool:
    print(usable_cores(), default_workers(), pool.workers, max_workers())
"""


def _one_core():
    """A child's CPU affinity: the first core this process may use (as `taskset -c N`)."""
    core = min(os.sched_getaffinity(0))
    return lambda: os.sched_setaffinity(0, {core})


def test_one_core_affinity_gives_one_worker_and_a_bound_of_four(tmp_path):
    """Under a one-core affinity the default pool is 1 run and --workers accepts 1 to 4, whatever the
    machine's core count."""
    env = {k: v for k, v in os.environ.items() if k != "ILBEND_WORKERS"}
    p = subprocess.run([sys.executable, "-c", ONE_CORE, str(tmp_path / "cache")], cwd=REPO, env=env,
                       capture_output=True, text=True, preexec_fn=_one_core())
    assert p.returncode == 0, p.stderr
    assert p.stdout.split() == ["1", "1", "1", "4"]
    args = ["--out", str(tmp_path / "o"), "--workers"]
    five = subprocess.run([sys.executable, "-m", "ilbend", "run", str(SPINE), *args, "5"], cwd=REPO, env=env,
                          capture_output=True, text=True, preexec_fn=_one_core())
    assert five.returncode == 2 and "5 is outside 1 to 4 (four times the 1 cores" in five.stderr, five.stderr
    # 4 passes --workers; the missing description then stops the run (exit 2, before any tool)
    four = subprocess.run([sys.executable, "-m", "ilbend", "run", str(tmp_path / "none.yaml"), *args, "4"],
                          cwd=REPO, env=env, capture_output=True, text=True, preexec_fn=_one_core())
    assert four.returncode == 2 and "--workers" not in four.stderr and "none.yaml" in four.stderr, four.stderr
    assert not (tmp_path / "o").exists()


@pytest.mark.parametrize("command", [[], ["run"], ["check"], ["family"], ["cells"], ["squares"]])
def test_version_on_every_command(command):
    p = ilbend(*command, "--version")
    assert p.returncode == 0 and p.stdout == f"ilbend {__version__}\n", (p.stdout, p.stderr)


def test_spec_option_comes_before_the_environment(tmp_path):
    bad = REPO / "tests" / "cases" / "spec" / "bad" / "derate_nan.yaml"
    good = tmp_path / "timing.yaml"
    good.write_text((REPO / "ilbend" / "data" / "timing.yaml").read_text())
    p = ilbend("check", str(SPINE), "--spec", str(good), env={"ILBEND_SPEC": str(bad)})
    assert p.returncode == 0, p.stderr
    assert f"; spec --spec {os.path.relpath(good, REPO)}, sha256 " in p.stdout, p.stdout    # relative, as given
    p = ilbend("check", str(SPINE), "--spec", str(bad))
    assert p.returncode == 2 and "timing spec: derates.late: " in p.stderr and "Traceback" not in p.stderr
    assert len(p.stderr.strip().splitlines()) == 1


@pytest.mark.parametrize("command", [["check", str(SPINE)], ["run", str(SPINE)], ["family", str(SPINE)], ["cells"]])
def test_missing_spec_option_is_one_line(tmp_path, command):
    out = ["--out", str(tmp_path / "o")] if command[0] != "check" else []
    p = ilbend(*command, *out, "--spec", str(tmp_path / "timing.yaml"))
    assert p.returncode == 2 and "--spec" in p.stderr and "does not exist" in p.stderr, p.stderr
    assert "Traceback" not in p.stderr and len(p.stderr.strip().splitlines()) == 1
    assert not (tmp_path / "o").exists()


@pytest.mark.parametrize("text", ["0", str(4 * usable_cores() + 1)])
def test_cli_workers_out_of_range(tmp_path, text):
    p = ilbend("run", str(SPINE), "--out", str(tmp_path / "o"), "--workers", text)
    assert p.returncode == 2 and "--workers" in p.stderr and "Traceback" not in p.stderr
    assert not (tmp_path / "o").exists()


def test_env_workers_out_of_range(tmp_path):
    p = ilbend("run", str(SPINE), "--out", str(tmp_path / "o"), env={"ILBEND_WORKERS": "-1"})
    assert p.returncode == 2 and "ILBEND_WORKERS" in p.stderr and "Traceback" not in p.stderr
    assert len(p.stderr.strip().splitlines()) == 1


@pytest.mark.parametrize("tool", sorted(TOOLS))
def test_missing_tool_is_named_with_its_install_command(tmp_path, tool):
    """`run` uses every tool but OpenROAD, which `cells` uses (its sign-off)."""
    cmd = ["cells"] if tool == "openroad" else ["run", str(SPINE)]
    p = ilbend(*cmd, "--out", str(tmp_path / "o"), env={TOOLS[tool].env: "no-such-tool-here"})
    assert p.returncode == 2, p.stderr
    assert TOOLS[tool].name in p.stderr and TOOLS[tool].install.split(" so ")[0] in p.stderr
    assert "Traceback" not in p.stderr and len(p.stderr.strip().splitlines()) == 1
    assert not (tmp_path / "o").exists()


@pytest.mark.parametrize("kind", ["file", "unwritable"])
def test_cache_that_cannot_be_written(tmp_path, kind):
    if kind == "file":
        cache = tmp_path / "cache"
        cache.write_text("not a folder")
    else:
        cache = Path("/proc/ilbend-cache")       # no one, root included, makes a folder there
    p = ilbend("run", str(SPINE), "--out", str(tmp_path / "o"), "--cache", str(cache))
    assert p.returncode == 2 and "--cache" in p.stderr and "Traceback" not in p.stderr
    assert not (tmp_path / "o").exists()


def test_cache_inside_out_is_refused(tmp_path):
    """Replacing OUT would delete a cache inside it."""
    p = ilbend("run", str(SPINE), "--out", str(tmp_path / "o"), "--cache", str(tmp_path / "o" / "cache"))
    assert p.returncode == 2 and "--cache" in p.stderr and "inside --out" in p.stderr
    assert not (tmp_path / "o").exists()


# ------------------------------------------------------------------------------------ ilbend family
BAD = REPO / "tests" / "cases" / "macros" / "bad"


@pytest.mark.parametrize("args, words", [
    ((str(BAD / "reject_leg_u_suffix.yaml"),), "resistor.legs"),
    ((str(SPINE), str(SPINE)), "name"),
    ((str(REPO / "tests" / "cases" / "macros" / "nothing_here.yaml"),), "nothing_here.yaml"),
])
def test_family_bad_members_exit_2_before_any_tool(tmp_path, args, words):
    """Every member is checked before any tool runs: a bad one, two of one name, a missing file."""
    p = ilbend("family", *args, "--out", str(tmp_path / "o"), env={"PATH": ""})
    assert p.returncode == 2 and words in p.stderr and "Traceback" not in p.stderr, p.stderr
    assert len(p.stderr.strip().splitlines()) == 1 and not (tmp_path / "o").exists()


@pytest.mark.parametrize("args,words", [
    (["--cell", "sky130_fd_sc_hd__nocell_1"], ["--cell", "nocell", "Fix:"]),
    (["--cell", "sky130_fd_sc_hd__tapvpwrvgnd_1"], ["--cell", "Fix:"]),
    (["--corner", "xx"], ["--corner xx", "tt"]),
    (["--corner", "ss"], ["--corner", "not built", "corner:ss", "Fix: use tt"]),
    (["--corner", "ff"], ["--corner", "not built", "corner:ff"]),
    (["--corner", "hh"], ["--corner", "not built", "corner:hh"]),
    (["--corner", "ll"], ["--corner", "not built", "corner:ll"]),
    (["--netlist", "both"], ["--netlist", "invalid choice"]),
    (["--model-library", "bsim"], ["--model-library", "invalid choice"]),
])
def test_cells_bad_input_exits_2_before_any_tool(tmp_path, args, words):
    p = ilbend("cells", "--out", str(tmp_path / "o"), *args)
    assert p.returncode == 2, p.stderr
    assert all(w in p.stderr for w in words), p.stderr
    assert "Traceback" not in p.stderr and not (tmp_path / "o").exists()


def test_cells_unknown_kit_is_nokit(tmp_path):
    p = ilbend("cells", "--out", str(tmp_path / "o"), env={"PDK_ROOT": str(tmp_path / "nokit")})
    assert p.returncode == 2 and "nokit" in p.stderr and "Traceback" not in p.stderr
