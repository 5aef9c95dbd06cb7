"""Stage 4, job pool and cache: every ngspice run goes through one pool.

- One run folder per worker; one thread per ngspice run (`set num_threads=1` in every deck).
- Results are cached by a SHA-256 of the whole deck text plus the contents of every file it
  reads (.include/.lib, followed recursively). A cache hit starts no ngspice process and returns
  the stored outputs byte for byte.
- The pool is a `concurrent.futures.Executor`: `submit(job)` returns a Future, so an existing
  distributed engine (any Executor) can take over by passing it as `executor`.
- A run that fails, or whose measurements are missing, raises RunError: it never yields a number.
"""
from __future__ import annotations

import concurrent.futures as cf
import functools
import hashlib
import json
import os
import re
import shutil
import subprocess
import tempfile
import threading
from dataclasses import dataclass, field
from pathlib import Path

from .errors import RunError

NGSPICE = os.environ.get("ILBEND_NGSPICE", "ngspice")
_INCLUDE = re.compile(r'^\s*\.(?:include|inc|lib)\s+"?([^"\s]+)"?', re.I | re.M)
_RESULT = re.compile(r"^RESULT\s+(.*)$", re.M)


@dataclass(frozen=True)
class Job:
    """One ngspice run: the deck text and the names of the RESULT rows it must print.

    The deck prints each measurement as a line `RESULT key value [value ...]` (echo in .control).
    `expect` lists the keys that must all be present with numeric values."""
    name: str
    deck: str
    expect: tuple[str, ...]
    files: tuple[tuple[str, str], ...] = ()   # extra files written beside the deck: (name, text)


@dataclass
class Result:
    """The outputs of one job: measured values by key, and the ngspice log text."""
    name: str
    key: str                      # the cache key (deck hash)
    values: dict = field(default_factory=dict)
    log: str = ""
    cached: bool = False


@functools.lru_cache(maxsize=4096)
def _file_digest(path: str, mtime_ns: int, size: int) -> str:
    h = hashlib.sha256()
    with open(path, "rb") as fh:
        for chunk in iter(lambda: fh.read(1 << 20), b""):
            h.update(chunk)
    return h.hexdigest()


def _included_files(text: str, base: Path, seen: set) -> None:
    for m in _INCLUDE.finditer(text):
        p = Path(m.group(1))
        if not p.is_absolute():
            p = base / p
        p = p.resolve()
        if str(p) in seen or not p.is_file():
            continue
        seen.add(str(p))
        try:
            sub = p.read_text(errors="replace")
        except OSError:
            continue
        _included_files(sub, p.parent, seen)


@functools.lru_cache(maxsize=256)
def _includes_digest(include_lines: str) -> str:
    seen: set = set()
    _included_files(include_lines, Path("/"), seen)
    h = hashlib.sha256()
    for p in sorted(seen):
        st = os.stat(p)
        h.update(p.encode())
        h.update(_file_digest(p, st.st_mtime_ns, st.st_size).encode())
    return h.hexdigest()


def deck_hash(job: Job) -> str:
    """SHA-256 of the deck text, the extra files, and every model file the deck reads."""
    h = hashlib.sha256()
    h.update(job.deck.encode())
    for name, text in job.files:
        h.update(name.encode())
        h.update(text.encode())
    texts = [job.deck] + [t for _, t in job.files]
    includes = "\n".join(m.group(0).strip() for t in texts for m in _INCLUDE.finditer(t))
    h.update(_includes_digest(includes).encode())
    return h.hexdigest()


def parse_results(log: str, expect: tuple[str, ...], name: str) -> dict:
    """Read `RESULT key v1 [v2 ...]` lines; raise RunError if any expected key is missing or not numeric."""
    values: dict = {}
    for line in _RESULT.findall(log):
        parts = line.split()
        if not parts:
            continue
        key, rest = parts[0], parts[1:]
        try:
            nums = [float(x) for x in rest]
        except ValueError:
            raise RunError(f"{name}: measurement {key} is not a number: {' '.join(rest)!r} "
                           f"(a .meas failed; see the ngspice log)")
        if not nums:
            raise RunError(f"{name}: measurement {key} has no value")
        values[key] = nums[0] if len(nums) == 1 else nums
    missing = [k for k in expect if k not in values]
    if missing:
        tail = "\n".join(log.strip().splitlines()[-15:])
        raise RunError(f"{name}: measurement(s) missing: {', '.join(missing[:8])}"
                       f"{' ...' if len(missing) > 8 else ''}\n--- ngspice log tail ---\n{tail}")
    return values


class NgspiceRunner:
    """Runs one job in a worker's own run folder; reads and writes the cache."""

    def __init__(self, cache_dir: Path, run_dir: Path):
        self.cache_dir = Path(cache_dir)
        self.run_dir = Path(run_dir)
        self._local = threading.local()
        self._counter = 0
        self._lock = threading.Lock()
        self.started = 0                      # ngspice processes started (for the cache test)

    def _worker_dir(self) -> Path:
        d = getattr(self._local, "dir", None)
        if d is None:
            with self._lock:
                self._counter += 1
                k = self._counter
            d = self.run_dir / f"worker{k:02d}"
            d.mkdir(parents=True, exist_ok=True)
            self._local.dir = d
        return d

    def run(self, job: Job) -> Result:
        key = deck_hash(job)
        entry = self.cache_dir / key[:2] / key
        if (entry / "result.json").is_file():
            log = (entry / "ngspice.log").read_text()
            values = json.loads((entry / "result.json").read_text())
            return Result(job.name, key, values, log, cached=True)
        wd = self._worker_dir()
        for f in wd.iterdir():
            if f.is_file():
                f.unlink()
        (wd / "deck.sp").write_text(job.deck)
        for fname, text in job.files:
            (wd / fname).write_text(text)
        env = dict(os.environ, OMP_NUM_THREADS="1")
        with self._lock:
            self.started += 1
        proc = subprocess.run([NGSPICE, "-b", "deck.sp"], cwd=wd, capture_output=True, text=True, env=env)
        log = proc.stdout + proc.stderr
        if proc.returncode != 0:
            tail = "\n".join(log.strip().splitlines()[-15:])
            raise RunError(f"{job.name}: ngspice exited {proc.returncode}\n{tail}")
        values = parse_results(log, job.expect, job.name)
        # write the cache entry whole or not at all
        tmp = Path(tempfile.mkdtemp(dir=self.cache_dir, prefix=".tmp-"))
        (tmp / "deck.sp").write_text(job.deck)
        (tmp / "ngspice.log").write_text(log)
        (tmp / "result.json").write_text(json.dumps(values, sort_keys=True))
        entry.parent.mkdir(parents=True, exist_ok=True)
        try:
            os.rename(tmp, entry)
        except OSError:                      # another worker stored the same key first
            shutil.rmtree(tmp, ignore_errors=True)
        return Result(job.name, key, values, (entry / "ngspice.log").read_text(), cached=False)


class JobPool:
    """The one pool of ngspice jobs. `workers` threads, each running one single-threaded ngspice.

    Pass `executor` (any concurrent.futures.Executor) to hand the runs to another engine."""

    def __init__(self, cache_dir: str | Path, run_dir: str | Path | None = None, workers: int | None = None,
                 executor: cf.Executor | None = None):
        self.cache_dir = Path(cache_dir)
        self.cache_dir.mkdir(parents=True, exist_ok=True)
        self.run_dir = Path(run_dir) if run_dir else self.cache_dir.parent / "run"
        self.workers = workers or int(os.environ.get("ILBEND_WORKERS", 0)) or max(1, os.cpu_count() or 1)
        self.runner = NgspiceRunner(self.cache_dir, self.run_dir)
        self._own = executor is None
        self.executor = executor or cf.ThreadPoolExecutor(max_workers=self.workers, thread_name_prefix="ngspice")

    def submit(self, job: Job) -> cf.Future:
        return self.executor.submit(self.runner.run, job)

    def map(self, jobs: list[Job]) -> list[Result]:
        """Run jobs concurrently; results in the order given. The first failure raises RunError."""
        futures = [self.submit(j) for j in jobs]
        return [f.result() for f in futures]

    def run(self, job: Job) -> Result:
        return self.submit(job).result()

    @property
    def started(self) -> int:
        return self.runner.started

    def close(self) -> None:
        if self._own:
            self.executor.shutdown(wait=True)

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
