"""The output folder: every unsafe --out refused early (exit 2), the marker, stale work folders of
killed runs, the umask, the atomic replacement, failed runs kept as OUT.failed/ with messages that
name files that exist, and the spine run end to end in a folder whose path holds a space, [, ], $,
{ and the word "nolog" (netgen writes no report whose path holds it)."""
from __future__ import annotations

import json
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import pytest

from ilbend import outdir
from ilbend.errors import GateError, IlbendError, RunError
from ilbend.kit import pdk_root
from ilbend.outdir import MARKER, check_out, failed_path, foreign, remove_stale, work_folder

REPO = Path(__file__).resolve().parent.parent
SPINE = REPO / "tests" / "cases" / "macros" / "spine.yaml"
ODD = "a dir [x] $y {z} nolog"


def ilbend_folder(path: Path, files: dict) -> Path:
    """A folder as Ilbend writes it: `files` (name -> text) and the marker."""
    with work_folder(path) as tmp:
        for name, text in files.items():
            (tmp / name).parent.mkdir(parents=True, exist_ok=True)
            (tmp / name).write_text(text)
    return path


def refused(out) -> str:
    with pytest.raises(IlbendError) as e:
        check_out(out)
    assert e.value.bad_input, "an unsafe --out is bad input (exit 2)"
    assert str(e.value).startswith("--out "), str(e.value)
    return str(e.value)


# --- check_out: each refusal ---------------------------------------------------------------------

@pytest.mark.parametrize("out", ["", "   ", None])
def test_empty_out_is_refused(out):
    assert "is empty" in refused(out)


def test_root_is_refused():
    assert "root" in refused("/")


def test_current_folder_and_its_ancestors_are_refused(tmp_path, monkeypatch):
    (tmp_path / "a" / "b").mkdir(parents=True)
    monkeypatch.chdir(tmp_path / "a" / "b")
    assert "current folder" in refused(".")
    assert "current folder" in refused(str(tmp_path / "a" / "b"))
    assert "holds the current folder" in refused("..")
    assert "holds the current folder" in refused(str(tmp_path))


def test_home_and_its_ancestors_are_refused(tmp_path, monkeypatch):
    home = tmp_path / "home"
    home.mkdir()
    monkeypatch.setenv("HOME", str(home))
    assert "home folder" in refused(str(home))
    assert "holds the home folder" in refused(str(tmp_path))


def test_source_folder_and_the_kit_are_refused(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert "source folder" in refused(str(REPO))
    assert "source folder" in refused(str(REPO.parent))
    assert "kit" in refused(str(pdk_root() / "sky130A" / "out"))
    assert "kit" in refused(str(pdk_root().parent))


def test_a_file_is_refused(tmp_path):
    f = tmp_path / "notes.txt"
    f.write_text("mine")
    assert "is a file" in refused(f)
    assert "is a file" in refused(f / "out")       # nothing can be made below a file
    assert f.read_text() == "mine"


def test_a_folder_not_written_by_ilbend_is_refused(tmp_path):
    mine = tmp_path / "mine"
    mine.mkdir()
    (mine / "thesis.tex").write_text("mine")
    assert "not written by Ilbend" in refused(mine)
    (mine / MARKER).write_text("not json\n")              # a marker Ilbend did not write
    assert "not written by Ilbend" in refused(mine)
    assert (mine / "thesis.tex").read_text() == "mine"


def test_an_ilbend_folder_with_a_file_added_is_refused(tmp_path):
    out = ilbend_folder(tmp_path / "out", {"report.md": "r", "layout/draw.log": "l"})
    check_out(out)
    (out / "layout" / "my_notes.txt").write_text("mine")
    msg = refused(out)
    assert "1 file(s) that Ilbend did not write" in msg and "my_notes.txt" in msg


def test_a_foreign_out_failed_is_refused(tmp_path):
    failed = tmp_path / "out.failed"
    failed.mkdir()
    (failed / "keep.txt").write_text("mine")
    assert "out.failed exists and was not written by Ilbend" in refused(tmp_path / "out")


def _check_out_as_another_user(out: Path) -> str:
    """check_out(out) in a child process that cannot write where root can (setuid nobody when
    root; the plain permissions otherwise); returns its verdict."""
    r, w = os.pipe()
    pid = os.fork()
    if pid == 0:                                   # the child: never returns
        try:
            os.close(r)
            if os.geteuid() == 0:
                os.setgid(65534)
                os.setuid(65534)
            try:
                check_out(out)
                verdict = "accepted"
            except IlbendError as e:
                verdict = f"refused {e.bad_input}: {e}"
            except BaseException as e:            # a traceback would be a defect
                verdict = f"crashed: {e!r}"
            os.write(w, verdict.encode())
        finally:
            os._exit(0)
    os.close(w)
    with os.fdopen(r) as fh:
        verdict = fh.read()
    os.waitpid(pid, 0)
    return verdict


def test_a_parent_that_cannot_be_written_is_refused():
    base = Path(tempfile.mkdtemp(prefix="ilbend-outdir-", dir="/tmp"))     # the other user reaches /tmp
    ro, rw = base / "read-only", base / "writable"
    try:
        base.chmod(0o755)
        ro.mkdir()
        ro.chmod(0o555)
        rw.mkdir()
        rw.chmod(0o777)
        for out in (ro / "out", ro / "new" / "out"):
            verdict = _check_out_as_another_user(out)
            assert verdict.startswith("refused True: --out") and f"nothing can be written in {ro}" in verdict, verdict
        assert _check_out_as_another_user(rw / "out") == "accepted"
    finally:
        ro.chmod(0o755)
        shutil.rmtree(base)


def test_new_empty_and_ilbend_folders_are_accepted(tmp_path):
    assert check_out(tmp_path / "new" / "deeper" / "out") == (tmp_path / "new" / "deeper" / "out")
    assert not (tmp_path / "new").exists(), "checking writes nothing"
    (tmp_path / "empty").mkdir()
    assert check_out(tmp_path / "empty") == tmp_path / "empty"
    out = ilbend_folder(tmp_path / "out", {"report.md": "r"})
    assert check_out(out) == out
    assert list(tmp_path.glob(".ilbend-probe-*")) == []


def test_the_cli_refuses_before_any_tool_runs(tmp_path):
    f = tmp_path / "notes.txt"
    f.write_text("mine")
    for out in (str(f), ""):
        p = subprocess.run([sys.executable, "-m", "ilbend", "run", str(SPINE), "--out", out],
                           cwd=REPO, capture_output=True, text=True,
                           env=dict(os.environ, ILBEND_MAGIC="/no/such/magic"))
        assert p.returncode == 2, p.stderr
        assert "--out" in p.stderr and "Traceback" not in p.stderr and len(p.stderr.strip().splitlines()) == 1
    assert f.read_text() == "mine" and sorted(x.name for x in tmp_path.iterdir()) == ["notes.txt"]


# --- the marker, the umask, stale folders -------------------------------------------------------

def test_the_marker_lists_what_ilbend_wrote(tmp_path):
    out = ilbend_folder(tmp_path / "out", {"report.md": "r", "layout/draw.log": "l"})
    mark = json.loads((out / MARKER).read_text())
    assert mark["written_by"] == "ilbend" and mark["files"] == ["layout/draw.log", "report.md"]
    assert len((out / MARKER).read_text().splitlines()) == 1
    assert foreign(out) is None


@pytest.mark.parametrize("mask, mode", [(0o022, 0o755), (0o027, 0o750), (0o002, 0o775)])
def test_folders_follow_the_umask(tmp_path, mask, mode):
    old = os.umask(mask)
    try:
        out = ilbend_folder(tmp_path / "out", {"sub/f.txt": "x"})
        failed = tmp_path / "bad"
        with pytest.raises(RunError):
            with work_folder(failed):
                raise RunError("planted")
    finally:
        os.umask(old)
    assert (out.stat().st_mode & 0o777, (out / "sub").stat().st_mode & 0o777) == (mode, mode)
    assert failed_path(failed).stat().st_mode & 0o777 == mode


def _dead_pid() -> int:
    p = subprocess.Popen(["true"])
    p.wait()
    return p.pid


def test_stale_folders_of_killed_runs_are_removed(tmp_path):
    out = ilbend_folder(tmp_path / "out", {"report.md": "old"})
    dead = _dead_pid()
    stale = [tmp_path / f".out.ilbend-tmp-{dead}-abc123", tmp_path / f".out.ilbend-old-{dead}-0f0f",
             tmp_path / f".out.failed.ilbend-old-{dead}-1a1a"]
    kept = [tmp_path / ".out.ilbend-tmp-1-abc123",                 # pid 1 is alive
            tmp_path / f".out.ilbend-tmp-{os.getpid()}-abc123",    # this run's own
            tmp_path / f".other.ilbend-tmp-{dead}-abc123",         # another folder's
            tmp_path / ".out.something"]
    for d in stale + kept:
        d.mkdir()
        (d / "f").write_text("x")
    a_file = tmp_path / f".out.ilbend-tmp-{dead}-file"
    a_file.write_text("not a folder")
    assert sorted(remove_stale(out)) == sorted(stale)
    assert all(not d.exists() for d in stale) and all(d.is_dir() for d in kept) and a_file.is_file()
    assert (out / "report.md").read_text() == "old"


def test_an_out_moved_aside_by_a_killed_run_is_put_back(tmp_path):
    """Killed between the two renames: OUT is missing and the old one is aside; it comes back."""
    aside = ilbend_folder(tmp_path / "x", {"report.md": "old"})
    dead = _dead_pid()
    aside.rename(tmp_path / f".out.ilbend-old-{dead}-abcd")
    remove_stale(tmp_path / "out")
    assert (tmp_path / "out" / "report.md").read_text() == "old"


def test_a_run_removes_stale_work_folders(tmp_path):
    dead = _dead_pid()
    stale = tmp_path / f".out.ilbend-tmp-{dead}-zz9"
    stale.mkdir()
    ilbend_folder(tmp_path / "out", {"report.md": "r"})
    assert not stale.exists()
    assert sorted(p.name for p in tmp_path.iterdir()) == ["out"]


# --- atomic replacement ---------------------------------------------------------------------------

def test_old_out_is_removed_only_after_the_new_one_is_in(tmp_path, monkeypatch):
    out = ilbend_folder(tmp_path / "out", {"report.md": "old", "old_only.txt": "o"})
    events = []
    real_rename, real_rmtree = os.rename, shutil.rmtree

    def rename(src, dst):
        events.append(("rename", Path(src).name, Path(dst).name))
        real_rename(src, dst)

    def rmtree(path, *a, **kw):
        events.append(("rmtree", Path(path).name, (out / "report.md").read_text()))
        real_rmtree(path, *a, **kw)

    monkeypatch.setattr(os, "rename", rename)
    monkeypatch.setattr(outdir.shutil, "rmtree", rmtree)
    with work_folder(out) as tmp:
        (tmp / "report.md").write_text("new")
        assert (out / "report.md").read_text() == "old", "OUT is untouched while the run writes"
    (aside_src, aside_dst), (in_src, in_dst) = [e[1:] for e in events[:2]]
    assert events[0][0] == events[1][0] == "rename" and events[2][0] == "rmtree"
    assert (aside_src, in_dst) == ("out", "out") and in_src == tmp.name and ".out.ilbend-old-" in aside_dst
    assert events[2][1:] == (aside_dst, "new"), "the old OUT is removed only once the new one is in"
    assert (out / "report.md").read_text() == "new" and not (out / "old_only.txt").exists()
    assert sorted(p.name for p in tmp_path.iterdir()) == ["out"]


def test_a_file_added_during_the_run_stops_the_replacement(tmp_path):
    out = ilbend_folder(tmp_path / "out", {"report.md": "old"})
    with pytest.raises(IlbendError, match="did not write"):
        with work_folder(out) as tmp:
            (tmp / "report.md").write_text("new")
            (out / "added.txt").write_text("mine")
    assert (out / "added.txt").read_text() == "mine" and (out / "report.md").read_text() == "old"
    assert (failed_path(out) / "report.md").read_text() == "new"


# --- failed runs keep their evidence ------------------------------------------------------------

def test_a_failed_run_is_kept_and_its_message_points_there(tmp_path):
    out = ilbend_folder(tmp_path / ODD / "out", {"report.md": "old"})
    with pytest.raises(RunError) as e:
        with work_folder(out) as tmp:
            (tmp / "layout").mkdir()
            (tmp / "layout" / "draw.log").write_text("what Magic said")
            raise RunError(f"magic failed on draw.tcl (log {tmp / 'layout' / 'draw.log'})")
    failed = failed_path(out)
    assert str(e.value) == f"magic failed on draw.tcl (log {failed / 'layout' / 'draw.log'})"
    assert (failed / "layout" / "draw.log").read_text() == "what Magic said"
    assert foreign(failed) is None, "OUT.failed carries the marker"
    assert (out / "report.md").read_text() == "old" and foreign(out) is None
    assert sorted(p.name for p in out.parent.iterdir()) == ["out", "out.failed"]


def test_a_gate_message_without_a_file_names_the_kept_folder(tmp_path):
    out = tmp_path / "out"
    old_failed = ilbend_folder(failed_path(out), {"old.log": "x"})     # an older OUT.failed of Ilbend's
    with pytest.raises(GateError) as e:
        with work_folder(out) as tmp:
            (tmp / "sta.log").write_text("s")
            raise GateError("OpenSTA flat: rise: STA 0.4 ns vs reference 0.3 ns")
    assert str(e.value).endswith(f"(the run's files are kept in {old_failed}/)")
    assert sorted(p.name for p in old_failed.iterdir()) == [MARKER, "sta.log"]
    assert not out.exists()


@pytest.mark.parametrize("stop", [KeyboardInterrupt, SystemExit])
def test_a_stopped_run_is_kept_too(tmp_path, stop):
    out = ilbend_folder(tmp_path / "out", {"report.md": "old"})
    with pytest.raises(stop) as e:
        with work_folder(out) as tmp:
            (tmp / "run.log").write_text("half")
            raise stop()
    assert (failed_path(out) / "run.log").read_text() == "half"
    assert (out / "report.md").read_text() == "old"
    assert f"kept in {failed_path(out)}/" in " ".join(getattr(e.value, "__notes__", []))


def test_a_failing_tool_in_the_pipeline_keeps_out_and_the_log(tmp_path, monkeypatch, cache_dir):
    """Magic replaced by a script that exits 1: OUT is unchanged, OUT.failed/ holds Magic's log,
    and the error names that log."""
    from ilbend.pipeline import run
    failing_magic = tmp_path / "magic"
    failing_magic.write_text("#!/bin/sh\necho 'planted Magic failure'\nexit 1\n")
    failing_magic.chmod(0o755)
    monkeypatch.setenv("ILBEND_MAGIC", str(failing_magic))
    out = ilbend_folder(tmp_path / ODD / "out", {"report.md": "old"})
    before = (out / MARKER).read_text()
    with pytest.raises(RunError) as e:
        run(SPINE, out, cache=cache_dir, workers=1)
    log = failed_path(out) / "layout" / "draw.log"
    assert f"(log {log})" in str(e.value), str(e.value)
    assert "planted Magic failure" in log.read_text()
    assert (failed_path(out) / "layout" / "draw.tcl").is_file() and foreign(failed_path(out)) is None
    assert (out / "report.md").read_text() == "old" and (out / MARKER).read_text() == before
    assert ".ilbend-tmp-" not in str(e.value)


# --- paths the tools are given --------------------------------------------------------------------

def test_tools_get_plain_paths(tmp_path):
    odd = tmp_path / ODD
    (odd / "layout").mkdir(parents=True)
    assert outdir.relative(odd / "layout" / "x.gds", odd / "drc") == "../layout/x.gds"
    assert outdir.relative(odd / "x.gds", odd) == "x.gds"
    with pytest.raises(RunError, match="plain path"):
        outdir.relative(odd / "x.gds", tmp_path)
    with pytest.raises(RunError, match="plain path"):
        outdir.absolute(odd / "x.lib")
    assert outdir.absolute(tmp_path / "x.lib") == str(tmp_path / "x.lib")


# --- the spine end to end in an odd folder ---------------------------------------------------------

def test_spine_end_to_end_in_an_odd_folder_and_replaced(tmp_path, cache_dir):
    """`python -m ilbend run spine.yaml --out "<tmp>/a dir [x] $y {z} nolog/out"` passes every gate;
    a file the user adds is never lost (the next run refuses); a second run replaces OUT whole."""
    out = tmp_path / ODD / "out"
    cmd = [sys.executable, "-m", "ilbend", "run", str(SPINE), "--out", str(out), "--cache", str(cache_dir)]
    env = dict(os.environ, ILBEND_WORKERS=os.environ.get("ILBEND_WORKERS", "2"))
    first = subprocess.run(cmd, cwd=REPO, env=env, capture_output=True, text=True)
    assert first.returncode == 0, first.stderr[-4000:]
    report = json.loads((out / "report.json").read_text())
    assert report["layout"]["lvs"] == "match" and set(report["layout"]["drc_errors"].values()) == {0}
    assert report["signoff"]["yosys_macro_liberty"] == "mapped"
    assert all(not Path(f).is_absolute() and (out / f).is_file() for f in report["files"].values())
    assert (out / "lvs" / "clean" / "lvs.out").is_file(), "netgen wrote its report despite 'nolog' in the path"
    assert foreign(out) is None
    files, inode = outdir._files(out), out.stat().st_ino

    (out / "notes.txt").write_text("mine")
    refused_run = subprocess.run(cmd, cwd=REPO, env=env, capture_output=True, text=True)
    assert refused_run.returncode == 2 and "notes.txt" in refused_run.stderr, refused_run.stderr[-2000:]
    assert (out / "notes.txt").read_text() == "mine" and out.stat().st_ino == inode
    (out / "notes.txt").unlink()

    second = subprocess.run(cmd, cwd=REPO, env=env, capture_output=True, text=True)
    assert second.returncode == 0, second.stderr[-4000:]
    assert out.stat().st_ino != inode, "OUT was replaced by the new tree"
    assert outdir._files(out) == files
    assert json.loads((out / "run.json").read_text())["ngspice_runs_started"] == 0, "the odd path changed no deck"
    assert sorted(p.name for p in out.parent.iterdir()) == ["out"], "no work or aside folder is left"
