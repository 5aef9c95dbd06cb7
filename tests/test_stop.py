"""Stop clean, resume exactly: `python -m ilbend run` stopped by Ctrl-C (SIGINT) or SIGTERM ends
every child process within 2 s and prints one line, no traceback; killed by SIGKILL at three points,
each rerun (of `ilbend cells` on one small cell) starts exactly the ngspice runs whose cache entries are missing (never a finished one),
and the last run's outputs are byte-identical to those of an uninterrupted run.

Processes are found in /proc: a run's ngspice processes are its children (each in its own session);
one left behind by a killed run still has its working folder under the test's folder."""
import os
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
SPINE = REPO / "tests" / "cases" / "macros" / "spine.yaml"
POLL_S = 0.05
POLLS = 12000            # how many times a wait looks (10 min at POLL_S), so no wait is endless
# the outputs compared byte for byte (report.json names files by their absolute paths, which differ
# between the two output folders; run.json holds the run's wall time and ngspice runs started)
COMPARED = ("liberty/*.lib", "spef/*.spef", "sdf/*.sdf", "verilog/*.v", "sdc/*.sdc", "models/*", "report.md")
# the resumed job: one small cell of `ilbend cells` that passes every gate (the same job pool, cache and stop handling as
# `run`, in a sixth of the ngspice runs of the spine, so that CI on two cores stays inside its hour)
RESUMED = ("cells", "--cell", "sky130_fd_sc_hd__lpflow_clkbufkapwr_4", "--netlist", "plain")


def _stat(pid: int) -> tuple[str, str, int] | None:
    """(command name, state, parent pid) of a process, or None when there is none."""
    try:
        text = Path(f"/proc/{pid}/stat").read_text()
    except OSError:
        return None
    state, ppid = text[text.rindex(")") + 2:].split()[:2]
    return text[text.index("(") + 1:text.rindex(")")], state, int(ppid)


def _ngspice(parent: int | None = None, under: Path | None = None) -> list[int]:
    """Live ngspice processes that are children of `parent`, or whose working folder is under `under`."""
    found = []
    for d in Path("/proc").iterdir():
        st = _stat(int(d.name)) if d.name.isdigit() else None
        if st is None or st[0] != "ngspice" or st[1] == "Z":
            continue
        if parent is not None and st[2] == parent:
            found.append(int(d.name))
        elif under is not None:
            try:
                if os.readlink(d / "cwd").startswith(str(under)):
                    found.append(int(d.name))
            except OSError:
                pass
    return found


def _alive_ngspice(pid: int) -> bool:
    st = _stat(pid)
    return st is not None and st[0] == "ngspice" and st[1] != "Z"


def _cli(out: Path, cache: Path, logs: Path, *extra: str, job=("run", str(SPINE), "--no-layout")) -> subprocess.Popen:
    """`python -m ilbend run spine.yaml --no-layout` (or another `job`), its stdout and stderr in
    logs.out and logs.err."""
    cmd = [sys.executable, "-m", "ilbend", *job, "--out", str(out), "--cache", str(cache), *extra]
    with open(f"{logs}.out", "w") as so, open(f"{logs}.err", "w") as se:
        # SIGINT back to its default in the run, as at a terminal: a session started in the background
        # by a non-interactive shell has it ignored, and Python then never raises KeyboardInterrupt
        return subprocess.Popen(cmd, cwd=REPO, stdout=so, stderr=se, stdin=subprocess.DEVNULL,
                                preexec_fn=lambda: signal.signal(signal.SIGINT, signal.SIG_DFL))


def _wait_until(proc: subprocess.Popen, cond, what: str):
    """Poll `cond()` until it is true while `proc` runs; its value."""
    for _ in range(POLLS):
        value = cond()
        if value:
            return value
        assert proc.poll() is None, f"the run ended (exit {proc.returncode}) before {what}"
        time.sleep(POLL_S)
    raise AssertionError(f"{what}: not seen after {POLLS} looks")


def _end(proc: subprocess.Popen, under: Path) -> None:
    """SIGKILL the run and every ngspice it left (they run on in their own sessions)."""
    if proc.poll() is None:
        proc.kill()
    proc.wait()
    for pid in _ngspice(under=under):
        try:
            os.kill(pid, signal.SIGKILL)
        except ProcessLookupError:
            pass


@pytest.mark.parametrize("sig", [signal.SIGINT, signal.SIGTERM], ids=["SIGINT", "SIGTERM"])
def test_signal_stops_every_child_within_2_s(tmp_path, sig):
    proc = _cli(tmp_path / "o", tmp_path / "c", tmp_path / "cli", "--workers", "4")
    try:
        children = _wait_until(proc, lambda: _ngspice(parent=proc.pid), "ngspice runs started")
        t0 = time.monotonic()
        proc.send_signal(sig)
        rc = proc.wait(timeout=60)
        elapsed = time.monotonic() - t0
    finally:
        _end(proc, tmp_path)
    err = (tmp_path / "cli.err").read_text()
    assert elapsed < 2.0, f"exit {elapsed:.2f} s after {sig.name}"
    assert rc == 128 + sig and "Traceback" not in err
    assert len(err.splitlines()) == 1 and sig.name in err, err
    assert not [pid for pid in children if _alive_ngspice(pid)]
    assert _ngspice(under=tmp_path) == []                      # no orphan, nor one started late
    assert not list((tmp_path / "c").rglob(".tmp-*"))          # no entry half written


def _entries(cache: Path) -> dict[str, Path]:
    """The cache's entries, by key (a folder holding manifest.json; none moved aside or half written).
    Read while a run writes the cache, whose half-written .tmp-* folders vanish as they are renamed into
    place: os.walk passes over a folder that is gone by the time it is listed (Path.rglob raises)."""
    out = {}
    for folder, dirs, files in os.walk(cache):
        d = Path(folder)
        dirs[:] = [x for x in dirs if x != "corrupt" and not x.startswith(".tmp-")]
        if "manifest.json" in files and d != cache:
            out[d.name] = d
    return out


def _started(cache: Path) -> list[str]:
    """Deck keys of the ngspice runs started against the cache, in order (started.log)."""
    logs = list(cache.rglob("started.log"))
    return [line.split()[0] for line in logs[0].read_text().splitlines()] if logs else []


def _outputs(out: Path) -> dict[str, bytes]:
    return {str(p.relative_to(out)): p.read_bytes() for pat in COMPARED for p in sorted(out.glob(pat))}


def test_killed_runs_resume_with_exactly_the_missing_runs(tmp_path):
    """An uninterrupted run fills a reference cache. A copy of it less a third of its entries is
    then resumed by runs killed (SIGKILL) at three points: while the first ngspice runs are in
    flight, when half the missing entries are made, and late, when at most three are missing; a
    fourth run completes. Each run starts only decks whose entries were missing before it (never
    a finished one), the last starts exactly those, and the outputs and entries equal the reference's."""
    ref = tmp_path / "ref"
    ref.mkdir()
    proc = _cli(ref / "o", ref / "c", ref / "cli", job=RESUMED)
    assert proc.wait() == 0, (ref / "cli.err").read_text()
    required = _entries(ref / "c")
    assert sorted(_started(ref / "c")) == sorted(required)      # each deck simulated once
    missing = set(sorted(required)[::3])
    cache = tmp_path / "c"
    shutil.copytree(ref / "c", cache, ignore=shutil.ignore_patterns("started.log", "locks"))
    for key in missing:
        shutil.rmtree(cache / required[key].relative_to(ref / "c"))

    def made() -> int:
        return len(missing & set(_entries(cache)))

    kill_points = {
        "first ngspice runs in flight": lambda p: _ngspice(parent=p.pid),
        "half the missing entries made": lambda p: made() >= len(missing) // 2 and _ngspice(parent=p.pid),
        "at most three missing": lambda p: made() >= len(missing) - 3 and _ngspice(parent=p.pid),
        "none (the run completes)": None,
    }
    for k, (point, cond) in enumerate(kill_points.items()):
        before, n0 = set(_entries(cache)), len(_started(cache))
        proc = _cli(tmp_path / "o", cache, tmp_path / f"run{k}", job=RESUMED)
        try:
            if cond is None:
                assert proc.wait() == 0, (tmp_path / f"run{k}.err").read_text()
            else:
                _wait_until(proc, lambda: cond(proc), point)
        finally:
            _end(proc, tmp_path)
        started = _started(cache)[n0:]
        assert len(started) == len(set(started)), f"run {k} ({point}): a deck started twice"
        assert not set(started) & before, f"run {k} ({point}): a finished deck was simulated again"
        assert set(started) <= set(required), f"run {k} ({point}): a deck the reference never ran"
        if cond is None:
            assert set(started) == set(required) - before, "the last run did not start exactly the missing runs"
    entries = _entries(cache)
    assert sorted(entries) == sorted(required)
    for key, entry in entries.items():          # (ngspice.log differs: ngspice prints its progress by the clock)
        for name in ("deck.sp", "result.json"):
            assert (entry / name).read_bytes() == (required[key] / name).read_bytes(), f"{key}/{name}"
    got, want = _outputs(tmp_path / "o"), _outputs(ref / "o")
    assert sorted(got) == sorted(want) and len(want) >= 4
    assert [name for name in want if got[name] != want[name]] == []
